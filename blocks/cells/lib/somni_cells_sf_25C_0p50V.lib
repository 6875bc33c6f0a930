/* SOMNI near-threshold cell set, sf/25C/0.50V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_25C_0p50V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.5;
  operating_conditions (sf_25C_0p50V) {
    process : 1; temperature : 25; voltage : 0.5;
  }
  default_operating_conditions : sf_25C_0p50V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 508.271;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("7.94174, 31.7669, 127.068");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("7.94174, 31.7669, 127.068");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 0.00202098;
    leakage_power () { when : "!A"; value : 0.00222167; }
    leakage_power () { when : "A"; value : 0.0018203; }
    pin (A) {
      direction : input;
      capacitance : 0.00539894;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "11.8067, 22.1953, 59.7896", \
          "26.2686, 36.4446, 73.9219", \
          "69.4095, 92.696, 132.315" );
        }
        rise_transition (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "7.34056, 22.3129, 78.4885", \
          "8.78131, 22.3137, 78.4884", \
          "30.1294, 37.4187, 79.4225" );
        }
        cell_fall (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "5.95075, 7.07148, 10.5602", \
          "17.5282, 21.6197, 26.9308", \
          "45.7897, 62.1824, 82.4823" );
        }
        fall_transition (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.19799, 2.01276, 6.26976", \
          "4.6721, 5.557, 7.35625", \
          "19.6683, 22.0305, 24.3362" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.000746722, 0.000804237, 0.000871597", \
          "0.000702852, 0.000746377, 0.000804997", \
          "0.000691948, 0.000711365, 0.000749598" );
        }
        fall_power (energy_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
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
    cell_leakage_power : 0.00404197;
    leakage_power () { when : "!A"; value : 0.00444335; }
    leakage_power () { when : "A"; value : 0.00364059; }
    pin (A) {
      direction : input;
      capacitance : 0.0107898;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "10.4532, 15.7662, 34.8279", \
          "24.7297, 30.1113, 48.9969", \
          "64.1357, 80.6669, 107.633" );
        }
        rise_transition (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "5.46743, 12.9536, 41.0362", \
          "7.57712, 13.3429, 41.0375", \
          "28.0844, 33.8997, 47.9859" );
        }
        cell_fall (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "5.74432, 6.47374, 8.23711", \
          "16.536, 19.5566, 24.0894", \
          "41.7247, 53.9714, 71.7957" );
        }
        fall_transition (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.17914, 1.36348, 3.30517", \
          "4.44587, 5.13443, 6.00199", \
          "19.0045, 20.9088, 23.1966" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00146533, 0.00155047, 0.00167589", \
          "0.00138668, 0.00144792, 0.00154724", \
          "0.001378, 0.00140033, 0.0014559" );
        }
        fall_power (energy_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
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
    cell_leakage_power : 0.555782;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00530376;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0134637;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("12.4925"); }
        fall_constraint (scalar) { values ("21.8619"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0"); }
        fall_constraint (scalar) { values ("-9.36937"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0095714;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "46.6587, 56.7702, 94.1005", \
          "62.2868, 72.3976, 109.734", \
          "111.159, 121.278, 158.627" );
        }
        rise_transition (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "16.2299, 31.9919, 90.7443", \
          "16.2241, 31.9915, 90.7443", \
          "16.2265, 31.9948, 90.7439" );
        }
        cell_fall (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "54.3291, 58.6649, 67.8914", \
          "70.6174, 74.9549, 84.1976", \
          "122.046, 126.394, 135.648" );
        }
        fall_transition (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "9.59401, 11.9378, 17.4183", \
          "9.61752, 11.9451, 17.418", \
          "9.6435, 11.9745, 17.4294" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("81.6751"); }
        fall_transition (scalar) { values ("11.9451"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00479589, 0.00479872, 0.00479742", \
          "0.00472091, 0.00472433, 0.00472381", \
          "0.00475214, 0.00456051, 0.0046176" );
        }
        fall_power (energy_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00479589, 0.00479872, 0.00479742", \
          "0.00472091, 0.00472433, 0.00472381", \
          "0.00475214, 0.00456051, 0.0046176" );
        }
      }
    }
  }
}
