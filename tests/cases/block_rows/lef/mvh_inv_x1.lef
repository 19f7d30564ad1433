VERSION 5.8 ;

MACRO mvh_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SITE mvh_site ;
END mvh_inv_x1

END LIBRARY
