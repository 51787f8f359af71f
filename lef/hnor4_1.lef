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
        RECT 1.2 0.55 1.52 1.36 ;
        RECT 2.22 0.55 2.48 1.39 ;
        RECT 0.75 1.36 1.52 1.39 ;
        RECT 0.18 1.39 2.48 1.55 ;
        RECT 0.75 1.55 1.17 1.58 ;
        RECT 2.32 1.55 2.48 2.295 ;
        RECT 2.22 2.295 2.48 2.65 ;
        RECT 1.71 2.65 2.48 2.81 ;
        RECT 1.965 2.81 2.48 3.02 ;
        RECT 2.22 3.02 2.48 3.23 ;
        RECT 2.22 3.23 2.38 3.235 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.435 1.76 0.595 1.78 ;
        RECT 0.27 1.78 0.69 2 ;
        RECT 0.435 2 0.595 2.02 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.945 1.76 1.105 1.81 ;
        RECT 0.88 1.81 1.105 2.1 ;
        RECT 0.85 2.1 1.105 2.39 ;
        RECT 0.85 2.39 1.07 2.52 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.455 1.76 1.615 2.39 ;
        RECT 1.36 1.81 1.455 2.31 ;
        RECT 1.33 1.89 1.36 2.31 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.965 1.76 2.125 1.81 ;
        RECT 1.84 1.81 2.125 1.89 ;
        RECT 1.81 1.89 2.125 2.02 ;
        RECT 1.81 2.02 2.03 2.31 ;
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
      RECT 1.2 2.65 1.52 2.86 ;
      RECT 0.69 2.86 1.52 3.23 ;
    LAYER Metal2 ;
      RECT 2.3 0.53 2.5 3.25 ;
      RECT 0.86 1.37 1.06 2.09 ;
      RECT 1.34 1.37 1.54 2.09 ;
      RECT 1.34 2.63 1.54 3.35 ;
      RECT 0.86 2.84 1.06 3.56 ;
  END
END hnor4_1

END LIBRARY
