# ------------------------------------------------------------------------
# hard_layouts.py   test layouts for the hardening checker
# ------------------------------------------------------------------------
# Each function writes one small GDS at test time, with the kit's layer
# numbers, and returns its path. Lengths are in nm. The frame is a kit row:
# substrate tap at y = -150..150 under pSD, n-tap at 3630..3930 in the
# NWell from 1750 up. Devices are bare: Activ crossed by a GatPoly gate,
# so both diffusion pieces of every device are drains.

import klayout.db as db

from assuredgates.harden.checker import kit_layers

HEIGHT   = 3780
GATE     = 130          # Gat.a
ENDCAP   = 180          # Gat.c
CONTACT  = 290          # diffusion beside each gate


class Sketch:
    def __init__(self, name="case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.numbers = kit_layers()

    def add(self, key, left, bottom, right, top):
        layer = self.layout.layer(*self.numbers[key])
        self.cell.shapes(layer).insert(db.Box(left, bottom, right, top))

    # ---- frame -----------------------------------------------------------

    def substrate_tap(self, left=0, right=6000):
        self.add("Activ", left, -150, right, 150)
        self.add("pSD", left - 70, -180, right + 70, 180)

    def well(self, left=0, right=6000, taps=True):
        self.add("NWell", left - 240, 1750, right + 240, 4170)
        if taps:
            self.add("Activ", left, HEIGHT - 150, right, HEIGHT + 150)

    # ---- devices ---------------------------------------------------------

    def nmos(self, x, bottom, top, gate_extension=ENDCAP):
        """Activ from x, one vertical gate after CONTACT; returns the gate's left."""
        gate = x + CONTACT
        self.add("Activ", x, bottom, gate + GATE + CONTACT, top)
        self.add("GatPoly", gate, bottom - gate_extension, gate + GATE, top + gate_extension)
        return gate

    def pmos(self, x, bottom, top, gate_extension=ENDCAP):
        gate = x + CONTACT
        self.add("Activ", x, bottom, gate + GATE + CONTACT, top)
        self.add("pSD", x - 300, bottom - 300, gate + GATE + CONTACT + 300, top + 300)
        self.add("GatPoly", gate, bottom - gate_extension, gate + GATE, top + gate_extension)
        return gate

    def write(self, path, turned=False):
        # A turned case runs its gates horizontally.
        if turned:
            self.layout.transform(db.Trans(db.Trans.R90))
        self.layout.write(str(path))
        return path


def framed(name="case"):
    """A sketch with both taps and the NWell across 6 um."""
    sketch = Sketch(name)
    sketch.substrate_tap()
    sketch.well()
    return sketch


# ---- typical cells -------------------------------------------------------

def plain(path, nmos_top=1200, pmos_bottom=2400, nmos_x=1000, pmos_x=1000, name="case"):
    """One NMOS and one PMOS, each in its tap's reach unless moved."""
    sketch = framed(name)
    sketch.nmos(nmos_x, 600, nmos_top)
    sketch.pmos(pmos_x, pmos_bottom, 3300)
    return sketch.write(path)


def two_nmos(path, first_top, second_top):
    """Two NMOS side by side, the first at x = 500, with unequal tops."""
    sketch = framed()
    sketch.nmos(500, 600, first_top)
    sketch.nmos(2500, 600, second_top)
    sketch.pmos(500, 2400, 3300)
    return sketch.write(path)


def two_pairs(path, first_gap, second_gap):
    """Two NMOS and PMOS pairs, the first at x = 500, with unequal n-p gaps."""
    sketch = framed()
    for x, gap in ((500, first_gap), (3500, second_gap)):
        sketch.nmos(x, 600, 1300)
        sketch.pmos(x, 1300 + gap, 1300 + gap + 800)
    return sketch.write(path)


# ---- storage pairs ---------------------------------------------------------

# Schematic of storage(): the pieces are named by labels, the gates and
# the PMOS by the comparer alone.
STORAGE_SCHEMATIC = """\
* three NMOS in a row and one PMOS, for the storage-spacing tests
.subckt case t m s y1 x y2 VSS VDD
XMT  y1  g1  t   VSS  sg13_lv_nmos  w=0.6u  l=0.13u
XMM  m   g2  x   VSS  sg13_lv_nmos  w=0.6u  l=0.13u
XMS  s   g3  y2  VSS  sg13_lv_nmos  w=0.6u  l=0.13u
XMP  a   g4  b   VDD  sg13_lv_pmos  w=0.9u  l=0.13u
.ends case
"""


def label(sketch, x, y, text):
    """A contact, its Metal1 and a Metal1 label at (x, y)."""
    sketch.add("Cont", x - 80, y - 80, x + 80, y + 80)
    sketch.add("Metal1", x - 130, y - 130, x + 130, y + 130)
    layer = sketch.layout.layer(*sketch.numbers["text1"])
    sketch.cell.shapes(layer).insert(db.Text(text, db.Trans(db.Point(x, y))))


def storage(path, t_gap, s_gap):
    """NMOS t, m and s in a row: the t drain lies t_gap left of the m
    drain, and the s drain 420 + s_gap right of it."""
    sketch = framed()
    label(sketch, 3000, 0, "VSS")
    label(sketch, 3000, HEIGHT, "VDD")
    x = 200
    for left, right, gap in (("y1", "t", t_gap), ("m", "x", s_gap), ("s", "y2", 0)):
        sketch.nmos(x, 600, 1200)
        label(sketch, x + 145, 900, left)
        label(sketch, x + 565, 900, right)
        x += 710 + gap
    sketch.pmos(5000, 2400, 3300)
    return sketch.write(path)


# ---- butted taps ---------------------------------------------------------

def butted_source(path):
    """An NMOS with a horizontal gate whose lower diffusion runs down into
    the substrate tap, with no contact, as the kit's flops butt a supply
    source. Its upper diffusion is the one NMOS drain."""
    sketch = framed()
    sketch.add("Activ", 1000, 150, 1600, 1200)
    sketch.add("GatPoly", 820, 600, 1780, 730)
    sketch.pmos(3000, 2400, 3300)
    return sketch.write(path)


# ---- gates ---------------------------------------------------------------

def head(path, distance, heads=1, turned=False):
    """Gate contact heads, 360 wide, this far above the NMOS diffusion."""
    sketch = framed()
    for index in range(heads):
        x = 500 + 2000 * index
        gate = sketch.nmos(x, 600, 1200, gate_extension=distance + 360)
        sketch.add("GatPoly", gate - 115, 1200 + distance, gate + GATE + 115, 1200 + distance + 360)
    sketch.pmos(5000, 2400, 3300)
    return sketch.write(path, turned)


def stray(path, distance):
    """A poly wire that crosses no diffusion, this far right of the NMOS."""
    sketch = framed()
    sketch.nmos(500, 600, 1200)
    sketch.add("GatPoly", 1210 + distance, 600, 1210 + distance + 200, 1200)
    sketch.pmos(3000, 2400, 3300)
    return sketch.write(path)


def bent_gate(path):
    """An NMOS gate that steps sideways over its diffusion."""
    sketch = framed()
    sketch.add("Activ", 1000, 600, 1900, 1200)
    sketch.add("GatPoly", 1290, 420, 1420, 900)
    sketch.add("GatPoly", 1290, 800, 1500, 900)
    sketch.add("GatPoly", 1370, 800, 1500, 1380)
    sketch.pmos(1000, 2400, 3300)
    return sketch.write(path)


# ---- hand calculations ---------------------------------------------------

def diagonal(path):
    """A tap that ends at x = 1000 and a drain whose far corner lies
    822 nm right of it and 1096 nm above it: 1370 nm by 3-4-5."""
    sketch = Sketch()
    sketch.substrate_tap(0, 1000)
    sketch.well()
    sketch.add("Activ", 1200, 600, 1822, 1246)
    sketch.add("GatPoly", 1400, 420, 1530, 1426)
    sketch.pmos(500, 2400, 3300)
    return sketch.write(path)


def between_taps(path):
    """Two taps 2000 nm apart and a drain from one to 50 nm short of the
    other, 650 nm above the taps: the far point is midway between the taps
    on the top edge, at sqrt(1000^2 + 650^2) = 1192.686 nm, at no corner
    and at no midpoint of the drain."""
    sketch = Sketch()
    sketch.substrate_tap(0, 200)
    sketch.substrate_tap(2200, 2400)
    sketch.well(0, 2400)
    sketch.add("Activ", 200, 600, 2150, 800)
    sketch.add("GatPoly", 300, 420, 430, 980)
    sketch.pmos(500, 2700, 3300)
    return sketch.write(path)


# ---- broken inputs -------------------------------------------------------

def no_tap(path):
    sketch = Sketch()
    sketch.well(taps=False)
    sketch.nmos(1000, 600, 1200)
    sketch.pmos(1000, 2400, 3300)
    return sketch.write(path)


def no_device(path):
    sketch = framed()
    return sketch.write(path)
