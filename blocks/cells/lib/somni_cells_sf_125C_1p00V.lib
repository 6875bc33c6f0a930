/* SOMNI near-threshold cell set, sf/125C/1.00V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_125C_1p00V) {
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
  operating_conditions (sf_125C_1p00V) {
    process : 1; temperature : 125; voltage : 1;
  }
  default_operating_conditions : sf_125C_1p00V;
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
    cell_leakage_power : 1.7012;
    leakage_power () { when : "!A"; value : 0.527169; }
    leakage_power () { when : "A"; value : 2.87524; }
    pin (A) {
      direction : input;
      capacitance : 0.00743132;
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
          values ( "0.409588, 0.798272, 2.22034", \
          "0.745238, 1.1656, 2.54953", \
          "1.47182, 2.30812, 4.08944" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.27025, 0.823034, 2.89651", \
          "0.431586, 0.866199, 2.89651", \
          "0.85669, 1.60014, 3.23278" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.108018, 0.165863, 0.270512", \
          "0.171923, 0.329831, 0.586823", \
          "0.0545307, 0.476346, 1.16392" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0609066, 0.091122, 0.173201", \
          "0.166202, 0.226128, 0.351235", \
          "0.545647, 0.684566, 0.919477" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00352123, 0.00377391, 0.00428941", \
          "0.00389722, 0.00388071, 0.00396681", \
          "0.00615132, 0.00586401, 0.00534851" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.00157512, 0.0010265, 0.000490787" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 3.40241;
    leakage_power () { when : "!A"; value : 1.05434; }
    leakage_power () { when : "A"; value : 5.75048; }
    pin (A) {
      direction : input;
      capacitance : 0.0148625;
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
          values ( "0.360213, 0.556453, 1.27631", \
          "0.66853, 0.929805, 1.62553", \
          "1.33005, 1.83083, 3.03839" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.201238, 0.477412, 1.51419", \
          "0.367193, 0.580922, 1.51437", \
          "0.720622, 1.18763, 2.18003" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0965664, 0.134941, 0.209459", \
          "0.137593, 0.246222, 0.440959", \
          "-0.0316824, 0.250075, 0.778379" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.052432, 0.0735211, 0.117229", \
          "0.153874, 0.192105, 0.276722", \
          "0.514165, 0.612387, 0.782384" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00695897, 0.00725943, 0.00798723", \
          "0.0078084, 0.00776913, 0.00779763", \
          "0.0124095, 0.0120466, 0.0112751" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.0034092, 0.00260033, 0.00148404" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : 68.3211;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00735714;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0181163;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.194151"); }
        fall_constraint (scalar) { values ("0.776605"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0"); }
        fall_constraint (scalar) { values ("-0.388303"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0136561;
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
          values ( "1.71859, 2.10565, 3.51646", \
          "1.94246, 2.32982, 3.74116", \
          "2.30713, 2.69468, 4.10676" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.898091, 1.42959, 3.48611", \
          "0.89791, 1.42948, 3.48613", \
          "0.897901, 1.42954, 3.48608" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.42314, 1.53042, 1.78937", \
          "1.65447, 1.76161, 2.02042", \
          "2.12805, 2.23442, 2.49281" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.260494, 0.324624, 0.503113", \
          "0.258939, 0.324111, 0.502203", \
          "0.258869, 0.324126, 0.501571" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("2.28501"); }
        fall_transition (scalar) { values ("0.324111"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.024247, 0.024359, 0.0249232", \
          "0.0238651, 0.0239798, 0.0245484", \
          "0.0250614, 0.0251748, 0.0257209" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.3, 1.2, 4.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.024247, 0.024359, 0.0249232", \
          "0.0238651, 0.0239798, 0.0245484", \
          "0.0250614, 0.0251748, 0.0257209" );
        }
      }
    }
  }
}
