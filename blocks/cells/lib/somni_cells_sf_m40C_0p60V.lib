/* SOMNI near-threshold cell set, sf/-40C/0.60V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_m40C_0p60V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 0.6;
  operating_conditions (sf_m40C_0p60V) {
    process : 1; temperature : -40; voltage : 0.6;
  }
  default_operating_conditions : sf_m40C_0p60V;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 487.528;
  lu_table_template (delay_tpl) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("7.61763, 30.4705, 121.882");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_tpl) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("7.61763, 30.4705, 121.882");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (somni_inv_x1) {
    area : 9.3528;
    cell_leakage_power : 1.01648e-05;
    leakage_power () { when : "!A"; value : 1.80825e-05; }
    leakage_power () { when : "A"; value : 2.2471e-06; }
    pin (A) {
      direction : input;
      capacitance : 0.00534185;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "16.2989, 33.8076, 97.7068", \
          "31.4743, 48.8233, 112.54", \
          "91.308, 110.767, 174.254" );
        }
        rise_transition (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "12.8461, 39.5478, 139.688", \
          "12.847, 39.5481, 139.688", \
          "23.1824, 41.3959, 139.689" );
        }
        cell_fall (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "5.00573, 5.7417, 7.03859", \
          "15.9799, 18.747, 22.4712", \
          "48.0448, 58.7226, 72.3922" );
        }
        fall_transition (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.857935, 1.16187, 2.13381", \
          "3.07406, 3.87782, 4.64778", \
          "12.3185, 14.6604, 16.8187" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0010151, 0.00107754, 0.00115768", \
          "0.000963792, 0.00101508, 0.00107872", \
          "0.000920574, 0.000962253, 0.0010143" );
        }
        fall_power (energy_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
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
    cell_leakage_power : 2.03296e-05;
    leakage_power () { when : "!A"; value : 3.6165e-05; }
    leakage_power () { when : "A"; value : 4.49419e-06; }
    pin (A) {
      direction : input;
      capacitance : 0.0106871;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "14.0142, 22.9573, 55.2201", \
          "29.2395, 38.047, 70.1518", \
          "87.0769, 100.074, 131.965" );
        }
        rise_transition (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "9.50462, 22.8574, 72.9275", \
          "9.51842, 22.8583, 72.9281", \
          "21.722, 28.4225, 72.9278" );
        }
        cell_fall (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "4.89066, 5.38141, 6.28253", \
          "15.3213, 17.3314, 20.4658", \
          "45.4285, 53.3362, 65.1345" );
        }
        fall_transition (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.886191, 1.12598, 1.33478", \
          "2.88381, 3.51176, 4.26167", \
          "11.6517, 13.5658, 15.7599" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00199789, 0.00209292, 0.00222914", \
          "0.00190121, 0.00197926, 0.0020897", \
          "0.00182018, 0.00188227, 0.00197324" );
        }
        fall_power (energy_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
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
    cell_leakage_power : -0.172055;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00533182;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0130414;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("12.4181"); }
        fall_constraint (scalar) { values ("45.5329"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("-4.13936"); }
        fall_constraint (scalar) { values ("-12.4181"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.00969585;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "60.2869, 77.4374, 140.932", \
          "74.3807, 91.5339, 155.032", \
          "119.993, 137.148, 200.655" );
        }
        rise_transition (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "34.6268, 61.0518, 160.553", \
          "34.6515, 61.0515, 160.553", \
          "34.6378, 61.0514, 160.549" );
        }
        cell_fall (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "78.2004, 83.4929, 93.6188", \
          "94.0415, 99.3446, 109.484", \
          "143.043, 148.349, 158.488" );
        }
        fall_transition (delay_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "13.5226, 16.0581, 20.1637", \
          "13.5486, 16.0804, 20.1749", \
          "13.5669, 16.0887, 20.178" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("132.115"); }
        fall_transition (scalar) { values ("16.0804"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00661317, 0.00661738, 0.00657431", \
          "0.00655492, 0.00655876, 0.00647144", \
          "0.00647034, 0.00652495, 0.00540714" );
        }
        fall_power (energy_tpl) {
          index_1 ("7.61763, 30.4705, 121.882");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00661317, 0.00661738, 0.00657431", \
          "0.00655492, 0.00655876, 0.00647144", \
          "0.00647034, 0.00652495, 0.00540714" );
        }
      }
    }
  }
}
