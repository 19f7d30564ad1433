/* A library followed by a comment that never closes */
library (views_open_comment) {
  time_unit : "1ns";
  cell (mvh_inv_x1) {
    area : 7.2576;
  }
}
/* The end of the file comes before the end of this comment
