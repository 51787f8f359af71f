# ------------------------------------------------------------------------
# lef_layouts.py   small test layouts for the LEF and pin-access tests
# ------------------------------------------------------------------------
#
# Each function writes a GDS (and its schematic) into a directory given
# by the test, normally pytest's tmp_path; no GDS is kept in the tree.
# Layers come from the kit through assuredgates.kit, the cell height from
# the kit's CoreSite.

from pathlib import Path

import klayout.db as db

from assuredgates import kit
from assuredgates.views.lef import core_site

TWO_PIN_SPICE = """\
* two-pin test cell: an inverter
.subckt {name} Y A VDD VSS
XMN0  Y  A  VSS  VSS  sg13_lv_nmos  w=0.74u  l=0.13u  ng=1  m=1
XMP0  Y  A  VDD  VDD  sg13_lv_pmos  w=1.07u  l=0.13u  ng=1  m=1
.ends {name}
"""

# Metal1 of the two-pin cell, um.  Y is an L (a bar and a stub to the
# right), A a single pad, VSS a rail with a strap up to the NMOS, and one
# unlabelled Metal1 piece under a Via1 and a Metal2 bar (all obstruction).
TWO_PIN_METAL1 = {
    "Y":   [(0.855, 0.61, 1.085, 3.175), (1.085, 1.52, 1.3, 1.85)],
    "A":   [(0.31, 1.52, 0.625, 1.85)],
    "VSS": [(0.0, -0.22, 1.44, 0.22), (0.33, -0.22, 0.59, 1.21)],
    "VDD": [(0.0, 3.56, 1.44, 4.0)],
    None:  [(0.1, 2.4, 0.6, 2.8)],
}
TWO_PIN_LABELS = {"Y": (0.97, 2.0), "A": (0.46, 1.68), "VSS": (0.72, 0.0),
                  "VDD": (0.72, 3.78), "n1": (0.35, 2.6)}
TWO_PIN_VIA1 = [(0.2, 2.5, 0.39, 2.69)]
TWO_PIN_METAL2 = [(0.15, 2.45, 1.2, 2.74)]


def _box(layout, rect):
    x1, y1, x2, y2 = rect
    return db.Box(*(int(round(v / layout.dbu)) for v in (x1, y1, x2, y2)))


def write_gds(path, name, width, metal1, labels, via1=(), metal2=(),
              boundary=True, height=None):
    """One top cell: Metal1 rects (also drawn on Metal1.pin when they carry
    a label name as key), labels {text: (x, y)}, Via1, Metal2, prBoundary."""
    layers = kit.layers()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    index = {key: layout.layer(*layers[key]) for key in layers}
    height = core_site()[2] if height is None else height
    for net, rects in metal1.items():
        for rect in rects:
            cell.shapes(index["Metal1"]).insert(_box(layout, rect))
            if net is not None:
                cell.shapes(index["Metal1_pin"]).insert(_box(layout, rect))
    for text, (x, y) in labels.items():
        cell.shapes(index["Metal1_txt"]).insert(
            db.Text(text, db.Trans(int(round(x / layout.dbu)), int(round(y / layout.dbu)))))
    for rect in via1:
        cell.shapes(index["Via1"]).insert(_box(layout, rect))
    for rect in metal2:
        cell.shapes(index["Metal2"]).insert(_box(layout, rect))
    if boundary:
        cell.shapes(index["prBoundary"]).insert(_box(layout, (0, 0, width, height)))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def two_pin_cell(directory, name="tcell", width=1.44, labels=None, boundary=True):
    """The two-pin cell: returns (gds path, spice path)."""
    directory = Path(directory)
    spice = directory / f"{name}.spice"
    spice.write_text(TWO_PIN_SPICE.format(name=name))
    gds = write_gds(directory / f"{name}.gds", name, width, TWO_PIN_METAL1,
                    TWO_PIN_LABELS if labels is None else labels,
                    TWO_PIN_VIA1, TWO_PIN_METAL2, boundary)
    return gds, spice
