# four_pins.lef with PIN B never ended: must fail.
VERSION 5.7 ;
MACRO toy
  CLASS BLOCK ;
  SIZE 100.000 BY 50.000 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 10.000 1.000 11.600 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    PORT
      LAYER met5 ;
        RECT 40.000 48.400 41.600 50.000 ;
    END
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.000 2.000 100.000 6.000 ;
    END
  END VSS
  PIN C
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 20.000 20.000 21.000 21.000 ;
    END
  END C
  OBS
      LAYER met1 ;
        RECT 5.000 5.000 95.000 45.000 ;
  END
END toy
END LIBRARY
