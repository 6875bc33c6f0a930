/* SOMNI near-threshold cell set, fs/25C/1.20V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_25C_1p20V) {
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
  operating_conditions (fs_25C_1p20V) {
    process : 1; temperature : 25; voltage : 1.2;
  }
  default_operating_conditions : fs_25C_1p20V;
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
    cell_leakage_power : 79.5253;
    leakage_power () { when : "!A"; value : 0.000710663; }
    leakage_power () { when : "A"; value : 159.05; }
    pin (A) {
      direction : input;
      capacitance : 0.00742366;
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
          values ( "0.231178, 0.409687, 1.07521", \
          "0.345451, 0.639248, 1.31643", \
          "0.405228, 0.917664, 2.15853" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.16329, 0.425994, 1.45494", \
          "0.33049, 0.574845, 1.46489", \
          "0.558367, 1.08943, 2.1853" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0996443, 0.142293, 0.222013", \
          "0.214464, 0.32128, 0.509859", \
          "0.457032, 0.709515, 1.17028" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.046124, 0.0684055, 0.128078", \
          "0.119733, 0.166084, 0.261604", \
          "0.37257, 0.472379, 0.661138" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00646474, 0.00666298, 0.00718882", \
          "0.00798902, 0.0078409, 0.0076375", \
          "0.0152173, 0.0146822, 0.0135753" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.00557006, 0.00433837, 0.00263658" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 159.051;
    leakage_power () { when : "!A"; value : 0.00142133; }
    leakage_power () { when : "A"; value : 318.1; }
    pin (A) {
      direction : input;
      capacitance : 0.0148448;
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
          values ( "0.208761, 0.297996, 0.632271", \
          "0.29424, 0.473757, 0.884204", \
          "0.325191, 0.617232, 1.4095" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.13551, 0.25684, 0.768867", \
          "0.282404, 0.442559, 0.843593", \
          "0.474069, 0.782216, 1.55356" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0909488, 0.118997, 0.175555", \
          "0.19357, 0.263184, 0.401416", \
          "0.409469, 0.570725, 0.905788" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0436577, 0.057004, 0.0867454", \
          "0.111796, 0.140343, 0.205279", \
          "0.352208, 0.418453, 0.550037" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0128786, 0.0130888, 0.0137377", \
          "0.0160324, 0.0158451, 0.0154746", \
          "0.0306313, 0.0299642, 0.0284588" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.0116386, 0.00998556, 0.0070566" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : 643.169;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0073741;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0189903;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.231702"); }
        fall_constraint (scalar) { values ("0.405478"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.115851"); }
        fall_constraint (scalar) { values ("-0.231702"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0135411;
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
          values ( "0.984952, 1.16555, 1.82474", \
          "1.20952, 1.39021, 2.04963", \
          "1.73559, 1.91648, 2.57631" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.498203, 0.752111, 1.76445", \
          "0.498077, 0.752063, 1.76445", \
          "0.497886, 0.751962, 1.7644" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.859153, 0.924919, 1.09195", \
          "1.09926, 1.16471, 1.3317", \
          "1.69061, 1.75583, 1.92277" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.164428, 0.207913, 0.328528", \
          "0.163439, 0.207456, 0.328198", \
          "0.163334, 0.206761, 0.327554" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("1.34952"); }
        fall_transition (scalar) { values ("0.207456"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0391198, 0.0393199, 0.0404071", \
          "0.0395269, 0.0397074, 0.0408178", \
          "0.0459064, 0.0461253, 0.0472351" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0391198, 0.0393199, 0.0404071", \
          "0.0395269, 0.0397074, 0.0408178", \
          "0.0459064, 0.0461253, 0.0472351" );
        }
      }
    }
  }
}
