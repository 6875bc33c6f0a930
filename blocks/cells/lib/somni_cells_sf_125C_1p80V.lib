/* SOMNI near-threshold cell set, sf/125C/1.80V; written by blocks/cells/liberty.py from ngspice runs */
library (somni_cells_sf_125C_1p80V) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.8;
  operating_conditions (sf_125C_1p80V) {
    process : 1; temperature : 125; voltage : 1.8;
  }
  default_operating_conditions : sf_125C_1p80V;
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
    cell_leakage_power : 4.79182;
    leakage_power () { when : "!A"; value : 1.1757; }
    leakage_power () { when : "A"; value : 8.40795; }
    pin (A) {
      direction : input;
      capacitance : 0.00833717;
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
          values ( "0.181239, 0.340602, 0.94023", \
          "0.365285, 0.551348, 1.12303", \
          "1.01194, 1.27343, 1.9859" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.116121, 0.353761, 1.24893", \
          "0.175892, 0.389287, 1.24894", \
          "0.282578, 0.574626, 1.41442" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0089594, 0.0432305, 0.107758", \
          "-0.0912937, -0.0129531, 0.131713", \
          "-0.606322, -0.443066, -0.121648" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.034913, 0.0538838, 0.0981214", \
          "0.0843394, 0.124125, 0.205256", \
          "0.249269, 0.332229, 0.490288" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0122121, 0.0125183, 0.0137667", \
          "0.0186782, 0.0179521, 0.0166932", \
          "0.0480224, 0.0460356, 0.0418469" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0.00473157, 0.00348559, 0.00192328", \
          "0.0333273, 0.0289394, 0.0217999" );
        }
      }
    }
  }
  cell (somni_inv_x2) {
    area : 14.0292;
    cell_leakage_power : 9.58365;
    leakage_power () { when : "!A"; value : 2.3514; }
    leakage_power () { when : "A"; value : 16.8159; }
    pin (A) {
      direction : input;
      capacitance : 0.0166751;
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
          values ( "0.161546, 0.24089, 0.540556", \
          "0.335817, 0.442969, 0.740352", \
          "0.970099, 1.11993, 1.53868" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0887621, 0.204469, 0.652122", \
          "0.141583, 0.261799, 0.662832", \
          "0.240019, 0.398989, 0.883874" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0023614, 0.0246574, 0.0701845", \
          "-0.106525, -0.0556847, 0.0478899", \
          "-0.63608, -0.534063, -0.309421" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0297697, 0.0427743, 0.0712288", \
          "0.0767582, 0.102388, 0.156865", \
          "0.232283, 0.287225, 0.396911" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0243462, 0.0246364, 0.0258928", \
          "0.037618, 0.0367174, 0.0347612", \
          "0.0967699, 0.0942911, 0.0886951" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0, 0, 0", \
          "0.0101092, 0.00821674, 0.00549971", \
          "0.0683007, 0.0626818, 0.0514344" );
        }
      }
    }
  }
  cell (somni_dff_x1) {
    area : 98.2044;
    cell_leakage_power : -58.5001;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RN";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00853972;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0196784;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.0728373"); }
        fall_constraint (scalar) { values ("0.364186"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (scalar) { values ("0"); }
        fall_constraint (scalar) { values ("-0.291349"); }
      }
    }
    pin (RN) {
      direction : input;
      capacitance : 0.0153626;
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
          values ( "0.714374, 0.893778, 1.49635", \
          "0.694855, 0.874048, 1.47688", \
          "0.370429, 0.549514, 1.15221" );
        }
        rise_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.413907, 0.643844, 1.53231", \
          "0.414003, 0.643796, 1.5323", \
          "0.413907, 0.643761, 1.53221" );
        }
        cell_fall (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.468195, 0.509793, 0.616946", \
          "0.470464, 0.511801, 0.618547", \
          "0.21441, 0.255444, 0.362113" );
        }
        fall_transition (delay_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.106135, 0.134175, 0.214185", \
          "0.106014, 0.133458, 0.21381", \
          "0.106623, 0.133846, 0.213606" );
        }
      }
      timing () {
        related_pin : "RN";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (scalar) { values ("0.777719"); }
        fall_transition (scalar) { values ("0.133458"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0872932, 0.0882731, 0.0934218", \
          "0.0911546, 0.0921195, 0.0972765", \
          "0.118133, 0.119096, 0.124262" );
        }
        fall_power (energy_tpl) {
          index_1 ("0.166667, 0.666667, 2.66667");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0872932, 0.0882731, 0.0934218", \
          "0.0911546, 0.0921195, 0.0972765", \
          "0.118133, 0.119096, 0.124262" );
        }
      }
    }
  }
}
