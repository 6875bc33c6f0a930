/* SOMNI near-threshold cell set, sf/125C/0.80V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_125C_0p80V) {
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
  operating_conditions (sf_125C_0p80V) {
    process : 1; temperature : 125; voltage : 0.8;
  }
  default_operating_conditions : sf_125C_0p80V;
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
    cell_leakage_power : 1.16826;
    leakage_power () { when : "!A"; value : 0.396208; }
    leakage_power () { when : "A"; value : 1.94031; }
    pin (A) {
      direction : input;
      capacitance : 0.00701199;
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
          values ( "0.616088, 1.22993, 3.44305", \
          "1.0757, 1.6842, 3.8597", \
          "2.00808, 3.27832, 5.8032" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.421922, 1.28092, 4.5031", \
          "0.576893, 1.29681, 4.50313", \
          "1.34735, 2.31559, 4.76203" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.202106, 0.273478, 0.421202", \
          "0.444153, 0.66001, 0.991108", \
          "0.772787, 1.43303, 2.41269" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.075577, 0.112241, 0.269953", \
          "0.230312, 0.30011, 0.447056", \
          "0.816651, 0.986748, 1.25113" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00226764, 0.00246811, 0.00278723", \
          "0.0023079, 0.00235619, 0.00250595", \
          "0.00300418, 0.00289307, 0.00273946" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.000147992, 0, 0" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 2.33652;
    leakage_power () { when : "!A"; value : 0.792416; }
    leakage_power () { when : "A"; value : 3.88062; }
    pin (A) {
      direction : input;
      capacitance : 0.014024;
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
          values ( "0.536797, 0.849362, 1.97667", \
          "0.970405, 1.32222, 2.41011", \
          "1.77954, 2.56833, 4.31296" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.315108, 0.744132, 2.35503", \
          "0.506043, 0.820694, 2.35495", \
          "1.1524, 1.79426, 3.05812" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.185419, 0.235325, 0.326883", \
          "0.39466, 0.547679, 0.805226", \
          "0.63049, 1.0864, 1.87501" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0692371, 0.0930352, 0.156876", \
          "0.216257, 0.261226, 0.359892", \
          "0.773972, 0.901109, 1.09768" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00445943, 0.00471574, 0.0052363", \
          "0.00460588, 0.00465094, 0.0048255", \
          "0.00605183, 0.00590614, 0.00563438" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.000392476, 0.000115592, 0" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : -7.85471;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00699729;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0173139;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.314241"); }
        fall_constraint (scalar) { values ("1.09984"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0"); }
        fall_constraint (scalar) { values ("-0.471362"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0126567;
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
          values ( "2.71935, 3.31748, 5.50225", \
          "3.17244, 3.77089, 5.95654", \
          "4.26171, 4.8607, 7.04763" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.36499, 2.18697, 5.37575", \
          "1.36492, 2.18693, 5.37578", \
          "1.36485, 2.18687, 5.37575" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "2.46826, 2.65891, 3.10394", \
          "2.91644, 3.10795, 3.55404", \
          "4.13543, 4.32645, 4.77242" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.451017, 0.561454, 0.851063", \
          "0.450823, 0.561395, 0.851088", \
          "0.451603, 0.561353, 0.85105" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("3.96603"); }
        fall_transition (scalar) { values ("0.561395"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0150865, 0.0151352, 0.0153462", \
          "0.0147557, 0.0148064, 0.0150073", \
          "0.0148807, 0.0148519, 0.0148885" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.375, 1.5, 6");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0150865, 0.0151352, 0.0153462", \
          "0.0147557, 0.0148064, 0.0150073", \
          "0.0148807, 0.0148519, 0.0148885" );
        }
      }
    }
  }
}
