/* SOMNI near-threshold cell set, fs/-40C/0.60V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_m40C_0p60V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 0.6;
  operating_conditions (fs_m40C_0p60V) {
    process : 1; temperature : -40; voltage : 0.6;
  }
  default_operating_conditions : fs_m40C_0p60V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 487.528;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("7.61763, 30.4705, 121.882");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("7.61763, 30.4705, 121.882");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 1.86917;
    leakage_power () { when : "!A"; value : 9.37661e-07; }
    leakage_power () { when : "A"; value : 3.73834; }
    pin (A) {
      direction : input;
      capacitance : 0.00528552;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.07335, 3.01689, 6.38017", \
          "-4.91615, 0.48259, 9.59422", \
          "-42.737, -28.7395, -3.92799" );
        }
        rise_transition (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.4207, 3.4439, 5.81912", \
          "6.93, 9.55543, 13.7683", \
          "18.57, 26.966, 38.3473" );
        }
        cell_fall (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "6.89855, 8.98411, 16.644", \
          "22.935, 25.7519, 33.3426", \
          "78.1812, 87.3262, 100.51" );
        }
        fall_transition (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.54524, 4.0903, 13.9432", \
          "3.7096, 4.77745, 13.9436", \
          "13.076, 15.0826, 18.1662" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00162454, 0.00167153, 0.00168054", \
          "0.00170041, 0.0016924, 0.001698", \
          "0.0021776, 0.00210053, 0.0019734" );
        }
        fall_power (energy_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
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
    cell_leakage_power : 3.73834;
    leakage_power () { when : "!A"; value : 1.87532e-06; }
    leakage_power () { when : "A"; value : 7.47668; }
    pin (A) {
      direction : input;
      capacitance : 0.0105718;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.682392, 1.96066, 4.4656", \
          "-5.98898, -2.43088, 4.44878", \
          "-45.3394, -36.4554, -17.9832" );
        }
        rise_transition (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.17191, 2.88659, 4.21478", \
          "6.33123, 8.18058, 11.3724", \
          "16.7234, 22.6274, 32.2119" );
        }
        cell_fall (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "6.63489, 7.69118, 11.5553", \
          "22.2947, 24.3005, 28.2831", \
          "76.2642, 82.4969, 93.4073" );
        }
        fall_transition (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.30117, 2.44616, 7.37532", \
          "3.60697, 3.91897, 7.46921", \
          "12.5365, 14.124, 16.0483" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00323013, 0.00330702, 0.00337998", \
          "0.00340532, 0.00339126, 0.00338466", \
          "0.00438446, 0.0042854, 0.00408581" );
        }
        fall_power (energy_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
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
    cell_leakage_power : 9.84977;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00521755;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0144709;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("1.62872"); }
        fall_constraint (scalar) { values ("-11.4011"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("1.62872"); }
        fall_constraint (scalar) { values ("19.5447"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.00927027;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "17.597, 19.834, 25.4209", \
          "34.3306, 36.5648, 42.1465", \
          "99.0059, 101.262, 106.873" );
        }
        rise_transition (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "4.34821, 6.36942, 11.1005", \
          "4.33919, 6.36081, 11.095", \
          "4.55144, 6.46415, 11.1432" );
        }
        cell_fall (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "20.0324, 22.3689, 30.3698", \
          "36.7535, 39.0894, 47.0886", \
          "101.564, 103.917, 111.929" );
        }
        fall_transition (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "4.22657, 6.8447, 16.6222", \
          "4.23262, 6.84709, 16.6225", \
          "4.40036, 6.92563, 16.6289" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("14.5132"); }
        fall_transition (scalar) { values ("6.84709"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0077432, 0.00775388, 0.00776706", \
          "0.00775014, 0.00776267, 0.00777662", \
          "0.00863982, 0.008489, 0.00855398" );
        }
        fall_power (energy_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0077432, 0.00775388, 0.00776706", \
          "0.00775014, 0.00776267, 0.00777662", \
          "0.00863982, 0.008489, 0.00855398" );
        }
      }
    }
  }
}
