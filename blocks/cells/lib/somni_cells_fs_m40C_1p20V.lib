/* SOMNI near-threshold cell set, fs/-40C/1.20V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_m40C_1p20V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.2;
  operating_conditions (fs_m40C_1p20V) {
    process : 1; temperature : -40; voltage : 1.2;
  }
  default_operating_conditions : fs_m40C_1p20V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 16;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.25, 1, 4");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.25, 1, 4");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 6.66839;
    leakage_power () { when : "!A"; value : 2.47992e-06; }
    leakage_power () { when : "A"; value : 13.3368; }
    pin (A) {
      direction : input;
      capacitance : 0.00717196;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.232336, 0.40834, 1.06173", \
          "0.37106, 0.66629, 1.33011", \
          "0.395611, 0.991295, 2.28546" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.152797, 0.404666, 1.3883", \
          "0.329437, 0.546626, 1.39407", \
          "0.614137, 1.15992, 2.12261" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.104201, 0.142584, 0.215234", \
          "0.246716, 0.346196, 0.519283", \
          "0.599995, 0.848415, 1.28078" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0413935, 0.062645, 0.111657", \
          "0.107899, 0.150552, 0.236037", \
          "0.331842, 0.424182, 0.597763" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00576781, 0.00599208, 0.00651324", \
          "0.00652894, 0.00647496, 0.00645792", \
          "0.010385, 0.0100568, 0.0094002" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.00267335, 0.00191834, 0.00104738" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 13.3368;
    leakage_power () { when : "!A"; value : 4.95984e-06; }
    leakage_power () { when : "A"; value : 26.6735; }
    pin (A) {
      direction : input;
      capacitance : 0.0143123;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.2101, 0.298376, 0.626962", \
          "0.316883, 0.502395, 0.90361", \
          "0.299318, 0.647372, 1.52289" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.125608, 0.24213, 0.732547", \
          "0.285523, 0.429553, 0.798112", \
          "0.517672, 0.856192, 1.58073" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0952876, 0.121319, 0.172891", \
          "0.226288, 0.292396, 0.42006", \
          "0.551157, 0.713426, 1.03441" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0393948, 0.0518167, 0.0780235", \
          "0.0993216, 0.125868, 0.185175", \
          "0.313344, 0.37427, 0.495941" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0114678, 0.0117257, 0.0124002", \
          "0.0130811, 0.013006, 0.012903", \
          "0.0208916, 0.0204808, 0.0195648" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.0056841, 0.0046103, 0.00296102" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : -117.857;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00711241;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0181997;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.227161"); }
        fall_constraint (scalar) { values ("0.397531"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.11358"); }
        fall_constraint (scalar) { values ("-0.22716"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0128984;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.942336, 1.11823, 1.76479", \
          "1.18701, 1.36296, 2.00973", \
          "1.81771, 1.99389, 2.64117" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.451368, 0.699001, 1.67077", \
          "0.451212, 0.698891, 1.67075", \
          "0.451205, 0.698952, 1.67075" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.827159, 0.886408, 1.03546", \
          "1.08764, 1.147, 1.29588", \
          "1.77961, 1.83862, 1.98741" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.144253, 0.183395, 0.288783", \
          "0.144124, 0.183127, 0.288632", \
          "0.143569, 0.182902, 0.288409" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("1.32331"); }
        fall_transition (scalar) { values ("0.183127"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0358779, 0.0359586, 0.0364952", \
          "0.0355582, 0.0356357, 0.0361832", \
          "0.0382174, 0.0383215, 0.0388831" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0358779, 0.0359586, 0.0364952", \
          "0.0355582, 0.0356357, 0.0361832", \
          "0.0382174, 0.0383215, 0.0388831" );
        }
      }
    }
  }
}
