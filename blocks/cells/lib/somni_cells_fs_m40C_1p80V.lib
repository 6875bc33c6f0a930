/* SOMNI near-threshold cell set, fs/-40C/1.80V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_m40C_1p80V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.8;
  operating_conditions (fs_m40C_1p80V) {
    process : 1; temperature : -40; voltage : 1.8;
  }
  default_operating_conditions : fs_m40C_1p80V;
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
    cell_leakage_power : 14.3878;
    leakage_power () { when : "!A"; value : 4.62872e-06; }
    leakage_power () { when : "A"; value : 28.7755; }
    pin (A) {
      direction : input;
      capacitance : 0.00797789;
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
          values ( "0.136025, 0.231184, 0.588958", \
          "0.254611, 0.404716, 0.773675", \
          "0.620153, 0.841868, 1.44022" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0894407, 0.224752, 0.774088", \
          "0.152292, 0.303634, 0.785213", \
          "0.241508, 0.483712, 1.11026" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0228733, 0.0504977, 0.103409", \
          "-0.0138058, 0.0494419, 0.167686", \
          "-0.259429, -0.126581, 0.137475" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0281625, 0.0439418, 0.0772833", \
          "0.0723399, 0.103252, 0.166567", \
          "0.208654, 0.275517, 0.403729" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0136724, 0.0138177, 0.0145499", \
          "0.0203042, 0.0197156, 0.018563", \
          "0.0495519, 0.047944, 0.0446408" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0.00428731, 0.00314944, 0.00177215", \
          "0.0327606, 0.0287561, 0.0221656" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 28.7755;
    leakage_power () { when : "!A"; value : 9.25744e-06; }
    leakage_power () { when : "A"; value : 57.551; }
    pin (A) {
      direction : input;
      capacitance : 0.0160001;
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
          values ( "0.122026, 0.171992, 0.350349", \
          "0.23031, 0.318147, 0.541439", \
          "0.585743, 0.710833, 1.06838" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0742786, 0.137622, 0.407803", \
          "0.126203, 0.217924, 0.453784", \
          "0.206858, 0.337987, 0.730291" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0171941, 0.0355001, 0.0723796", \
          "-0.0258557, 0.0148115, 0.0990518", \
          "-0.283223, -0.200896, -0.0168621" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0271041, 0.0350751, 0.0577949", \
          "0.0670781, 0.0858848, 0.129082", \
          "0.195509, 0.238959, 0.32834" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0273564, 0.0274282, 0.0281034", \
          "0.0408071, 0.0400995, 0.0384343", \
          "0.0997268, 0.0976528, 0.0932383" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0.00910732, 0.00741584, 0.00500456", \
          "0.0670095, 0.0619026, 0.0515825" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : -176.293;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00747894;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0197698;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0765257"); }
        fall_constraint (scalar) { values ("0.280594"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.0510172"); }
        fall_constraint (scalar) { values ("-0.204069"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0147518;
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
          values ( "0.483353, 0.582365, 0.944822", \
          "0.513155, 0.612206, 0.974807", \
          "0.422878, 0.521808, 0.884476" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.262603, 0.402306, 0.946462", \
          "0.262617, 0.402273, 0.946445", \
          "0.262376, 0.402206, 0.946413" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.358517, 0.387625, 0.463914", \
          "0.404678, 0.433676, 0.509568", \
          "0.364224, 0.392809, 0.468485" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0750397, 0.094515, 0.150596", \
          "0.0749185, 0.0941847, 0.150217", \
          "0.0743556, 0.0942622, 0.150188" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("0.578129"); }
        fall_transition (scalar) { values ("0.0941847"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0873608, 0.0879482, 0.091208", \
          "0.091377, 0.0919939, 0.0952718", \
          "0.11882, 0.119459, 0.122781" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0873608, 0.0879482, 0.091208", \
          "0.091377, 0.0919939, 0.0952718", \
          "0.11882, 0.119459, 0.122781" );
        }
      }
    }
  }
}
