/* Test input for tests/test_char_constraints.py: clean.lib with its second half cut off. */
/* Written by ratehalfclock/liberty.py from build/dev/schem; do not edit. */
library (rhc__tt_025C_3v30) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  operating_conditions (tt_025C_3v30) {
    process : 1;
    voltage : 3.3;
    temperature : 25;
  }
  default_operating_conditions : tt_025C_3v30;
  voltage_map (VPWR, 3.3);
  voltage_map (VGND, 0);
  voltage_map (VPB, 3.3);
  voltage_map (VNB, 0);
  default_max_transition : 3;

  lu_table_template (delay_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 1, 3");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }

  power_lut_template (power_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 1, 3");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }

  lu_table_template (constraint_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.03, 0.3, 1");
    index_2 ("0.03, 0.3, 1");
  }

  cell (rhc_detff_1) {
    /* cells/rhc_detff_1.spice, 1076 simulator runs */
    area : 46.8864;
    cell_leakage_power : 0.182934;
    leakage_power () {
      when : "!D & !CLK & !Q";
      value : 0.199309;
    }
    leakage_power () {
      when : "!D & !CLK & Q";
      value : 0.223117;
    }
    leakage_power () {
      when : "!D & CLK & !Q";
      value : 0.199308;
    }
    leakage_power () {
      when : "!D & CLK & Q";
      value : 0.22308;
    }
    leakage_power () {
      when : "D & !CLK & !Q";
      value : 0.160506;
    }
    leakage_power () {
      when : "D & !CLK & Q";
      value : 0.14883;
    }
    leakage_power () {
      when : "D & CLK & !Q";
      value : 0.160492;
    }
    leakage_power () {
      when : "D & CLK & Q";
      value : 0.148828;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "D";
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
      related_bias_pin : VPB;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
      related_bias_pin : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00743322;
      rise_capacitance : 0.00853727;
      fall_capacitance : 0.00632918;
      internal_power () {
        when : "!CLK";
        rise_power (scalar) {
          values ("-0.00995024");
        }
        fall_power (scalar) {
          values ("0.059163");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (scalar) {
          values ("-0.00989252");
        }
        fall_power (scalar) {
          values ("0.0591555");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0110352, -0.0284424, -0.0612223", \
            "0.144338, 0.117985, 0.101253", \
            "0.448325, 0.436738, 0.504951");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0286133, 0.0122314, 0.0215088", \
            "0.134325, 0.113021, 0.137793", \
            "0.341828, 0.320251, 0.38957");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0583984, 0.0175781, -0.0538574", \
            "0.182772, 0.129647, 0.0554443", \
            "0.477791, 0.422752, 0.380923");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.0246094, -0.112695, -0.25804", \
            "0.0823014, -0.00359701, -0.151156", \
            "0.312998, 0.230928, 0.104951");
        }
      }
