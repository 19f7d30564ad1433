/* A library followed by a cell group outside it */
library (views_trailing_group) {
  time_unit : "1ns";
}
cell (mvh_inv_x1) {
  area : 7.2576;
}
