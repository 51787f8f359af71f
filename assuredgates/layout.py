# ------------------------------------------------------------------------
# layout.py   device geometry that follows from a placement
# ------------------------------------------------------------------------

from dataclasses import dataclass, field

from . import template as frame
from .place.model import diffusion_lengths


@dataclass
class Strap:
    net:      str
    kind:     str                 # "n" or "p"
    x:        int                 # centre of the contact column
    contacts: list                # contact boxes (x0, y0, x1, y1)
    box:      tuple               # Metal1 over the contacts, to the rail for supplies


@dataclass
class Gate:
    net:    str
    slot:   int
    x:      int                   # centre of the poly
    box:    tuple                 # the straight gate, one rectangle
    kinds:  str                   # "pn", "p" or "n"
    split:  bool = False          # cut in the channel from the other row's gate
    channel: tuple = (0, 0)       # nearest diffusion edges below and above the channel

    def key(self):
        return f"{self.slot}{self.kinds}" if self.split else f"{self.slot}"


@dataclass
class Devices:
    width:     int
    activ:     list               # boxes
    straps:    list
    gates:     list
    n_top:     int                # highest NMOS Activ edge
    p_bottom:  int                # lowest PMOS Activ edge
    nmos_bottom: int
    pmos_top:  int
    regions:   list = field(default_factory=list)   # (kind, net, x0, x1, contacted)


def finger_span(placement, finger):
    if finger.kind == "n":
        return placement.nmos_bottom, placement.nmos_bottom + finger.width
    return placement.pmos_top - finger.width, placement.pmos_top


def terminals(finger, flip):
    # A flipped finger has its drain on the left.
    return (finger.drain, finger.source) if flip else (finger.source, finger.drain)


def devices(placement, tech):
    contacted, uncontacted, broken, contact_end = diffusion_lengths(tech)
    gate_length = tech.gate_length
    activ, straps, gates, regions = [], [], [], []

    # ---- source/drain regions of each row ---------------------------------
    for kind in ("n", "p"):
        previous = None                       # (slot, finger, right net)
        for slot, column in enumerate(placement.columns):
            entry = column[kind]
            if entry is None:
                previous = None
                continue
            finger = placement.fingers[entry["finger"]]
            left_net, right_net = terminals(finger, entry["flip"])
            x = column["x"]
            y0, y1 = finger_span(placement, finger)

            shared = previous is not None and previous[0] == slot - 1 \
                and placement.merged[kind][slot - 1]
            if shared:
                prev_slot, prev_finger, _ = previous
                x0 = placement.columns[prev_slot]["x"] + gate_length
                py0, py1 = finger_span(placement, prev_finger)
                is_contacted = placement.contacted[kind][slot - 1]
                regions.append((kind, left_net, x0, x, is_contacted))
                if is_contacted:
                    straps.append(make_strap(tech, kind, left_net, (x0 + x) // 2,
                                             max(y0, py0), min(y1, py1)))
            else:
                x0 = x - contact_end
                regions.append((kind, left_net, x0, x, True))
                straps.append(make_strap(tech, kind, left_net,
                                         x - tech.cont_to_gate - tech.cont // 2, y0, y1))

            # right end, unless the next slot shares it
            following = placement.columns[slot + 1][kind] if slot + 1 < len(placement.columns) else None
            shares_next = following is not None and placement.merged[kind][slot]
            x1 = x + gate_length + (0 if shares_next else contact_end)
            if not shares_next:
                regions.append((kind, right_net, x + gate_length, x1, True))
                straps.append(make_strap(tech, kind, right_net,
                                         x + gate_length + tech.cont_to_gate + tech.cont // 2, y0, y1))
            left_edge = x - (0 if shared else contact_end)
            if shared:
                left_edge = placement.columns[slot - 1]["x"] + gate_length
                py0, py1 = finger_span(placement, previous[1])
                # Step a wider diffusion Gat.d clear of the narrower gate
                # before it, whose poly runs on past its own diffusion.
                if y0 < py0 or y1 > py1:
                    activ.append((left_edge, max(y0, py0), x1, min(y1, py1)))
                    left_edge += tech.poly_to_activ
            activ.append((left_edge, y0, x1, y1))
            previous = (slot, finger, right_net)

    # ---- straight gates ---------------------------------------------------
    n_top = max(placement.nmos_bottom + f.width for f in placement.fingers.values() if f.kind == "n")
    p_bottom = min(placement.pmos_top - f.width for f in placement.fingers.values() if f.kind == "p")
    for slot, column in enumerate(placement.columns):
        present = [k for k in ("p", "n") if column[k] is not None]
        nets = {k: placement.fingers[column[k]["finger"]].gate for k in present}
        x = column["x"]
        channel = local_channel(placement, slot, n_top, p_bottom)
        low = placement.nmos_bottom - tech.poly_endcap if "n" in present else n_top + tech.poly_to_activ
        high = placement.pmos_top + tech.poly_endcap if "p" in present else p_bottom - tech.poly_to_activ
        if len(set(nets.values())) == 1:
            gates.append(Gate(nets[present[0]], slot, x + gate_length // 2,
                              (x, low, x + gate_length, high), "".join(present), False, channel))
            continue

        # Cut: each part ends Gat.c past its own diffusion, and the router
        # grows it along its line to its heads and poly jumpers.
        n_end = column_edge(placement, slot, "n") + tech.poly_endcap
        p_end = column_edge(placement, slot, "p") - tech.poly_endcap
        gates.append(Gate(nets["n"], slot, x + gate_length // 2, (x, low, x + gate_length, n_end),
                          "n", True, channel))
        gates.append(Gate(nets["p"], slot, x + gate_length // 2, (x, p_end, x + gate_length, high),
                          "p", True, channel))

    return Devices(placement.width, activ, straps, gates, n_top, p_bottom,
                   placement.nmos_bottom, placement.pmos_top, regions)


def column_edge(placement, slot, kind):
    """Inner edge of a column's finger, or the rail side if it has none."""
    entry = placement.columns[slot][kind]
    if entry is None:
        return placement.nmos_bottom if kind == "n" else placement.pmos_top
    finger = placement.fingers[entry["finger"]]
    return placement.nmos_bottom + finger.width if kind == "n" else placement.pmos_top - finger.width


def local_channel(placement, slot, n_top, p_bottom):
    """Highest NMOS and lowest PMOS edge of a column and its neighbours, the
    diffusion that a head in this column must keep Gat.c from."""
    near = range(max(0, slot - 1), min(len(placement.columns), slot + 2))
    low = max(column_edge(placement, k, "n") for k in near)
    high = min(column_edge(placement, k, "p") for k in near)
    return low, high


def make_strap(tech, kind, net, x, y0, y1):
    # contacts stacked at the kit's pitch, centred in the diffusion
    low, high = y0 + tech.cont_in_activ, y1 - tech.cont_in_activ
    pitch = tech.cont + tech.cont_space
    count = max(1, (high - low - tech.cont) // pitch + 1)
    stack = tech.cont + (count - 1) * pitch
    start = low + ((high - low - stack) // 2 // 5) * 5
    half = tech.cont // 2
    contacts = [(x - half, start + i * pitch, x + half, start + i * pitch + tech.cont)
                for i in range(count)]
    bottom = contacts[0][1] - tech.m1_cont_endcap
    top = contacts[-1][3] + tech.m1_cont_endcap
    half_wire = tech.m1_width // 2
    if net == "VSS" and kind == "n":
        bottom = 0
    if net == "VDD" and kind == "p":
        top = frame.HEIGHT
    return Strap(net, kind, x, contacts, (x - half_wire, bottom, x + half_wire, top))
