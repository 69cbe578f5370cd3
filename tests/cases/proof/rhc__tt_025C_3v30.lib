/* Hand-made library for the proof tests: every table is constant but the delay of rhc_buf_4,
   which grows by half the input slew, so that each figure can be worked by hand. Delays in ns,
   capacitances in pF. */
library (rhc__tt_025C_3v30) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;

  lu_table_template (delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1");
    index_2 ("0.001, 0.1");
  }

  lu_table_template (constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.01, 1");
    index_2 ("0.01, 1");
  }

  cell (rhc_buf_1) {
    area : 1;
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
        timing_type : combinational;
        cell_rise (delay) {
          values ("0.1, 0.1", \
            "0.1, 0.1");
        }
        cell_fall (delay) {
          values ("0.12, 0.12", \
            "0.12, 0.12");
        }
        rise_transition (delay) {
          values ("0.05, 0.05", \
            "0.05, 0.05");
        }
        fall_transition (delay) {
          values ("0.06, 0.06", \
            "0.06, 0.06");
        }
      }
    }
  }

  cell (rhc_buf_4) {
    area : 1;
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
        timing_type : combinational;
        cell_rise (delay) {
          values ("0.105, 0.105", \
            "0.6, 0.6");
        }
        cell_fall (delay) {
          values ("0.125, 0.125", \
            "0.62, 0.62");
        }
        rise_transition (delay) {
          values ("0.05, 0.05", \
            "0.05, 0.05");
        }
        fall_transition (delay) {
          values ("0.06, 0.06", \
            "0.06, 0.06");
        }
      }
    }
  }

  cell (rhc_inv_1) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : A;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay) {
          values ("0.11, 0.11", \
            "0.11, 0.11");
        }
        cell_fall (delay) {
          values ("0.08, 0.08", \
            "0.08, 0.08");
        }
        rise_transition (delay) {
          values ("0.05, 0.05", \
            "0.05, 0.05");
        }
        fall_transition (delay) {
          values ("0.06, 0.06", \
            "0.06, 0.06");
        }
      }
    }
  }

  cell (rhc_detff_1) {
    area : 1;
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
          values ("0.05, 0.05", \
            "0.05, 0.05");
        }
        fall_constraint (constraint) {
          values ("0.06, 0.06", \
            "0.06, 0.06");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ("0.07, 0.07", \
            "0.07, 0.07");
        }
        fall_constraint (constraint) {
          values ("0.04, 0.04", \
            "0.04, 0.04");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ("0.02, 0.02", \
            "0.02, 0.02");
        }
        fall_constraint (constraint) {
          values ("0.03, 0.03", \
            "0.03, 0.03");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ("0.01, 0.01", \
            "0.01, 0.01");
        }
        fall_constraint (constraint) {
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
          values ("0.3, 0.3", \
            "0.3, 0.3");
        }
        cell_fall (delay) {
          values ("0.28, 0.28", \
            "0.28, 0.28");
        }
        rise_transition (delay) {
          values ("0.07, 0.07", \
            "0.07, 0.07");
        }
        fall_transition (delay) {
          values ("0.08, 0.08", \
            "0.08, 0.08");
        }
      }
      timing () {
        related_pin : CLK;
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay) {
          values ("0.26, 0.26", \
            "0.26, 0.26");
        }
        cell_fall (delay) {
          values ("0.32, 0.32", \
            "0.32, 0.32");
        }
        rise_transition (delay) {
          values ("0.09, 0.09", \
            "0.09, 0.09");
        }
        fall_transition (delay) {
          values ("0.06, 0.06", \
            "0.06, 0.06");
        }
      }
    }
  }

  cell (rhc_dff_1) {
    area : 1;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ("0.05, 0.05", \
            "0.05, 0.05");
        }
        fall_constraint (constraint) {
          values ("0.05, 0.05", \
            "0.05, 0.05");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ("0.02, 0.02", \
            "0.02, 0.02");
        }
        fall_constraint (constraint) {
          values ("0.02, 0.02", \
            "0.02, 0.02");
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
          values ("0.3, 0.3", \
            "0.3, 0.3");
        }
        cell_fall (delay) {
          values ("0.3, 0.3", \
            "0.3, 0.3");
        }
        rise_transition (delay) {
          values ("0.07, 0.07", \
            "0.07, 0.07");
        }
        fall_transition (delay) {
          values ("0.07, 0.07", \
            "0.07, 0.07");
        }
      }
    }
  }

  cell (rhc_detcg_1) {
    area : 1;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "(EN ^ IQ)";
    }
    pin (EN) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint) {
          values ("0.1, 0.1", \
            "0.1, 0.1");
        }
        fall_constraint (constraint) {
          values ("0.1, 0.1", \
            "0.1, 0.1");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_falling;
        rise_constraint (constraint) {
          values ("0.1, 0.1", \
            "0.1, 0.1");
        }
        fall_constraint (constraint) {
          values ("0.1, 0.1", \
            "0.1, 0.1");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint) {
          values ("0.05, 0.05", \
            "0.05, 0.05");
        }
        fall_constraint (constraint) {
          values ("0.05, 0.05", \
            "0.05, 0.05");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_falling;
        rise_constraint (constraint) {
          values ("0.05, 0.05", \
            "0.05, 0.05");
        }
        fall_constraint (constraint) {
          values ("0.05, 0.05", \
            "0.05, 0.05");
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.003;
      clock : true;
    }
    pin (GCLK) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : CLK;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay) {
          values ("0.4, 0.4", \
            "0.4, 0.4");
        }
        cell_fall (delay) {
          values ("0.35, 0.35", \
            "0.35, 0.35");
        }
        rise_transition (delay) {
          values ("0.05, 0.05", \
            "0.05, 0.05");
        }
        fall_transition (delay) {
          values ("0.05, 0.05", \
            "0.05, 0.05");
        }
      }
      timing () {
        related_pin : CLK;
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay) {
          values ("0.25, 0.25", \
            "0.25, 0.25");
        }
        cell_fall (delay) {
          values ("0.3, 0.3", \
            "0.3, 0.3");
        }
        rise_transition (delay) {
          values ("0.15, 0.15", \
            "0.15, 0.15");
        }
        fall_transition (delay) {
          values ("0.04, 0.04", \
            "0.04, 0.04");
        }
      }
    }
  }
}
