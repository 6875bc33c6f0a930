/* SOMNI near-threshold cell set, sf/125C/0.60V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_125C_0p60V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 0.6;
  operating_conditions (sf_125C_0p60V) {
    process : 1; temperature : 125; voltage : 0.6;
  }
  default_operating_conditions : sf_125C_0p60V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 64.3507;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.00548, 4.02192, 16.0877");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1.00548, 4.02192, 16.0877");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 0.730783;
    leakage_power () { when : "!A"; value : 0.277612; }
    leakage_power () { when : "A"; value : 1.18395; }
    pin (A) {
      direction : input;
      capacitance : 0.00646383;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.34558, 2.5288, 6.78814", \
          "2.55373, 3.85737, 8.06452", \
          "4.67673, 7.83583, 13.6065" );
        }
        rise_transition (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.825298, 2.4871, 8.72404", \
          "1.38739, 2.62334, 8.72407", \
          "3.61922, 5.7147, 9.95619" );
        }
        cell_fall (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.672181, 0.85106, 1.30779", \
          "1.68443, 2.31163, 3.16839", \
          "3.52752, 5.64736, 8.60455" );
        }
        fall_transition (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.205901, 0.281291, 0.83092", \
          "0.721483, 0.851999, 1.11336", \
          "2.70143, 3.1729, 3.64735" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00126761, 0.00137466, 0.00151816", \
          "0.00127954, 0.00130931, 0.00139138", \
          "0.00164368, 0.00157792, 0.00149482" );
        }
        fall_power (energy_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "5.59772e-05, 0, 0" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 1.46157;
    leakage_power () { when : "!A"; value : 0.555224; }
    leakage_power () { when : "A"; value : 2.36791; }
    pin (A) {
      direction : input;
      capacitance : 0.0129277;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.19161, 1.7952, 3.9653", \
          "2.30534, 3.13398, 5.26115", \
          "4.0858, 6.09319, 10.3009" );
        }
        rise_transition (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.618648, 1.44821, 4.56557", \
          "1.21761, 1.79288, 4.56589", \
          "3.16978, 4.61158, 7.14877" );
        }
        cell_fall (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.635661, 0.757428, 1.00415", \
          "1.53481, 1.99271, 2.70291", \
          "3.06669, 4.54089, 7.0178" );
        }
        fall_transition (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.179823, 0.220466, 0.451889", \
          "0.694526, 0.782156, 0.951493", \
          "2.56589, 2.9537, 3.3973" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0024926, 0.00263486, 0.00289244", \
          "0.00255247, 0.0025811, 0.00268382", \
          "0.00331366, 0.00322598, 0.0030713" );
        }
        fall_power (energy_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.000166904, 9.03792e-06, 0" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : -0.51126;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00642682;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0162705;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("1.09662"); }
        fall_constraint (scalar) { values ("2.19323"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0"); }
        fall_constraint (scalar) { values ("-1.09662"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0117453;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "5.97576, 7.12849, 11.349", \
          "7.61901, 8.77293, 12.9943", \
          "12.0392, 13.195, 17.4177" );
        }
        rise_transition (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.1644, 4.14004, 10.3445", \
          "2.16463, 4.13978, 10.3446", \
          "2.16354, 4.13976, 10.3447" );
        }
        cell_fall (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "5.97951, 6.49725, 7.68236", \
          "7.62874, 8.14819, 9.33645", \
          "12.4041, 12.9246, 14.1157" );
        }
        fall_transition (delay_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.15987, 1.45704, 2.2334", \
          "1.16289, 1.45979, 2.23456", \
          "1.16766, 1.46466, 2.23832" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("8.87712"); }
        fall_transition (scalar) { values ("1.45979"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00812425, 0.00814295, 0.00822431", \
          "0.0079508, 0.00797005, 0.00805295", \
          "0.00809435, 0.00830382, 0.00814746" );
        }
        fall_power (energy_tpl) {
          index_1 ("1.00548, 4.02192, 16.0877");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00812425, 0.00814295, 0.00822431", \
          "0.0079508, 0.00797005, 0.00805295", \
          "0.00809435, 0.00830382, 0.00814746" );
        }
      }
    }
  }
}
