# hai22_1: written by assuredgates.views.lef from hai22_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hai22_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hai22_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.485 0.585 0.55 ;
        RECT 0.18 0.55 0.85 0.97 ;
        RECT 1.71 0.55 2.125 0.56 ;
        RECT 2.32 0.55 2.48 0.56 ;
        RECT 1.71 0.56 2.48 0.76 ;
        RECT 1.71 0.76 2.96 1.13 ;
        RECT 0.18 0.97 1.04 1.13 ;
        RECT 0.18 1.13 0.34 1.16 ;
        RECT 0.88 1.13 1.04 1.18 ;
        RECT 1.71 1.13 2 1.18 ;
        RECT 2.22 1.13 2.38 1.16 ;
        RECT 2.8 1.13 2.96 2.86 ;
        RECT 0.88 1.18 2 1.34 ;
        RECT 1.84 2.86 2.96 2.975 ;
        RECT 1.71 2.975 2.96 3.02 ;
        RECT 1.71 3.02 2.48 3.23 ;
        RECT 1.71 3.23 1.87 3.235 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.365 0.625 1.39 ;
        RECT 0.18 1.39 0.625 1.6 ;
        RECT 0.18 1.6 0.645 1.76 ;
        RECT 0.18 1.76 0.595 1.97 ;
        RECT 0.375 1.97 0.585 2.035 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.535 1.065 2.245 ;
        RECT 1.065 1.55 1.105 2.18 ;
        RECT 1.105 1.6 1.155 1.76 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.535 1.36 1.825 ;
        RECT 1.36 1.535 1.455 1.97 ;
        RECT 1.455 1.535 1.545 2.18 ;
        RECT 1.545 1.55 1.615 2.18 ;
        RECT 1.615 1.6 1.665 1.76 ;
        RECT 1.815 1.955 2.025 2.245 ;
        RECT 1.615 2.02 1.815 2.18 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.365 2.48 1.995 ;
        RECT 2.48 1.365 2.545 1.575 ;
        RECT 2.22 1.39 2.255 1.76 ;
        RECT 1.915 1.6 2.22 1.76 ;
        RECT 2.48 1.785 2.545 1.995 ;
    END
  END B2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 2.975 0.85 3.56 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 1.2 0.22 1.36 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.22 2.23 2.38 2.44 ;
      RECT 0.18 2.295 0.34 2.44 ;
      RECT 0.18 2.44 2.38 2.6 ;
      RECT 0.18 2.6 0.595 2.81 ;
      RECT 1.2 2.6 1.615 2.81 ;
      RECT 0.18 2.81 0.34 3.235 ;
      RECT 1.2 2.81 1.52 3.23 ;
      RECT 1.2 3.23 1.36 3.235 ;
  END
END hai22_1

END LIBRARY
