# written by tests/cases/lef/small_macro.py from the layout it draws
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO small_macro
  CLASS BLOCK ;
  ORIGIN 2.000 2.500 ;
  FOREIGN small_macro 0 0 ;
  SIZE 12.000 BY 10.500 ;
  SYMMETRY X Y ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT -1.500 7.500 -1.000 8.000 ;
      LAYER Metal3 ;
        RECT 8.000 7.500 9.000 8.000 ;
    END
  END VDD
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.000 -2.500 2.300 -2.000 ;
    END
  END D0
  PIN OUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 9.500 0.000 10.000 0.500 ;
    END
  END OUT
  OBS
    LAYER Metal1 ;
      RECT 0.000 -1.000 3.000 -0.800 ;
      RECT 1.000 1.000 3.000 1.500 ;
      RECT 4.000 1.000 6.000 1.500 ;
    LAYER Metal2 ;
      RECT -1.500 4.000 -1.000 7.500 ;
      RECT 1.500 1.000 2.000 3.000 ;
      RECT 4.500 1.000 5.000 3.000 ;
    LAYER Metal3 ;
      RECT 2.000 -2.000 2.300 3.000 ;
      RECT 5.000 0.000 5.500 3.000 ;
      RECT 5.500 0.000 9.500 0.500 ;
      RECT 8.000 6.000 9.000 7.500 ;
    LAYER Metal4 ;
      RECT 0.000 5.000 6.000 6.000 ;
  END
END small_macro

END LIBRARY
