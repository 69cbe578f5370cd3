/* Test case for the datasheet generator: one inverter with round table values. */
library (rhc__tt_025C_3v30) {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  cell (rhc_inv_1) {
    area : 5.8608;
    cell_leakage_power : 0.02;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : A;
        timing_type : combinational;
        cell_rise (delay_1) {
          index_1 ("0.1, 0.3, 1");
          index_2 ("0.005, 0.015, 0.04");
          values ("0.1, 0.2, 0.45", \
            "0.15, 0.3, 0.55", \
            "0.3, 0.5, 0.8");
        }
        cell_fall (delay_1) {
          index_1 ("0.1, 0.3, 1");
          index_2 ("0.005, 0.015, 0.04");
          values ("0.1, 0.2, 0.4", \
            "0.12, 0.25, 0.5", \
            "0.3, 0.4, 0.7");
        }
      }
    }
  }
}
