/* Hand-made checker case. Every table is linear in its indices, so a lookup anywhere,
   inside or outside the index, equals its formula:
     rhc_detff_1, rhc_dff_1 delay  a + 0.5 slew + 2 load
     rhc_detcg_1 delay             a + 0.3 slew + 1.5 load
     every constraint              a + 0.2 data_slew + 0.1 clock_slew
   The templates list their variables in both orders. */
library (rhc__tt_025C_3v30) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);

  lu_table_template (delay_slew_first) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.05");
  }
  lu_table_template (delay_load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.05");
    index_2 ("0.1, 0.5");
  }
  lu_table_template (constraint_data_first) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.5");
    index_2 ("0.1, 0.5");
  }
  lu_table_template (constraint_clock_first) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.5");
    index_2 ("0.1, 0.5");
  }

  cell (rhc_detff_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint_clock_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.09, 0.17", "0.13, 0.21");
        }
        fall_constraint (constraint_clock_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.11, 0.19", "0.15, 0.23");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_falling;
        rise_constraint (constraint_clock_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.13, 0.21", "0.17, 0.25");
        }
        fall_constraint (constraint_clock_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.15, 0.23", "0.19, 0.27");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint_clock_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.05, 0.13", "0.09, 0.17");
        }
        fall_constraint (constraint_clock_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.06, 0.14", "0.10, 0.18");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_falling;
        rise_constraint (constraint_clock_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.07, 0.15", "0.11, 0.19");
        }
        fall_constraint (constraint_clock_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.08, 0.16", "0.12, 0.20");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : CLK;
        timing_type : rising_edge;
        cell_rise (delay_slew_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ("0.37, 0.45", "0.57, 0.65");
        }
        cell_fall (delay_slew_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ("0.39, 0.47", "0.59, 0.67");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : falling_edge;
        cell_rise (delay_slew_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ("0.47, 0.55", "0.67, 0.75");
        }
        cell_fall (delay_slew_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ("0.49, 0.57", "0.69, 0.77");
        }
      }
    }
  }

  cell (rhc_dff_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint_data_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.12, 0.16", "0.20, 0.24");
        }
        fall_constraint (constraint_data_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.14, 0.18", "0.22, 0.26");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint_data_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.04, 0.08", "0.12, 0.16");
        }
        fall_constraint (constraint_data_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.045, 0.085", "0.125, 0.165");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : CLK;
        timing_type : rising_edge;
        cell_rise (delay_slew_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ("0.42, 0.50", "0.62, 0.70");
        }
        cell_fall (delay_slew_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.05");
          values ("0.44, 0.52", "0.64, 0.72");
        }
      }
    }
  }

  cell (rhc_detcg_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "(EN ^ IQ)";
    }
    pin (EN) {
      direction : input;
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint_data_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.53, 0.57", "0.61, 0.65");
        }
        fall_constraint (constraint_data_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.48, 0.52", "0.56, 0.60");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_falling;
        rise_constraint (constraint_data_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.58, 0.62", "0.66, 0.70");
        }
        fall_constraint (constraint_data_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.51, 0.55", "0.59, 0.63");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint_data_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.04, 0.08", "0.12, 0.16");
        }
        fall_constraint (constraint_data_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.05, 0.09", "0.13, 0.17");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_falling;
        rise_constraint (constraint_data_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.06, 0.10", "0.14, 0.18");
        }
        fall_constraint (constraint_data_first) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.07, 0.11", "0.15, 0.19");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (GCLK) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : CLK;
        timing_type : rising_edge;
        cell_rise (delay_load_first) {
          index_1 ("0.01, 0.05");
          index_2 ("0.1, 0.5");
          values ("0.745, 0.865", "0.805, 0.925");
        }
        cell_fall (delay_load_first) {
          index_1 ("0.01, 0.05");
          index_2 ("0.1, 0.5");
          values ("0.645, 0.765", "0.705, 0.825");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : falling_edge;
        cell_rise (delay_load_first) {
          index_1 ("0.01, 0.05");
          index_2 ("0.1, 0.5");
          values ("0.595, 0.715", "0.655, 0.775");
        }
        cell_fall (delay_load_first) {
          index_1 ("0.01, 0.05");
          index_2 ("0.1, 0.5");
          values ("0.695, 0.815", "0.755, 0.875");
        }
      }
    }
  }
}
