# hnor4_1: written by assuredgates.views.lef from hnor4_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hnor4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hnor4_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.55 0.34 1.39 ;
        RECT 1.2 0.55 1.52 1.39 ;
        RECT 2.22 0.55 2.48 1.39 ;
        RECT 0.18 1.39 2.48 1.55 ;
        RECT 2.32 1.55 2.48 2.23 ;
        RECT 2.22 2.23 2.48 2.58 ;
        RECT 2.22 2.58 2.55 2.86 ;
        RECT 1.36 2.86 2.55 2.88 ;
        RECT 1.36 2.88 2.48 3.02 ;
        RECT 1.71 3.02 2 3.23 ;
        RECT 2.22 3.02 2.48 3.23 ;
        RECT 2.22 3.23 2.38 3.235 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.33 1.74 0.63 2.04 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.81 1.74 1.11 2.04 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.29 1.74 1.59 2.04 ;
        RECT 1.59 1.76 1.615 2.02 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.965 1.76 2.125 1.81 ;
        RECT 1.84 1.81 2.125 2.02 ;
        RECT 1.84 2.02 2 2.23 ;
        RECT 1.36 2.23 2 2.37 ;
        RECT 1.29 2.37 2 2.6 ;
        RECT 1.29 2.6 1.59 2.67 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 2.295 0.34 3.56 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.69 0.22 0.85 1.16 ;
        RECT 1.71 0.22 1.87 1.16 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.88 2.23 1.105 2.63 ;
      RECT 0.69 2.86 1.105 3.08 ;
    LAYER Metal2 ;
      RECT 2.3 0.53 2.5 3.25 ;
      RECT 1.82 1.37 2.02 2.09 ;
      RECT 0.38 1.58 0.58 2.3 ;
      RECT 1.82 2.84 2.02 3.56 ;
      RECT 0.86 2.95 1.06 3.67 ;
  END
END hnor4_1

END LIBRARY
