/* SOMNI near-threshold cell set, fs/125C/1.80V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_125C_1p80V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.8;
  operating_conditions (fs_125C_1p80V) {
    process : 1; temperature : 125; voltage : 1.8;
  }
  default_operating_conditions : fs_125C_1p80V;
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
    cell_leakage_power : 866.371;
    leakage_power () { when : "!A"; value : 0.257452; }
    leakage_power () { when : "A"; value : 1732.48; }
    pin (A) {
      direction : input;
      capacitance : 0.00833228;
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
          values ( "0.150191, 0.260155, 0.676466", \
          "0.280181, 0.432948, 0.845373", \
          "0.724798, 0.938866, 1.52758" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.105825, 0.275264, 0.941631", \
          "0.169982, 0.343245, 0.949364", \
          "0.290691, 0.529952, 1.23174" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.025303, 0.0586854, 0.123348", \
          "-0.0297069, 0.0447701, 0.187985", \
          "-0.359225, -0.210756, 0.100131" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0372502, 0.0558907, 0.101486", \
          "0.0922037, 0.129469, 0.210026", \
          "0.278786, 0.353771, 0.506622" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0176238, 0.0177425, 0.018612", \
          "0.0280185, 0.027026, 0.0250555", \
          "0.0738485, 0.0714176, 0.0660615" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0.00488341, 0.00306361, 0.000580688", \
          "0.0439745, 0.0384323, 0.0286325" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 1732.74;
    leakage_power () { when : "!A"; value : 0.514905; }
    leakage_power () { when : "A"; value : 3464.97; }
    pin (A) {
      direction : input;
      capacitance : 0.0166656;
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
          values ( "0.136249, 0.191346, 0.398694", \
          "0.25682, 0.343173, 0.579764", \
          "0.690698, 0.813356, 1.15587" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0871782, 0.166668, 0.49742", \
          "0.141566, 0.244231, 0.535851", \
          "0.257051, 0.38493, 0.792539" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.019085, 0.0404289, 0.0854656", \
          "-0.0434654, 0.00343471, 0.104426", \
          "-0.384624, -0.295021, -0.0831991" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0317922, 0.0451331, 0.0733357", \
          "0.0857112, 0.108338, 0.161907", \
          "0.264552, 0.312306, 0.415405" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0352612, 0.0352965, 0.0360249", \
          "0.0563757, 0.0551823, 0.0523632", \
          "0.148533, 0.145592, 0.138567" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0.010591, 0.00798642, 0.00383778", \
          "0.089909, 0.0830503, 0.0682098" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : 5461.91;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00840256;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0209439;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0940383"); }
        fall_constraint (scalar) { values ("0.282115"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.0313461"); }
        fall_constraint (scalar) { values ("-0.219423"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0153569;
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
          values ( "0.609595, 0.727684, 1.15022", \
          "0.63413, 0.752307, 1.17483", \
          "0.481671, 0.599857, 1.02223" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.345163, 0.509647, 1.16341", \
          "0.345022, 0.509532, 1.16341", \
          "0.345115, 0.509613, 1.16334" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.444749, 0.48454, 0.590066", \
          "0.489421, 0.52918, 0.634571", \
          "0.394161, 0.433722, 0.538951" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.105892, 0.133902, 0.216437", \
          "0.10553, 0.133862, 0.21606", \
          "0.106025, 0.133812, 0.215912" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("0.671526"); }
        fall_transition (scalar) { values ("0.133862"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.103424, 0.104565, 0.110552", \
          "0.111434, 0.112607, 0.118611", \
          "0.157339, 0.158488, 0.164509" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.103424, 0.104565, 0.110552", \
          "0.111434, 0.112607, 0.118611", \
          "0.157339, 0.158488, 0.164509" );
        }
      }
    }
  }
}
