VERSION 5.8 ;

MACRO mvh_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SITE mvh_site ;
END mvh_tap

END LIBRARY
