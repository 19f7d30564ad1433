# Hand-written DEF of one.def placing mvh_nand2_x1, which the library lacks
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN one ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 5040 ) ;
COMPONENTS 2 ;
    - tap_0 mvh_tap + FIXED ( 0 0 ) N ;
    - u_0 mvh_nand2_x1 + FIXED ( 960 0 ) N ;
END COMPONENTS
PINS 0 ;
END PINS
NETS 0 ;
END NETS
END DESIGN
