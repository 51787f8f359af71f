# ------------------------------------------------------------------------
# run.py   timing, power and leakage of cells at the locked corners
# ------------------------------------------------------------------------

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import logic, spice
from .waveform import WaveformError, measure_edge, read_table


class CharError(Exception):
    pass


KIT_LIBERTY = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
TEMPLATE    = "TIMING_DELAY_7x7ds1"

# Input ramp: a straight line whose 20 % to 80 % time is the table's slew.
RAMP_SHARE  = 0.6
RAMP_POINTS = 10

# Table point at which pin capacitance is taken: slew and load index.
CAPACITANCE_POINT = (3, 3)

# Time before the edge, and the window after it: ns, and ns per pF.
START_NS        = 0.05
WINDOW_BASE_NS  = 0.5
WINDOW_RAMPS    = 1.5
WINDOW_NS_PER_PF = 120.0

# Largest time step: a tenth of an output edge guessed from the load.
EDGE_BASE_NS    = 0.02
EDGE_NS_PER_PF  = 25.0
STEP_LIMITS_NS  = (0.002, 0.05)


# ---- index points --------------------------------------------------------

def kit_index():
    """Slew and load index points of the kit's 7 by 7 delay template."""
    path = spice.kit_path(KIT_LIBERTY)
    text = path.read_text()
    match = re.search(rf"lu_table_template\s*\(\s*{TEMPLATE}\s*\)\s*\{{(.*?)\}}", text, re.S)
    if not match:
        raise CharError(f"{path}: no lu_table_template {TEMPLATE}")
    indices = []
    for name in ("index_1", "index_2"):
        found = re.search(rf"{name}\s*\(\s*\"([^\"]*)\"\s*\)", match.group(1))
        if not found:
            raise CharError(f"{path}: {TEMPLATE} has no {name}")
        indices.append([float(value) for value in found.group(1).split(",")])
    if any(len(index) != 7 for index in indices):
        raise CharError(f"{path}: {TEMPLATE} is not 7 by 7")
    return indices


# ---- jobs ----------------------------------------------------------------

@dataclass
class Cell:
    name:     str
    netlist:  Path
    function: str
    output:   str
    inputs:   list
    ports:    list
    area:     float


@dataclass
class Job:
    cell:     Cell
    corner:   dict
    pin:      str
    state:    dict
    state_index: int
    sense:    str
    slew_index: int
    slew:     float              # ns
    loads:    list               # pF
    folder:   Path
    results:  list = field(default_factory=list)

    def name(self):
        side = " ".join(f"{pin}={value}" for pin, value in self.state.items()) or "no side input"
        return (f"{self.cell.name} {self.corner['name']} {self.pin}->{self.cell.output} "
                f"({side}) slew {self.slew} ns")


def largest_step(load):
    """A tenth of an output edge guessed from the load, in ns."""
    return min(max((EDGE_BASE_NS + EDGE_NS_PER_PF * load) / 10, STEP_LIMITS_NS[0]), STEP_LIMITS_NS[1])


def window(slew, load):
    ramp = slew / RAMP_SHARE
    stop = START_NS + WINDOW_RAMPS * ramp + WINDOW_BASE_NS + WINDOW_NS_PER_PF * load
    return ramp, stop, largest_step(load)


def pwl(rising, ramp, vdd):
    """A straight ramp with a corner every tenth of it, since each corner
    is a time point that ngspice must hit, whatever its largest step."""
    first, last = (0.0, vdd) if rising else (vdd, 0.0)
    points = [f"0 {first}"]
    for step in range(RAMP_POINTS + 1):
        share = step / RAMP_POINTS
        points.append(f"{START_NS + share * ramp:.6g}n {first + share * (last - first):.6g}")
    return " ".join(points)


def timing_deck(job):
    """One row of a table: every load, the input rising and then falling,
    each from rest."""
    cell, vdd = job.cell, job.corner["vdd"]
    lines = [f"{cell.name} {job.pin} slew {job.slew} ns at {job.corner['name']}",
             f".include {cell.netlist.resolve()}", spice.header(job.corner),
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
    for pin, value in job.state.items():
        lines.append(f"Vside_{pin} {pin} 0 {vdd if value else 0}")
    ramp, _, _ = window(job.slew, job.loads[0])
    lines.append(f"Vtest {job.pin} 0 PWL({pwl(True, ramp, vdd)})")
    lines.append(f"Xcell {' '.join(cell.ports)} {cell.name}")
    lines.append(f"Cload {cell.output} 0 {job.loads[0]}p")

    # each load and edge
    names = f"v({job.pin}) v({cell.output}) i(vdd) i(vtest)"
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, load in enumerate(job.loads):
        ramp, stop, step = window(job.slew, load)
        lines.append(f"alter cload {load}p")
        for edge in ("rise", "fall"):
            lines.append(f"alter @vtest[pwl] = [ {pwl(edge == 'rise', ramp, vdd)} ]")
            lines.append(f"tran {step:.6g}n {stop:.6g}n")
            lines.append(f"wrdata load{index}_{edge}.txt {names}")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_timing(job):
    try:
        spice.run(job.folder, timing_deck(job))
        vdd = job.corner["vdd"]
        names = [f"v({job.pin})", f"v({job.cell.output})", "i(vdd)", "i(vtest)"]
        for index, load in enumerate(job.loads):
            row = {}
            for edge in ("rise", "fall"):
                times, volts_in, volts_out, supply, source = read_table(
                    job.folder / f"load{index}_{edge}.txt", names)
                input_rises = edge == "rise"
                output_rises = input_rises == (job.sense == "positive_unate")
                try:
                    row[edge] = measure_edge(times, volts_in, volts_out, supply, source, vdd,
                                             output_rises, input_rises, load * 1e-12)
                except WaveformError as error:
                    raise WaveformError(f"input {edge}, load {load} pF: {error}")
                row[edge]["output_rises"] = output_rises
            job.results.append(row)
    except (spice.SpiceError, WaveformError) as error:
        raise CharError(f"{job.name()}: {error}")
    return job


# ---- leakage -------------------------------------------------------------

def leakage_deck(cell, corner, states):
    vdd = corner["vdd"]
    lines = [f"{cell.name} leakage at {corner['name']}",
             f".include {cell.netlist.resolve()}", spice.header(corner),
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
    for pin in cell.inputs:
        lines.append(f"Vin_{pin} {pin} 0 0")
    lines.append(f"Xcell {' '.join(cell.ports)} {cell.name}")
    lines.append(".control")
    for index, state in enumerate(states):
        for pin, value in state.items():
            lines.append(f"alter vin_{pin} {vdd if value else 0}")

        # Inputs held high feed gate leakage, so their sources count too.
        drawn = [f"i(vdd) * {vdd}"] + [f"i(vin_{pin}) * {vdd}" for pin, value in state.items() if value]
        lines += ["op", f"let leak_{index} = -({' + '.join(drawn)})", f"print leak_{index}"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_leakage(cell, corner, folder):
    states = logic.all_states(cell.inputs)
    try:
        output = spice.run(folder, leakage_deck(cell, corner, states))
    except spice.SpiceError as error:
        raise CharError(f"{cell.name} {corner['name']} leakage: {error}")
    found = {int(index): float(value) for index, value in
             re.findall(r"^leak_(\d+)\s*=\s*(\S+)", output, re.MULTILINE)}
    if sorted(found) != list(range(len(states))):
        raise CharError(f"{cell.name} {corner['name']} leakage: ngspice printed "
                        f"{len(found)} of {len(states)} states")
    return [{"state": state, "value": found[index] * 1e12} for index, state in enumerate(states)]


# ---- tables --------------------------------------------------------------

def slowest(rows):
    """The side state of greatest delay; the first of equal ones."""
    best = rows[0]
    for row in rows[1:]:
        if row["delay"] > best["delay"]:
            best = row
    return best


def tables(jobs, slews, loads):
    """Per pin: delay, slew and energy tables of the slowest side state at
    every point, and the input charges at the capacitance point."""
    by_pin = {}
    for job in jobs:
        by_pin.setdefault(job.pin, []).append(job)

    arcs = {}
    for pin, pin_jobs in by_pin.items():
        grid = {}
        for job in pin_jobs:
            for load_index, row in enumerate(job.results):
                grid.setdefault((job.slew_index, load_index), []).append(row)

        # slowest side state at each point, for each output edge
        arc = {"pin": pin, "sense": logic.sense([(job.state, job.sense) for job in pin_jobs])}
        for output_edge in ("rise", "fall"):
            delay, transition, power = [], [], []
            for slew_index in range(len(slews)):
                delay.append([]), transition.append([]), power.append([])
                for load_index in range(len(loads)):
                    edges = [edge for row in grid[slew_index, load_index] for edge in row.values()
                             if edge["output_rises"] == (output_edge == "rise")]
                    pick = slowest(edges)
                    delay[-1].append(pick["delay"] * 1e9)
                    transition[-1].append(pick["slew"] * 1e9)
                    power[-1].append(pick["energy"] * 1e12)
            arc[f"cell_{output_edge}"] = delay
            arc[f"{output_edge}_transition"] = transition
            arc[f"{output_edge}_power"] = power

        # input charge at one point, averaged over side states
        rows = grid[CAPACITANCE_POINT]
        charges = {edge: sum(row[edge]["charge"] for row in rows) / len(rows) for edge in ("rise", "fall")}
        arcs[pin] = (arc, charges)
    return arcs


# ---- characterise ----------------------------------------------------------

def gather(pool, futures):
    """Results of a dict or list of futures; the first failure cancels
    every run that has not started."""
    try:
        if isinstance(futures, dict):
            return {key: future.result() for key, future in futures.items()}
        return [future.result() for future in futures]
    except CharError:
        pool.shutdown(cancel_futures=True)
        raise


def characterise(cells, corners, folder, workers=None):
    """Every arc of every cell at every corner; a failed run fails all."""
    slews, loads = kit_index()
    workers = workers or os.cpu_count() or 1
    folder = Path(folder)

    # plan
    jobs = []
    for cell in cells:
        arcs = logic.side_states(cell.function, cell.inputs)
        for corner in corners:
            for pin in cell.inputs:
                for state_index, (state, sense) in enumerate(arcs[pin]):
                    for slew_index, slew in enumerate(slews):
                        name = f"{pin}_s{state_index}_t{slew_index}"
                        jobs.append(Job(cell, corner, pin, state, state_index, sense, slew_index,
                                        slew, loads, folder / corner["name"] / cell.name / name))

    # run, leakage first; the first failure cancels what has not started
    with ThreadPoolExecutor(max_workers=workers) as pool:
        leakages = {(cell.name, corner["name"]): pool.submit(
                        run_leakage, cell, corner, folder / corner["name"] / cell.name / "leakage")
                    for cell in cells for corner in corners}
        futures = [pool.submit(run_timing, job) for job in jobs]
        leakage = gather(pool, leakages)
        done = gather(pool, futures)

    # assemble
    results = []
    for cell in cells:
        for corner in corners:
            mine = [job for job in done if job.cell is cell and job.corner is corner]
            arcs = tables(mine, slews, loads)
            vdd = corner["vdd"]
            results.append({
                "cell":     cell.name,
                "area":     cell.area,
                "corner":   corner,
                "output":   cell.output,
                "function": cell.function,
                "index_1":  slews,
                "index_2":  loads,
                "inputs":   {pin: {"rise_capacitance": arcs[pin][1]["rise"] / vdd * 1e12,
                                   "fall_capacitance": arcs[pin][1]["fall"] / vdd * 1e12}
                             for pin in cell.inputs},
                "arcs":     [arcs[pin][0] for pin in cell.inputs],
                "leakage":  [{"when": "&".join(pin if value else f"!{pin}"
                                               for pin, value in entry["state"].items()),
                              "value": entry["value"]}
                             for entry in leakage[cell.name, corner["name"]]],
            })
    return results, len(jobs) + len(leakages)
