/* Clock-to-Q tables of a made-up DETFF, for the workload window. */
library (rhc__tt_025C_3v30) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);

  lu_table_template (delay_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.3, 3");
    index_2 ("0.001, 0.01, 0.03, 0.1");
  }

  cell (rhc_detff_1) {
    area : 11.0;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : CLK;
        timing_type : rising_edge;
        cell_rise (delay_1) {
          index_1 ("0.03, 0.3, 3");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ("0.5, 0.55, 0.6, 0.8", "0.6, 0.65, 0.7, 0.9", "0.71, 0.8, 0.9, 1.3");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.3, 3");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ("0.45, 0.5, 0.55, 0.75", "0.55, 0.6, 0.65, 0.85", "0.65, 0.7, 0.75, 1.0");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : falling_edge;
        cell_rise (delay_1) {
          index_1 ("0.03, 0.3, 3");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ("0.5, 0.6, 0.7, 0.9", "0.6, 0.7, 0.8, 1.0", "0.8, 0.9, 1.0, 1.4");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.3, 3");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ("0.55, 0.6, 0.7, 0.9", "0.7, 0.8, 0.9, 1.1", "0.9, 1.0, 1.2, 1.9");
        }
      }
    }
  }
}
