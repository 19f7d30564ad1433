# Hand-written DEF of one.def cut after its first component
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN one ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 5040 ) ;
COMPONENTS 2 ;
    - tap_0 mvh_tap + FIXED ( 0 0 ) N ;
