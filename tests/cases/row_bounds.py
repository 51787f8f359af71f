# ------------------------------------------------------------------------
# row_bounds.py   an inverter whose NMOS spans both NMOS bounds
# ------------------------------------------------------------------------
# The NMOS is 0.96 um, the widest that pSD.j below and NW.d above leave
# (the hardening datasheet, Table 2). np_spacing_um then leaves the PMOS
# 0.86 um under pSD.i, so one placement sits at every NMOS bound.

from pathlib import Path

NAME = "tbound_1"

SPICE = f"""\
* ------------------------------------------------------------------------
* {NAME}.spice   inverter at the NMOS row bounds, a test case
* ------------------------------------------------------------------------
.subckt {NAME} Y A VDD VSS
XMN0  Y  A  VSS  VSS  sg13_lv_nmos  w=0.96u  l=0.13u  ng=1  m=1
XMP0  Y  A  VDD  VDD  sg13_lv_pmos  w=0.86u  l=0.13u  ng=1  m=1
.ends {NAME}
"""

VERILOG = f"""\
module {NAME} (Y, A);
    output Y;
    input  A;

    assign Y = ~A;
endmodule
"""


def write(directory):
    """Write cells/NAME.spice and cells/NAME.v under directory."""
    cells = Path(directory) / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    (cells / f"{NAME}.spice").write_text(SPICE)
    (cells / f"{NAME}.v").write_text(VERILOG)
    return cells / f"{NAME}.spice"
