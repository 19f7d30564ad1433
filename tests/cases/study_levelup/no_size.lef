# Test case: a macro with no SIZE line
VERSION 5.8 ;
MACRO mvh_lsefls_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
END mvh_lsefls_x1
END LIBRARY
