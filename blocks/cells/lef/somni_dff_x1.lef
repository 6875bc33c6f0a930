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
  SIZE 12.960 BY 6.495 ;
  SYMMETRY X Y ;
  SITE somni_core ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.330 2.105 2.715 2.335 ;
        RECT 2.330 4.325 2.715 4.555 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.410 2.105 3.795 2.335 ;
    END
  END CLK
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.215 2.475 10.945 2.705 ;
    END
  END RN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.495 2.845 12.745 3.075 ;
        RECT 12.410 4.325 12.795 4.555 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 6.015 12.960 6.495 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 12.960 0.480 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 0.000 0.480 12.960 6.015 ;
    LAYER met1 ;
      RECT 0.890 3.215 1.275 3.445 ;
      RECT 0.890 4.325 1.275 4.555 ;
      RECT 1.655 3.215 6.625 3.445 ;
      RECT 1.610 4.325 1.995 4.555 ;
      RECT 0.575 3.585 6.985 3.815 ;
      RECT 6.695 4.325 11.305 4.555 ;
      RECT 1.295 2.845 7.345 3.075 ;
      RECT 2.015 5.065 8.065 5.295 ;
      RECT 2.015 2.475 8.065 2.705 ;
      RECT 1.295 4.695 7.345 4.925 ;
      RECT 5.975 2.105 11.305 2.335 ;
      RECT 7.415 3.585 12.385 3.815 ;
      RECT 7.370 5.435 7.755 5.665 ;
      RECT 8.090 3.215 8.475 3.445 ;
      RECT 8.135 4.695 9.865 4.925 ;
      RECT 8.810 3.215 9.195 3.445 ;
  END
END somni_dff_x1

END LIBRARY
