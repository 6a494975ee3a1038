VERSION 5.8 ;
DESIGN known ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 10000 ) ;
SPECIALNETS 1 ;
    - VGND ( * VGND ) + USE GROUND
      + ROUTED met1 480 + SHAPE FOLLOWPIN ( 0 0 ) ( 10000 0 ) ;
END SPECIALNETS
NETS 2 ;
    - a ( u1 A ) ( u2 X ) + USE SIGNAL
      + ROUTED met1 ( 0 1000 ) ( 1000 * 0 )
      NEW met2 ( 1000 1000 ) ( * 3000 )
      NEW met1 ( 1000 1000 ) M1M2_PR
      NEW met3 ( 3600 1000 ) RECT ( -620 -150 0 150 ) ;
    - b ( u1 B ) ( u3 X ) + USE SIGNAL
      + ROUTED met1 ( 500 500 ) ( 1500 * ) ( * 1x00 ) ;
END NETS
END DESIGN
