/* SOMNI near-threshold cell set, sf/25C/1.20V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_25C_1p20V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (sf_25C_1p20V) {
    process : 1; temperature : 25; voltage : 1.2;
  }
  default_operating_conditions : sf_25C_1p20V;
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
    cell_leakage_power : 0.00793225;
    leakage_power () { when : "!A"; value : 0.00711134; }
    leakage_power () { when : "A"; value : 0.00875316; }
    pin (A) {
      direction : input;
      capacitance : 0.00740219;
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
          values ( "0.333437, 0.650481, 1.81405", \
          "0.655858, 0.993392, 2.13235", \
          "1.41701, 2.13617, 3.55364" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.207999, 0.644873, 2.28472", \
          "0.326379, 0.6694, 2.28475", \
          "0.703985, 1.26068, 2.49295" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0659503, 0.110489, 0.190036", \
          "0.0801952, 0.196237, 0.388946", \
          "-0.123949, 0.182695, 0.678456" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0451707, 0.0685331, 0.116894", \
          "0.114175, 0.162416, 0.260049", \
          "0.355227, 0.460688, 0.653921" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00454453, 0.0048672, 0.005541", \
          "0.0047451, 0.0047856, 0.00498516", \
          "0.00632678, 0.00611365, 0.00576624" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.000460804, 8.24708e-05, 0" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 0.0158645;
    leakage_power () { when : "!A"; value : 0.0142227; }
    leakage_power () { when : "A"; value : 0.0175063; }
    pin (A) {
      direction : input;
      capacitance : 0.0148039;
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
          values ( "0.292935, 0.45321, 1.04081", \
          "0.593797, 0.802275, 1.37258", \
          "1.28879, 1.73329, 2.72557" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.153716, 0.371732, 1.19143", \
          "0.279132, 0.441218, 1.19151", \
          "0.592121, 0.961441, 1.66822" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0577645, 0.0866931, 0.143699", \
          "0.0552565, 0.134566, 0.278773", \
          "-0.189044, 0.0200131, 0.399282" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0388759, 0.0548126, 0.0883433", \
          "0.103994, 0.135195, 0.202734", \
          "0.332424, 0.404337, 0.540321" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0089758, 0.00937009, 0.0102856", \
          "0.00948637, 0.00951205, 0.00970525", \
          "0.0127351, 0.0124613, 0.011908" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.00113736, 0.000511192, 0" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : -3.74516;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00744548;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0176312;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.143794"); }
        fall_constraint (scalar) { values ("0.647073"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0"); }
        fall_constraint (scalar) { values ("-0.431382"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0138169;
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
          values ( "1.27557, 1.59452, 2.76267", \
          "1.40647, 1.72553, 2.89387", \
          "1.54585, 1.8651, 3.03382" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.68309, 1.11249, 2.74598", \
          "0.683168, 1.11246, 2.74596", \
          "0.683007, 1.11246, 2.74599" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.01374, 1.08394, 1.25305", \
          "1.1543, 1.22415, 1.39268", \
          "1.37947, 1.44897, 1.61708" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.170976, 0.213083, 0.325496", \
          "0.170255, 0.212035, 0.324949", \
          "0.170297, 0.212001, 0.324767" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("1.69742"); }
        fall_transition (scalar) { values ("0.212035"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0328295, 0.0329341, 0.0333575", \
          "0.0321569, 0.0322712, 0.0326998", \
          "0.0324502, 0.0325623, 0.0329897" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0328295, 0.0329341, 0.0333575", \
          "0.0321569, 0.0322712, 0.0326998", \
          "0.0324502, 0.0325623, 0.0329897" );
        }
      }
    }
  }
}
