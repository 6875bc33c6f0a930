/* SOMNI near-threshold cell set, sf/25C/0.45V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_25C_0p45V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.45;
  operating_conditions (sf_25C_0p45V) {
    process : 1; temperature : 25; voltage : 0.45;
  }
  default_operating_conditions : sf_25C_0p45V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 1169.52;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.2737, 73.095, 292.38");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("18.2737, 73.095, 292.38");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 0.00173444;
    leakage_power () { when : "!A"; value : 0.00194989; }
    leakage_power () { when : "A"; value : 0.001519; }
    pin (A) {
      direction : input;
      capacitance : 0.005217;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
          index_2 ("0.002, 0.01, 0.04");
          values ( "24.6502, 45.0011, 118.801", \
          "57.8014, 78.0669, 151.662", \
          "150.643, 203.859, 286.467" );
        }
        rise_transition (delay_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
          index_2 ("0.002, 0.01, 0.04");
          values ( "14.7961, 44.8505, 157.637", \
          "19.6914, 45.002, 157.637", \
          "70.6304, 86.9967, 162.75" );
        }
        cell_fall (delay_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
          index_2 ("0.002, 0.01, 0.04");
          values ( "13.9757, 16.9274, 26.6279", \
          "40.5851, 50.7477, 63.9627", \
          "102.291, 143.058, 193.231" );
        }
        fall_transition (delay_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.9237, 5.29669, 17.4937", \
          "11.7081, 13.7368, 19.4029", \
          "49.5781, 54.9152, 59.9384" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.000594793, 0.000640032, 0.000690814", \
          "0.0005626, 0.000595531, 0.000641179", \
          "0.000564549, 0.000574597, 0.000600319" );
        }
        fall_power (energy_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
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
    cell_leakage_power : 0.00346889;
    leakage_power () { when : "!A"; value : 0.00389979; }
    leakage_power () { when : "A"; value : 0.00303799; }
    pin (A) {
      direction : input;
      capacitance : 0.0104324;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
          index_2 ("0.002, 0.01, 0.04");
          values ( "21.9939, 32.3921, 69.7943", \
          "54.2956, 65.6655, 102.703", \
          "138.619, 176.37, 237.739" );
        }
        rise_transition (delay_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
          index_2 ("0.002, 0.01, 0.04");
          values ( "11.043, 26.0644, 82.4472", \
          "17.7215, 27.9434, 82.447", \
          "65.8631, 79.3007, 104.366" );
        }
        cell_fall (delay_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
          index_2 ("0.002, 0.01, 0.04");
          values ( "13.465, 15.297, 20.1606", \
          "38.1202, 45.6329, 56.7926", \
          "92.2064, 122.64, 166.879" );
        }
        fall_transition (delay_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.7827, 3.65102, 9.19986", \
          "11.199, 12.7514, 14.7767", \
          "48.0197, 52.4169, 57.4721" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0011677, 0.00123442, 0.00133195", \
          "0.00111105, 0.00115682, 0.00123344", \
          "0.00112707, 0.00113668, 0.00117044" );
        }
        fall_power (energy_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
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
    cell_leakage_power : 0.0242892;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00520044;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0130776;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("27.2701"); }
        fall_constraint (scalar) { values ("47.7226"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0"); }
        fall_constraint (scalar) { values ("-20.4525"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.00918987;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
          index_2 ("0.002, 0.01, 0.04");
          values ( "99.191, 119.045, 192.444", \
          "135.398, 155.258, 228.669", \
          "248.444, 268.319, 341.749" );
        }
        rise_transition (delay_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
          index_2 ("0.002, 0.01, 0.04");
          values ( "32.0173, 63.4132, 181.518", \
          "31.9999, 63.4096, 181.518", \
          "32.0102, 63.4097, 181.52" );
        }
        cell_fall (delay_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
          index_2 ("0.002, 0.01, 0.04");
          values ( "116.118, 126.055, 147.6", \
          "153.671, 163.62, 185.192", \
          "272.168, 282.138, 303.746" );
        }
        fall_transition (delay_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
          index_2 ("0.002, 0.01, 0.04");
          values ( "21.3471, 26.867, 40.6249", \
          "21.4211, 26.9111, 40.6496", \
          "21.5145, 26.9678, 40.6683" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("167.238"); }
        fall_transition (scalar) { values ("26.9111"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00379786, 0.00380012, 0.00380072", \
          "0.00374368, 0.00374632, 0.00374711", \
          "0.00373494, 0.0035508, 0.00389747" );
        }
        fall_power (energy_tpl) {
          index_1 ("18.2737, 73.095, 292.38");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00379786, 0.00380012, 0.00380072", \
          "0.00374368, 0.00374632, 0.00374711", \
          "0.00373494, 0.0035508, 0.00389747" );
        }
      }
    }
  }
}
