# A made-up abstract for the view check's tests: macro iref with four pins.
VERSION 5.7 ;
MACRO iref
  CLASS BLOCK ;
  SIZE 50.000 BY 50.000 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 44.000 50.000 48.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.000 2.000 50.000 6.000 ;
    END
  END VSS
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 20.000 1.000 21.600 ;
    END
  END EN
  PIN IOUT0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 49.000 20.000 50.000 21.600 ;
    END
  END IOUT0
END iref
END LIBRARY
