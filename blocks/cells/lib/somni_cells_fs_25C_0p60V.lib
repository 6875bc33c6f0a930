/* SOMNI near-threshold cell set, fs/25C/0.60V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_fs_25C_0p60V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.6;
  operating_conditions (fs_25C_0p60V) {
    process : 1; temperature : 25; voltage : 0.6;
  }
  default_operating_conditions : fs_25C_0p60V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 96;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.5, 6, 24");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.5, 6, 24");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 24.5905;
    leakage_power () { when : "!A"; value : 0.000279625; }
    leakage_power () { when : "A"; value : 49.1806; }
    pin (A) {
      direction : input;
      capacitance : 0.00582415;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.709417, 1.34741, 3.1801", \
          "-0.372242, 1.26256, 4.29919", \
          "-8.03311, -4.52386, 2.78142" );
        }
        rise_transition (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.789122, 1.35825, 4.17186", \
          "1.96664, 3.07837, 5.15748", \
          "4.33215, 7.16792, 12.1034" );
        }
        cell_fall (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.60836, 2.43001, 5.34512", \
          "4.74876, 5.56811, 8.47848", \
          "15.7443, 17.8102, 21.2223" );
        }
        fall_transition (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.561398, 1.54427, 5.23463", \
          "0.886969, 1.57388, 5.23454", \
          "3.10272, 3.65288, 5.61156" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00211366, 0.00214635, 0.00215706", \
          "0.00223425, 0.00221651, 0.00219462", \
          "0.00300099, 0.00288636, 0.00267768" );
        }
        fall_power (energy_tpl) {
          index_1 ("1.5, 6, 24");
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
    cell_leakage_power : 49.1809;
    leakage_power () { when : "!A"; value : 0.000559249; }
    leakage_power () { when : "A"; value : 98.3613; }
    pin (A) {
      direction : input;
      capacitance : 0.0116481;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.587902, 0.997891, 1.96095", \
          "-0.672053, 0.356367, 2.55443", \
          "-8.62958, -6.52103, -1.50168" );
        }
        rise_transition (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.703418, 0.984757, 2.23432", \
          "1.74086, 2.48267, 3.88742", \
          "3.80815, 5.60346, 9.33007" );
        }
        cell_fall (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.50173, 1.92255, 3.41389", \
          "4.5974, 5.08254, 6.54165", \
          "15.3349, 16.6971, 19.2705" );
        }
        fall_transition (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.441962, 0.931187, 2.77447", \
          "0.855957, 1.08161, 2.77464", \
          "2.96628, 3.38207, 4.03137" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00420902, 0.00426223, 0.00431671", \
          "0.00447703, 0.00445033, 0.00441487", \
          "0.00604375, 0.00590047, 0.00559057" );
        }
        fall_power (energy_tpl) {
          index_1 ("1.5, 6, 24");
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
    cell_leakage_power : 196.646;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.005831;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0162107;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("1.63364"); }
        fall_constraint (scalar) { values ("0.544545"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.544545"); }
        fall_constraint (scalar) { values ("2.17818"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0103657;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "6.30672, 7.44065, 10.521", \
          "9.43389, 10.5674, 13.6461", \
          "21.9902, 23.1129, 26.1815" );
        }
        rise_transition (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.33923, 3.48458, 6.68396", \
          "2.33885, 3.48359, 6.68407", \
          "2.33945, 3.48693, 6.69484" );
        }
        cell_fall (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "8.80436, 9.9489, 13.4934", \
          "11.9244, 13.0691, 16.6143", \
          "24.4158, 25.555, 29.1015" );
        }
        fall_transition (delay_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.30689, 3.36297, 7.10995", \
          "2.30788, 3.36425, 7.11021", \
          "2.30554, 3.36302, 7.10963" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("7.78884"); }
        fall_transition (scalar) { values ("3.36425"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00877078, 0.00875511, 0.00873082", \
          "0.00892774, 0.00891153, 0.00888638", \
          "0.0104382, 0.0104186, 0.0104275" );
        }
        fall_power (energy_tpl) {
          index_1 ("1.5, 6, 24");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00877078, 0.00875511, 0.00873082", \
          "0.00892774, 0.00891153, 0.00888638", \
          "0.0104382, 0.0104186, 0.0104275" );
        }
      }
    }
  }
}
