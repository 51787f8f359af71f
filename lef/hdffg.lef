# hdffg: written by assuredgates.views.lef from hdffg.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hdffg
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hdffg 0 0 ;
  SIZE 9.6 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.305 0.56 8.465 1.39 ;
        RECT 8.975 1.365 9.265 1.39 ;
        RECT 8.305 1.39 9.265 1.55 ;
        RECT 8.975 1.55 9.265 1.575 ;
        RECT 9.015 1.575 9.225 2.035 ;
        RECT 9.04 2.035 9.2 2.23 ;
        RECT 8.815 2.23 9.2 3.23 ;
        RECT 8.815 3.23 8.975 3.235 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.745 0.585 1.81 ;
        RECT 0.18 1.81 0.585 1.97 ;
        RECT 0.18 1.97 0.595 2.02 ;
        RECT 0.18 2.02 0.645 2.18 ;
        RECT 0.18 2.18 0.625 2.39 ;
        RECT 0.335 2.39 0.625 2.415 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.505 1.6 ;
        RECT 2.22 1.6 2.635 2.02 ;
        RECT 2.22 2.02 2.545 2.18 ;
        RECT 2.255 2.18 2.545 2.205 ;
    END
  END D
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.81 1.155 1.955 ;
        RECT 0.855 1.955 1.155 1.995 ;
        RECT 0.855 1.995 1.585 2.18 ;
        RECT 0.855 2.18 1.065 2.245 ;
        RECT 1.295 2.18 1.585 2.205 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 2.63 0.34 3.56 ;
        RECT 8.305 2.635 8.465 3.56 ;
        RECT 2.22 2.96 2.38 3.56 ;
        RECT 4.03 2.96 4.19 3.56 ;
        RECT 5.475 2.96 5.635 3.56 ;
        RECT 7.285 2.96 7.445 3.56 ;
        RECT 1.2 2.97 1.36 3.56 ;
        RECT 0 3.56 9.6 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 1.2 0.22 1.36 1.16 ;
        RECT 2.22 0.22 2.38 0.83 ;
        RECT 4.03 0.22 4.19 0.83 ;
        RECT 5.475 0.22 5.635 0.83 ;
        RECT 7.285 0.22 7.445 0.83 ;
        RECT 8.815 0.22 8.975 1.16 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.655 0.525 4.945 0.55 ;
      RECT 4.54 0.55 4.945 0.735 ;
      RECT 4.54 0.735 4.88 0.92 ;
      RECT 0.18 0.55 0.34 1.18 ;
      RECT 0.18 1.18 0.85 1.34 ;
      RECT 0.69 1.34 0.85 1.39 ;
      RECT 0.69 1.39 1.52 1.55 ;
      RECT 1.36 1.55 1.52 1.6 ;
      RECT 1.36 1.6 2 1.76 ;
      RECT 1.84 1.76 2 2.44 ;
      RECT 3.255 2.165 3.465 2.23 ;
      RECT 2.87 2.23 3.465 2.44 ;
      RECT 0.945 2.44 3.465 2.455 ;
      RECT 0.945 2.455 3.08 2.6 ;
      RECT 0.945 2.6 1.105 2.63 ;
      RECT 0.69 2.63 1.105 2.81 ;
      RECT 0.69 2.81 0.85 3.23 ;
      RECT 1.71 0.55 2 0.945 ;
      RECT 1.71 0.945 2.065 1.16 ;
      RECT 2.87 1.13 3.03 1.18 ;
      RECT 1.84 1.16 2.065 1.18 ;
      RECT 1.84 1.18 3.03 1.34 ;
      RECT 2.87 1.34 3.03 1.81 ;
      RECT 3.28 1.6 6.285 1.76 ;
      RECT 3.28 1.76 3.44 1.81 ;
      RECT 5.475 1.76 5.84 1.97 ;
      RECT 6.075 1.76 6.285 1.81 ;
      RECT 2.87 1.81 3.44 1.97 ;
      RECT 6.075 1.81 6.335 1.97 ;
      RECT 6.125 1.97 6.285 2.02 ;
      RECT 2.8 0.55 3.54 0.735 ;
      RECT 2.735 0.735 3.54 0.92 ;
      RECT 2.735 0.92 3.025 0.945 ;
      RECT 6.125 0.55 6.8 0.735 ;
      RECT 6.095 0.735 6.8 0.92 ;
      RECT 6.095 0.92 6.385 0.945 ;
      RECT 7.795 0.55 7.955 1.115 ;
      RECT 7.575 1.115 7.955 1.18 ;
      RECT 7.03 1.13 7.19 1.18 ;
      RECT 7.03 1.18 7.955 1.34 ;
      RECT 7.03 1.34 7.19 1.39 ;
      RECT 7.54 1.34 7.785 1.405 ;
      RECT 7.54 1.405 7.76 1.55 ;
      RECT 3.255 1.115 3.465 1.405 ;
      RECT 5.175 1.115 5.385 1.405 ;
      RECT 3.465 1.13 3.54 1.39 ;
      RECT 6.125 1.13 6.285 1.39 ;
      RECT 3.54 1.18 5.175 1.34 ;
      RECT 5.385 1.18 6.125 1.34 ;
      RECT 6.285 1.18 6.335 1.34 ;
      RECT 6.64 1.6 7.19 1.745 ;
      RECT 6.615 1.745 7.19 1.76 ;
      RECT 6.615 1.76 6.825 2.035 ;
      RECT 7.03 1.76 7.19 1.81 ;
      RECT 7.54 1.76 7.7 1.81 ;
      RECT 7.03 1.81 7.7 2.02 ;
      RECT 7.03 2.02 7.445 2.18 ;
      RECT 8.305 1.81 8.465 2.39 ;
      RECT 8.465 1.81 8.77 1.97 ;
      RECT 7.795 2.23 7.955 3.23 ;
      RECT 7.955 2.23 8.305 2.39 ;
      RECT 7.575 2.375 7.795 2.665 ;
      RECT 4.695 1.955 4.905 2.665 ;
      RECT 3.775 1.97 3.935 2.23 ;
      RECT 3.935 2.02 4.695 2.18 ;
      RECT 5.475 2.23 6.54 2.39 ;
      RECT 5.475 2.39 5.635 2.415 ;
      RECT 6.38 2.39 6.54 2.44 ;
      RECT 5.135 2.415 5.635 2.6 ;
      RECT 6.38 2.44 6.845 2.6 ;
      RECT 5.135 2.6 5.425 2.625 ;
      RECT 4.285 2.39 4.445 2.65 ;
      RECT 3.76 2.44 3.92 2.81 ;
      RECT 3.92 2.44 4.285 2.6 ;
      RECT 3.38 2.65 3.54 3.23 ;
      RECT 3.54 2.65 3.76 2.81 ;
      RECT 2.735 2.835 2.8 3.045 ;
      RECT 2.8 2.835 3.025 3.23 ;
      RECT 3.025 2.86 3.38 3.23 ;
      RECT 4.54 2.86 4.88 3.005 ;
      RECT 4.54 3.005 4.905 3.23 ;
      RECT 4.695 3.23 4.905 3.295 ;
      RECT 6.125 2.86 6.8 3.005 ;
      RECT 6.125 3.005 6.825 3.23 ;
      RECT 6.135 3.23 6.345 3.295 ;
      RECT 6.615 3.23 6.825 3.295 ;
      RECT 1.71 2.975 1.87 3.005 ;
      RECT 1.71 3.005 2.025 3.235 ;
      RECT 1.815 3.235 2.025 3.295 ;
      RECT 1.865 3.295 2.025 3.305 ;
    LAYER Via1 ;
      RECT 4.705 0.535 4.895 0.725 ;
      RECT 2.785 0.745 2.975 0.935 ;
      RECT 6.145 0.745 6.335 0.935 ;
      RECT 1.825 0.955 2.015 1.145 ;
      RECT 3.265 1.165 3.455 1.355 ;
      RECT 5.185 1.165 5.375 1.355 ;
      RECT 7.585 1.165 7.775 1.355 ;
      RECT 6.625 1.795 6.815 1.985 ;
      RECT 4.705 2.005 4.895 2.195 ;
      RECT 3.265 2.215 3.455 2.405 ;
      RECT 4.705 2.425 4.895 2.615 ;
      RECT 5.185 2.425 5.375 2.615 ;
      RECT 7.585 2.425 7.775 2.615 ;
      RECT 2.785 2.845 2.975 3.035 ;
      RECT 1.825 3.055 2.015 3.245 ;
      RECT 4.705 3.055 4.895 3.245 ;
      RECT 6.145 3.055 6.335 3.245 ;
      RECT 6.625 3.055 6.815 3.245 ;
    LAYER Metal2 ;
      RECT 4.7 0.485 4.9 3.295 ;
      RECT 2.78 0.695 2.98 3.085 ;
      RECT 6.14 0.695 6.34 3.295 ;
      RECT 1.82 0.905 2.02 3.295 ;
      RECT 3.26 1.115 3.46 2.455 ;
      RECT 5.18 1.115 5.38 2.665 ;
      RECT 7.58 1.115 7.78 2.665 ;
      RECT 6.62 1.745 6.82 3.295 ;
  END
END hdffg

END LIBRARY
