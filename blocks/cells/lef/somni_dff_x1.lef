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
        RECT 3.455 4.695 5.545 4.925 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.290 2.475 6.675 2.705 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.015 2.845 14.545 3.075 ;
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
      RECT 0.935 2.475 5.545 2.705 ;
      RECT 0.935 4.325 4.105 4.555 ;
      RECT 0.575 3.215 9.145 3.445 ;
      RECT 2.375 5.065 10.585 5.295 ;
      RECT 2.330 3.585 2.715 3.815 ;
      RECT 2.735 2.105 4.825 2.335 ;
      RECT 4.175 3.585 10.225 3.815 ;
      RECT 4.895 1.735 9.505 1.965 ;
      RECT 9.575 3.215 11.665 3.445 ;
      RECT 10.295 2.475 13.465 2.705 ;
      RECT 8.855 4.325 14.185 4.555 ;
      RECT 12.455 3.215 14.905 3.445 ;
  END
END somni_dff_x1

END LIBRARY
