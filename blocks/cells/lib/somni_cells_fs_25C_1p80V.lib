/* SOMNI near-threshold cell set, fs/25C/1.80V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_25C_1p80V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions (fs_25C_1p80V) {
    process : 1; temperature : 25; voltage : 1.8;
  }
  default_operating_conditions : fs_25C_1p80V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 10.6667;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.166667, 0.666667, 2.66667");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.166667, 0.666667, 2.66667");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 164.396;
    leakage_power () { when : "!A"; value : 0.00129212; }
    leakage_power () { when : "A"; value : 328.791; }
    pin (A) {
      direction : input;
      capacitance : 0.008136;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.142613, 0.244632, 0.630027", \
          "0.266786, 0.41881, 0.808538", \
          "0.670481, 0.888391, 1.48515" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0961272, 0.247224, 0.848985", \
          "0.159438, 0.320643, 0.857956", \
          "0.258201, 0.499524, 1.16334" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0238583, 0.0541515, 0.11147", \
          "-0.0208587, 0.0474759, 0.176509", \
          "-0.304965, -0.164483, 0.121194" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0319113, 0.0496873, 0.0858628", \
          "0.0799623, 0.113908, 0.184384", \
          "0.236558, 0.307916, 0.447706" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0148341, 0.0149745, 0.015786", \
          "0.0229232, 0.0221805, 0.0207189", \
          "0.0586237, 0.0566874, 0.0525906" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0.00530205, 0.00390575, 0.00210229", \
          "0.0391014, 0.0344868, 0.0266489" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 328.792;
    leakage_power () { when : "!A"; value : 0.00258423; }
    leakage_power () { when : "A"; value : 657.582; }
    pin (A) {
      direction : input;
      capacitance : 0.0162975;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.12859, 0.180664, 0.372963", \
          "0.242779, 0.330386, 0.560454", \
          "0.636246, 0.760027, 1.1112" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0801672, 0.150141, 0.447796", \
          "0.131685, 0.229247, 0.489614", \
          "0.22396, 0.353662, 0.755155" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0179575, 0.0376832, 0.0776873", \
          "-0.0337426, 0.00962196, 0.101429", \
          "-0.32979, -0.243667, -0.0464382" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0290101, 0.0390972, 0.0642626", \
          "0.073957, 0.0955336, 0.142596", \
          "0.222759, 0.268828, 0.365207" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0296767, 0.029744, 0.0304572", \
          "0.0461003, 0.0452062, 0.0431015", \
          "0.117957, 0.115531, 0.110099" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0.0112451, 0.00921744, 0.00613134", \
          "0.0798816, 0.0740742, 0.0619788" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : 2207.53;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00826444;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0202502;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0841244"); }
        fall_constraint (scalar) { values ("0.280415"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.0280415"); }
        fall_constraint (scalar) { values ("-0.224332"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0151122;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.538431, 0.645557, 1.03563", \
          "0.565694, 0.672995, 1.06307", \
          "0.447463, 0.554889, 0.945023" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.296552, 0.447436, 1.04143", \
          "0.296357, 0.44745, 1.04143", \
          "0.296359, 0.447457, 1.04138" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.39569, 0.429394, 0.517831", \
          "0.442186, 0.475716, 0.564045", \
          "0.377961, 0.411317, 0.499365" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0877766, 0.110827, 0.177237", \
          "0.0872889, 0.110545, 0.176904", \
          "0.0873595, 0.110347, 0.176445" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("0.62226"); }
        fall_transition (scalar) { values ("0.110545"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0936195, 0.0944731, 0.0989302", \
          "0.0990656, 0.0999468, 0.104445", \
          "0.133771, 0.134619, 0.139166" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0936195, 0.0944731, 0.0989302", \
          "0.0990656, 0.0999468, 0.104445", \
          "0.133771, 0.134619, 0.139166" );
        }
      }
    }
  }
}
