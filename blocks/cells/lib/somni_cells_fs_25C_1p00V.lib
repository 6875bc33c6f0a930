/* SOMNI near-threshold cell set, fs/25C/1.00V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_25C_1p00V) {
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
  operating_conditions (fs_25C_1p00V) {
    process : 1; temperature : 25; voltage : 1;
  }
  default_operating_conditions : fs_25C_1p00V;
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
    cell_leakage_power : 57.8968;
    leakage_power () { when : "!A"; value : 0.00055051; }
    leakage_power () { when : "A"; value : 115.793; }
    pin (A) {
      direction : input;
      capacitance : 0.00703256;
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
          values ( "0.29322, 0.530657, 1.40771", \
          "0.397717, 0.787074, 1.67641", \
          "0.137795, 0.892736, 2.59341" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.212414, 0.56422, 1.92272", \
          "0.451127, 0.750745, 1.93046", \
          "0.826507, 1.55194, 2.90124" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.166877, 0.217745, 0.322325", \
          "0.434916, 0.568158, 0.795133", \
          "1.19621, 1.53661, 2.12377" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0558731, 0.0794898, 0.185134", \
          "0.149477, 0.201423, 0.311256", \
          "0.483874, 0.599641, 0.812377" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00455397, 0.00473358, 0.00510938", \
          "0.00517739, 0.00512578, 0.00510288", \
          "0.00839998, 0.00810588, 0.00752038" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.00128342, 0.000654066, 0" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 115.794;
    leakage_power () { when : "!A"; value : 0.00110102; }
    leakage_power () { when : "A"; value : 231.586; }
    pin (A) {
      direction : input;
      capacitance : 0.0140647;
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
          values ( "0.263517, 0.38251, 0.824886", \
          "0.327721, 0.569848, 1.10387", \
          "0.0168185, 0.454836, 1.58308" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.173677, 0.338095, 1.01698", \
          "0.39147, 0.589228, 1.10392", \
          "0.702699, 1.14213, 2.13733" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.157519, 0.19046, 0.256236", \
          "0.407916, 0.496484, 0.665456", \
          "1.12977, 1.35144, 1.79095" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0494142, 0.065327, 0.110922", \
          "0.139607, 0.172566, 0.246284", \
          "0.459968, 0.537544, 0.687264" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00905206, 0.00925906, 0.00979266", \
          "0.0103767, 0.0103047, 0.0102043", \
          "0.0169072, 0.0165423, 0.0157207" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.00284015, 0.00195735, 0.000567218" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : 490.761;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00699404;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0182693;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.333155"); }
        fall_constraint (scalar) { values ("0.499733"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.166578"); }
        fall_constraint (scalar) { values ("-0.249867"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0126943;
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
          values ( "1.3603, 1.59921, 2.46681", \
          "1.75982, 1.99893, 2.86677", \
          "2.89491, 3.13427, 4.00208" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.650434, 0.993231, 2.32316", \
          "0.648185, 0.993012, 2.3232", \
          "0.648023, 0.992667, 2.32316" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.30757, 1.40747, 1.6566", \
          "1.71758, 1.81763, 2.0673", \
          "2.92088, 3.0208, 3.27041" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.243524, 0.308522, 0.486162", \
          "0.243476, 0.308389, 0.486227", \
          "0.243042, 0.308353, 0.48625" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("1.93297"); }
        fall_transition (scalar) { values ("0.308389"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0264523, 0.0265391, 0.0270843", \
          "0.026357, 0.0264533, 0.0270004", \
          "0.0290399, 0.0291328, 0.0296039" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0264523, 0.0265391, 0.0270843", \
          "0.026357, 0.0264533, 0.0270004", \
          "0.0290399, 0.0291328, 0.0296039" );
        }
      }
    }
  }
}
