/* SOMNI near-threshold cell set, sf/-40C/1.00V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_m40C_1p00V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1;
  operating_conditions (sf_m40C_1p00V) {
    process : 1; temperature : -40; voltage : 1;
  }
  default_operating_conditions : sf_m40C_1p00V;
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
    cell_leakage_power : 2.11744e-05;
    leakage_power () { when : "!A"; value : 3.65998e-05; }
    leakage_power () { when : "A"; value : 5.74898e-06; }
    pin (A) {
      direction : input;
      capacitance : 0.00670165;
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
          values ( "0.587181, 1.21663, 3.50478", \
          "1.08628, 1.70031, 3.96358", \
          "2.75644, 3.7347, 5.9968" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.397898, 1.24286, 4.41209", \
          "0.420411, 1.24281, 4.41209", \
          "1.03055, 1.58862, 4.41206" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.131473, 0.176844, 0.262207", \
          "0.316103, 0.443974, 0.65288", \
          "0.685797, 1.07674, 1.64852" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0458935, 0.0732688, 0.132408", \
          "0.124307, 0.179206, 0.280678", \
          "0.422711, 0.532413, 0.734413" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00297118, 0.0032147, 0.0036339", \
          "0.00281337, 0.0029652, 0.0032077", \
          "0.00273857, 0.0028204, 0.00296538" );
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
    cell_leakage_power : 4.23488e-05;
    leakage_power () { when : "!A"; value : 7.31997e-05; }
    leakage_power () { when : "A"; value : 1.1498e-05; }
    pin (A) {
      direction : input;
      capacitance : 0.0134025;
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
          values ( "0.505088, 0.826641, 1.9849", \
          "1.00834, 1.31807, 2.45796", \
          "2.55446, 3.20967, 4.5036" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.29267, 0.714628, 2.29926", \
          "0.332981, 0.714867, 2.29923", \
          "0.918828, 1.27381, 2.41326" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.120887, 0.152161, 0.212859", \
          "0.287594, 0.376607, 0.533927", \
          "0.593204, 0.875782, 1.33114" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0443647, 0.0580111, 0.0918567", \
          "0.114046, 0.147951, 0.221244", \
          "0.399947, 0.473104, 0.616346" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00583645, 0.0061712, 0.0067869", \
          "0.00556109, 0.0057707, 0.0061405", \
          "0.00544709, 0.0055506, 0.0057667" );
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
    cell_leakage_power : 3.22936;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00663152;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0159223;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.262928"); }
        fall_constraint (scalar) { values ("1.18318"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0"); }
        fall_constraint (scalar) { values ("-0.525856"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.011843;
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
          values ( "2.22763, 2.84487, 5.11222", \
          "2.53775, 3.15513, 5.42263", \
          "3.35311, 3.97067, 6.23852" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.21642, 2.05243, 5.21172", \
          "1.21651, 2.05249, 5.21174", \
          "1.21653, 2.05248, 5.21171" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.0469, 2.16569, 2.43493", \
          "2.35521, 2.47374, 2.74299", \
          "3.25131, 3.36938, 3.63822" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.297926, 0.364956, 0.521394", \
          "0.297618, 0.364865, 0.521204", \
          "0.298292, 0.36533, 0.521462" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("3.71765"); }
        fall_transition (scalar) { values ("0.364865"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0212144, 0.021244, 0.0212509", \
          "0.0207731, 0.0208034, 0.0207835", \
          "0.0204063, 0.0204366, 0.0199151" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0212144, 0.021244, 0.0212509", \
          "0.0207731, 0.0208034, 0.0207835", \
          "0.0204063, 0.0204366, 0.0199151" );
        }
      }
    }
  }
}
