VERSION 5.8 ;

MACRO test_odd
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.72 BY 5.04 ;
  SITE mvh_site ;
END test_odd

END LIBRARY
