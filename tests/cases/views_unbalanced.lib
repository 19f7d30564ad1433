/* A library whose cell group is never closed */
library (views_unbalanced) {
  time_unit : "1ns";
  cell (mvh_inv_x1) {
    area : 7.2576;
    pin (A) {
      direction : input;
    }
}
