/* SOMNI near-threshold cell set, fs/125C/1.00V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_125C_1p00V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1;
  operating_conditions (fs_125C_1p00V) {
    process : 1; temperature : 125; voltage : 1;
  }
  default_operating_conditions : fs_125C_1p00V;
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
    cell_leakage_power : 351.366;
    leakage_power () { when : "!A"; value : 0.120185; }
    leakage_power () { when : "A"; value : 702.611; }
    pin (A) {
      direction : input;
      capacitance : 0.00743387;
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
          values ( "0.277754, 0.501382, 1.33652", \
          "0.322917, 0.689231, 1.55135", \
          "0.117636, 0.699519, 2.19612" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.22515, 0.568134, 1.9216", \
          "0.43806, 0.782885, 1.94883", \
          "0.750708, 1.39105, 2.9091" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.156825, 0.211852, 0.326771", \
          "0.368248, 0.510904, 0.760429", \
          "0.919436, 1.25407, 1.87808" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0597464, 0.0910919, 0.208905", \
          "0.175738, 0.232535, 0.354048", \
          "0.586164, 0.708918, 0.933482" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00628744, 0.00641269, 0.00672509", \
          "0.00796017, 0.00776919, 0.00746029", \
          "0.0158049, 0.0152284, 0.0139985" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.00106815, 0, 0" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 702.731;
    leakage_power () { when : "!A"; value : 0.240371; }
    leakage_power () { when : "A"; value : 1405.22; }
    pin (A) {
      direction : input;
      capacitance : 0.0148667;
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
          values ( "0.249888, 0.361364, 0.781131", \
          "0.262708, 0.479122, 1.0104", \
          "0.026542, 0.357889, 1.27399" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.187781, 0.346974, 1.01918", \
          "0.373668, 0.59514, 1.13998", \
          "0.652987, 1.014, 2.00578" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.144694, 0.181662, 0.254764", \
          "0.340239, 0.433426, 0.617599", \
          "0.858668, 1.06795, 1.51994" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0595149, 0.0751758, 0.125065", \
          "0.166441, 0.201428, 0.280725", \
          "0.560907, 0.643091, 0.80142" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0125454, 0.0126696, 0.0130951", \
          "0.0159885, 0.0157514, 0.0152486", \
          "0.0318081, 0.0311112, 0.0294555" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.00261702, 0.00097682, 0" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : 2808.68;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0074057;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0195781;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.400508"); }
        fall_constraint (scalar) { values ("0.480609"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.160203"); }
        fall_constraint (scalar) { values ("-0.240304"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0134778;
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
          values ( "1.32813, 1.56945, 2.41514", \
          "1.68097, 1.92244, 2.76795", \
          "2.60298, 2.84462, 3.68895" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.735865, 1.06138, 2.37826", \
          "0.735285, 1.06092, 2.37824", \
          "0.7344, 1.06027, 2.37818" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.27841, 1.38259, 1.64778", \
          "1.6466, 1.75085, 2.01652", \
          "2.63768, 2.74173, 3.00755" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.271843, 0.339955, 0.535114", \
          "0.271081, 0.340179, 0.53524", \
          "0.270545, 0.339908, 0.535224" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("1.84765"); }
        fall_transition (scalar) { values ("0.340179"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0309753, 0.0311198, 0.0320682", \
          "0.0321609, 0.0323025, 0.0332565", \
          "0.040955, 0.0411123, 0.0420548" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0309753, 0.0311198, 0.0320682", \
          "0.0321609, 0.0323025, 0.0332565", \
          "0.040955, 0.0411123, 0.0420548" );
        }
      }
    }
  }
}
