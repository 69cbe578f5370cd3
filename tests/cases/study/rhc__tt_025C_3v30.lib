/* A made-up library for the study's tests: two flip-flops, both buffers and a clock gate, with round figures. */
library (rhc__tt_025C_3v30) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);

  lu_table_template (delay_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.03");
  }

  power_lut_template (power_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.3");
    index_2 ("0.01, 0.1");
  }

  lu_table_template (delay_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.3");
    index_2 ("0.01, 0.1");
  }

  lu_table_template (constraint_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.5");
    index_2 ("0.1, 0.3");
  }

  cell (rhc_detff_1) {
    area : 40;
    cell_leakage_power : 0.5;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.011;
      rise_capacitance : 0.012;
      fall_capacitance : 0.01;
      internal_power () {
        when : "!CLK";
        rise_power (scalar) {
          values ("0.01");
        }
        fall_power (scalar) {
          values ("0.02");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (scalar) {
          values ("0.03");
        }
        fall_power (scalar) {
          values ("0.04");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.3");
          values ("0.1, 0.05", "0.2, 0.15");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.3");
          values ("0.08, 0.03", "0.18, 0.13");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.3");
          values ("0.12, 0.07", "0.22, 0.17");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.3");
          values ("-0.1, -0.15", "0.0, -0.05");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.3");
          values ("0.02, 0.04", "-0.08, -0.06");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.3");
          values ("0.03, 0.05", "-0.07, -0.05");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.3");
          values ("-0.02, 0.0", "-0.12, -0.1");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.3");
          values ("0.2, 0.22", "0.1, 0.12");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0029;
      rise_capacitance : 0.003;
      fall_capacitance : 0.0028;
      internal_power () {
        when : "!D";
        rise_power (scalar) {
          values ("0.1");
        }
        fall_power (scalar) {
          values ("0.12");
        }
      }
      internal_power () {
        when : "D";
        rise_power (scalar) {
          values ("0.11");
        }
        fall_power (scalar) {
          values ("0.13");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : CLK;
        timing_type : rising_edge;
        cell_rise (delay_1) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.5, 0.7", "0.6, 0.8");
        }
        cell_fall (delay_1) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.42, 0.62", "0.52, 0.72");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : falling_edge;
        cell_rise (delay_1) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.58, 0.78", "0.68, 0.88");
        }
        cell_fall (delay_1) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.45, 0.65", "0.55, 0.75");
        }
      }
      internal_power () {
        related_pin : CLK;
        rise_power (power_1) {
          index_1 ("0.03, 0.3");
          index_2 ("0.01, 0.1");
          values ("0.2, 0.2", "0.2, 0.2");
        }
        fall_power (power_1) {
          index_1 ("0.03, 0.3");
          index_2 ("0.01, 0.1");
          values ("0.15, 0.15", "0.15, 0.15");
        }
      }
    }
  }

  cell (rhc_dff_1) {
    area : 36;
    cell_leakage_power : 0.4;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0105;
      rise_capacitance : 0.011;
      fall_capacitance : 0.01;
      internal_power () {
        when : "!CLK";
        rise_power (scalar) {
          values ("0.01");
        }
        fall_power (scalar) {
          values ("0.02");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (scalar) {
          values ("0.01");
        }
        fall_power (scalar) {
          values ("0.02");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.3");
          values ("0.05, 0.05", "0.05, 0.05");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.3");
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.3");
          values ("0.03, 0.03", "0.03, 0.03");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.3");
          values ("0.02, 0.02", "0.02, 0.02");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0028;
      rise_capacitance : 0.0029;
      fall_capacitance : 0.0027;
      internal_power () {
        when : "!D";
        rise_power (scalar) {
          values ("0.06");
        }
        fall_power (scalar) {
          values ("0.07");
        }
      }
      internal_power () {
        when : "D";
        rise_power (scalar) {
          values ("0.065");
        }
        fall_power (scalar) {
          values ("0.075");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : CLK;
        timing_type : rising_edge;
        cell_rise (delay_1) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.6, 0.8", "0.7, 0.9");
        }
        cell_fall (delay_1) {
          index_1 ("0.1, 0.3");
          index_2 ("0.01, 0.03");
          values ("0.65, 0.85", "0.75, 0.95");
        }
      }
      internal_power () {
        related_pin : CLK;
        rise_power (power_1) {
          index_1 ("0.03, 0.3");
          index_2 ("0.01, 0.1");
          values ("0.12, 0.12", "0.12, 0.12");
        }
        fall_power (power_1) {
          index_1 ("0.03, 0.3");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.1", "0.1, 0.1");
        }
      }
    }
  }

  cell (rhc_buf_1) {
    area : 9.8;
    cell_leakage_power : 0.05;
    pin (A) {
      direction : input;
      capacitance : 0.0034;
    }
    pin (X) {
      direction : output;
      function : "A";
      internal_power () {
        related_pin : A;
        rise_power (power_1) {
          index_1 ("0.03, 0.3");
          index_2 ("0.01, 0.1");
          values ("0.02, 0.029", "0.03, 0.039");
        }
        fall_power (power_1) {
          index_1 ("0.03, 0.3");
          index_2 ("0.01, 0.1");
          values ("0.015, 0.024", "0.025, 0.034");
        }
      }
    }
  }

  cell (rhc_buf_4) {
    area : 19.5;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : A;
        timing_sense : positive_unate;
        timing_type : combinational;
        rise_transition (delay_2) {
          index_1 ("0.03, 0.3");
          index_2 ("0.01, 0.1");
          values ("0.1, 0.28", "0.1, 0.28");
        }
        fall_transition (delay_2) {
          index_1 ("0.03, 0.3");
          index_2 ("0.01, 0.1");
          values ("0.08, 0.2", "0.08, 0.2");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (power_1) {
          index_1 ("0.03, 0.3");
          index_2 ("0.01, 0.1");
          values ("0.3, 0.4", "0.3, 0.4");
        }
        fall_power (power_1) {
          index_1 ("0.03, 0.3");
          index_2 ("0.01, 0.1");
          values ("0.2, 0.3", "0.2, 0.3");
        }
      }
    }
  }

  cell (rhc_detcg_1) {
    area : 60;
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (EN) {
      direction : input;
    }
    pin (GCLK) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : CLK;
        timing_type : rising_edge;
        cell_rise (delay_2) {
          index_1 ("0.03, 0.3");
          index_2 ("0.01, 0.1");
          values ("0.512, 0.602", "0.512, 0.602");
        }
        cell_fall (delay_2) {
          index_1 ("0.03, 0.3");
          index_2 ("0.01, 0.1");
          values ("0.412, 0.502", "0.412, 0.502");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : falling_edge;
        cell_rise (delay_2) {
          index_1 ("0.03, 0.3");
          index_2 ("0.01, 0.1");
          values ("0.462, 0.552", "0.462, 0.552");
        }
        cell_fall (delay_2) {
          index_1 ("0.03, 0.3");
          index_2 ("0.01, 0.1");
          values ("0.442, 0.532", "0.442, 0.532");
        }
      }
    }
  }
}
