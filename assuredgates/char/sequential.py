# ------------------------------------------------------------------------
# sequential.py   flop timing, constraints, power and leakage
# ------------------------------------------------------------------------

import itertools
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import logic, spice
from .flops import GROWTH, RAIL_SHARE, FlopError, Wave, held_deck, printed_leakage, worse
from .run import CharError, gather, kit_index, largest_step
from .waveform import WaveformError, crossing, integral, read_table


# ---- settings ------------------------------------------------------------

# Constraint index: four points of the kit's delay index, the second one
# the flops bench's slew, so that the bench's own search meets a table
# point (the cells datasheet, Section 8).
CONSTRAINT_POINTS = (0, 1, 4, 6)

# Load on Q in every constraint and pulse-width run: the bench's.
CONSTRAINT_LOAD   = 1

# Table point whose runs give each pin's capacitance: slew and load index.
CAPACITANCE_POINT = (3, 1)

# Searches. The first point of a table halves a wide bracket FIRST_STEPS
# times; every other point starts from its neighbour's value, widened by
# BRACKET_BASE_NS plus BRACKET_SHARE of the slower slew on each side,
# moves that bracket at most SHIFTS times, and halves it STEPS times.
FIRST_BRACKET_NS = (-0.6, 1.0)
FIRST_STEPS      = 8
STEPS            = 5
SHIFTS           = 4
BRACKET_BASE_NS  = 0.08
BRACKET_SHARE    = 0.15

# Phase length of a run: ns, ramps of the slowest input, ns per pF of Q.
PHASE_BASE_NS    = 1.5
PHASE_RAMPS      = 2.0
PHASE_NS_PER_PF  = 20.0

# Share of an event's window, at its end, whose mean current is leakage.
REST_SHARE       = 0.25

# Largest time step of a search and of a table row's transient, the time
# before a ramp at which its window opens, and the time a run goes on past
# its last judged point. A row's transient takes the gates' tenth of its
# load's output edge, held to STEP_NS, since the latches' own edges do not
# slow with Q's load.
STEP_NS          = 0.02
SEARCH_STEP_NS   = 0.05
GUARD_NS         = 0.01
STOP_MARGIN_NS   = 0.05

# Time each leakage state is held before it is read.
LEAKAGE_NS       = 20.0


# ---- flops ---------------------------------------------------------------

@dataclass(frozen=True)
class Constraint:
    pin:    str                  # constrained input
    kind:   str                  # "setup" or "hold"
    clock:  str                  # CLK edge it refers to: "rise" or "fall"
    edges:  tuple                # the pin's edges that it bounds

    def timing_type(self):
        return f"{self.kind}_{'rising' if self.clock == 'rise' else 'falling'}"


@dataclass(frozen=True)
class Sequential:
    name:        str
    inputs:      tuple           # input pins, clock first
    next_state:  str             # Liberty next_state over inputs and IQ
    enable:      tuple           # side pins held for an enabled cycle
    gate:        tuple           # side pins that stop the clock, or ()
    constraints: tuple
    clock_when:  tuple           # states of CLK's internal power
    master:      tuple           # master's nodes and their levels when it holds 1
    slave:       tuple           # slave's nodes and their levels when Q = 1
    clock:       str = "CLK"
    data:        str = "D"
    output:      str = "Q"

    def function_of(self, state):
        """Next state from {pin: 0/1} with IQ."""
        return next_value(self.next_state, state)


# Table 4 of the architecture, Section 6.
FLOPS = {
    "hdffg": Sequential(
        name        = "hdffg",
        inputs      = ("CLK", "D", "A"),
        next_state  = "(A&D) | (!A&IQ)",
        enable      = (("A", 1),),
        gate        = (("A", 0),),
        constraints = (
            Constraint("D", "setup", "fall", ("rise", "fall")),
            Constraint("D", "hold",  "fall", ("rise", "fall")),
            Constraint("A", "setup", "rise", ("fall",)),
            Constraint("A", "setup", "fall", ("rise",)),
            Constraint("A", "hold",  "fall", ("rise",)),
        ),
        clock_when  = ({"A": 1}, {"A": 0}),
        master      = (("m", 1), ("mb", 0)),
        slave       = (("s", 0), ("sb", 1)),
    ),
    # CLK's power by the states of D and Q needs runs that the row run of
    # hdffg does not make; they come with hdffor's layout.
    "hdffor": Sequential(
        name        = "hdffor",
        inputs      = ("CLK", "D"),
        next_state  = "D",
        enable      = (),
        gate        = (),
        constraints = (
            Constraint("D", "setup", "fall", ("rise", "fall")),
            Constraint("D", "hold",  "fall", ("rise", "fall")),
        ),
        clock_when  = ({"D": 1, "Q": 1}, {"D": 1, "Q": 0}, {"D": 0, "Q": 1}, {"D": 0, "Q": 0}),
        master      = (("m", 1), ("mb", 0)),
        slave       = (("s", 0), ("sb", 1)),
    ),
}


def next_value(function, state):
    """Value of a next_state over pins and IQ."""
    try:
        return logic.Expression(function).value(state)
    except logic.LogicError as error:
        raise CharError(f"next_state {function}: {error}")


# ---- cell ----------------------------------------------------------------

@dataclass
class FlopCell:
    kind:     Sequential
    netlist:  Path
    ports:    list
    area:     float

    @property
    def name(self):
        return self.kind.name


def flop_cell(name, netlist, area):
    """A flop of FLOPS, checked against its extracted netlist."""
    if name not in FLOPS:
        raise CharError(f"{name}: no sequential description (flops: {', '.join(FLOPS)})")
    kind = FLOPS[name]
    try:
        ports = spice.ports(netlist, name)
        text = Path(netlist).read_text()
    except (spice.SpiceError, OSError) as error:
        raise CharError(f"{name}: {error}")
    needed = [kind.output, *kind.inputs, "VDD", "VSS"]
    missing = [port for port in needed if port not in ports]
    if missing or len(ports) != len(needed):
        raise CharError(f"{name}: ports {' '.join(ports)}, expected {' '.join(needed)}")

    # Storage nodes are set by .ic in the leakage runs, so each must be a
    # net of the subcircuit, as the extraction names it.
    body = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.S | re.M | re.I)
    words = set(re.findall(r"[^\s=()]+", body.group(0))) if body else set()
    for node, _ in kind.master + kind.slave:
        if node not in words:
            raise CharError(f"{name}: storage node {node} is not in {netlist}")
    return FlopCell(kind, Path(netlist), ports, area)


# ---- stimulus and decks --------------------------------------------------

def ramp_of(slew):
    """Full length of a straight ramp whose 20 % to 80 % time is slew."""
    return slew / 0.6


@dataclass
class Instance:
    """One copy of the cell in a deck, with its own sources and supply."""
    tag:    str
    waves:  dict                 # pin: Wave
    ramps:  dict                 # pin: ns
    load:   float                # pF
    start:  dict = None          # inner node: level at time 0


def deck(title, cell, header, vdd, instances, stop, steps):
    """steps holds one (largest step, load) pair a transient, each written
    to wave{index}.txt. A load alters the one instance's load before its
    transient, and None keeps every instance's own."""
    lines = [title, f".include {cell.netlist.resolve()}", header, spice.OPTIONS]
    names = []
    for item in instances:
        tag = item.tag
        lines.append(f"Vdd_{tag} VDD_{tag} 0 {vdd}")
        for pin, wave in item.waves.items():
            try:
                lines.append(f"V{pin}_{tag} {pin}_{tag} 0 PWL({wave.pwl(item.ramps[pin], vdd)})")
            except FlopError as error:
                raise CharError(f"{pin} of {tag}: {error}")
        nets = [f"{port}_{tag}" if port != "VSS" else "0" for port in cell.ports]
        lines.append(f"X_{tag} {' '.join(nets)} {cell.name}")
        lines.append(f"Cload_{tag} {cell.kind.output}_{tag} 0 {item.load}p")
        for node, level in (item.start or {}).items():
            lines.append(f".ic v(x_{tag}.{node})={level * vdd}")
        names += [f"v({pin}_{tag})" for pin in item.waves]
        names += [f"v({cell.kind.output}_{tag})", f"i(vdd_{tag})"]
        names += [f"i(v{pin}_{tag})" for pin in item.waves]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (step, load) in enumerate(steps):
        if load is not None:
            if len(instances) != 1:
                raise CharError(f"a load of {load} pF for {len(instances)} instances")
            lines.append(f"alter cload_{instances[0].tag} {load}p")
        lines += [f"tran {step / 10:.6g}n {stop:.6g}n 0 {step:.6g}n",
                  f"wrdata wave{index}.txt {' '.join(names)}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), names


def simulate(folder, text, names, count=1):
    """Run a deck of count transients; for each, its columns by lower-case
    name, time in ns. Waveforms left by an earlier run in the folder go
    first, so that none can be read as this one's."""
    files = [Path(folder) / f"wave{index}.txt" for index in range(count)]
    for file in files:
        file.unlink(missing_ok=True)
    tables = []
    try:
        spice.run(folder, text)
        for file in files:
            columns = read_table(file, names)
            table = dict(zip(["time", *(name.lower() for name in names)], columns))
            table["time"] = [time * 1e9 for time in table["time"]]
            tables.append(table)
    except (spice.SpiceError, WaveformError) as error:
        raise CharError(f"{folder}: {error}")
    return tables


class View:
    """One instance's columns from a deck's table."""

    def __init__(self, table, tag, vdd):
        self.table, self.tag, self.vdd = table, tag, vdd
        self.times = table["time"]

    def volts(self, net):
        return self.table[f"v({net.lower()}_{self.tag})"]

    def current(self, source):
        return self.table[f"i({source.lower()}_{self.tag})"]

    def at(self, net, time):
        values = self.volts(net)
        for index, now in enumerate(self.times):
            if now >= time - 1e-9:
                return values[index]
        raise CharError(f"waveform ends before {time:.4g} ns")

    def cross(self, net, rising, after, share=0.5):
        try:
            return crossing(self.times, self.volts(net), share * self.vdd, rising, after=after)
        except WaveformError as error:
            raise CharError(f"{net} of {self.tag} after {after:.4g} ns: {error}")

    def energy(self, start, stop):
        """Energy from this instance's VDD between two times, less the
        leakage, in fJ. Take the leakage as the mean current of the last
        REST_SHARE of the window, where the cell is at rest: a single
        sample there rings by up to 0.5 uA under the trapezoidal rule,
        which is 2 fJ over a window of a few ns."""
        current = self.current("vdd")
        if self.times[-1] < stop:
            raise CharError(f"waveform ends before {stop:.4g} ns")
        rest = stop - REST_SHARE * (stop - start)
        drawn = -self.vdd * integral(self.times, current, start, stop) * 1e-9
        leakage = -self.vdd * integral(self.times, current, rest, stop) * 1e-9 * (stop - start) / (stop - rest)
        return (drawn - leakage) * 1e15

    def charge(self, pin, start, stop, rising):
        """Charge that a pin takes from its source between two times, in C."""
        taken = integral(self.times, self.current(f"v{pin}"), start, stop) * 1e-9
        return -taken if rising else taken


def phase(slews, load):
    """Half period of a run from its slowest input and its load, in ns."""
    return PHASE_BASE_NS + PHASE_RAMPS * ramp_of(max(slews)) + PHASE_NS_PER_PF * load


# ---- clock to Q, pin energy and capacitance ------------------------------

def row_waves(cell, half):
    """One run of a table row: Q rises, holds at 1, falls, holds at 0,
    then a gated cycle, each change of D and A while CLK is low. Returns
    the waves and the named events with their times."""
    kind = cell.kind
    clock, data = kind.clock, kind.data
    waves = {clock: Wave(1), data: Wave(0)}
    for pin, level in kind.enable:
        waves[pin] = Wave(level)
    events = []

    def at(pin, time, level, name):
        waves[pin].at(time, level)
        events.append((time, pin, name))

    # first edge stores 0
    waves[clock].at(half, 0)
    at(data, 1.5 * half, 1, "data_rise")
    for cycle, (name, data_after) in enumerate((("q_rise", None), ("held_1", 0),
                                                ("q_fall", None), ("held_0", None))):
        start = (2 + 2 * cycle) * half
        at(clock, start, 1, f"{name}_clock_rise")
        at(clock, start + half, 0, f"{name}_clock_fall")
        if data_after is not None:
            at(data, start + 1.5 * half, data_after, "data_fall")

    # gated cycle, then the enables back
    if kind.gate:
        for pin, level in kind.gate:
            at(pin, 9.5 * half, level, f"{pin}_gate")
        at(clock, 10 * half, 1, "gated_clock_rise")
        at(clock, 11 * half, 0, "gated_clock_fall")
        for pin, level in kind.enable:
            at(pin, 11.5 * half, level, f"{pin}_enable")
    stop = 12 * half
    return waves, sorted(events), stop


def windows(events, ramps, stop):
    """Each event's window: from just before its ramp starts to just
    before the next event's ramp starts."""
    found = {}
    for index, (time, pin, name) in enumerate(events):
        start = time - ramps[pin] / 2 - GUARD_NS
        if index + 1 < len(events):
            later, later_pin, _ = events[index + 1]
            end = later - ramps[later_pin] / 2 - GUARD_NS
        else:
            end = stop
        found[name] = (start, end, time, pin)
    return found


def row_step(load):
    """Largest time step of a row's transient at one load, in ns."""
    return min(largest_step(load), STEP_NS)


def row_job(cell, corner, slew_index, slews, loads, folder, steps=None):
    """One table row in one ngspice run: CLK to Q at every load, each in
    its own transient, and the pins' energies and charges at the
    capacitance load. steps, one a load, replace row_step's."""
    vdd = corner["vdd"]
    slew = slews[slew_index]
    half = phase([slew], loads[-1])
    waves, events, stop = row_waves(cell, half)
    ramps = {pin: ramp_of(slew) for pin in waves}
    steps = [row_step(load) for load in loads] if steps is None else steps
    if len(steps) != len(loads):
        raise CharError(f"{len(steps)} steps for {len(loads)} loads")
    instance = Instance("row", waves, ramps, loads[0])
    text, names = deck(f"{cell.name} row {slew_index} at {corner['name']}", cell,
                       spice.header(corner), vdd, [instance], stop + STOP_MARGIN_NS,
                       list(zip(steps, loads)))
    where = f"{cell.name} {corner['name']} slew {slew} ns"
    try:
        return row_figures(cell, vdd, simulate(folder, text, names, len(loads)),
                           windows(events, ramps, stop), ramps, slew_index, loads, where)
    except CharError as error:
        raise CharError(f"{where}: {error}")


def row_figures(cell, vdd, tables, spans, ramps, slew_index, loads, where):
    """Figures of one row's run, a table a load: see row_job."""
    kind = cell.kind

    # stored values
    rows = []
    for index, load in enumerate(loads):
        view = View(tables[index], "row", vdd)
        for name, level in (("q_rise", 1), ("held_1", 1), ("q_fall", 0), ("held_0", 0)):
            end = spans[f"{name}_clock_fall"][1]
            volts = view.at(kind.output, end)
            if abs(volts - level * vdd) > RAIL_SHARE * vdd:
                raise CharError(f"load {load} pF: Q is {volts:.3f} V after {name}")

        # The Q arc's energy is that of the whole CLK edge that moves Q,
        # as signoff's arcs check takes it.
        def whole_edge(name):
            start, end, _, _ = spans[name]
            return view.energy(start, end)
        row = {}
        for name, rising in (("q_rise", True), ("q_fall", False)):
            edge = spans[f"{name}_clock_fall"][2]
            clock_middle = view.cross(kind.clock, False, edge - ramps[kind.clock])
            middle = view.cross(kind.output, rising, clock_middle)
            first = view.cross(kind.output, rising, clock_middle, 0.2 if rising else 0.8)
            second = view.cross(kind.output, rising, first, 0.8 if rising else 0.2)
            swing = view.at(kind.output, spans[f"{name}_clock_fall"][1]) - \
                view.at(kind.output, spans[f"{name}_clock_fall"][0])
            load_energy = load * 1e-12 * vdd * swing * 1e15 if rising else 0.0
            row["rise" if rising else "fall"] = {
                "delay":  middle - clock_middle,
                "slew":   second - first,
                "energy": whole_edge(f"{name}_clock_fall") - load_energy,
            }
        rows.append(row)

    # pins at the capacitance load
    view = View(tables[CAPACITANCE_POINT[1]], "row", vdd)
    pins = {}

    def edge_energy(name):
        start, end, _, _ = spans[name]
        return view.energy(start, end)

    def edge_charge(name, rising):
        start, end, _, pin = spans[name]
        return view.charge(pin, start, end, rising)

    # The row run holds enabled cycles with D = Q and one gated cycle; a
    # state of CLK's power beyond those has no run yet.
    clock_states = {}
    for state in kind.clock_when:
        prefix = "held" if state == dict(kind.enable) else \
            "gated" if kind.gate and state == dict(kind.gate) else None
        if prefix == "held":
            rise = (edge_energy("held_1_clock_rise") + edge_energy("held_0_clock_rise")) / 2
            fall = (edge_energy("held_1_clock_fall") + edge_energy("held_0_clock_fall")) / 2
        elif prefix == "gated":
            rise, fall = edge_energy("gated_clock_rise"), edge_energy("gated_clock_fall")
        else:
            raise CharError(f"{cell.name}: no run for CLK's power when {state}")
        clock_states[when_text(state)] = {"rise": rise, "fall": fall}
    pins[kind.clock] = {
        "rise_charge": (edge_charge("held_1_clock_rise", True) + edge_charge("held_0_clock_rise", True)) / 2,
        "fall_charge": (edge_charge("held_1_clock_fall", False) + edge_charge("held_0_clock_fall", False)) / 2,
        "power": clock_states,
    }
    pins[kind.data] = {
        "rise_charge": edge_charge("data_rise", True),
        "fall_charge": edge_charge("data_fall", False),
        "power": {f"!{kind.clock}": {"rise": edge_energy("data_rise"), "fall": edge_energy("data_fall")}},
    }
    for pin, level in kind.gate:
        falls = level == 0
        gate, back = f"{pin}_gate", f"{pin}_enable"
        rise_name, fall_name = (back, gate) if falls else (gate, back)
        pins[pin] = {
            "rise_charge": edge_charge(rise_name, True),
            "fall_charge": edge_charge(fall_name, False),
            "power": {f"!{kind.clock}": {"rise": edge_energy(rise_name), "fall": edge_energy(fall_name)}},
        }
    return {"slew_index": slew_index, "loads": rows, "pins": pins}


def when_text(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


# ---- leakage -------------------------------------------------------------

def leakage_states(kind):
    pins = list(kind.inputs) + [kind.output]
    return [dict(zip(pins, values)) for values in itertools.product((0, 1), repeat=len(pins))]


def leakage_deck(cell, corner, state):
    """One state of the inputs and Q: an open master holds D, a closed
    one the stored value."""
    kind = cell.kind
    enabled = all(state[pin] == level for pin, level in kind.enable)
    open_master = state[kind.clock] == 1 and enabled
    stored = state[kind.output]
    master = state[kind.data] if open_master else stored
    return held_deck(f"{cell.name} leakage {when_text(state)}", cell.name, cell.ports,
                     cell.netlist, spice.header(corner), corner["vdd"],
                     {pin: state[pin] for pin in kind.inputs},
                     ((kind.master, master), (kind.slave, stored)))


def leakage_job(cell, corner, state, folder):
    vdd = corner["vdd"]
    where = f"{cell.name} {corner['name']} leakage {when_text(state)}"
    try:
        leak = printed_leakage(spice.run(folder, leakage_deck(cell, corner, state)),
                               state[cell.kind.output], vdd)
    except (spice.SpiceError, FlopError) as error:
        raise CharError(f"{where}: {error}")
    return {"when": when_text(state), "value": leak * 1e12}


# ---- searches ------------------------------------------------------------

def bisect(low, high, steps, shifts=SHIFTS, floor=False):
    """Least passing offset between low, which must fail, and high, which
    must pass. A generator: it yields lists of offsets and is sent a list
    of verdicts, True where one passes. A bracket that does not hold the
    crossing moves by its own width at most `shifts` times. With floor,
    a passing low is the figure: nothing below it can be drawn."""
    width = high - low
    high_passes, low_passes = yield [high, low]
    if floor and low_passes and high_passes:
        return low
    for _ in range(shifts):
        if not high_passes:
            low, high = high, high + width
            (high_passes,) = yield [high]
            low_passes = False
        elif low_passes and not floor:
            low, high = low - width, low
            (low_passes,) = yield [low]
            high_passes = True
        else:
            break
    if floor and low_passes and high_passes:
        return low
    if not high_passes or low_passes:
        end = high if not high_passes else low
        raise CharError(f"no crossing in [{low:.4g}, {high:.4g}] ns: "
                        f"{end:.4g} ns {'fails' if end == high else 'passes'}")
    for _ in range(steps):
        middle = (low + high) / 2
        (passes,) = yield [middle]
        if passes:
            high = middle
        else:
            low = middle
    return high


def drive(searches, evaluate):
    """Run generators of bisect side by side: each round, every pending
    offset goes to evaluate([(key, offset)]) in one batch."""
    pending, found = {}, {}
    for key, search in searches.items():
        pending[key] = next(search)
    while pending:
        batch = [(key, offset) for key, offsets in pending.items() for offset in offsets]
        verdicts = evaluate(batch)
        if len(verdicts) != len(batch):
            raise CharError(f"{len(verdicts)} verdicts for {len(batch)} runs")
        given = {}
        for (key, _), verdict in zip(batch, verdicts):
            given.setdefault(key, []).append(verdict)
        for key in list(pending):
            try:
                pending[key] = searches[key].send(given[key])
            except StopIteration as stop:
                found[key] = stop.value
                del pending[key]
            except CharError as error:
                raise CharError(f"{key}: {error}")
    return found


# ---- constraint runs -----------------------------------------------------

@dataclass
class Trial:
    """One run of a search, as the stimulus and what it must show."""
    waves:   dict
    judged:  float               # time of the judged CLK edge, ns
    first:   int                 # Q stored before the judged edge
    expect:  int                 # Q at the end
    stop:    float


def trial(cell, case, side, offset, half):
    """The stimulus of one constraint or pulse-width run, from CLK low
    with both latches set to the first stored value. case is a Constraint
    or "pulse_rise" / "pulse_fall"; side is the constrained pin's edge
    for D, or the stored value for A and the pulses."""
    kind = cell.kind
    clock, data = kind.clock, kind.data
    enable = dict(kind.enable)
    gate = dict(kind.gate)

    # D's edge sets old and new; otherwise side is the stored value
    if isinstance(case, Constraint) and case.pin == data:
        old, new = (0, 1) if side == "rise" else (1, 0)
    else:
        old, new = side, 1 - side

    def start(d, **levels):
        waves = {clock: Wave(0), data: Wave(d)}
        for pin, level in enable.items():
            waves[pin] = Wave(levels.get(pin, level))
        return waves

    judged, stop = 2 * half, 3 * half
    try:
        if case == "pulse_rise":
            waves = start(new)
            waves[clock].at(half, 1)
            waves[clock].at(half + offset, 0)
            return Trial(waves, half + offset, old, new, 2 * half + offset)
        if case == "pulse_fall":
            waves = start(new)
            waves[clock].at(half, 1)
            waves[clock].at(judged, 0)
            waves[clock].at(judged + offset, 1)
            return Trial(waves, judged, old, new, stop + offset)

        if case.pin == data and case.kind == "setup":
            waves = start(old)
            waves[clock].at(half, 1)
            waves[data].at(judged - offset, new)
            waves[clock].at(judged, 0)
            return Trial(waves, judged, old, new, stop)
        if case.pin == data and case.kind == "hold":
            # Q holds new and the judged edge stores old; D moves to new
            # again after that edge, and Q must keep old.
            waves = start(old)
            waves[clock].at(half, 1)
            waves[clock].at(judged, 0)
            waves[data].at(judged + offset, new)
            return Trial(waves, judged, new, old, stop)

        # enable pins: leading-edge setup of the gating edge, trailing-edge
        # setup and hold of the enabling edge
        pin = case.pin
        if case.clock == "rise":
            waves = start(new)
            waves[pin].at(half - offset, gate[pin])
            waves[clock].at(half, 1)
            waves[clock].at(judged, 0)
            return Trial(waves, judged, old, old, stop)
        waves = start(new, **{pin: gate[pin]})
        waves[clock].at(half, 1)
        if case.kind == "setup":
            waves[pin].at(judged - offset, enable[pin])
            waves[clock].at(judged, 0)
            return Trial(waves, judged, old, new, stop)
        waves[clock].at(judged, 0)
        waves[pin].at(judged + offset, enable[pin])
        return Trial(waves, judged, old, old, stop)
    except FlopError as error:
        raise CharError(f"offset {offset:.4g} ns: {error}")


def initial(cell, stored):
    """.ic levels of the latches' nodes, both holding the stored value."""
    kind = cell.kind
    return {node: (level if stored else 1 - level) for node, level in kind.master + kind.slave}


def judge(view, kind, run, reference, ramp, vdd):
    """True when a run passes: Q ends within RAIL_SHARE of its rail and,
    where it moves, clock to Q is within GROWTH of the table's. A start
    that did not hold the first value stops the search."""
    before = view.at(kind.output, min(time for time, _ in run.waves[kind.clock].changes) - ramp)
    if abs(before - run.first * vdd) > RAIL_SHARE * vdd:
        raise CharError(f"Q is {before:.3f} V at the start, {run.first * vdd:.2f} V expected")
    if abs(view.at(kind.output, run.stop) - run.expect * vdd) > RAIL_SHARE * vdd:
        return False
    if run.expect == run.first:
        return True
    clock = view.cross(kind.clock, False, run.judged - ramp)
    try:
        output = crossing(view.times, view.volts(kind.output), 0.5 * vdd, run.expect == 1, after=clock)
    except WaveformError:
        return False
    return output - clock <= (1 + GROWTH) * reference[run.expect]


def evaluator(cell, corner, case, slews, references, folder, made):
    """evaluate() for drive(): one deck per round, an instance per run,
    each deck counted in made. Keys are sides; slews are the constrained
    pin's and CLK's."""
    kind, vdd = cell.kind, corner["vdd"]
    load = kit_index()[1][CONSTRAINT_LOAD]
    counter = itertools.count()

    def evaluate(batch):
        half = phase(slews, load)
        runs, instances = [], []
        for number, (key, offset) in enumerate(batch):
            run = trial(cell, case, key, offset, half)
            ramps = {pin: ramp_of(slews[1] if pin == kind.clock else slews[0]) for pin in run.waves}
            runs.append(run)
            instances.append(Instance(f"r{number}", run.waves, ramps, load, initial(cell, run.first)))
        step = next(counter)
        made.append(step)
        stop = max(run.stop for run in runs) + STOP_MARGIN_NS
        text, names = deck(f"{cell.name} {describe(case)} round {step}", cell, spice.header(corner),
                           vdd, instances, stop, [(SEARCH_STEP_NS, None)])
        (table,) = simulate(Path(folder) / f"round{step}", text, names)
        return [judge(View(table, instance.tag, vdd), kind, run, references, ramp_of(slews[1]), vdd)
                for instance, run in zip(instances, runs)]
    return evaluate


def describe(case):
    if isinstance(case, Constraint):
        return f"{case.pin} {case.timing_type()}"
    return f"CLK {case}"


def sides(cell, case):
    """Runs of one table point: D's two edges, or both stored values."""
    if isinstance(case, Constraint) and case.pin == cell.kind.data:
        return list(case.edges)
    return [0, 1]


def table_job(cell, corner, case, slews, delays, folder):
    """A 4 by 4 constraint table, or a pulse width row, searched point by
    point, each from its neighbour's value. Returns {edge: table} and the
    number of ngspice runs."""
    points = [slews[index] for index in CONSTRAINT_POINTS]
    pulse = not isinstance(case, Constraint)
    edges = ["rise"] if case == "pulse_rise" else ["fall"] if case == "pulse_fall" else list(case.edges)
    grid, made = {}, []
    for row, column in itertools.product(range(1 if pulse else 4), range(4)):
        constrained = points[column] if pulse else points[row]
        clock = points[column]
        references = {1: delays[CONSTRAINT_POINTS[column]]["rise"],
                      0: delays[CONSTRAINT_POINTS[column]]["fall"]}
        here = Path(folder) / f"p{row}{column}"
        evaluate = evaluator(cell, corner, case, (constrained, clock), references, here, made)
        searches = {}
        for side in sides(cell, case):
            if pulse:
                width = ramp_of(clock) + 0.001
                previous = grid.get((row, column - 1, side))
                if previous is None:
                    searches[side] = bisect(width, width + 2.0, FIRST_STEPS, floor=True)
                else:
                    spread = BRACKET_BASE_NS + BRACKET_SHARE * clock
                    low = max(width, previous - spread)
                    searches[side] = bisect(low, low + 2 * spread, STEPS, floor=True)
                continue
            previous = grid.get((row, column - 1, side), grid.get((row - 1, column, side)))
            if previous is None:
                searches[side] = bisect(*FIRST_BRACKET_NS, FIRST_STEPS)
            else:
                spread = BRACKET_BASE_NS + BRACKET_SHARE * max(constrained, clock)
                searches[side] = bisect(previous - spread, previous + spread, STEPS)
        where = f"{cell.name} {corner['name']} {describe(case)} at slews {constrained} and {clock} ns"
        try:
            found = drive(searches, evaluate)
        except CharError as error:
            raise CharError(f"{where}: {error}")
        for side, value in found.items():
            grid[row, column, side] = value

    # D's edges are the table's edges; for A and the pulses, the worse side
    tables = {}
    for edge in edges:
        table = []
        for row in range(1 if pulse else 4):
            line = []
            for column in range(4):
                if isinstance(case, Constraint) and case.pin == cell.kind.data:
                    line.append(grid[row, column, edge])
                else:
                    line.append(worse((grid[row, column, 0], 0), (grid[row, column, 1], 1))[0])
            table.append(line)
        tables[edge] = table[0] if pulse else table
    return tables, len(made)


# ---- characterise --------------------------------------------------------

def cases(kind):
    return list(kind.constraints) + ["pulse_rise", "pulse_fall"]


def characterise(cells, corners, folder, workers):
    """Every table of every flop at every corner: the rows and leakage
    first, then the searches, which take their clock to Q from the rows.
    A failed run fails all."""
    slews, loads = kit_index()
    folder = Path(folder)
    runs = 0
    with ThreadPoolExecutor(max_workers=workers) as pool:
        rows, leaks = {}, {}
        for cell in cells:
            for corner in corners:
                here = folder / corner["name"] / cell.name
                for index in range(len(slews)):
                    rows[cell.name, corner["name"], index] = pool.submit(
                        row_job, cell, corner, index, slews, loads, here / f"row{index}")
                for number, state in enumerate(leakage_states(cell.kind)):
                    leaks[cell.name, corner["name"], number] = pool.submit(
                        leakage_job, cell, corner, state, here / f"leakage{number}")
        rows, leaks = gather(pool, rows), gather(pool, leaks)
        runs += len(rows) + len(leaks)

        # searches, with clock to Q of the rows at the constraints' load
        tables = {}
        for cell in cells:
            for corner in corners:
                delays = [rows[cell.name, corner["name"], index]["loads"][CONSTRAINT_LOAD]
                          for index in range(len(slews))]
                delays = [{edge: point[edge]["delay"] for edge in ("rise", "fall")} for point in delays]
                for case in cases(cell.kind):
                    here = folder / corner["name"] / cell.name / describe(case).replace(" ", "_")
                    tables[cell.name, corner["name"], describe(case)] = pool.submit(
                        table_job, cell, corner, case, slews, delays, here)
        tables = gather(pool, tables)
        runs += sum(count for _, count in tables.values())
        tables = {key: value for key, (value, _) in tables.items()}

    results = []
    for cell in cells:
        for corner in corners:
            key = (cell.name, corner["name"])
            mine = [rows[(*key, index)] for index in range(len(slews))]
            leakage = [leaks[(*key, number)] for number in range(len(leakage_states(cell.kind)))]
            found = {describe(case): tables[(*key, describe(case))] for case in cases(cell.kind)}
            results.append(assemble(cell, corner, slews, loads, mine, leakage, found))
    return results, runs


def assemble(cell, corner, slews, loads, rows, leakage, found):
    """One flop at one corner as the Liberty writer takes it."""
    kind, vdd = cell.kind, corner["vdd"]
    arc = {"pin": kind.clock, "type": "falling_edge"}
    for edge in ("rise", "fall"):
        arc[f"cell_{edge}"] = [[row["loads"][load][edge]["delay"] for load in range(len(loads))] for row in rows]
        arc[f"{edge}_transition"] = [[row["loads"][load][edge]["slew"] for load in range(len(loads))]
                                     for row in rows]
        arc[f"{edge}_power"] = [[row["loads"][load][edge]["energy"] * 1e-3 for load in range(len(loads))]
                                for row in rows]

    # capacitance at one row; pin power over every row
    point = rows[CAPACITANCE_POINT[0]]["pins"]
    inputs = {pin: {"rise_capacitance": point[pin]["rise_charge"] / vdd * 1e12,
                    "fall_capacitance": point[pin]["fall_charge"] / vdd * 1e12}
              for pin in kind.inputs}
    pin_power = []
    for pin in kind.inputs:
        for when in rows[0]["pins"][pin]["power"]:
            pin_power.append({
                "pin": pin, "when": when,
                "rise_power": [row["pins"][pin]["power"][when]["rise"] * 1e-3 for row in rows],
                "fall_power": [row["pins"][pin]["power"][when]["fall"] * 1e-3 for row in rows],
            })

    constraints = []
    for case in kind.constraints:
        tables = found[describe(case)]
        entry = {"pin": case.pin, "type": case.timing_type()}
        for edge, table in tables.items():
            entry[f"{edge}_constraint"] = table
        constraints.append(entry)
    return {
        "cell":        cell.name,
        "area":        cell.area,
        "corner":      corner,
        "output":      kind.output,
        "function":    "IQ",
        "ff":          {"clocked_on": f"!{kind.clock}", "next_state": kind.next_state},
        "clock":       kind.clock,
        "index_1":     slews,
        "index_2":     loads,
        "constraint_index": [slews[index] for index in CONSTRAINT_POINTS],
        "inputs":      inputs,
        "arcs":        [arc],
        "constraints": constraints,
        "pulse_width": {"rise_constraint": found["CLK pulse_rise"]["rise"],
                        "fall_constraint": found["CLK pulse_fall"]["fall"]},
        "pin_power":   pin_power,
        "leakage":     leakage,
    }
