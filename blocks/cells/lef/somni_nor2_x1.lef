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

MACRO somni_nor2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN somni_nor2_x1 0 0 ;
  SIZE 2.160 BY 6.495 ;
  SYMMETRY X Y ;
  SITE somni_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.250 3.585 1.635 3.815 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.530 3.585 0.915 3.815 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.935 3.955 1.945 4.185 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.015 2.160 6.495 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 2.160 0.480 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.480 2.160 6.015 ;
    LAYER met1 ;
      RECT 0.890 4.695 1.275 4.925 ;
  END
END somni_nor2_x1

END LIBRARY
