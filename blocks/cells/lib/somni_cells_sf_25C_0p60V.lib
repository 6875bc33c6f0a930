/* SOMNI near-threshold cell set, sf/25C/0.60V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_25C_0p60V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.6;
  operating_conditions (sf_25C_0p60V) {
    process : 1; temperature : 25; voltage : 0.6;
  }
  default_operating_conditions : sf_25C_0p60V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 96;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.5, 6, 24");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.5, 6, 24");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 0.00264826;
    leakage_power () { when : "!A"; value : 0.00279632; }
    leakage_power () { when : "A"; value : 0.00250019; }
    pin (A) {
      direction : input;
      capacitance : 0.00577017;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "3.38456, 6.97881, 19.9083", \
          "5.96709, 9.49897, 22.3876", \
          "15.4427, 20.2705, 33.0475" );
        }
        rise_transition (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.41575, 7.38805, 26.0357", \
          "2.42571, 7.38814, 26.0356", \
          "5.70069, 8.54398, 26.0356" );
        }
        cell_fall (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.12409, 1.33729, 2.01775", \
          "3.34056, 4.05436, 5.06146", \
          "9.16566, 11.9289, 15.4537" );
        }
        fall_transition (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.220966, 0.390363, 1.21688", \
          "0.776642, 0.984401, 1.41774", \
          "3.20003, 3.69962, 4.29039" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00112662, 0.00122064, 0.00133294", \
          "0.0010511, 0.00112263, 0.00121906", \
          "0.00100759, 0.00105245, 0.00112239" );
        }
        fall_power (energy_tpl) {
          index_1 ("1.5, 6, 24");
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
    cell_leakage_power : 0.00529651;
    leakage_power () { when : "!A"; value : 0.00559264; }
    leakage_power () { when : "A"; value : 0.00500039; }
    pin (A) {
      direction : input;
      capacitance : 0.0115296;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.91051, 4.75787, 11.331", \
          "5.51213, 7.30756, 13.8213", \
          "14.3776, 17.7431, 24.5303" );
        }
        rise_transition (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.79508, 4.27986, 13.6038", \
          "1.85234, 4.27985, 13.6037", \
          "5.25131, 6.62263, 13.7971" );
        }
        cell_fall (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.08394, 1.22022, 1.5646", \
          "3.17069, 3.6893, 4.50907", \
          "8.48316, 10.5397, 13.577" );
        }
        fall_transition (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.217823, 0.25993, 0.64234", \
          "0.72986, 0.878157, 1.11543", \
          "3.06918, 3.45608, 3.97375" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.002208, 0.00234572, 0.00255434", \
          "0.00206963, 0.00217229, 0.00233396", \
          "0.00199786, 0.00205643, 0.00216836" );
        }
        fall_power (energy_tpl) {
          index_1 ("1.5, 6, 24");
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
    cell_leakage_power : 2.91839;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00571843;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0142653;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("3.40363"); }
        fall_constraint (scalar) { values ("7.65816"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0"); }
        fall_constraint (scalar) { values ("-1.70181"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0103242;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "14.1288, 17.6045, 30.41", \
          "16.9453, 20.4217, 33.2288", \
          "26.1346, 29.6123, 42.4228" );
        }
        rise_transition (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "5.78547, 11.5015, 30.259", \
          "5.7856, 11.5004, 30.259", \
          "5.78533, 11.5022, 30.259" );
        }
        cell_fall (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "15.93, 17.0616, 19.4433", \
          "18.7958, 19.9322, 22.3193", \
          "28.4492, 29.5854, 31.9736" );
        }
        fall_transition (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.63201, 3.21922, 4.51119", \
          "2.63654, 3.22357, 4.51282", \
          "2.64347, 3.22761, 4.51543" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("25.4361"); }
        fall_transition (scalar) { values ("3.22357"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00723513, 0.00723995, 0.00718349", \
          "0.00711427, 0.00711914, 0.00701951", \
          "0.00700878, 0.00701171, 0.00577311" );
        }
        fall_power (energy_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00723513, 0.00723995, 0.00718349", \
          "0.00711427, 0.00711914, 0.00701951", \
          "0.00700878, 0.00701171, 0.00577311" );
        }
      }
    }
  }
}
