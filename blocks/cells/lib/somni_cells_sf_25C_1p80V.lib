/* SOMNI near-threshold cell set, sf/25C/1.80V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_25C_1p80V) {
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
  operating_conditions (sf_25C_1p80V) {
    process : 1; temperature : 25; voltage : 1.8;
  }
  default_operating_conditions : sf_25C_1p80V;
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
    cell_leakage_power : 0.0158407;
    leakage_power () { when : "!A"; value : 0.0129339; }
    leakage_power () { when : "A"; value : 0.0187476; }
    pin (A) {
      direction : input;
      capacitance : 0.00812139;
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
          values ( "0.178912, 0.339683, 0.942426", \
          "0.362104, 0.55316, 1.13359", \
          "0.97342, 1.25511, 2.0021" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.111927, 0.343569, 1.21811", \
          "0.173314, 0.378695, 1.21812", \
          "0.26954, 0.576305, 1.38995" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00777482, 0.0388928, 0.096305", \
          "-0.0826991, -0.0105001, 0.120202", \
          "-0.555803, -0.399582, -0.102656" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.029886, 0.0482625, 0.0842508", \
          "0.074166, 0.11009, 0.180336", \
          "0.211749, 0.289715, 0.433999" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0110244, 0.0113601, 0.0125202", \
          "0.0153582, 0.0148791, 0.0141094", \
          "0.0352483, 0.0338079, 0.0308548" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0.00225469, 0.00146919, 0.000596567", \
          "0.0215135, 0.0181002, 0.0129404" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 0.0316815;
    leakage_power () { when : "!A"; value : 0.0258678; }
    leakage_power () { when : "A"; value : 0.0374951; }
    pin (A) {
      direction : input;
      capacitance : 0.0162481;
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
          values ( "0.159008, 0.239158, 0.540816", \
          "0.330638, 0.443064, 0.745357", \
          "0.929275, 1.089, 1.53899" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0854923, 0.197885, 0.635025", \
          "0.13964, 0.256701, 0.644343", \
          "0.224279, 0.393446, 0.882541" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00154932, 0.0221425, 0.0626237", \
          "-0.0971733, -0.0496789, 0.0447353", \
          "-0.585213, -0.48582, -0.275125" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0273833, 0.0371645, 0.0628864", \
          "0.0664135, 0.0902503, 0.138779", \
          "0.195949, 0.247551, 0.349425" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.021952, 0.0222984, 0.0235411", \
          "0.0308889, 0.0302909, 0.0290349", \
          "0.0710578, 0.0692006, 0.0652244" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0.00497561, 0.00370056, 0.0020928", \
          "0.0443694, 0.0398727, 0.0314426" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : 27.0295;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00831;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0189879;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0692227"); }
        fall_constraint (scalar) { values ("0.346114"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.0346114"); }
        fall_constraint (scalar) { values ("-0.311502"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0148662;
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
          values ( "0.665471, 0.849001, 1.45342", \
          "0.646629, 0.830673, 1.43495", \
          "0.351695, 0.534811, 1.13979" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.388733, 0.616947, 1.48831", \
          "0.388695, 0.616905, 1.48831", \
          "0.388687, 0.616962, 1.48828" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.437823, 0.47445, 0.566634", \
          "0.438663, 0.474924, 0.566662", \
          "0.207856, 0.243985, 0.335404" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0930686, 0.116068, 0.180265", \
          "0.0926811, 0.115565, 0.179738", \
          "0.0930727, 0.115379, 0.179728" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("0.763979"); }
        fall_transition (scalar) { values ("0.115565"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0801119, 0.0807818, 0.0842694", \
          "0.0817898, 0.0824152, 0.0859255", \
          "0.098623, 0.0992761, 0.102792" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0801119, 0.0807818, 0.0842694", \
          "0.0817898, 0.0824152, 0.0859255", \
          "0.098623, 0.0992761, 0.102792" );
        }
      }
    }
  }
}
