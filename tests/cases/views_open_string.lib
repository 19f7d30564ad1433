/* A library with a quoted string that never closes */
library (views_open_string) {
  time_unit : "1ns";
  cell (mvh_inv_x1) {
    area : 7.2576;
    pin (Y) {
      function : "!A;
    }
  }
}
