/* SOMNI near-threshold cell set, fs/25C/0.50V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_25C_0p50V) {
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
  operating_conditions (fs_25C_0p50V) {
    process : 1; temperature : 25; voltage : 0.5;
  }
  default_operating_conditions : fs_25C_0p50V;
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
    cell_leakage_power : 18.1836;
    leakage_power () { when : "!A"; value : 0.000222197; }
    leakage_power () { when : "A"; value : 36.367; }
    pin (A) {
      direction : input;
      capacitance : 0.00540924;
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
          values ( "-1.0004, 1.23676, 5.29247", \
          "-13.8726, -8.50879, 1.84226", \
          "-74.1486, -63.6052, -40.4381" );
        }
        rise_transition (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.94302, 4.36582, 7.05845", \
          "6.93692, 10.8166, 17.1579", \
          "15.9166, 24.6495, 41.5827" );
        }
        cell_fall (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "9.91765, 16.9088, 42.7593", \
          "27.3434, 33.8076, 59.1457", \
          "96.0778, 104.355, 127.828" );
        }
        fall_transition (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "5.37768, 14.7994, 50.1575", \
          "6.10192, 14.7961, 50.1572", \
          "15.43, 20.0751, 50.2004" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00306742, 0.00303361, 0.00289316", \
          "0.00332537, 0.00325356, 0.00307526", \
          "0.00458302, 0.00441307, 0.00405687" );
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
    cell_leakage_power : 36.3672;
    leakage_power () { when : "!A"; value : 0.000444395; }
    leakage_power () { when : "A"; value : 72.7341; }
    pin (A) {
      direction : input;
      capacitance : 0.0108172;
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
          values ( "-1.41271, 0.00816357, 2.9675", \
          "-14.82, -11.5175, -4.12861", \
          "-75.9222, -69.6386, -54.2322" );
        }
        rise_transition (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.64619, 3.58295, 5.43758", \
          "6.15006, 8.72328, 13.6084", \
          "14.3861, 19.7264, 31.8609" );
        }
        cell_fall (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "9.04535, 12.5415, 25.5772", \
          "26.5924, 29.7065, 42.1973", \
          "94.5984, 99.7326, 111.896" );
        }
        fall_transition (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "4.20872, 8.90615, 26.5842", \
          "5.25025, 9.07944, 26.5846", \
          "14.7157, 17.0616, 28.678" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00613693, 0.00610798, 0.00598263", \
          "0.00667493, 0.00658943, 0.00637358", \
          "0.00922454, 0.00901868, 0.00853623" );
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
    cell_leakage_power : 140.181;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00540914;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0165327;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("12.4291"); }
        fall_constraint (scalar) { values ("-22.3724"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-4.97164"); }
        fall_constraint (scalar) { values ("37.2873"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.00962578;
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
          values ( "27.0653, 32.228, 48.3073", \
          "43.8578, 49.0401, 65.1713", \
          "112.222, 117.414, 133.49" );
        }
        rise_transition (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "11.0891, 17.3412, 36.1152", \
          "11.145, 17.429, 36.2399", \
          "11.5273, 17.6909, 36.5015" );
        }
        cell_fall (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "35.3691, 43.0159, 69.4711", \
          "52.0146, 59.6597, 86.1148", \
          "120.103, 127.767, 154.195" );
        }
        fall_transition (delay_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "14.2083, 22.7999, 56.7796", \
          "14.2068, 22.8003, 56.7793", \
          "14.3591, 22.9528, 56.806" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("23.4585"); }
        fall_transition (scalar) { values ("22.8003"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00372142, 0.00335745, 0.00226168", \
          "0.00415079, 0.00378508, 0.00268603", \
          "0.00644202, 0.00606714, 0.00495563" );
        }
        fall_power (energy_tpl) {
          index_1 ("7.94174, 31.7669, 127.068");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00372142, 0.00335745, 0.00226168", \
          "0.00415079, 0.00378508, 0.00268603", \
          "0.00644202, 0.00606714, 0.00495563" );
        }
      }
    }
  }
}
