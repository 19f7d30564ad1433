/* Legal constructs that the former reader refused, and a wire load name that
   liberty-parser alone would read as a number */
library (views_legal) {
  time_unit : 1ns;
  input_voltage (cmos) {
    vil : 0.3 * VDD;
    vih : 0.7 * VDD;
    vimin : -0.5;
    vimax : VDD + 0.5;
  }
  wire_load_selection (views_routing) {
    wire_load_from_area (0, 635, 0_1k);
    wire_load_from_area (635, 3175, 1k);
  }
  cell (views_bus) {
    area : 7.2576;
    bus (A) {
      pin (A[1:0]) {
        direction : input;
        capacitance : 0.00123;
      }
    }
  }
}
