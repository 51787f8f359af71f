# ------------------------------------------------------------------------
# flop_results.py   flop bench results, kit Liberty readers, hold deck
# ------------------------------------------------------------------------

import re
from pathlib import Path

from assuredgates.char import spice

KIT_FLOP     = "sg13g2_dfrbpq_1"
KIT_LIBERTY  = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


# ---- results of one flop at one corner -------------------------------------

def leakage(value):
    return [{"CLK": c, "D": d, "Q": q, "pW": value} for q in (0, 1) for c in (0, 1) for d in (0, 1)]


KIT = {
    "rise_ns":      0.25,
    "fall_ns":      0.20,
    "setup_ns":     {"rise": 0.15, "fall": 0.14},
    "hold_ns":      {"rise": -0.05, "fall": -0.04},
    "held_fJ":      {0: 20.0, 1: 20.0},
    "clock_pin_fJ": {0: 5.0, 1: 5.0},
    "leakage":      leakage(500.0),
}


def mine(**changes):
    """Our flop's results: the kit flop's, with a slower setup, an earlier
    hold, less leakage, a gated energy and the changes given."""
    result = dict(KIT, setup_ns={"rise": 0.15, "fall": 0.15}, hold_ns={"rise": -0.02, "fall": -0.02},
                  leakage=leakage(400.0), gated_fJ=0.05)
    result.update(changes)
    return result


# Each case: our results, the figure, and the worse value it must give.
PICKS = [
    (mine(rise_ns=0.30, fall_ns=0.20),                  "hdffg_clock_to_q_over_kit", 1.2),
    (mine(rise_ns=0.20, fall_ns=0.30),                  "hdffg_clock_to_q_over_kit", 1.5),
    (mine(hold_ns={"rise": -0.01, "fall": -0.03}),      "hdffg_hold_d_ps",           -10.0),
    (mine(hold_ns={"rise": -0.03, "fall": -0.01}),      "hdffg_hold_d_ps",           -10.0),
    (mine(setup_ns={"rise": 0.10, "fall": 0.20}),       "hdffg_setup_d_ps",          200.0),
    (mine(setup_ns={"rise": 0.20, "fall": 0.10}),       "hdffg_setup_d_ps",          200.0),
    (mine(held_fJ={0: 24.0, 1: 20.0}),                  "hdffg_energy_over_kit",     1.2),
    (mine(held_fJ={0: 20.0, 1: 24.0}),                  "hdffg_energy_over_kit",     1.2),
    (mine(held_fJ={0: 20.0, 1: 22.0}, clock_pin_fJ={0: 10.0, 1: 5.0}),
                                                        "hdffg_energy_with_clock_pin_over_kit", 1.2),
    (mine(leakage=leakage(250.0)),                      "hdffg_leakage_over_kit",    0.5),
]


# ---- the kit's Liberty -----------------------------------------------------

def kit_block():
    text = spice.kit_path(KIT_LIBERTY).read_text()
    start = text.index(f"cell ({KIT_FLOP})")
    return text[start:text.index("cell (", start + 1)]


def row_values(block, index):
    rows = re.findall(r'"([-\d.,\s]+)"', block)
    return [float(value) for value in rows[index].split(",")]


def kit_table(table, slew_index, load_index):
    """A CLK to Q delay of the kit's flop, in ns."""
    block = kit_block()
    found = re.search(rf"{table}\s*\(TIMING_DELAY_7x7ds1\)\s*\{{(.*?)\}}", block, re.S)
    values = found.group(1).split("values", 1)[1]
    return row_values(values, slew_index)[load_index]


def kit_clock_energy_d0(slew_index):
    """CLK's rise plus fall internal energy with D = 0 and Q = 0, in fJ."""
    block = kit_block()
    pin = block[block.index("pin (CLK)"):block.index("pin (D)")]
    part = pin[pin.index('when : "(!D * RESET_B * !Q)"'):]
    rise = part[part.index("rise_power"):part.index("fall_power")]
    fall = part[part.index("fall_power"):part.index("internal_power")]
    energy = 0.0
    for power in (rise, fall):
        values = power.split("values", 1)[1]
        energy += row_values(values, 0)[slew_index]
    return energy * 1e3


def kit_leakage(clock, d, q):
    """Leakage of one state with RESET_B high, in pW."""
    terms = ["CLK" if clock else "!CLK", "D" if d else "!D", "RESET_B", "Q" if q else "!Q"]
    block = kit_block()
    found = re.search(r"value\s*:\s*([\d.]+);\s*when\s*:\s*\"" + re.escape("&".join(terms)) + '"', block)
    return float(found.group(1))


# ---- hold of D falling, in a deck of its own ---------------------------------

def hold_deck(folder, netlist, hold_ns):
    """Q at the end, and the delay from CLK to Q rising, at the kit flop's
    second rising edge with D falling hold_ns after it; the ramps take
    0.0966 ns from 20 % to 80 %."""
    ramp = 0.0966 / 0.6
    edge = 30.0 + hold_ns
    corner = {"name": "typ", "process": "tt", "vdd": 1.2, "temp": 25}
    deck = f"""kit flop hold of D falling, written apart from the flop bench
.include {netlist}
{spice.header(corner)}
Vdd   VDD     0 1.2
Vss   VSS     0 0
Vrst  RESET_B 0 1.2
Vclk  CLK     0 PULSE(0 1.2 {10 - ramp / 2:.6f}n {ramp:.6f}n {ramp:.6f}n {10 - ramp:.6f}n 20n)
Vd    D       0 PWL(0 0 15n 0 {15 + ramp:.6f}n 1.2 {edge - ramp / 2:.6f}n 1.2 {edge + ramp / 2:.6f}n 0)
Xflop Q CLK D RESET_B VDD VSS {KIT_FLOP}
Cload Q 0 23.4f
.control
tran 2p 35n 0 20p
set wr_singlescale
wrdata hold.txt v(clk) v(q)
quit
.endc
.end
"""
    spice.run(folder, deck)
    rows = [[float(word) for word in line.split()]
            for line in (Path(folder) / "hold.txt").read_text().splitlines()]

    # first upward crossings of 0.6 V after 25 ns
    def rises(column):
        for before, after in zip(rows, rows[1:]):
            if before[0] > 25e-9 and before[column] < 0.6 <= after[column]:
                share = (0.6 - before[column]) / (after[column] - before[column])
                return before[0] + share * (after[0] - before[0])
        return None

    clock, q = rises(1), rises(2)
    delay = (q - clock) * 1e9 if clock is not None and q is not None else None
    return rows[-1][2], delay
