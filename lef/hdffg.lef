# hdffg: written by assuredgates.views.lef from hdffg.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hdffg
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hdffg 0 0 ;
  SIZE 10.56 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.325 0.55 9.485 3.23 ;
        RECT 8.975 1.365 9.04 1.575 ;
        RECT 9.04 1.365 9.325 2.18 ;
        RECT 9.485 1.785 9.68 2.18 ;
        RECT 9.68 1.785 9.745 1.995 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 1.81 1.665 1.955 ;
        RECT 0.855 1.955 1.665 1.97 ;
        RECT 0.855 1.97 1.065 2.23 ;
        RECT 1.295 1.97 1.615 2.18 ;
        RECT 1.295 2.18 1.585 2.205 ;
        RECT 1.295 2.205 1.52 2.23 ;
        RECT 0.855 2.23 1.52 2.245 ;
        RECT 0.88 2.245 1.52 2.39 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.325 0.585 2.035 ;
        RECT 0.18 1.39 0.375 1.76 ;
        RECT 0.585 1.6 0.595 2.02 ;
    END
  END D
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.325 1.545 1.39 ;
        RECT 0.815 1.365 1.105 1.39 ;
        RECT 0.815 1.39 2 1.55 ;
        RECT 0.815 1.55 1.105 1.575 ;
        RECT 1.335 1.55 1.545 1.615 ;
        RECT 1.84 1.55 2.125 1.76 ;
        RECT 1.965 1.76 2.125 1.81 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 9.835 2.31 9.995 3.56 ;
        RECT 6.495 2.65 6.655 3.56 ;
        RECT 0.18 2.99 0.34 3.56 ;
        RECT 1.2 2.99 1.36 3.56 ;
        RECT 2.22 2.99 2.38 3.56 ;
        RECT 3.24 2.99 3.4 3.56 ;
        RECT 5.05 2.99 5.21 3.56 ;
        RECT 8.305 2.99 8.465 3.56 ;
        RECT 0 3.56 10.56 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
        RECT 0.18 0.22 0.34 0.79 ;
        RECT 2.22 0.22 2.38 0.79 ;
        RECT 3.24 0.22 3.4 0.79 ;
        RECT 5.05 0.22 5.21 0.79 ;
        RECT 6.495 0.22 6.655 0.79 ;
        RECT 8.305 0.22 8.465 0.79 ;
        RECT 9.835 0.22 9.995 1.13 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.815 0.485 2.025 0.775 ;
      RECT 1.2 0.53 1.36 0.79 ;
      RECT 1.36 0.55 1.815 0.71 ;
      RECT 4.215 0.485 4.24 0.79 ;
      RECT 4.24 0.485 4.4 1.55 ;
      RECT 4.4 0.485 4.425 1.13 ;
      RECT 4.145 0.53 4.215 0.79 ;
      RECT 4.425 0.55 4.56 1.13 ;
      RECT 4.4 1.39 4.56 1.76 ;
      RECT 5.305 1.55 5.465 1.81 ;
      RECT 4.56 1.6 5.305 1.76 ;
      RECT 5.655 0.485 5.72 1.365 ;
      RECT 5.72 0.485 5.865 0.775 ;
      RECT 5.56 0.53 5.615 1.34 ;
      RECT 5.615 0.53 5.655 1.365 ;
      RECT 4.795 0.97 4.955 1.39 ;
      RECT 4.955 0.97 5.56 1.13 ;
      RECT 5.72 1.155 5.905 1.365 ;
      RECT 7.575 0.485 7.785 0.53 ;
      RECT 7.4 0.53 7.785 0.775 ;
      RECT 7.4 0.775 7.56 0.79 ;
      RECT 2.735 0.525 3.025 0.55 ;
      RECT 2.73 0.55 3.025 0.735 ;
      RECT 2.73 0.735 2.985 0.97 ;
      RECT 2.73 0.97 4.05 1.13 ;
      RECT 7.6 0.97 7.815 1.18 ;
      RECT 2.73 1.13 2.985 1.16 ;
      RECT 3.76 1.13 4.05 1.55 ;
      RECT 2.775 1.16 2.985 1.195 ;
      RECT 7.6 1.18 7.865 1.34 ;
      RECT 7.655 1.34 7.815 1.6 ;
      RECT 3.89 1.55 4.05 2.02 ;
      RECT 7.12 1.6 7.815 1.76 ;
      RECT 7.12 1.76 7.305 1.81 ;
      RECT 5.68 1.81 7.305 1.97 ;
      RECT 5.68 1.97 5.84 2.02 ;
      RECT 6.64 1.97 7.305 2.18 ;
      RECT 3.89 2.02 4.4 2.18 ;
      RECT 4.72 2.02 5.84 2.18 ;
      RECT 4.24 2.18 4.955 2.39 ;
      RECT 7.145 2.18 7.305 2.23 ;
      RECT 4.4 2.39 4.56 2.44 ;
      RECT 0.69 0.53 0.85 0.97 ;
      RECT 0.69 0.97 2.48 1.115 ;
      RECT 0.69 1.115 2.505 1.13 ;
      RECT 2.295 1.13 2.505 1.39 ;
      RECT 2.295 1.39 3.4 1.405 ;
      RECT 2.32 1.405 3.4 1.55 ;
      RECT 2.475 1.55 3.4 1.6 ;
      RECT 2.475 1.6 3.44 1.76 ;
      RECT 3.24 1.76 3.44 1.81 ;
      RECT 3.24 1.81 3.705 1.97 ;
      RECT 8.815 0.53 8.975 0.97 ;
      RECT 8.56 0.97 8.975 1.115 ;
      RECT 8.535 1.115 8.975 1.13 ;
      RECT 8.535 1.13 8.745 1.405 ;
      RECT 7.12 0.97 7.305 1.18 ;
      RECT 6.64 1.18 7.355 1.34 ;
      RECT 6.64 1.34 6.8 1.39 ;
      RECT 7.145 1.34 7.305 1.39 ;
      RECT 6.095 1.365 6.385 1.39 ;
      RECT 6.095 1.39 6.8 1.55 ;
      RECT 6.095 1.55 6.385 1.575 ;
      RECT 8.56 1.76 8.72 1.81 ;
      RECT 8.05 1.81 8.77 1.97 ;
      RECT 7.575 1.955 7.785 2.02 ;
      RECT 8.05 1.97 8.24 2.02 ;
      RECT 8.56 1.97 8.72 2.02 ;
      RECT 7.575 2.02 8.24 2.18 ;
      RECT 7.575 2.18 7.815 2.245 ;
      RECT 7.6 2.245 7.815 2.39 ;
      RECT 7.6 2.39 7.76 2.65 ;
      RECT 7.6 2.65 7.815 2.86 ;
      RECT 7.145 2.86 7.815 3.23 ;
      RECT 7.4 3.23 7.56 3.25 ;
      RECT 1.84 2.02 2.89 2.165 ;
      RECT 1.815 2.165 2.89 2.18 ;
      RECT 1.815 2.18 2.025 2.455 ;
      RECT 2.73 2.18 2.89 2.23 ;
      RECT 6.095 2.205 6.385 2.415 ;
      RECT 2.73 2.23 3.655 2.39 ;
      RECT 3.24 2.39 3.655 2.44 ;
      RECT 3.89 2.39 4.05 2.44 ;
      RECT 6.095 2.415 6.32 2.44 ;
      RECT 3.24 2.44 4.05 2.65 ;
      RECT 5.56 2.44 6.32 2.6 ;
      RECT 5.56 2.6 5.84 2.65 ;
      RECT 3.24 2.65 5.84 2.81 ;
      RECT 2.295 2.375 2.505 2.65 ;
      RECT 0.69 2.65 2.505 2.665 ;
      RECT 0.69 2.665 2.48 2.81 ;
      RECT 0.69 2.81 0.85 3.25 ;
      RECT 8.535 2.375 8.745 2.44 ;
      RECT 8.05 2.39 8.21 2.44 ;
      RECT 8 2.44 8.975 2.6 ;
      RECT 8.05 2.6 8.975 2.81 ;
      RECT 8.815 2.81 8.975 3.25 ;
      RECT 2.73 2.63 2.89 2.86 ;
      RECT 2.73 2.86 2.96 3.005 ;
      RECT 2.73 3.005 2.985 3.23 ;
      RECT 2.775 3.23 2.985 3.295 ;
      RECT 1.71 2.99 1.87 3.005 ;
      RECT 1.71 3.005 2.025 3.25 ;
      RECT 1.815 3.25 2.025 3.295 ;
      RECT 1.865 3.295 2.025 3.305 ;
      RECT 4.145 2.99 4.215 3.25 ;
      RECT 4.215 2.99 4.305 3.295 ;
      RECT 4.305 3.005 4.425 3.375 ;
      RECT 4.425 3.185 4.465 3.375 ;
      RECT 5.56 2.99 5.72 3.005 ;
      RECT 5.56 3.005 5.865 3.25 ;
      RECT 5.655 3.25 5.865 3.295 ;
      RECT 5.705 3.295 5.865 3.325 ;
    LAYER Via1 ;
      RECT 1.825 0.535 2.015 0.725 ;
      RECT 2.785 0.535 2.975 0.725 ;
      RECT 4.225 0.535 4.415 0.725 ;
      RECT 5.665 0.535 5.855 0.725 ;
      RECT 7.585 0.535 7.775 0.725 ;
      RECT 2.785 0.955 2.975 1.145 ;
      RECT 2.305 1.165 2.495 1.355 ;
      RECT 5.665 1.165 5.855 1.355 ;
      RECT 8.545 1.165 8.735 1.355 ;
      RECT 6.145 1.375 6.335 1.565 ;
      RECT 7.585 2.005 7.775 2.195 ;
      RECT 1.825 2.215 2.015 2.405 ;
      RECT 6.145 2.215 6.335 2.405 ;
      RECT 2.305 2.425 2.495 2.615 ;
      RECT 8.545 2.425 8.735 2.615 ;
      RECT 1.825 3.055 2.015 3.245 ;
      RECT 2.785 3.055 2.975 3.245 ;
      RECT 4.225 3.055 4.415 3.245 ;
      RECT 5.665 3.055 5.855 3.245 ;
    LAYER Metal2 ;
      RECT 1.82 0.485 2.02 3.295 ;
      RECT 2.78 0.485 2.98 3.295 ;
      RECT 4.22 0.485 4.42 3.295 ;
      RECT 5.66 0.485 5.86 3.295 ;
      RECT 7.58 0.485 7.78 2.245 ;
      RECT 2.3 1.115 2.5 2.665 ;
      RECT 8.54 1.115 8.74 2.665 ;
      RECT 6.14 1.325 6.34 2.455 ;
  END
END hdffg

END LIBRARY
