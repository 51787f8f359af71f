# ------------------------------------------------------------------------
# pin_access_logs.py   openroad pin-access logs and broken LEFs
# ------------------------------------------------------------------------
# FINISHED is the log of one pass on hnor4_1 by OpenROAD 26Q2, less the
# region-query and via listings; paths are shortened to RUN and LEF.

from pathlib import Path

import hai22_1_metal2_straps

FINISHED = """\
OpenROAD 26Q2
[INFO ORD-0030] Using 1 thread(s).
[INFO ODB-0227] LEF file: /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef, created 19 layers, 70 vias
[INFO ODB-0227] LEF file: /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef, created 84 library cells
[INFO ODB-0227] LEF file: LEF/hnor4_1.lef, created 1 library cells
[INFO ODB-0127] Reading DEF file: RUN/pass_1.def
[INFO ODB-0128] Design: pin_access_row
[INFO ODB-0131]     Created 10 components and 60 component-terminals.
[INFO ODB-0133]     Created 40 nets and 40 connections.
[INFO ODB-0134] Finished DEF file: RUN/pass_1.def
[INFO DRT-0149] Reading tech and libs.
[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported. Skipping for layer Cont
[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported. Skipping for layer Via1

Units:                1000
Number of layers:     15

[INFO DRT-0150] Reading design.
[INFO DRT-0162] Library cell analysis.
[INFO DRT-0163] Instance analysis.
[INFO DRT-0164] Number of unique instances = 10.
[INFO DRT-0168] Init region query.
[INFO DRT-0165] Start pin access.
[INFO DRT-0078]   Complete 60 pins.
[INFO DRT-0081]   Complete 10 unique inst patterns.
[INFO DRT-0084]   Complete 2 groups.
#scanned instances     = 10
#unique  instances     = 10
#stdCellGenAp          = 440
#stdCellValidPlanarAp  = 0
#stdCellValidViaAp     = 311
#stdCellPinNoAp        = 0
#stdCellPinCnt         = 40
#instTermValidViaApCnt = 0
#macroGenAp            = 0
#macroValidPlanarAp    = 0
#macroValidViaAp       = 0
#macroNoAp             = 0
[INFO DRT-0166] Complete pin access.
[INFO DRT-0267] cpu time = 00:00:03, elapsed time = 00:00:03, memory = 90.55 (MB), peak = 90.40 (MB)
"""

# cut before the end of pin access, as a killed run leaves it
TRUNCATED = FINISHED[:FINISHED.index("#stdCellPinNoAp")]

NO_ACCESS = FINISHED[:FINISHED.index("[INFO DRT-0078]")] + """\
[ERROR DRT-0073] No access point for hai22_1_N/A1 (hai22_1).
Error: pass_1.tcl, 28 DRT-0073
"""

# a line pin access never prints
UNKNOWN_LINE = FINISHED.replace("#stdCellPinCnt         = 40\n",
                                "#stdCellPinCnt         = 40\nsome pins skipped\n")

GARBLED_LEF = 'VERSION 5.7 ;\nMACRO hai22_1\n  SIZE 2.88 BY 3.78 ;\n  PIN A1\n    PORT LAYER Met'


def garbled(directory, name="garbled.lef"):
    path = Path(directory) / name
    path.write_text(GARBLED_LEF)
    return path


def unknown_layer(directory, name="hai22_1.lef"):
    """hai22_1 whose first pin is on Metal9, a layer the kit doesn't have."""
    path = Path(directory) / name
    path.write_text(hai22_1_metal2_straps.LEF.replace("LAYER Metal1 ;", "LAYER Metal9 ;", 1))
    return path


def fake_openroad(directory, body, name="openroad"):
    """An executable that stands in for openroad and runs the shell body."""
    path = Path(directory) / name
    path.write_text(f"#!/bin/sh\n{body}\n")
    path.chmod(0o755)
    return path
