# ------------------------------------------------------------------------
# waveform.py   crossings, slews and energies of ngspice waveforms
# ------------------------------------------------------------------------

import math
from pathlib import Path


class WaveformError(Exception):
    pass


# ---- reading -------------------------------------------------------------

def read_table(path, names):
    """Columns of an ngspice wrdata file written with one time scale and
    vector names; every row must hold a number in every column."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise WaveformError(f"waveform missing: {error}")
    if not lines:
        raise WaveformError(f"{path}: empty")
    header = lines[0].split()
    wanted = ["time", *names]
    if [name.lower() for name in header] != [name.lower() for name in wanted]:
        raise WaveformError(f"{path}: columns {header}, expected {wanted}")
    columns = [[] for _ in wanted]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a row of numbers")
        if len(values) != len(wanted) or not all(math.isfinite(v) for v in values):
            raise WaveformError(f"{path}:{number}: not a row of {len(wanted)} numbers")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise WaveformError(f"{path}: time does not rise")
    return columns


# ---- crossings -----------------------------------------------------------

def crossing(times, values, level, rising, after=None):
    """First time after `after` at which the waveform reaches level in the
    given direction, interpolated between samples."""
    start = times[0] if after is None else after
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        before, now = values[index - 1], values[index]
        if now == level and before != level and (before < level) == rising:
            return times[index]
        if (rising and before < level < now) or (not rising and before > level > now):
            share = (level - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    direction = "rise" if rising else "fall"
    raise WaveformError(f"never {direction}s through {level:.4g}")


def integral(times, values, start=None, stop=None):
    """Trapezoidal integral between two times that are sample points or
    the ends."""
    total = 0.0
    for index in range(1, len(times)):
        if start is not None and times[index - 1] < start:
            continue
        if stop is not None and times[index] > stop:
            break
        step = times[index] - times[index - 1]
        total += step * (values[index] + values[index - 1]) / 2
    return total


# ---- one edge ------------------------------------------------------------

def measure_edge(times, input_volts, output_volts, supply_current, input_current,
                 vdd, output_rises, input_rises, load, settle=0.005):
    """Delay, slew, internal energy and input charge of one input edge
    that starts at rest and ends at rest."""
    middle, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd

    # rest at the end
    final = output_volts[-1]
    rail = vdd if output_rises else 0.0
    if abs(final - rail) > settle * vdd:
        raise WaveformError(f"output ends at {final:.4f} V, not at rest at {rail:.2f} V")

    # delay and slew
    input_middle = crossing(times, input_volts, middle, input_rises)
    output_middle = crossing(times, output_volts, middle, output_rises)
    first = crossing(times, output_volts, low if output_rises else high, output_rises)
    second = crossing(times, output_volts, high if output_rises else low, output_rises, after=first)

    # Energy from the supply, less leakage at rest and the load's charge.
    # Take leakage from the first point, the only one surely at rest, and
    # the load's charge from the swing reached, which the settling limit
    # leaves up to half a percent short of the rail.
    drawn = -vdd * integral(times, supply_current)
    leakage = -vdd * supply_current[0] * (times[-1] - times[0])
    swing = output_volts[-1] - output_volts[0]
    energy = drawn - leakage - (load * vdd * swing if output_rises else 0.0)

    # charge from the input source
    charge = -integral(times, input_current) if input_rises else integral(times, input_current)

    return {
        "delay":   output_middle - input_middle,
        "slew":    second - first,
        "energy":  energy,
        "charge":  charge,
    }
