/* A made-up library for the glitch counter's tests: the DET clock gate and the CLK pin of its load. */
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
    index_1 ("0.03, 0.3, 3");
    index_2 ("0.01, 0.1");
  }

  lu_table_template (constraint_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.03, 1");
    index_2 ("0.03, 1");
  }

  cell (rhc_detff_1) {
    area : 46.9;
    pin (CLK) {
      direction : input;
      clock : true;
      rise_capacitance : 0.003;
      fall_capacitance : 0.0028;
    }
  }

  cell (rhc_detcg_1) {
    area : 60.0;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "(EN ^ IQ)";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (EN) {
      direction : input;
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 1");
          index_2 ("0.03, 1");
          values ("0.2, 0.25", "0.3, 0.42");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 1");
          index_2 ("0.03, 1");
          values ("0.1, 0.15", "0.2, 0.3");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 1");
          index_2 ("0.03, 1");
          values ("0.22, 0.27", "0.32, 0.4");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 1");
          index_2 ("0.03, 1");
          values ("0.12, 0.17", "0.22, 0.33");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 1");
          index_2 ("0.03, 1");
          values ("-0.1, 0.05", "-0.2, -0.1");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 1");
          index_2 ("0.03, 1");
          values ("0.1, 0.2", "0.05, 0.15");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 1");
          index_2 ("0.03, 1");
          values ("-0.05, 0.02", "-0.1, -0.03");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 1");
          index_2 ("0.03, 1");
          values ("0.12, 0.24", "0.08, 0.18");
        }
      }
    }
    pin (GCLK) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : CLK;
        timing_type : rising_edge;
        cell_rise (delay_1) {
          index_1 ("0.03, 0.3, 3");
          index_2 ("0.01, 0.1");
          values ("0.4, 0.7", "0.45, 0.75", "0.55, 0.95");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.3, 3");
          index_2 ("0.01, 0.1");
          values ("0.35, 0.65", "0.4, 0.7", "0.5, 0.9");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : falling_edge;
        cell_rise (delay_1) {
          index_1 ("0.03, 0.3, 3");
          index_2 ("0.01, 0.1");
          values ("0.42, 0.72", "0.47, 0.77", "0.62, 1.52");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.3, 3");
          index_2 ("0.01, 0.1");
          values ("0.38, 0.68", "0.43, 0.73", "0.52, 0.92");
        }
      }
    }
  }
}
