/* SOMNI near-threshold cell set, sf/25C/0.80V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_25C_0p80V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.8;
  operating_conditions (sf_25C_0p80V) {
    process : 1; temperature : 25; voltage : 0.8;
  }
  default_operating_conditions : sf_25C_0p80V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 24;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.375, 1.5, 6");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.375, 1.5, 6");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 0.00411976;
    leakage_power () { when : "!A"; value : 0.00406957; }
    leakage_power () { when : "A"; value : 0.00416995; }
    pin (A) {
      direction : input;
      capacitance : 0.00646431;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.916093, 1.93489, 5.5986", \
          "1.49853, 2.49039, 6.12259", \
          "3.5548, 4.94494, 8.53736" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.65798, 2.02805, 7.16715", \
          "0.664291, 2.02801, 7.16716", \
          "1.49877, 2.38583, 7.16714" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.227858, 0.289949, 0.43374", \
          "0.601262, 0.78526, 1.07668", \
          "1.46909, 2.08478, 2.93923" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0647299, 0.0976666, 0.257489", \
          "0.184809, 0.256584, 0.391934", \
          "0.68685, 0.826099, 1.07831" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0020488, 0.00223916, 0.00251802", \
          "0.00192082, 0.0020426, 0.00223362", \
          "0.00188167, 0.00193788, 0.00204636" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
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
    cell_leakage_power : 0.00823952;
    leakage_power () { when : "!A"; value : 0.00813914; }
    leakage_power () { when : "A"; value : 0.0083399; }
    pin (A) {
      direction : input;
      capacitance : 0.012929;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.78206, 1.30493, 3.16964", \
          "1.3717, 1.87413, 3.70798", \
          "3.26824, 4.19957, 6.14309" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.486741, 1.17165, 3.74101", \
          "0.509191, 1.1716, 3.74107", \
          "1.33935, 1.84181, 3.82014" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.214285, 0.256018, 0.340149", \
          "0.559359, 0.689034, 0.911618", \
          "1.32076, 1.77151, 2.47147" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0600274, 0.0825818, 0.145033", \
          "0.16943, 0.21638, 0.313642", \
          "0.656903, 0.751577, 0.930871" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00401414, 0.00427783, 0.00474111", \
          "0.00378973, 0.00395679, 0.00425287", \
          "0.00374511, 0.00381159, 0.00396975" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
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
    cell_leakage_power : 0.322853;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00644299;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0157604;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.444897"); }
        fall_constraint (scalar) { values ("1.77959"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0"); }
        fall_constraint (scalar) { values ("-0.444897"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0117908;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "3.81921, 4.80526, 8.42166", \
          "4.35262, 5.33877, 8.95563", \
          "5.92266, 6.90914, 10.5269" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.97439, 3.31934, 8.42937", \
          "1.97434, 3.31941, 8.4294", \
          "1.97435, 3.31937, 8.42939" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "3.74337, 3.9796, 4.50617", \
          "4.25603, 4.49419, 5.02247", \
          "5.92042, 6.15747, 6.68529" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.571036, 0.70058, 1.00744", \
          "0.571203, 0.700814, 1.00767", \
          "0.571907, 0.701317, 1.00778" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("6.36014"); }
        fall_transition (scalar) { values ("0.700814"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0137421, 0.0137597, 0.0133808", \
          "0.0134553, 0.0134732, 0.0128661", \
          "0.0131428, 0.0131652, 0.0100297" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0137421, 0.0137597, 0.0133808", \
          "0.0134553, 0.0134732, 0.0128661", \
          "0.0131428, 0.0131652, 0.0100297" );
        }
      }
    }
  }
}
