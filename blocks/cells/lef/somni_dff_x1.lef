VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE somni_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.360 BY 7.605 ;
END somni_core

MACRO somni_dff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN somni_dff_x1 0 0 ;
  SIZE 14.400 BY 7.605 ;
  SYMMETRY X Y ;
  SITE somni_core ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.770 1.735 4.155 1.965 ;
        RECT 3.770 6.175 4.155 6.405 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.530 3.585 0.915 3.815 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.175 1.365 8.785 1.595 ;
        RECT 4.175 6.545 12.385 6.775 ;
    END
  END RN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.055 3.215 13.105 3.445 ;
        RECT 10.295 4.325 13.105 4.555 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 7.125 14.400 7.605 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 14.400 0.480 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.480 14.400 7.125 ;
    LAYER met1 ;
      RECT 0.935 3.215 6.625 3.445 ;
      RECT 0.935 4.325 8.785 4.555 ;
      RECT 2.375 2.845 10.945 3.075 ;
      RECT 2.375 5.065 13.825 5.295 ;
      RECT 3.095 2.105 11.305 2.335 ;
      RECT 3.095 5.805 7.705 6.035 ;
      RECT 4.535 1.735 9.145 1.965 ;
      RECT 5.255 0.995 10.225 1.225 ;
      RECT 5.255 6.175 9.145 6.405 ;
      RECT 5.975 0.625 12.385 0.855 ;
      RECT 8.135 4.695 13.465 4.925 ;
      RECT 2.735 2.475 6.985 2.705 ;
      RECT 2.735 5.435 14.185 5.665 ;
      RECT 7.370 2.475 7.755 2.705 ;
      RECT 1.295 3.585 10.585 3.815 ;
      RECT 1.295 4.695 6.985 4.925 ;
  END
END somni_dff_x1

END LIBRARY
