# Hand-written DEF of small.v with no NETS section
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 10080 ) ;
ROW ROW_0 mvh_site 0 0 N DO 40 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - u_first mvh_inv_x1 + PLACED ( 960 0 ) N ;
    - u_second mvh_inv_x1 + PLACED ( 2880 0 ) N ;
    - u_out\[0\] mvh_inv_x1 + PLACED ( 4800 0 ) N ;
    - u_flag mvh_inv_x1 + PLACED ( 6720 0 ) N ;
END COMPONENTS
PINS 4 ;
    - din[0] + NET din[0] + DIRECTION INPUT + USE SIGNAL ;
    - din[1] + NET din[1] + DIRECTION INPUT + USE SIGNAL ;
    - dout + NET dout + DIRECTION OUTPUT + USE SIGNAL ;
    - flag\[0\] + NET flag\[0\] + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER ;
    - VSS ( * VSS ) + USE GROUND ;
END SPECIALNETS
END DESIGN
