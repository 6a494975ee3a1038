VERSION 5.7 ;
MACRO offtrack
  CLASS CORE ;
  SIZE 1.440 BY 3.330 ;
  SITE kilmaj ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.210 0.325 1.380 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.400 1.210 0.570 1.380 ;
      LAYER met1 ;
        RECT 0.155 1.210 0.325 1.380 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
END offtrack
END LIBRARY
