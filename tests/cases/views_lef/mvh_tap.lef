# Test abstract of mvh_tap for the view writers
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mvh_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN mvh_tap 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE mvh_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 2.58 0.56 4.8 ;
        RECT 0 4.8 0.96 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.96 0.24 ;
        RECT 0.4 0.24 0.56 1.725 ;
    END
  END VSS
END mvh_tap

END LIBRARY
