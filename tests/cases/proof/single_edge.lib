/* Hand-made library for the single-edge view: unequal table entries in both orders. */
library (rhc__tt_025C_3v30) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("0.001, 0.1");
  }

  lu_table_template (constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 1");
    index_2 ("0.1, 1");
  }

  cell (rhc_buf_1) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : A;
        timing_sense : positive_unate;
        cell_rise (delay) {
          index_1 ("0.1, 1");
          index_2 ("0.001, 0.1");
          values ("0.1, 0.2", \
            "0.3, 0.4");
        }
        cell_fall (delay) {
          index_1 ("0.1, 1");
          index_2 ("0.001, 0.1");
          values ("0.1, 0.2", \
            "0.3, 0.4");
        }
      }
    }
  }

  cell (rhc_detff_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint) {
          index_1 ("0.1, 1");
          index_2 ("0.1, 1");
          values ("0.05, -0.01", \
            "0.2, 0.1");
        }
        fall_constraint (constraint) {
          index_1 ("0.1, 1");
          index_2 ("0.1, 1");
          values ("0.06, 0.06", \
            "0.06, 0.06");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_falling;
        rise_constraint (constraint) {
          index_1 ("0.1, 1");
          index_2 ("0.1, 1");
          values ("0.04, 0.02", \
            "0.25, 0.05");
        }
        fall_constraint (constraint) {
          index_1 ("0.1, 1");
          index_2 ("0.1, 1");
          values ("0.04, 0.04", \
            "0.04, 0.04");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint) {
          index_1 ("0.1, 1");
          index_2 ("0.1, 1");
          values ("0.02, 0.03", \
            "0.01, 0.05");
        }
        fall_constraint (constraint) {
          index_1 ("0.1, 1");
          index_2 ("0.1, 1");
          values ("0.03, 0.03", \
            "0.03, 0.03");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_falling;
        rise_constraint (constraint) {
          index_1 ("0.1, 1");
          index_2 ("0.1, 1");
          values ("0.01, 0.04", \
            "0.02, 0.04");
        }
        fall_constraint (constraint) {
          index_1 ("0.1, 1");
          index_2 ("0.1, 1");
          values ("0.04, 0.04", \
            "0.04, 0.04");
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.003;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : CLK;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay) {
          index_1 ("0.1, 1");
          index_2 ("0.001, 0.1");
          values ("0.3, 0.5", \
            "0.4, 0.7");
        }
        cell_fall (delay) {
          index_1 ("0.1, 1");
          index_2 ("0.001, 0.1");
          values ("0.28, 0.28", \
            "0.28, 0.28");
        }
      }
      timing () {
        related_pin : CLK;
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay) {
          index_1 ("0.1, 1");
          index_2 ("0.001, 0.1");
          values ("0.26, 0.6", \
            "0.45, 0.65");
        }
        cell_fall (delay) {
          index_1 ("0.1, 1");
          index_2 ("0.001, 0.1");
          values ("0.32, 0.32", \
            "0.32, 0.32");
        }
      }
    }
  }
}
