/* SOMNI near-threshold cell set, fs/125C/0.80V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_125C_0p80V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 0.8;
  operating_conditions (fs_125C_0p80V) {
    process : 1; temperature : 125; voltage : 0.8;
  }
  default_operating_conditions : fs_125C_0p80V;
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
    cell_leakage_power : 254.503;
    leakage_power () { when : "!A"; value : 0.0915217; }
    leakage_power () { when : "A"; value : 508.915; }
    pin (A) {
      direction : input;
      capacitance : 0.00703071;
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
          values ( "0.347045, 0.638922, 1.7171", \
          "0.280631, 0.78406, 1.92654", \
          "-0.617968, 0.220946, 2.31753" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.30131, 0.749954, 2.52668", \
          "0.620937, 1.07594, 2.57463", \
          "1.10317, 2.00299, 4.03608" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.274483, 0.345851, 0.571921", \
          "0.746425, 0.93791, 1.2586", \
          "2.18318, 2.66083, 3.51899" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0762722, 0.133575, 0.417202", \
          "0.242141, 0.306694, 0.479279", \
          "0.83575, 0.989757, 1.25119" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00445822, 0.00455694, 0.00469534", \
          "0.00524464, 0.00514078, 0.00499238", \
          "0.00913006, 0.00877798, 0.0080391" );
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
    cell_leakage_power : 509.006;
    leakage_power () { when : "!A"; value : 0.183043; }
    leakage_power () { when : "A"; value : 1017.83; }
    pin (A) {
      direction : input;
      capacitance : 0.0140602;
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
          values ( "0.310276, 0.456504, 1.00097", \
          "0.196634, 0.496655, 1.21939", \
          "-0.750103, -0.270043, 1.03487" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.252562, 0.460172, 1.34198", \
          "0.533928, 0.829123, 1.52897", \
          "0.961417, 1.47794, 2.83732" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.259037, 0.306113, 0.421882", \
          "0.707957, 0.83458, 1.07704", \
          "2.09552, 2.39677, 3.03174" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0750616, 0.0949011, 0.223574", \
          "0.230744, 0.270565, 0.361767", \
          "0.802732, 0.908164, 1.09941" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00888789, 0.00899853, 0.00926517", \
          "0.0105278, 0.0103954, 0.0101364", \
          "0.0183804, 0.0179561, 0.0169473" );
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
    cell_leakage_power : 2049.69;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00697185;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0190546;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.612962"); }
        fall_constraint (scalar) { values ("0.612962"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.367777"); }
        fall_constraint (scalar) { values ("-0.245185"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0128123;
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
          values ( "1.83013, 2.19062, 3.33757", \
          "2.45807, 2.81767, 3.96202", \
          "4.40886, 4.76439, 5.89985" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.963524, 1.37624, 3.15519", \
          "0.959364, 1.37416, 3.15509", \
          "0.949077, 1.36996, 3.15563" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.11678, 2.30852, 2.79755", \
          "2.74981, 2.94222, 3.43226", \
          "4.7515, 4.94394, 5.43517" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.490023, 0.61632, 0.991896", \
          "0.490633, 0.617322, 0.99259", \
          "0.491045, 0.618138, 0.993598" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("2.72413"); }
        fall_transition (scalar) { values ("0.617322"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0195578, 0.0195774, 0.0198981", \
          "0.0203025, 0.0203202, 0.0206344", \
          "0.0257035, 0.0257501, 0.0259939" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0195578, 0.0195774, 0.0198981", \
          "0.0203025, 0.0203202, 0.0206344", \
          "0.0257035, 0.0257501, 0.0259939" );
        }
      }
    }
  }
}
