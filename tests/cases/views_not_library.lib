/* A file that starts with a cell group, not a library group */
cell (mvh_inv_x1) {
  area : 7.2576;
}
