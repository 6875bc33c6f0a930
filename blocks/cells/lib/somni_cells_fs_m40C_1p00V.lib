/* SOMNI near-threshold cell set, fs/-40C/1.00V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_m40C_1p00V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1;
  operating_conditions (fs_m40C_1p00V) {
    process : 1; temperature : -40; voltage : 1;
  }
  default_operating_conditions : fs_m40C_1p00V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 19.2;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.3, 1.2, 4.8");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.3, 1.2, 4.8");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 4.74482;
    leakage_power () { when : "!A"; value : 1.90863e-06; }
    leakage_power () { when : "A"; value : 9.48964; }
    pin (A) {
      direction : input;
      capacitance : 0.00672162;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.307518, 0.553135, 1.45679", \
          "0.479654, 0.866823, 1.77176", \
          "0.286199, 1.18557, 2.94416" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.20381, 0.559796, 1.91741", \
          "0.443624, 0.712457, 1.91775", \
          "0.973313, 1.66823, 2.79075" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.175243, 0.221943, 0.318828", \
          "0.490302, 0.614416, 0.822583", \
          "1.42919, 1.77009, 2.32268" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0509962, 0.07022, 0.168802", \
          "0.133747, 0.181993, 0.281235", \
          "0.435131, 0.539881, 0.735641" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00403695, 0.0042331, 0.0046036", \
          "0.00419612, 0.0042211, 0.004334", \
          "0.00539955, 0.0052622, 0.0050242" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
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
    cell_leakage_power : 9.48965;
    leakage_power () { when : "!A"; value : 3.81726e-06; }
    leakage_power () { when : "A"; value : 18.9793; }
    pin (A) {
      direction : input;
      capacitance : 0.0134417;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.276236, 0.400134, 0.856336", \
          "0.406526, 0.653925, 1.17893", \
          "0.12975, 0.679142, 1.92672" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.164422, 0.33344, 1.01227", \
          "0.390119, 0.563679, 1.07085", \
          "0.835531, 1.29474, 2.16172" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.166433, 0.196715, 0.257421", \
          "0.464409, 0.548167, 0.704002", \
          "1.35869, 1.58816, 2.01227" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0436804, 0.0613396, 0.100535", \
          "0.125579, 0.155359, 0.222722", \
          "0.413512, 0.4835, 0.620584" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0080015, 0.0082468, 0.0087895", \
          "0.0083881, 0.0084087, 0.0085187", \
          "0.0108492, 0.0106771, 0.0103107" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.000119024, 0, 0" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : 37.5031;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00668782;
    }
    pin (D) {
      direction : input;
      capacitance : 0.017395;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.342216"); }
        fall_constraint (scalar) { values ("0.513324"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.171108"); }
        fall_constraint (scalar) { values ("-0.256662"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0122848;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.37221, 1.6148, 2.50759", \
          "1.81058, 2.0533, 2.94624", \
          "3.12278, 3.36587, 4.25915" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.532359, 0.950339, 2.29179", \
          "0.531174, 0.949913, 2.29183", \
          "0.531235, 0.950362, 2.29186" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.32064, 1.41498, 1.6484", \
          "1.76564, 1.86004, 2.09372", \
          "3.14278, 3.2372, 3.47084" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.222745, 0.284282, 0.449705", \
          "0.222947, 0.284637, 0.450038", \
          "0.222897, 0.284746, 0.450157" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("1.95819"); }
        fall_transition (scalar) { values ("0.284637"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.024095, 0.0241185, 0.0243207", \
          "0.0236523, 0.0236759, 0.0238798", \
          "0.0240627, 0.0240782, 0.0241925" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.024095, 0.0241185, 0.0243207", \
          "0.0236523, 0.0236759, 0.0238798", \
          "0.0240627, 0.0240782, 0.0241925" );
        }
      }
    }
  }
}
