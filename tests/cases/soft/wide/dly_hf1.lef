VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dly_hf1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dly_hf1 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE IndelsSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 1.49 0.34 2.69 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 1.49 2.74 2.69 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.74 2.88 5.34 ;
    END
  END VDD
  PIN VDDQ
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0 3.04 2.88 3.26 ;
    END
  END VDDQ
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.3 2.88 0.3 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 2.41 0.505 2.63 ;
      RECT 0.295 0 0.455 2.19 ;
      RECT 0.27 2.85 0.48 3.295 ;
      RECT 0.805 1.93 0.965 3.11 ;
      RECT 0.805 2.41 1.525 2.63 ;
      RECT 1.315 0 1.475 2.19 ;
      RECT 1.29 2.85 1.5 3.41 ;
      RECT 2.245 1.93 2.405 3.41 ;
      RECT 2.245 2.41 2.785 2.63 ;
    LAYER Metal2 ;
      RECT 0.225 2.9 0.525 3.4 ;
      RECT 1.245 2.9 1.545 3.4 ;
  END
END dly_hf1

END LIBRARY
