/* SOMNI near-threshold cell set, fs/-40C/0.50V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_m40C_0p50V) {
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
  operating_conditions (fs_m40C_0p50V) {
    process : 1; temperature : -40; voltage : 0.5;
  }
  default_operating_conditions : fs_m40C_0p50V;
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
    cell_leakage_power : 1.34725;
    leakage_power () { when : "!A"; value : 7.4116e-07; }
    leakage_power () { when : "A"; value : 2.69449; }
    pin (A) {
      direction : input;
      capacitance : 0.00484936;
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
          values ( "-6.2157, 1.5714, 14.0621", \
          "-63.1405, -39.3653, -2.01788", \
          "-349.325, -289.73, -180.781" );
        }
        rise_transition (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "11.0698, 14.1623, 19.4971", \
          "33.577, 43.8416, 56.4054", \
          "87.5414, 127.02, 176.165" );
        }
        cell_fall (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "50.1619, 84.4475, 211.516", \
          "139.89, 173.096, 299.235", \
          "488.265, 534.206, 656.308" );
        }
        fall_transition (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "25.1707, 70.4855, 240.304", \
          "27.5848, 70.4862, 240.303", \
          "71.3705, 91.0069, 240.29" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00170114, 0.00169488, 0.0016833", \
          "0.00181647, 0.00178696, 0.00172705", \
          "0.00237681, 0.00228157, 0.0021066" );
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
    cell_leakage_power : 2.69449;
    leakage_power () { when : "!A"; value : 1.48232e-06; }
    leakage_power () { when : "A"; value : 5.38898; }
    pin (A) {
      direction : input;
      capacitance : 0.00969814;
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
          values ( "-7.80118, -2.56353, 7.03326", \
          "-67.9051, -52.1006, -22.6657", \
          "-360.023, -322.968, -242.445" );
        }
        rise_transition (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "10.1932, 12.6206, 16.4826", \
          "30.8995, 38.8751, 49.6487", \
          "79.3712, 106.306, 151.344" );
        }
        cell_fall (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "45.8364, 63.0731, 126.937", \
          "135.87, 152.22, 215.108", \
          "479.284, 509.399, 574.156" );
        }
        fall_transition (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "19.57, 42.1966, 127.087", \
          "23.4951, 42.3794, 127.089", \
          "68.2621, 77.8394, 132.905" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00339579, 0.00347754, 0.00342489", \
          "0.00364361, 0.00360629, 0.00352679", \
          "0.0047885, 0.00466883, 0.00441345" );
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
    cell_leakage_power : 10.6958;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00484608;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0143409;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("23.5757"); }
        fall_constraint (scalar) { values ("-153.242"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0"); }
        fall_constraint (scalar) { values ("176.818"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.00844028;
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
          values ( "120.768, 132.272, 157.829", \
          "209.224, 220.703, 246.207", \
          "566.788, 578.405, 603.164" );
        }
        rise_transition (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "25.9832, 33.2773, 51.6853", \
          "25.9407, 33.24, 51.548", \
          "26.9522, 33.3084, 49.3242" );
        }
        cell_fall (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "159.397, 194.635, 322.412", \
          "247.67, 282.909, 410.673", \
          "604.961, 640.083, 767.617" );
        }
        fall_transition (delay_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "56.5922, 100.291, 266.993", \
          "56.5918, 100.299, 266.953", \
          "56.6912, 100.396, 266.97" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("91.1223"); }
        fall_transition (scalar) { values ("100.299"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00512296, 0.00507789, 0.00495206", \
          "0.00545464, 0.00541002, 0.00528378", \
          "0.0071768, 0.00713593, 0.00700658" );
        }
        fall_power (energy_tpl) {
          index_1 ("40.3315, 161.326, 645.303");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00512296, 0.00507789, 0.00495206", \
          "0.00545464, 0.00541002, 0.00528378", \
          "0.0071768, 0.00713593, 0.00700658" );
        }
      }
    }
  }
}
