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

MACRO somni_dff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN somni_dff_x1 0 0 ;
  SIZE 15.120 BY 6.495 ;
  SYMMETRY X Y ;
  SITE somni_core ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.455 1.735 4.105 1.965 ;
        RECT 3.455 3.955 5.545 4.185 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.290 3.955 6.675 4.185 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.015 0.995 14.545 1.225 ;
    END
  END RN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 11.735 3.585 13.105 3.815 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.015 15.120 6.495 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 15.120 0.480 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.480 15.120 6.015 ;
    LAYER met1 ;
      RECT 0.935 2.105 5.545 2.335 ;
      RECT 0.935 4.325 4.105 4.555 ;
      RECT 0.575 1.365 9.145 1.595 ;
      RECT 2.375 5.435 10.585 5.665 ;
      RECT 2.330 1.735 2.715 1.965 ;
      RECT 2.735 2.475 4.825 2.705 ;
      RECT 4.175 5.065 10.225 5.295 ;
      RECT 4.875 3.200 5.205 3.460 ;
      RECT 8.115 3.200 8.445 3.460 ;
      RECT 9.195 3.200 9.525 3.460 ;
      RECT 9.575 3.955 11.665 4.185 ;
      RECT 10.295 1.365 13.465 1.595 ;
      RECT 8.855 4.695 14.185 4.925 ;
      RECT 12.455 0.625 14.905 0.855 ;
    LAYER met2 ;
      RECT 4.880 3.170 9.520 3.490 ;
  END
END somni_dff_x1

END LIBRARY
