/* A library with a group whose argument list is never closed */
library (views_garbled_group) {
  time_unit : "1ns";
  cell (mvh_inv_x1 {
    area : 7.2576;
  }
}
