/* SOMNI near-threshold cell set, fs/25C/0.80V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_25C_0p80V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.8;
  operating_conditions (fs_25C_0p80V) {
    process : 1; temperature : 25; voltage : 0.8;
  }
  default_operating_conditions : fs_25C_0p80V;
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
    cell_leakage_power : 39.5946;
    leakage_power () { when : "!A"; value : 0.000406841; }
    leakage_power () { when : "A"; value : 79.1887; }
    pin (A) {
      direction : input;
      capacitance : 0.0065078;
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
          values ( "0.397169, 0.732833, 1.95507", \
          "0.48878, 1.02572, 2.26575", \
          "-0.324931, 0.854108, 3.28749" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.294706, 0.797231, 2.70983", \
          "0.639403, 1.02911, 2.71356", \
          "1.33326, 2.33149, 4.03024" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.296709, 0.369614, 0.618019", \
          "0.872392, 1.05093, 1.35033", \
          "2.67179, 3.18014, 3.99255" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0641049, 0.133312, 0.445656", \
          "0.201234, 0.261858, 0.470391", \
          "0.693522, 0.832845, 1.0771" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00302041, 0.00316286, 0.00334638", \
          "0.0031704, 0.00317942, 0.00324798", \
          "0.00424358, 0.00411022, 0.00387478" );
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
    cell_leakage_power : 79.1891;
    leakage_power () { when : "!A"; value : 0.000813681; }
    leakage_power () { when : "A"; value : 158.377; }
    pin (A) {
      direction : input;
      capacitance : 0.0130155;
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
          values ( "0.354621, 0.523952, 1.14405", \
          "0.389736, 0.728342, 1.45913", \
          "-0.523436, 0.182315, 1.86547" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.238339, 0.478389, 1.43467", \
          "0.561121, 0.816179, 1.5322", \
          "1.14696, 1.78383, 3.07732" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.284327, 0.326741, 0.453163", \
          "0.834737, 0.956124, 1.17667", \
          "2.56839, 2.90804, 3.53961" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0599019, 0.0880814, 0.237526", \
          "0.190557, 0.227725, 0.316958", \
          "0.663287, 0.759391, 0.934099" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0059891, 0.00616964, 0.00651708", \
          "0.00634166, 0.0063438, 0.0064034", \
          "0.00853564, 0.00836908, 0.0080106" );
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
    cell_leakage_power : 324.193;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00653067;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0172905;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.682638"); }
        fall_constraint (scalar) { values ("0.682638"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.409583"); }
        fall_constraint (scalar) { values ("-0.273055"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.011762;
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
          values ( "2.14403, 2.51261, 3.74868", \
          "2.84474, 3.21312, 4.44813", \
          "5.19017, 5.55681, 6.78759" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.86947, 1.29463, 3.17293", \
          "0.867357, 1.29364, 3.17294", \
          "0.860241, 1.29085, 3.17295" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.37396, 2.57639, 3.07846", \
          "3.07379, 3.27666, 3.77969", \
          "5.47926, 5.68233, 6.18613" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.472201, 0.603656, 0.978213", \
          "0.472963, 0.604773, 0.97859", \
          "0.473853, 0.605576, 0.979016" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("3.12437"); }
        fall_transition (scalar) { values ("0.604773"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0162788, 0.0163191, 0.0165531", \
          "0.0161054, 0.0161487, 0.0163788", \
          "0.0168769, 0.017032, 0.0172283" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0162788, 0.0163191, 0.0165531", \
          "0.0161054, 0.0161487, 0.0163788", \
          "0.0168769, 0.017032, 0.0172283" );
        }
      }
    }
  }
}
