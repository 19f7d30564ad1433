/* mvh_lsefls_x1 with both pins as the study reads them */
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
      min_capacitance : 0.00586994;
      max_capacitance : 0.0867901;
    }
  }
}
