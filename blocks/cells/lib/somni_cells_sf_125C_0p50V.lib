/* SOMNI near-threshold cell set, sf/125C/0.50V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_125C_0p50V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 0.5;
  operating_conditions (sf_125C_0p50V) {
    process : 1; temperature : 125; voltage : 0.5;
  }
  default_operating_conditions : sf_125C_0p50V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 340.704;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5.3235, 21.294, 85.1761");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("5.3235, 21.294, 85.1761");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 0.547746;
    leakage_power () { when : "!A"; value : 0.222976; }
    leakage_power () { when : "A"; value : 0.872517; }
    pin (A) {
      direction : input;
      capacitance : 0.00614736;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "3.84763, 5.78948, 12.651", \
          "7.22319, 11.8812, 20.1363", \
          "11.1687, 21.7856, 42.3384" );
        }
        rise_transition (delay_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.93131, 4.14154, 14.2212", \
          "5.54721, 8.27282, 15.2193", \
          "14.1484, 21.8326, 33.5469" );
        }
        cell_fall (delay_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.95144, 3.90036, 5.40978", \
          "6.71041, 10.1029, 14.6594", \
          "12.9697, 22.235, 37.4771" );
        }
        fall_transition (delay_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.18157, 1.30846, 2.5456", \
          "4.27755, 4.94252, 5.54767", \
          "13.7046, 17.1563, 20.4869" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.000887017, 0.000920347, 0.000992432", \
          "0.00105726, 0.00102608, 0.000999132", \
          "0.0019749, 0.00184714, 0.00161113" );
        }
        fall_power (energy_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.000705727, 0.000461047, 0.000168022" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 1.09549;
    leakage_power () { when : "!A"; value : 0.445952; }
    leakage_power () { when : "A"; value : 1.74503; }
    pin (A) {
      direction : input;
      capacitance : 0.0122951;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "3.49731, 4.63987, 8.0878", \
          "6.32283, 9.34352, 15.3734", \
          "9.25547, 15.8468, 30.4601" );
        }
        rise_transition (delay_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.75105, 2.66879, 7.45212", \
          "4.92492, 6.87013, 10.2077", \
          "12.5959, 17.7146, 27.1699" );
        }
        cell_fall (delay_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.74664, 3.41938, 4.48588", \
          "5.95415, 8.34835, 12.2366", \
          "11.2012, 17.1748, 29.0663" );
        }
        fall_transition (delay_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.09562, 1.23848, 1.59152", \
          "4.09671, 4.64437, 5.23026", \
          "12.8903, 15.4358, 18.9437" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00177416, 0.00179731, 0.00190406", \
          "0.00212845, 0.00208381, 0.00201786", \
          "0.00399517, 0.00383741, 0.00348866" );
        }
        fall_power (energy_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.00151621, 0.00117683, 0.000626355" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : 5.67947;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00608094;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0156469;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("3.85542"); }
        fall_constraint (scalar) { values ("6.74698"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.963854"); }
        fall_constraint (scalar) { values ("-4.81927"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0109746;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "13.3443, 15.2315, 22.0963", \
          "21.2381, 23.1325, 29.994", \
          "39.1686, 41.0629, 47.9144" );
        }
        rise_transition (delay_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "3.42105, 6.15229, 16.8291", \
          "3.42868, 6.15364, 16.83", \
          "3.44223, 6.15772, 16.8308" );
        }
        cell_fall (delay_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "13.5846, 14.7171, 17.3836", \
          "21.8266, 22.9584, 25.6336", \
          "41.6114, 42.7479, 45.4367" );
        }
        fall_transition (delay_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.43982, 3.14116, 5.07536", \
          "2.46688, 3.1308, 5.08061", \
          "2.49119, 3.16269, 5.08979" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("17.6371"); }
        fall_transition (scalar) { values ("3.1308"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00543187, 0.00544413, 0.00550013", \
          "0.00545979, 0.00547078, 0.00552774", \
          "0.00632587, 0.006337, 0.00638883" );
        }
        fall_power (energy_tpl) {
          index_1 ("5.3235, 21.294, 85.1761");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00543187, 0.00544413, 0.00550013", \
          "0.00545979, 0.00547078, 0.00552774", \
          "0.00632587, 0.006337, 0.00638883" );
        }
      }
    }
  }
}
