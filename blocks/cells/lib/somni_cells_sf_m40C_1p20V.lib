/* SOMNI near-threshold cell set, sf/-40C/1.20V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_m40C_1p20V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.2;
  operating_conditions (sf_m40C_1p20V) {
    process : 1; temperature : -40; voltage : 1.2;
  }
  default_operating_conditions : sf_m40C_1p20V;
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
    cell_leakage_power : 2.79155e-05;
    leakage_power () { when : "!A"; value : 4.77507e-05; }
    leakage_power () { when : "A"; value : 8.08026e-06; }
    pin (A) {
      direction : input;
      capacitance : 0.00715657;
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
          values ( "0.357425, 0.704904, 1.97629", \
          "0.728926, 1.08055, 2.334", \
          "1.69629, 2.45907, 3.88762" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.220393, 0.689783, 2.45184", \
          "0.306657, 0.697039, 2.45184", \
          "0.784145, 1.24964, 2.55785" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0706178, 0.111229, 0.183926", \
          "0.117578, 0.223995, 0.399662", \
          "0.0380495, 0.339375, 0.799877" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.041204, 0.0615582, 0.104074", \
          "0.102808, 0.147647, 0.235098", \
          "0.329098, 0.421158, 0.596032" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00426005, 0.00457728, 0.00518088", \
          "0.00415545, 0.00429324, 0.00458544", \
          "0.00447221, 0.00444084, 0.00445608" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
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
    cell_leakage_power : 5.5831e-05;
    leakage_power () { when : "!A"; value : 9.55015e-05; }
    leakage_power () { when : "A"; value : 1.61605e-05; }
    pin (A) {
      direction : input;
      capacitance : 0.0143138;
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
          values ( "0.312787, 0.489051, 1.13131", \
          "0.667305, 0.871134, 1.49909", \
          "1.54623, 2.04387, 3.04039" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.161852, 0.396313, 1.2771", \
          "0.267055, 0.436879, 1.27711", \
          "0.68287, 1.0028, 1.6233" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0628501, 0.0893989, 0.141503", \
          "0.0942643, 0.167892, 0.299432", \
          "-0.0301133, 0.182542, 0.542324" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0339332, 0.050885, 0.0788632", \
          "0.0943151, 0.12167, 0.183819", \
          "0.310058, 0.371331, 0.493011" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00839599, 0.008808, 0.0096534", \
          "0.00826968, 0.0084294, 0.00882456", \
          "0.00896142, 0.00891012, 0.00887112" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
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
    cell_leakage_power : 11.3148;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0072481;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0169088;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.149952"); }
        fall_constraint (scalar) { values ("0.749762"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.0749762"); }
        fall_constraint (scalar) { values ("-0.449857"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0133667;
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
          values ( "1.29971, 1.64722, 2.92028", \
          "1.45188, 1.79943, 3.07265", \
          "1.71177, 2.05941, 3.33286" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.707908, 1.17242, 2.92941", \
          "0.707945, 1.17244, 2.92942", \
          "0.708065, 1.17246, 2.92944" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.0666, 1.13398, 1.29322", \
          "1.2306, 1.29782, 1.45633", \
          "1.56848, 1.63497, 1.79343" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.166282, 0.205769, 0.305883", \
          "0.166139, 0.205797, 0.305658", \
          "0.165932, 0.205501, 0.305501" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("1.91182"); }
        fall_transition (scalar) { values ("0.205797"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.031445, 0.0315168, 0.0316682", \
          "0.0307539, 0.0308182, 0.0309772", \
          "0.0302671, 0.0303315, 0.0304903" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.031445, 0.0315168, 0.0316682", \
          "0.0307539, 0.0308182, 0.0309772", \
          "0.0302671, 0.0303315, 0.0304903" );
        }
      }
    }
  }
}
