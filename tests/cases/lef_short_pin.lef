VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO short
  CLASS BLOCK ;
  FOREIGN short ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.000 BY 10.000 ;
  PIN a
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.500 4.000 1.500 5.000 ;
    END
  END a
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 8.000 0.000 12.000 1.000 ;
    END
  END vss
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 20.000 10.000 ;
      LAYER met1 ;
        RECT 0.000 0.000 8.000 1.000 ;
        RECT 12.000 0.000 20.000 1.000 ;
        RECT 0.000 1.000 20.000 10.000 ;
      LAYER met2 ;
        RECT 0.000 0.000 20.000 4.000 ;
        RECT 0.000 4.000 0.500 5.000 ;
        RECT 1.500 4.000 20.000 5.000 ;
        RECT 0.000 5.000 20.000 10.000 ;
      LAYER met3 ;
        RECT 0.000 0.000 20.000 10.000 ;
      LAYER met4 ;
        RECT 0.000 0.000 20.000 10.000 ;
      LAYER met5 ;
        RECT 0.000 0.000 20.000 10.000 ;
  END
END short

END LIBRARY
