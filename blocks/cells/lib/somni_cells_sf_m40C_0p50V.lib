/* SOMNI near-threshold cell set, sf/-40C/0.50V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_m40C_0p50V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 0.5;
  operating_conditions (sf_m40C_0p50V) {
    process : 1; temperature : -40; voltage : 0.5;
  }
  default_operating_conditions : sf_m40C_0p50V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 2581.21;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("40.3315, 161.326, 645.303");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("40.3315, 161.326, 645.303");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 7.93763e-06;
    leakage_power () { when : "!A"; value : 1.42512e-05; }
    leakage_power () { when : "A"; value : 1.62405e-06; }
    pin (A) {
      direction : input;
      capacitance : 0.00494458;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "93.3802, 198.553, 583.056", \
          "174.286, 278.642, 662.391", \
          "498.208, 608.749, 991.606" );
        }
        rise_transition (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "81.4888, 249.694, 880.489", \
          "81.487, 249.694, 880.489", \
          "126.251, 255.072, 880.494" );
        }
        cell_fall (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "29.5472, 33.6015, 43.9249", \
          "94.2971, 110.034, 130.695", \
          "284.298, 347.106, 425.723" );
        }
        fall_transition (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "5.3332, 6.76728, 18.9212", \
          "17.8622, 22.0155, 26.4801", \
          "73.3824, 85.6104, 95.9283" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.000695733, 0.000736098, 0.000784735", \
          "0.000661983, 0.000695843, 0.000736808", \
          "0.000633439, 0.000661121, 0.000693289" );
        }
        fall_power (energy_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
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
    cell_leakage_power : 1.58753e-05;
    leakage_power () { when : "!A"; value : 2.85024e-05; }
    leakage_power () { when : "A"; value : 3.24811e-06; }
    pin (A) {
      direction : input;
      capacitance : 0.009885;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "79.6781, 133.338, 327.367", \
          "160.837, 213.804, 407.057", \
          "475.965, 544.487, 736.665" );
        }
        rise_transition (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "60.4508, 144.565, 459.958", \
          "60.4474, 144.565, 459.956", \
          "117.33, 166.487, 459.969" );
        }
        cell_fall (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "28.5138, 31.1859, 37.0471", \
          "90.5687, 102.017, 119.782", \
          "268.77, 315.561, 384.237" );
        }
        fall_transition (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "5.35247, 5.48234, 10.4144", \
          "16.7151, 20.1755, 23.9239", \
          "69.7456, 80.0109, 91.0109" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00137034, 0.00143226, 0.0015187", \
          "0.00130644, 0.0013582, 0.0014305", \
          "0.00125243, 0.00129405, 0.00135445" );
        }
        fall_power (energy_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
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
    cell_leakage_power : 0.0758227;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00504394;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0121864;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("112.695"); }
        fall_constraint (scalar) { values ("281.736"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-28.1736"); }
        fall_constraint (scalar) { values ("-56.3473"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0086595;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "372.08, 475.13, 857.401", \
          "453.246, 556.307, 938.596", \
          "722.468, 825.552, 1207.88" );
        }
        rise_transition (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "184.984, 374.102, 1004.76", \
          "184.992, 374.062, 1004.75", \
          "184.97, 374.155, 1004.65" );
        }
        cell_fall (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "536.639, 577.184, 653.683", \
          "635.528, 676.167, 752.773", \
          "923.201, 963.832, 1040.43" );
        }
        fall_transition (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "99.5832, 118.293, 150.26", \
          "99.8199, 118.46, 150.337", \
          "99.83, 118.476, 150.325" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("834.077"); }
        fall_transition (scalar) { values ("118.46"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00441188, 0.00441366, 0.00417475", \
          "0.00436411, 0.00436577, 0.00396192", \
          "0.00431369, 0.00432408, 0.00193821" );
        }
        fall_power (energy_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00441188, 0.00441366, 0.00417475", \
          "0.00436411, 0.00436577, 0.00396192", \
          "0.00431369, 0.00432408, 0.00193821" );
        }
      }
    }
  }
}
