/* mvh_lsefls_x1 with no min_capacitance on Y */
library (mvh_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (mvh_lsefls_x1) {
    pin (A) {
      direction : input;
      input_voltage_range (1.08, 1.32);
    }
    pin (Y) {
      direction : output;
      max_capacitance : 0.0867901;
    }
  }
}
