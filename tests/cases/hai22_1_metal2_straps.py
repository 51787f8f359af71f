# ------------------------------------------------------------------------
# hai22_1_metal2_straps.py   hai22_1 LEF whose pins sit under Metal2
# ------------------------------------------------------------------------
# The LEF of hai22_1 as the first landing committed it. Its Metal2 straps
# on A1, B1 and Y are obstructions that leave A1 and B1 no access point in
# OpenROAD, so every pin-access check must fail on it.

from pathlib import Path

LEF = """\
# hai22_1: written by assuredgates.views.lef from hai22_1.gds
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hai22_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hai22_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.485 1.065 0.985 ;
        RECT 1.775 0.525 2.065 0.735 ;
        RECT 1.065 0.55 1.52 0.92 ;
        RECT 1.52 0.55 1.68 1.16 ;
        RECT 1.68 0.55 1.775 0.735 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.325 1.935 2.02 ;
        RECT 1.935 1.325 2.025 1.995 ;
        RECT 1.775 1.34 1.815 2.02 ;
        RECT 2.025 1.365 2.065 1.575 ;
        RECT 2.025 1.785 2.065 1.995 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.365 2.545 1.575 ;
        RECT 2.285 1.575 2.445 1.785 ;
        RECT 2.255 1.785 2.545 1.995 ;
        RECT 2.285 1.995 2.445 2.02 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.755 1.34 0.915 2.02 ;
        RECT 0.335 1.365 0.375 1.575 ;
        RECT 0.375 1.365 0.585 2.035 ;
        RECT 0.585 1.365 0.755 2.02 ;
        RECT 0.915 1.39 0.965 1.97 ;
        RECT 0.965 1.6 1.04 1.97 ;
        RECT 0.335 1.785 0.375 1.995 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.265 1.34 1.335 2.02 ;
        RECT 1.335 1.34 1.425 2.035 ;
        RECT 1.425 1.365 1.545 2.035 ;
        RECT 1.545 1.365 1.585 1.575 ;
        RECT 1.215 1.39 1.265 1.55 ;
    END
  END B2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.03 2.635 2.19 3.56 ;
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
        RECT 0.5 0.22 0.66 1.16 ;
        RECT 2.54 0.22 2.7 1.16 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.4 2.23 2.7 2.39 ;
      RECT 0.4 2.39 0.66 2.415 ;
      RECT 1.36 2.39 1.68 2.81 ;
      RECT 2.54 2.39 2.7 3.235 ;
      RECT 0.335 2.415 0.66 2.625 ;
      RECT 0.375 2.625 0.66 3.085 ;
      RECT 1.52 2.81 1.68 3.235 ;
      RECT 0.5 3.085 0.66 3.235 ;
      RECT 1.01 2.635 1.17 2.65 ;
      RECT 0.88 2.65 1.17 3.005 ;
      RECT 0.855 3.005 1.17 3.235 ;
      RECT 0.855 3.235 1.065 3.295 ;
    LAYER Via1 ;
      RECT 0.865 0.745 1.055 0.935 ;
      RECT 0.385 1.375 0.575 1.565 ;
      RECT 1.825 1.375 2.015 1.565 ;
      RECT 0.385 1.795 0.575 1.985 ;
      RECT 1.825 1.795 2.015 1.985 ;
      RECT 0.385 2.425 0.575 2.615 ;
      RECT 0.385 2.845 0.575 3.035 ;
      RECT 0.865 3.055 1.055 3.245 ;
    LAYER Metal2 ;
      RECT 0.86 0.695 1.06 3.295 ;
      RECT 0.38 1.325 0.58 2.045 ;
      RECT 1.82 1.325 2.02 2.045 ;
      RECT 0.38 2.375 0.58 3.095 ;
  END
END hai22_1

END LIBRARY
"""


def write(directory, name="hai22_1.lef"):
    """Write the LEF into directory; return its path."""
    path = Path(directory) / name
    path.write_text(LEF)
    return path
