VERSION 5.7 ;
MACRO tiny
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 4.500 ;
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 6.360 0.000 6.600 0.500 ;
    END
  END B
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.360 0.0O0 0.600 0.950 ;
    END
  END A
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal5 ;
        RECT 0.000 1.000 10.000 2.000 ;
        RECT 0.000 3.000 10.000 4.000 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.100 0.100 9.900 4.400 ;
  END
END tiny
END LIBRARY
