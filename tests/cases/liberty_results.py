# ------------------------------------------------------------------------
# liberty_results.py   invented cell results for the Liberty and view tests
# ------------------------------------------------------------------------
# Test data only, no ngspice behind it: each table is a plane in slew and
# load whose slopes put the delays near the kit's nor4_1 and a22oi_1 at the
# typical corner. The slow corner scales every value by SLOW_FACTOR.

import itertools

INDEX_1 = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]    # ns
INDEX_2 = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]          # pF

TYP  = {"name": "typ",  "process": "tt", "vdd": 1.20, "temp": 25}
SLOW = {"name": "slow", "process": "ss", "vdd": 1.08, "temp": 125}
SLOW_FACTOR = 1.6


# ---- tables --------------------------------------------------------------

def plane(base, per_slew, per_load, factor=1.0):
    """7x7 table base + per_slew * slew + per_load * load, rows by slew."""
    return [[factor * (base + per_slew * slew + per_load * load) for load in INDEX_2]
            for slew in INDEX_1]


def arc(pin, step, rise_per_load, fall_per_load, factor):
    """One negative-unate arc; step makes pins further from the output slower."""
    return {
        "pin": pin, "sense": "negative_unate",
        "cell_rise":       plane(0.041 + step, 0.253, rise_per_load, factor),
        "cell_fall":       plane(0.027 + step, 0.147, fall_per_load, factor),
        "rise_transition": plane(0.034, 0.211, 1.4 * rise_per_load, factor),
        "fall_transition": plane(0.029, 0.153, 1.4 * fall_per_load, factor),
        "rise_power":      plane(0.00412 + step / 10, 0.00183, -0.00197, factor),
        "fall_power":      plane(0.00361 + step / 10, 0.00149, 0.00023, factor),
    }


def leakage(pins, base, per_high, factor):
    """One leakage state per input vector, in the kit's order."""
    states = []
    for values in itertools.product((0, 1), repeat=len(pins)):
        when = "&".join(pin if value else f"!{pin}" for pin, value in zip(pins, values))
        states.append({"when": when, "value": factor * (base + per_high * sum(values))})
    return states


# ---- cells ---------------------------------------------------------------

def gate(name, area, function, pins, capacitance, skew, power, leak, corner):
    factor = SLOW_FACTOR if corner["name"] == "slow" else 1.0
    rise, fall = capacitance
    return {
        "cell": name, "area": area, "corner": dict(corner),
        "output": "Y", "function": function,
        "index_1": list(INDEX_1), "index_2": list(INDEX_2),
        "inputs": {pin: {"rise_capacitance": rise[0] + rise[1] * number,
                         "fall_capacitance": fall[0] + fall[1] * number}
                   for number, pin in enumerate(pins)},
        "arcs": [arc(pin, skew * number, power[0], power[1], factor)
                 for number, pin in enumerate(pins)],
        "leakage": leakage(pins, leak[0], leak[1], factor),
    }


def hnor4_1(corner=TYP):
    return gate("hnor4_1", 10.8864, "!(A+B+C+D)", ["A", "B", "C", "D"],
                ((0.00297, 0.00004), (0.00311, 0.00003)), 0.006, (9.6, 4.1), (61.7, 23.9), corner)


def hai22_1(corner=TYP):
    return gate("hai22_1", 12.7008, "!((A1*A2)+(B1*B2))", ["A1", "A2", "B1", "B2"],
                ((0.00308, -0.00002), (0.00312, 0.00001)), 0.004, (7.9, 5.2), (86.7, 31.2), corner)


def corner_results(corner=TYP):
    return [hnor4_1(corner), hai22_1(corner)]
