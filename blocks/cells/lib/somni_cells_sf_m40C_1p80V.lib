/* SOMNI near-threshold cell set, sf/-40C/1.80V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_m40C_1p80V) {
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
  operating_conditions (sf_m40C_1p80V) {
    process : 1; temperature : -40; voltage : 1.8;
  }
  default_operating_conditions : sf_m40C_1p80V;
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
    cell_leakage_power : 5.32724e-05;
    leakage_power () { when : "!A"; value : 8.90553e-05; }
    leakage_power () { when : "A"; value : 1.74895e-05; }
    pin (A) {
      direction : input;
      capacitance : 0.00797433;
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
          values ( "0.176137, 0.335927, 0.933874", \
          "0.358231, 0.550968, 1.1308", \
          "0.937011, 1.23686, 2.00133" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.108523, 0.333761, 1.1872", \
          "0.171872, 0.36913, 1.1872", \
          "0.269686, 0.58486, 1.36508" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00702984, 0.0357102, 0.0884884", \
          "-0.0753456, -0.00828513, 0.11166", \
          "-0.511454, -0.362468, -0.0869129" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0264821, 0.04313, 0.0765892", \
          "0.0676348, 0.0995145, 0.163304", \
          "0.188758, 0.260286, 0.39239" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0102885, 0.0106304, 0.0116912", \
          "0.0133475, 0.0130163, 0.0125329", \
          "0.0275474, 0.0264566, 0.0242568" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0.000787067, 0.000286788, 0", \
          "0.0144008, 0.0116357, 0.007752" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 0.000106545;
    leakage_power () { when : "!A"; value : 0.000178111; }
    leakage_power () { when : "A"; value : 3.49791e-05; }
    pin (A) {
      direction : input;
      capacitance : 0.0159361;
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
          values ( "0.156245, 0.23603, 0.535557", \
          "0.32563, 0.440523, 0.74326", \
          "0.890299, 1.06022, 1.53213" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0823819, 0.191479, 0.618256", \
          "0.13935, 0.252005, 0.627245", \
          "0.221678, 0.400067, 0.881631" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00107876, 0.0203145, 0.0574421", \
          "-0.0887508, -0.0445948, 0.0423898", \
          "-0.540222, -0.444156, -0.246261" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0257236, 0.0328983, 0.0566966", \
          "0.061372, 0.0818504, 0.125629", \
          "0.174019, 0.221744, 0.315223" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0204691, 0.0208433, 0.0220322", \
          "0.0268144, 0.0263984, 0.0255578", \
          "0.0555366, 0.0541029, 0.0511201" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0.00191506, 0.00101255, 0.000143038", \
          "0.0299432, 0.0262005, 0.01961" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : -42.2502;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00781717;
    }
    pin (D) {
      direction : input;
      capacitance : 0.01853;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0660553"); }
        fall_constraint (scalar) { values ("0.363304"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-0.0330276"); }
        fall_constraint (scalar) { values ("-0.297249"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0146614;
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
          values ( "0.625319, 0.807886, 1.40781", \
          "0.609881, 0.792663, 1.39257", \
          "0.340407, 0.522872, 1.12311" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.370544, 0.595022, 1.44626", \
          "0.370593, 0.595018, 1.44626", \
          "0.370429, 0.594999, 1.44625" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.413429, 0.446247, 0.527495", \
          "0.413438, 0.445845, 0.526596", \
          "0.203686, 0.23598, 0.316563" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0836473, 0.103415, 0.15746", \
          "0.0833001, 0.103037, 0.156927", \
          "0.0835065, 0.10252, 0.156784" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("0.747836"); }
        fall_transition (scalar) { values ("0.103037"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0762333, 0.0767231, 0.0792771", \
          "0.0767747, 0.0772636, 0.0798128", \
          "0.087745, 0.0882576, 0.0908212" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0762333, 0.0767231, 0.0792771", \
          "0.0767747, 0.0772636, 0.0798128", \
          "0.087745, 0.0882576, 0.0908212" );
        }
      }
    }
  }
}
