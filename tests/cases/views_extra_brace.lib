/* A library with one closing brace too many */
library (views_extra_brace) {
  time_unit : "1ns";
  cell (mvh_inv_x1) {
    area : 7.2576;
  }
  }
}
