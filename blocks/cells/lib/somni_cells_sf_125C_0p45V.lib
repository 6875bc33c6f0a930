/* SOMNI near-threshold cell set, sf/125C/0.45V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_125C_0p45V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 0.45;
  operating_conditions (sf_125C_0p45V) {
    process : 1; temperature : 125; voltage : 0.45;
  }
  default_operating_conditions : sf_125C_0p45V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 783.952;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("12.2493, 48.997, 195.988");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("12.2493, 48.997, 195.988");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 0.465124;
    leakage_power () { when : "!A"; value : 0.196831; }
    leakage_power () { when : "A"; value : 0.733418; }
    pin (A) {
      direction : input;
      capacitance : 0.00598536;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "6.83376, 10.2963, 19.5355", \
          "11.7632, 20.8653, 36.8197", \
          "15.142, 34.6103, 73.962" );
        }
        rise_transition (delay_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "4.13716, 6.50091, 19.3938", \
          "11.5141, 17.0634, 25.4885", \
          "29.4527, 44.2701, 68.3321" );
        }
        cell_fall (delay_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "6.15565, 8.4286, 11.7501", \
          "13.2, 20.7923, 31.7014", \
          "25.6464, 43.7474, 76.864" );
        }
        fall_transition (delay_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.90835, 3.24386, 5.26627", \
          "10.0693, 11.9838, 13.5305", \
          "30.6449, 38.8616, 48.6376" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.000775274, 0.000770126, 0.00080803", \
          "0.00104507, 0.000990352, 0.0009127", \
          "0.00238616, 0.00223696, 0.00193429" );
        }
        fall_power (energy_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "5.42816e-05, 0, 0", \
          "0.00118106, 0.00087483, 0.000430455" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 0.930249;
    leakage_power () { when : "!A"; value : 0.393661; }
    leakage_power () { when : "A"; value : 1.46684; }
    pin (A) {
      direction : input;
      capacitance : 0.0119709;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "6.14288, 8.42579, 13.3713", \
          "10.0402, 15.8715, 27.7977", \
          "11.6968, 23.6458, 50.9766" );
        }
        rise_transition (delay_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "3.76712, 4.98608, 10.3603", \
          "10.2732, 14.2142, 20.5142", \
          "26.5948, 36.185, 55.1371" );
        }
        cell_fall (delay_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "5.59239, 7.27096, 9.83523", \
          "11.6008, 16.7762, 25.8424", \
          "22.3827, 33.6517, 58.1237" );
        }
        fall_transition (delay_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.86485, 3.08649, 3.60312", \
          "9.54034, 11.112, 12.8382", \
          "28.9094, 34.5681, 43.8421" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00153993, 0.00153694, 0.00157047", \
          "0.00211148, 0.00203964, 0.00190635", \
          "0.00482312, 0.00464344, 0.00421958" );
        }
        fall_power (energy_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0.0001517, 2.23118e-05, 0", \
          "0.00248128, 0.00208056, 0.00132776" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : 3.08322;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00600076;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0155119;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("7.08034"); }
        fall_constraint (scalar) { values ("14.1607"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-1.77009"); }
        fall_constraint (scalar) { values ("-8.85043"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0106875;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "22.9009, 25.5128, 34.8607", \
          "39.5842, 42.1918, 51.5218", \
          "74.029, 76.6413, 85.9479" );
        }
        rise_transition (delay_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "4.86721, 8.39996, 22.77", \
          "4.90783, 8.44945, 22.7683", \
          "4.94602, 8.46129, 22.7697" );
        }
        cell_fall (delay_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "23.1225, 24.9479, 29.4522", \
          "40.6394, 42.4821, 47.0026", \
          "79.1989, 81.1225, 85.7526" );
        }
        fall_transition (delay_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "3.97199, 5.13304, 8.70129", \
          "3.94178, 5.15433, 8.69057", \
          "4.30352, 5.38109, 8.87001" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("27.7694"); }
        fall_transition (scalar) { values ("5.15433"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00434994, 0.00436031, 0.00440758", \
          "0.00456855, 0.00457375, 0.00461582", \
          "0.00603346, 0.006042, 0.00608376" );
        }
        fall_power (energy_tpl) {
          index_1 ("12.2493, 48.997, 195.988");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00434994, 0.00436031, 0.00440758", \
          "0.00456855, 0.00457375, 0.00461582", \
          "0.00603346, 0.006042, 0.00608376" );
        }
      }
    }
  }
}
