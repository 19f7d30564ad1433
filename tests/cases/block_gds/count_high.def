# Hand-written DEF of one.def declaring 3 components for its 2
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN one ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 5040 ) ;
COMPONENTS 3 ;
    - tap_0 mvh_tap + FIXED ( 0 0 ) N ;
    - u_0 mvh_inv_x1 + FIXED ( 960 0 ) N ;
END COMPONENTS
PINS 0 ;
END PINS
NETS 0 ;
END NETS
END DESIGN
