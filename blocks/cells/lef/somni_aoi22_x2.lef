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

MACRO somni_aoi22_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN somni_aoi22_x2 0 0 ;
  SIZE 7.200 BY 6.495 ;
  SYMMETRY X Y ;
  SITE somni_core ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.530 3.585 0.915 3.815 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.970 3.585 2.355 3.815 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.130 3.585 4.515 3.815 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.570 3.585 5.955 3.815 ;
    END
  END B2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.935 3.955 6.265 4.185 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.015 7.200 6.495 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 7.200 0.480 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.480 7.200 6.015 ;
    LAYER met1 ;
      RECT 0.935 4.695 6.985 4.925 ;
      RECT 0.215 2.105 3.385 2.335 ;
      RECT 3.815 2.105 6.985 2.335 ;
  END
END somni_aoi22_x2

END LIBRARY
