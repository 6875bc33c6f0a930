/* SOMNI near-threshold cell set, sf/-40C/0.80V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_m40C_0p80V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 0.8;
  operating_conditions (sf_m40C_0p80V) {
    process : 1; temperature : -40; voltage : 0.8;
  }
  default_operating_conditions : sf_m40C_0p80V;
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
    cell_leakage_power : 1.52519e-05;
    leakage_power () { when : "!A"; value : 2.67042e-05; }
    leakage_power () { when : "A"; value : 3.79956e-06; }
    pin (A) {
      direction : input;
      capacitance : 0.00608802;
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
          values ( "1.44976, 3.25354, 9.76063", \
          "2.10211, 3.87268, 10.3345", \
          "4.93444, 6.67648, 13.1032" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.16692, 3.62252, 12.8315", \
          "1.16694, 3.62253, 12.8315", \
          "1.38368, 3.62251, 12.8315" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.247185, 0.303781, 0.445983", \
          "0.718243, 0.877923, 1.14144", \
          "2.05712, 2.57861, 3.33448" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0590688, 0.0918551, 0.254763", \
          "0.156859, 0.23069, 0.354328", \
          "0.555285, 0.719098, 0.969299" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00193849, 0.00210736, 0.00230224", \
          "0.00181512, 0.001932, 0.00202907", \
          "0.00172027, 0.00180856, 0.00153506" );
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
    cell_leakage_power : 3.05038e-05;
    leakage_power () { when : "!A"; value : 5.34085e-05; }
    leakage_power () { when : "A"; value : 7.59913e-06; }
    pin (A) {
      direction : input;
      capacitance : 0.012177;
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
          values ( "1.2121, 2.13818, 5.44354", \
          "1.87148, 2.77523, 6.03845", \
          "4.67033, 5.59338, 8.82664" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.86002, 2.08776, 6.69216", \
          "0.859985, 2.08776, 6.69217", \
          "1.17619, 2.14756, 6.69214" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.237668, 0.273461, 0.351866", \
          "0.683221, 0.793309, 0.99195", \
          "1.93412, 2.31027, 2.91726" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0527027, 0.0706708, 0.141449", \
          "0.14121, 0.192913, 0.283476", \
          "0.517493, 0.634975, 0.827459" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00379844, 0.00403864, 0.00444432", \
          "0.00357279, 0.00374528, 0.00401375", \
          "0.0033983, 0.00352768, 0.00372503" );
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
    cell_leakage_power : -1.98574;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00607729;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0146777;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.686185"); }
        fall_constraint (scalar) { values ("3.77401"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0"); }
        fall_constraint (scalar) { values ("-0.686184"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0111562;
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
          values ( "5.91682, 7.65981, 14.0862", \
          "6.49118, 8.23421, 14.6609", \
          "8.41969, 10.1629, 16.5902" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "3.35041, 5.77986, 14.954", \
          "3.35039, 5.77989, 14.954", \
          "3.3504, 5.77985, 14.9539" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "6.47606, 6.84049, 7.60193", \
          "7.04084, 7.40844, 8.17307", \
          "9.00518, 9.37188, 10.1357" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.94918, 1.13507, 1.50183", \
          "0.950297, 1.13621, 1.50228", \
          "0.951543, 1.13717, 1.50277" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("11.3227"); }
        fall_transition (scalar) { values ("1.13621"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0129469, 0.012956, 0.0043939", \
          "0.0127213, 0.0127249, 0.00211964", \
          "0.0137824, 0.0136692, 0" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0129469, 0.012956, 0.0043939", \
          "0.0127213, 0.0127249, 0.00211964", \
          "0.0137824, 0.0136692, 0" );
        }
      }
    }
  }
}
