/* SOMNI near-threshold cell set, sf/125C/1.20V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_125C_1p20V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.2;
  operating_conditions (sf_125C_1p20V) {
    process : 1; temperature : 125; voltage : 1.2;
  }
  default_operating_conditions : sf_125C_1p20V;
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
    cell_leakage_power : 2.32983;
    leakage_power () { when : "!A"; value : 0.670466; }
    leakage_power () { when : "A"; value : 3.9892; }
    pin (A) {
      direction : input;
      capacitance : 0.00775023;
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
          values ( "0.305669, 0.584137, 1.61422", \
          "0.572092, 0.89419, 1.88956", \
          "1.25446, 1.83219, 3.17171" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.1958, 0.598281, 2.10698", \
          "0.327969, 0.650099, 2.10698", \
          "0.586438, 1.15442, 2.42687" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0610669, 0.10967, 0.198562", \
          "0.0392081, 0.163444, 0.375684", \
          "-0.292549, 0.00932328, 0.536705" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0492021, 0.0774692, 0.13804", \
          "0.130113, 0.183377, 0.293691", \
          "0.409017, 0.526524, 0.735647" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00511582, 0.00540237, 0.00611157", \
          "0.00618542, 0.00606621, 0.00599001", \
          "0.01164, 0.011085, 0.00999897" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.00502341, 0.00386047, 0.00240283" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 4.65966;
    leakage_power () { when : "!A"; value : 1.34093; }
    leakage_power () { when : "A"; value : 7.97839; }
    pin (A) {
      direction : input;
      capacitance : 0.0154937;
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
          values ( "0.270396, 0.410388, 0.929427", \
          "0.514428, 0.713971, 1.22415", \
          "1.16005, 1.49772, 2.36685" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.146259, 0.346884, 1.10113", \
          "0.274223, 0.447808, 1.10839", \
          "0.490732, 0.830199, 1.63994" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0504842, 0.0835103, 0.146653", \
          "0.0133355, 0.0972099, 0.254114", \
          "-0.351685, -0.154701, 0.236349" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0440627, 0.0612434, 0.101175", \
          "0.12023, 0.154324, 0.227673", \
          "0.3834, 0.464224, 0.612897" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0101446, 0.0104659, 0.011371", \
          "0.0124205, 0.0122553, 0.0120129", \
          "0.0234851, 0.0227885, 0.0212566" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0, 0, 0", \
          "0.0105406, 0.00893446, 0.00628938" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : 66.1975;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0077617;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0186803;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.135928"); }
        fall_constraint (scalar) { values ("0.543712"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0"); }
        fall_constraint (scalar) { values ("-0.407784"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0143483;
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
          values ( "1.24327, 1.52549, 2.55939", \
          "1.34873, 1.63114, 2.66532", \
          "1.36331, 1.64556, 2.68027" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.668941, 1.05602, 2.55344", \
          "0.668852, 1.05595, 2.55344", \
          "0.668855, 1.05604, 2.55339" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.953134, 1.02747, 1.21174", \
          "1.07577, 1.14967, 1.33336", \
          "1.18219, 1.25573, 1.43912" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.183306, 0.230068, 0.361558", \
          "0.182242, 0.228817, 0.360468", \
          "0.182425, 0.229095, 0.360164" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("1.50116"); }
        fall_transition (scalar) { values ("0.228817"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0358429, 0.0360556, 0.0372032", \
          "0.0357399, 0.0359504, 0.0371073", \
          "0.0396709, 0.039893, 0.041053" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.25, 1, 4");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0358429, 0.0360556, 0.0372032", \
          "0.0357399, 0.0359504, 0.0371073", \
          "0.0396709, 0.039893, 0.041053" );
        }
      }
    }
  }
}
