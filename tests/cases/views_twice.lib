/* A library whose cell sets its area twice */
library (views_twice) {
  time_unit : "1ns";
  cell (mvh_inv_x1) {
    area : 7.2576;
    area : 7.2577;
  }
}
