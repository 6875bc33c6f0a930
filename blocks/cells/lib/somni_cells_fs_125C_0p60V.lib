/* SOMNI near-threshold cell set, fs/125C/0.60V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_125C_0p60V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 0.6;
  operating_conditions (fs_125C_0p60V) {
    process : 1; temperature : 125; voltage : 0.6;
  }
  default_operating_conditions : fs_125C_0p60V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 64.3507;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.00548, 4.02192, 16.0877");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.00548, 4.02192, 16.0877");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 169.849;
    leakage_power () { when : "!A"; value : 0.0650996; }
    leakage_power () { when : "A"; value : 339.632; }
    pin (A) {
      direction : input;
      capacitance : 0.00650653;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.400032, 0.897841, 2.32409", \
          "-0.683077, 0.333646, 2.60682", \
          "-6.10393, -4.42773, -0.251903" );
        }
        rise_transition (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.674886, 1.16203, 3.49712", \
          "1.30797, 2.30779, 4.32013", \
          "2.64219, 4.35117, 8.49891" );
        }
        cell_fall (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.93629, 1.30539, 2.62584", \
          "2.82051, 3.31646, 4.60789", \
          "9.34116, 10.4934, 12.7023" );
        }
        fall_transition (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.278351, 0.718874, 2.40414", \
          "0.735061, 0.912222, 2.40443", \
          "2.53944, 2.95078, 3.58231" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00418953, 0.00417897, 0.00409257", \
          "0.00482046, 0.00470451, 0.00447435", \
          "0.00783837, 0.00754689, 0.00690885" );
        }
        fall_power (energy_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0, 0, 0" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 339.697;
    leakage_power () { when : "!A"; value : 0.130199; }
    leakage_power () { when : "A"; value : 679.265; }
    pin (A) {
      direction : input;
      capacitance : 0.0130118;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.31108, 0.620406, 1.37381", \
          "-0.847451, -0.254177, 1.2558", \
          "-6.37287, -5.40318, -2.82132" );
        }
        rise_transition (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.594121, 0.840817, 1.89259", \
          "1.13696, 1.74651, 3.11627", \
          "2.37173, 3.35308, 5.98471" );
        }
        cell_fall (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.888551, 1.07627, 1.75132", \
          "2.72284, 3.04786, 3.74294", \
          "9.14086, 9.84481, 11.4379" );
        }
        fall_transition (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.241549, 0.441445, 1.28139", \
          "0.706213, 0.792136, 1.32875", \
          "2.4532, 2.73473, 3.21559" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00838044, 0.00837306, 0.0083097", \
          "0.00968154, 0.00953928, 0.00921846", \
          "0.0157724, 0.0154287, 0.0145748" );
        }
        fall_power (energy_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0, 0, 0" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : 1347.14;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00651308;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0193583;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("1.73566"); }
        fall_constraint (scalar) { values ("0"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-1.0414"); }
        fall_constraint (scalar) { values ("2.42993"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.011665;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "3.42653, 4.16912, 6.36643", \
          "5.39229, 6.12916, 8.31797", \
          "12.7787, 13.4986, 15.6563" );
        }
        rise_transition (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.81132, 2.67973, 5.55649", \
          "1.80804, 2.67994, 5.5604", \
          "1.93193, 2.76179, 5.6193" );
        }
        cell_fall (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "5.6252, 6.37835, 8.54173", \
          "7.57791, 8.33119, 10.4952", \
          "14.9605, 15.7026, 17.8646" );
        }
        fall_transition (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.78034, 2.34831, 4.16881", \
          "1.78108, 2.34821, 4.16873", \
          "1.76511, 2.33562, 4.16314" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("4.94715"); }
        fall_transition (scalar) { values ("2.34821"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0114246, 0.0112596, 0.0108057", \
          "0.0128598, 0.0126895, 0.0122262", \
          "0.0202231, 0.0201415, 0.0195703" );
        }
        fall_power (energy_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0114246, 0.0112596, 0.0108057", \
          "0.0128598, 0.0126895, 0.0122262", \
          "0.0202231, 0.0201415, 0.0195703" );
        }
      }
    }
  }
}
