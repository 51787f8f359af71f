# ------------------------------------------------------------------------
# layout.py   device geometry that follows from a placement
# ------------------------------------------------------------------------

from dataclasses import dataclass, field

from . import template as frame
from .netlist import SUPPLY_NETS


class LayoutError(Exception):
    pass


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


# ---- geometry of one row -------------------------------------------------

def diffusion_lengths(tech):
    """Gate-edge to gate-edge lengths of a shared contacted, shared
    uncontacted and broken diffusion, and gate edge to Activ end."""
    contact_end = tech.cont_to_gate + tech.cont + tech.cont_in_activ
    contacted   = 2 * tech.cont_to_gate + tech.cont
    # Leave room for a centred gate pad beside an uncontacted diffusion.
    pad         = tech.cont + 2 * tech.cont_in_poly
    uncontacted = max(tech.poly_space, pad // 2 + tech.poly_space - tech.gate_length // 2)
    broken      = 2 * contact_end + tech.act_space
    return contacted, uncontacted, broken, contact_end


def finger_span(placement, finger):
    if finger.kind == "n":
        return placement.nmos_bottom, placement.nmos_bottom + finger.width
    return placement.pmos_top - finger.width, placement.pmos_top


def terminals(finger, flip):
    # A flipped finger has its drain on the left.
    return (finger.drain, finger.source) if flip else (finger.source, finger.drain)


def devices(placement, tech, row_pitch=frame.M1_ROW_PITCH):
    """Diffusion, straps and straight gates of a placement; each strap's
    contacts sit where its runs leave the most routing rows free."""
    rows = frame.metal1_rows(tech, row_pitch)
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
                                             max(y0, py0), min(y1, py1), rows))
            else:
                x0 = x - contact_end
                regions.append((kind, left_net, x0, x, True))
                straps.append(make_strap(tech, kind, left_net,
                                         x - tech.cont_to_gate - tech.cont // 2, y0, y1, rows))

            # right end, unless the next slot shares it
            following = placement.columns[slot + 1][kind] if slot + 1 < len(placement.columns) else None
            shares_next = following is not None and placement.merged[kind][slot]
            x1 = x + gate_length + (0 if shares_next else contact_end)
            if not shares_next:
                regions.append((kind, right_net, x + gate_length, x1, True))
                straps.append(make_strap(tech, kind, right_net,
                                         x + gate_length + tech.cont_to_gate + tech.cont // 2, y0, y1, rows))
            left_edge = x - (0 if shared else contact_end)
            if shared:
                left_edge = placement.columns[slot - 1]["x"] + gate_length
                py0, py1 = finger_span(placement, previous[1])
                # Step a wider diffusion Gat.d clear of the narrower gate
                # beside it, whose poly runs on past its own diffusion. A
                # wider finger before that gate keeps its full width up to
                # the step, or LVS reads it narrower.
                if y0 < py0 or y1 > py1:
                    activ.append((left_edge, max(y0, py0), x1, min(y1, py1)))
                    left_edge += tech.poly_to_activ
                if py0 < y0 or py1 > y1:
                    activ.append((left_edge, py0, x - tech.poly_to_activ, py1))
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


# ---- straps ---------------------------------------------------------------

def contact_runs(contacts, shortest=1):
    """Every unbroken run of a strap's contacts, longest first."""
    runs = []
    for length in range(len(contacts), shortest - 1, -1):
        for start in range(0, len(contacts) - length + 1):
            runs.append(contacts[start:start + length])
    return runs


def strap_runs(strap, tech):
    """(number, contacts, Metal1 box) of each contact run that the router
    may choose; a supply strap keeps the contact next to its rail and
    reaches it."""
    supply = strap.net in SUPPLY_NETS
    for number, contacts in enumerate(contact_runs(strap.contacts)):
        bottom = contacts[0][1] - tech.m1_cont_endcap
        top = contacts[-1][3] + tech.m1_cont_endcap
        if supply and strap.kind == "n":
            if contacts[0] != strap.contacts[0]:
                continue
            bottom = 0
        if supply and strap.kind == "p":
            if contacts[-1] != strap.contacts[-1]:
                continue
            top = frame.HEIGHT
        yield number, contacts, (strap.box[0], bottom, strap.box[2], top)


def free_rows(strap, rows, tech):
    """Rows that the strap's runs leave to other nets, summed over its
    runs: a row counts where its wire keeps M1.b from the run's Metal1."""
    half = tech.m1_width // 2
    count = 0
    for _, _, box in strap_runs(strap, tech):
        count += sum(1 for y in rows
                     if y - half >= box[3] + tech.m1_space or y + half <= box[1] - tech.m1_space)
    return count


def stacked(tech, kind, net, x, start, count):
    """A strap of count contacts at the kit's pitch from start (nm)."""
    pitch = tech.cont + tech.cont_space
    half = tech.cont // 2
    contacts = [(x - half, start + i * pitch, x + half, start + i * pitch + tech.cont)
                for i in range(count)]
    half_wire = tech.m1_width // 2
    strap = Strap(net, kind, x, contacts, (x - half_wire, 0, x + half_wire, 0))

    # the whole run, to the rail for a supply, as the router draws it
    _, _, box = next(strap_runs(strap, tech))
    strap.box = box
    return strap


def make_strap(tech, kind, net, x, y0, y1, rows):
    """The stack of contacts inside the diffusion, at the 5 nm step that
    leaves the most rows free, nearest the centre among equals."""
    # Set the stack against the rows, not at the centre: the rows keep the
    # cell's grid while the diffusion moves with the rules, and a centred
    # run can end 5 nm inside M1.b of a row (the cells datasheet, Section 3).
    low, high = y0 + tech.cont_in_activ, y1 - tech.cont_in_activ
    if high - low < tech.cont:
        raise LayoutError(f"{net}: a {y1 - y0} nm diffusion at x = {x} nm holds no contact "
                          f"inside Cnt.c")
    pitch = tech.cont + tech.cont_space
    count = (high - low - tech.cont) // pitch + 1
    stack = tech.cont + (count - 1) * pitch
    centre = low + ((high - low - stack) // 2 // 5) * 5
    options = [stacked(tech, kind, net, x, start, count)
               for start in range(low, high - stack + 1, 5)]
    return max(options, key=lambda strap: (free_rows(strap, rows, tech),
                                           -abs(strap.contacts[0][1] - centre),
                                           -strap.contacts[0][1]))
