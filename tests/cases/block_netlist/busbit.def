# Hand-written DEF of small.v with its bus bits written as <>
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "<>" ;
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
    - din<0> + NET din<0> + DIRECTION INPUT + USE SIGNAL ;
    - din<1> + NET din<1> + DIRECTION INPUT + USE SIGNAL ;
    - dout + NET dout + DIRECTION OUTPUT + USE SIGNAL ;
    - flag\[0\] + NET flag\[0\] + DIRECTION OUTPUT + USE SIGNAL ;
END PINS
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER ;
    - VSS ( * VSS ) + USE GROUND ;
END SPECIALNETS
NETS 6 ;
    - din<0> ( PIN din<0> ) ( u_first A ) + USE SIGNAL
      + ROUTED Metal2 ( 1200 2520 ) ( * 9600 )
      NEW Metal1 ( 1200 2520 ) Via1_XY ;
    - din<1> ( PIN din<1> ) ( u_flag A ) + USE SIGNAL ;
    - first ( u_first Y ) ( u_second A ) + USE SIGNAL ;
    - second ( u_second Y ) ( u_out\[0\] A ) + USE SIGNAL ;
    - dout ( PIN dout ) ( u_out\[0\] Y ) + USE SIGNAL ;
    - flag\[0\] ( PIN flag\[0\] ) ( u_flag Y ) + USE SIGNAL ;
END NETS
END DESIGN
