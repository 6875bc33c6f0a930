/* SOMNI near-threshold cell set, sf/25C/1.00V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_25C_1p00V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1;
  operating_conditions (sf_25C_1p00V) {
    process : 1; temperature : 25; voltage : 1;
  }
  default_operating_conditions : sf_25C_1p00V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 19.2;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.3, 1.2, 4.8");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.3, 1.2, 4.8");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 0.00588092;
    leakage_power () { when : "!A"; value : 0.00550786; }
    leakage_power () { when : "A"; value : 0.00625397; }
    pin (A) {
      direction : input;
      capacitance : 0.0070042;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.494628, 0.996522, 2.82088", \
          "0.933668, 1.42392, 3.22134", \
          "2.05289, 3.06353, 5.0179" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.324972, 1.00619, 3.56177", \
          "0.409543, 1.00721, 3.56174", \
          "1.05616, 1.68182, 3.64865" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.120478, 0.171919, 0.265857", \
          "0.249554, 0.393058, 0.624288", \
          "0.367648, 0.79776, 1.43236" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0518872, 0.0803228, 0.149794", \
          "0.142036, 0.197943, 0.310673", \
          "0.484828, 0.598446, 0.811745" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00315226, 0.00341588, 0.00388998", \
          "0.00306571, 0.00318178, 0.00342398", \
          "0.00336615, 0.00333158, 0.00333358" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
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
    cell_leakage_power : 0.0117618;
    leakage_power () { when : "!A"; value : 0.0110157; }
    leakage_power () { when : "A"; value : 0.0125079; }
    pin (A) {
      direction : input;
      capacitance : 0.0140082;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.429806, 0.685174, 1.60967", \
          "0.853775, 1.12272, 2.02468", \
          "1.85586, 2.51265, 3.8323" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.239492, 0.580131, 1.85794", \
          "0.353745, 0.612775, 1.85798", \
          "0.919211, 1.35153, 2.2318" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.109396, 0.144072, 0.211412", \
          "0.217454, 0.317969, 0.492793", \
          "0.269511, 0.575101, 1.08076" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0477951, 0.0661111, 0.101569", \
          "0.131184, 0.166577, 0.24417", \
          "0.459817, 0.537757, 0.685708" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00620068, 0.00654506, 0.00723836", \
          "0.00609445, 0.00623186, 0.00656226", \
          "0.00674998, 0.00669576, 0.00664426" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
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
    cell_leakage_power : -14.8497;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0069309;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0168127;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.226835"); }
        fall_constraint (scalar) { values ("0.90734"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0"); }
        fall_constraint (scalar) { values ("-0.45367"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0126389;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.95508, 2.45039, 4.26006", \
          "2.22663, 2.72202, 4.53205", \
          "2.82974, 3.32526, 5.13584" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.02545, 1.69508, 4.23959", \
          "1.02546, 1.6951, 4.23957", \
          "1.02545, 1.6951, 4.23959" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.69668, 1.80635, 2.06317", \
          "1.9668, 2.07639, 2.33328", \
          "2.66587, 2.77476, 3.03114" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.265698, 0.329063, 0.493148", \
          "0.265288, 0.328585, 0.492767", \
          "0.265083, 0.329219, 0.492702" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("2.94524"); }
        fall_transition (scalar) { values ("0.328585"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0222291, 0.0222752, 0.0223912", \
          "0.0217237, 0.0217686, 0.0218819", \
          "0.0213697, 0.0214146, 0.0213193" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0222291, 0.0222752, 0.0223912", \
          "0.0217237, 0.0217686, 0.0218819", \
          "0.0213697, 0.0214146, 0.0213193" );
        }
      }
    }
  }
}
