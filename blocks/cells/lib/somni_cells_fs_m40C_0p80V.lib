/* SOMNI near-threshold cell set, fs/-40C/0.80V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_m40C_0p80V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 0.8;
  operating_conditions (fs_m40C_0p80V) {
    process : 1; temperature : -40; voltage : 0.8;
  }
  default_operating_conditions : fs_m40C_0p80V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 24;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.375, 1.5, 6");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.375, 1.5, 6");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 3.14539;
    leakage_power () { when : "!A"; value : 1.39177e-06; }
    leakage_power () { when : "A"; value : 6.29079; }
    pin (A) {
      direction : input;
      capacitance : 0.00610052;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.445447, 0.820325, 2.17785", \
          "0.699743, 1.22131, 2.57528", \
          "0.350991, 1.70278, 4.13362" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.300944, 0.848115, 2.90077", \
          "0.603437, 0.987127, 2.90084", \
          "1.56741, 2.40354, 3.83614" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.316737, 0.39569, 0.676907", \
          "0.978935, 1.14227, 1.44487", \
          "3.11123, 3.6198, 4.37601" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.063868, 0.148351, 0.501669", \
          "0.177524, 0.234173, 0.506685", \
          "0.627939, 0.748154, 0.972646" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00265542, 0.00280024, 0.00296488", \
          "0.00259327, 0.00266408, 0.00280272", \
          "0.00277944, 0.00276136, 0.00276464" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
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
    cell_leakage_power : 6.29079;
    leakage_power () { when : "!A"; value : 2.78354e-06; }
    leakage_power () { when : "A"; value : 12.5816; }
    pin (A) {
      direction : input;
      capacitance : 0.0122011;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.397416, 0.587854, 1.27709", \
          "0.599216, 0.936335, 1.67521", \
          "0.0957509, 0.960055, 2.74507" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.235318, 0.505892, 1.53214", \
          "0.535357, 0.75332, 1.56756", \
          "1.39084, 1.95948, 2.99617" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.304963, 0.347387, 0.490003", \
          "0.943499, 1.05605, 1.25706", \
          "2.99902, 3.35431, 3.95837" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0530435, 0.0918871, 0.265588", \
          "0.166464, 0.202677, 0.30603", \
          "0.603273, 0.683496, 0.84042" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00525087, 0.00544768, 0.00577552", \
          "0.00516194, 0.00524848, 0.00544624", \
          "0.0055681, 0.00553944, 0.00551464" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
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
    cell_leakage_power : 36.6302;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00616225;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0161089;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.7547"); }
        fall_constraint (scalar) { values ("0.90564"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.45282"); }
        fall_constraint (scalar) { values ("-0.30188"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0108705;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.48151, 2.8718, 4.23024", \
          "3.23231, 3.62256, 4.98036", \
          "5.91308, 6.30261, 7.65756" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.808019, 1.27992, 3.30096", \
          "0.807114, 1.27953, 3.30096", \
          "0.804159, 1.27844, 3.30099" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.62316, 2.8422, 3.38209", \
          "3.37063, 3.59023, 4.13088", \
          "6.10614, 6.32606, 6.86757" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.485296, 0.634233, 1.04699", \
          "0.486078, 0.634776, 1.04728", \
          "0.487483, 0.635928, 1.04782" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("3.43449"); }
        fall_transition (scalar) { values ("0.634776"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0147521, 0.0147807, 0.0148585", \
          "0.0144831, 0.0145123, 0.0145895", \
          "0.0140628, 0.0142518, 0.0143905" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0147521, 0.0147807, 0.0148585", \
          "0.0144831, 0.0145123, 0.0145895", \
          "0.0140628, 0.0142518, 0.0143905" );
        }
      }
    }
  }
}
