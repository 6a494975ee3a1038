VERSION 5.7 ;
MACRO garbled
  CLASS CORE ;
  SIZE 0.960 BY 3.330 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.210 0.325 ;
    END
  END A
END garbled
END LIBRARY
