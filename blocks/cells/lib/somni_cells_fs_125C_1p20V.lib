/* SOMNI near-threshold cell set, fs/125C/1.20V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_125C_1p20V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.2;
  operating_conditions (fs_125C_1p20V) {
    process : 1; temperature : 125; voltage : 1.2;
  }
  default_operating_conditions : fs_125C_1p20V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 16;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.25, 1, 4");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.25, 1, 4");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 460.918;
    leakage_power () { when : "!A"; value : 0.151086; }
    leakage_power () { when : "A"; value : 921.686; }
    pin (A) {
      direction : input;
      capacitance : 0.00774429;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.229523, 0.407609, 1.0761", \
          "0.324202, 0.60411, 1.28478", \
          "0.456329, 0.883362, 2.00782" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.176387, 0.449103, 1.52403", \
          "0.326327, 0.601776, 1.54206", \
          "0.550059, 1.02687, 2.21621" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0947955, 0.141957, 0.231445", \
          "0.176194, 0.290486, 0.497971", \
          "0.286064, 0.541032, 1.0334" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0537886, 0.0772709, 0.15177", \
          "0.14047, 0.189407, 0.297629", \
          "0.450289, 0.554268, 0.754316" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00849773, 0.00863724, 0.00910152", \
          "0.0114884, 0.0111732, 0.0106181", \
          "0.0251563, 0.0242742, 0.0223712" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.00720567, 0.00522723, 0.00207231" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 921.837;
    leakage_power () { when : "!A"; value : 0.302172; }
    leakage_power () { when : "A"; value : 1843.37; }
    pin (A) {
      direction : input;
      capacitance : 0.0154871;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.207257, 0.295858, 0.630966", \
          "0.278988, 0.442659, 0.853942", \
          "0.389538, 0.632266, 1.31033" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.147129, 0.273533, 0.807351", \
          "0.276382, 0.45061, 0.892887", \
          "0.479008, 0.743408, 1.50067" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0862413, 0.116296, 0.179043", \
          "0.154085, 0.227941, 0.37826", \
          "0.240499, 0.398537, 0.748319" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0479941, 0.06375, 0.100275", \
          "0.132129, 0.161576, 0.232532", \
          "0.42927, 0.497823, 0.635687" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0169697, 0.017094, 0.0176314", \
          "0.023087, 0.0227012, 0.0218447", \
          "0.0506175, 0.049549, 0.0470115" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.0151451, 0.0126233, 0.00757012" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : 3713.56;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0076833;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0200936;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.235585"); }
        fall_constraint (scalar) { values ("0.412274"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.117793"); }
        fall_constraint (scalar) { values ("-0.235585"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0142429;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.02558, 1.21455, 1.88728", \
          "1.22442, 1.41351, 2.08632", \
          "1.624, 1.81328, 2.48596" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.566641, 0.826337, 1.87829", \
          "0.566445, 0.826206, 1.87829", \
          "0.5663, 0.826113, 1.8782" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.888328, 0.960508, 1.14701", \
          "1.10503, 1.17722, 1.36365", \
          "1.57299, 1.64491, 1.83113" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.188841, 0.238499, 0.377837", \
          "0.188756, 0.237962, 0.377833", \
          "0.188739, 0.237815, 0.3776" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("1.33672"); }
        fall_transition (scalar) { values ("0.237962"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0449446, 0.0452707, 0.0470688", \
          "0.046968, 0.0473009, 0.0491121", \
          "0.0611036, 0.0614378, 0.0632666" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0449446, 0.0452707, 0.0470688", \
          "0.046968, 0.0473009, 0.0491121", \
          "0.0611036, 0.0614378, 0.0632666" );
        }
      }
    }
  }
}
