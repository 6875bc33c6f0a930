/* SOMNI near-threshold cell set, sf/-40C/0.45V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_m40C_0p45V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 0.45;
  operating_conditions (sf_m40C_0p45V) {
    process : 1; temperature : -40; voltage : 0.45;
  }
  default_operating_conditions : sf_m40C_0p45V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 5939.31;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("92.8017, 371.207, 1484.83");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("92.8017, 371.207, 1484.83");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 6.89833e-06;
    leakage_power () { when : "!A"; value : 1.2451e-05; }
    leakage_power () { when : "A"; value : 1.34565e-06; }
    pin (A) {
      direction : input;
      capacitance : 0.00475307;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
          index_2 ("0.002, 0.01, 0.04");
          values ( "253.156, 556.657, 1665.83", \
          "438.825, 740.138, 1848.05", \
          "1199.98, 1502.03, 2607.72" );
        }
        rise_transition (delay_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
          index_2 ("0.002, 0.01, 0.04");
          values ( "237.692, 726.561, 2559.73", \
          "237.69, 726.573, 2559.74", \
          "308.897, 728.212, 2559.74" );
        }
        cell_fall (delay_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
          index_2 ("0.002, 0.01, 0.04");
          values ( "72.4355, 84.5485, 124.868", \
          "233.623, 272.208, 324.753", \
          "702.689, 858.982, 1053.22" );
        }
        fall_transition (delay_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
          index_2 ("0.002, 0.01, 0.04");
          values ( "11.0795, 22.4723, 73.7043", \
          "44.1961, 53.837, 80.1705", \
          "182.955, 212.529, 235.539" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.000562953, 0.000595295, 0.00062772", \
          "0.000535526, 0.000562841, 0.000590124", \
          "0.000512883, 0.000535149, 0.000525104" );
        }
        fall_power (energy_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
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
    cell_leakage_power : 1.37967e-05;
    leakage_power () { when : "!A"; value : 2.4902e-05; }
    leakage_power () { when : "A"; value : 2.6913e-06; }
    pin (A) {
      direction : input;
      capacitance : 0.00950596;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
          index_2 ("0.002, 0.01, 0.04");
          values ( "213.65, 368.451, 928.369", \
          "400.005, 552.956, 1110.88", \
          "1148.53, 1315.99, 1871.49" );
        }
        rise_transition (delay_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
          index_2 ("0.002, 0.01, 0.04");
          values ( "176.617, 421.048, 1337.61", \
          "176.613, 421.033, 1337.62", \
          "274.593, 447.619, 1337.65" );
        }
        cell_fall (delay_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
          index_2 ("0.002, 0.01, 0.04");
          values ( "70.3312, 77.841, 97.9943", \
          "224.43, 252.565, 295.949", \
          "663.929, 780.566, 950.994" );
        }
        fall_transition (delay_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
          index_2 ("0.002, 0.01, 0.04");
          values ( "10.6647, 15.3491, 38.632", \
          "41.1221, 49.4623, 58.8813", \
          "174.05, 199.099, 224.826" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00110898, 0.00115865, 0.00122689", \
          "0.00105696, 0.0010986, 0.00115673", \
          "0.00101358, 0.00104713, 0.00109571" );
        }
        fall_power (energy_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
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
    cell_leakage_power : 0.0938606;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.004671;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0117824;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("338.58"); }
        fall_constraint (scalar) { values ("761.805"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-84.645"); }
        fall_constraint (scalar) { values ("-169.29"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.00821253;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1083.04, 1380.19, 2483.48", \
          "1274.33, 1571.49, 2674.82", \
          "1939.21, 2236.43, 3339.92" );
        }
        rise_transition (delay_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
          index_2 ("0.002, 0.01, 0.04");
          values ( "516.397, 1048.24, 2909.72", \
          "516.361, 1048.23, 2909.71", \
          "516.352, 1048.08, 2909.57" );
        }
        cell_fall (delay_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1673.82, 1806.42, 2055.09", \
          "1898.49, 2031.48, 2280.52", \
          "2604.71, 2737.66, 2986.67" );
        }
        fall_transition (delay_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
          index_2 ("0.002, 0.01, 0.04");
          values ( "317.717, 376.773, 481.54", \
          "318.446, 377.226, 481.727", \
          "318.455, 377.222, 481.709" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("2415.05"); }
        fall_transition (scalar) { values ("377.226"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00350627, 0.00350789, 0.00259236", \
          "0.00347086, 0.00346097, 0.00215509", \
          "0.00346534, 0.00343295, 0" );
        }
        fall_power (energy_tpl) {
          index_1 ("92.8017, 371.207, 1484.83");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00350627, 0.00350789, 0.00259236", \
          "0.00347086, 0.00346097, 0.00215509", \
          "0.00346534, 0.00343295, 0" );
        }
      }
    }
  }
}
