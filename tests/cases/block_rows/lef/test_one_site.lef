VERSION 5.8 ;

MACRO test_one_site
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SITE mvh_site ;
END test_one_site

END LIBRARY
