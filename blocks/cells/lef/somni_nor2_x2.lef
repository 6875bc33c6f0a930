VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE somni_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.360 BY 6.495 ;
END somni_core

MACRO somni_nor2_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN somni_nor2_x2 0 0 ;
  SIZE 3.600 BY 6.495 ;
  SYMMETRY X Y ;
  SITE somni_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.530 3.585 0.915 3.815 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.970 3.585 2.355 3.815 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.935 2.475 2.665 2.705 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.015 3.600 6.495 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 3.600 0.480 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.480 3.600 6.015 ;
    LAYER met1 ;
      RECT 0.215 4.695 3.385 4.925 ;
  END
END somni_nor2_x2

END LIBRARY
