/* Test case for the datasheet generator: a dual-edge flip-flop with round table values. */
library (rhc__tt_025C_3v30) {
  cell (rhc_detff_1) {
    area : 46.8864;
    cell_leakage_power : 0.2;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.01;
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.01, 0.05", \
            "0.09, 0.13");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.31, 0.31", \
            "0.31, 0.31");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.1, 0.14", \
            "0.18, 0.22");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.4, 0.4", \
            "0.4, 0.4");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.2, 0.24", \
            "0.28, 0.32");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.5, 0.5", \
            "0.5, 0.5");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("-0.05, -0.01", \
            "0.03, 0.07");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.25, 0.25", \
            "0.25, 0.25");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : CLK;
        timing_type : rising_edge;
        cell_rise (delay_1) {
          index_1 ("0.1, 1");
          index_2 ("0.005, 0.04");
          values ("0.8, 0.9", \
            "0.8, 0.9");
        }
        cell_fall (delay_1) {
          index_1 ("0.1, 1");
          index_2 ("0.005, 0.04");
          values ("0.7, 0.8", \
            "0.7, 0.8");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : falling_edge;
        cell_rise (delay_1) {
          index_1 ("0.1, 1");
          index_2 ("0.005, 0.04");
          values ("0.8, 0.9", \
            "0.8, 0.9");
        }
        cell_fall (delay_1) {
          index_1 ("0.1, 1");
          index_2 ("0.005, 0.04");
          values ("0.7, 0.8", \
            "0.7, 0.8");
        }
      }
    }
  }
}
