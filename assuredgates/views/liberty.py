# ------------------------------------------------------------------------
# liberty.py   Liberty libraries written and read with liberty-parser
# ------------------------------------------------------------------------

import itertools
import math
import os
import re
import tempfile
from pathlib import Path

import sympy
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group


class LibertyError(Exception):
    pass


LIBRARY_PREFIX = "assuredgates"
DIGITS         = 6                  # significant digits of every number
DELAY_TABLES   = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_TABLES   = ("rise_power", "fall_power")
SENSES         = ("positive_unate", "negative_unate", "non_unate")

RESULT_FIELDS  = {"cell", "area", "corner", "output", "function", "index_1",
                  "index_2", "inputs", "arcs", "leakage"}
CORNER_FIELDS  = {"name", "process", "vdd", "temp"}
INPUT_FIELDS   = {"rise_capacitance", "fall_capacitance"}
ARC_FIELDS     = {"pin", "sense", *DELAY_TABLES, *POWER_TABLES}
LEAKAGE_FIELDS = {"when", "value"}

BANNER = """\
/* ------------------------------------------------------------------------
   {file}   generated Liberty, corner {corner}; do not edit
   ------------------------------------------------------------------------
   Written by asg char (assuredgates/views/liberty.py) from ngspice runs on
   the netlists that signoff extract writes. Timing and internal power
   tables hold the slowest side state of each arc, so they carry no when.
*/

"""


# ---- names ---------------------------------------------------------------

def library_name(corner):
    """assuredgates_typ_1p20V_25C: the kit's {name}_{V}p{mV}V_{T}C."""
    centivolts = round(corner["vdd"] * 100)
    if not math.isclose(corner["vdd"] * 100, centivolts, abs_tol=1e-6):
        raise LibertyError(f"corner {corner['name']}: vdd {corner['vdd']} V is no whole 10 mV")
    if corner["temp"] != int(corner["temp"]):
        raise LibertyError(f"corner {corner['name']}: temp {corner['temp']} C is no whole degree")
    temp = int(corner["temp"])
    degrees = f"m{-temp}" if temp < 0 else f"{temp}"
    return (f"{LIBRARY_PREFIX}_{corner['name']}_"
            f"{centivolts // 100}p{centivolts % 100:02d}V_{degrees}C")


def library_file(corner):
    return library_name(corner) + ".lib"


# ---- checks of a result --------------------------------------------------

def _check_fields(found, allowed, where):
    if not isinstance(found, dict):
        raise LibertyError(f"{where}: a dict of {', '.join(sorted(allowed))}, "
                           f"not {type(found).__name__}")
    unknown = sorted(set(found) - allowed)
    if unknown:
        raise LibertyError(f"{where}: unknown field {unknown[0]}")
    missing = sorted(allowed - set(found))
    if missing:
        raise LibertyError(f"{where}: no {missing[0]}")


def _check_value(value, where, signed=False):
    if value is None:
        raise LibertyError(f"{where} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where} is no number ({value!r})")
    if not math.isfinite(value):
        raise LibertyError(f"{where} is {value}")
    if value < 0 and not signed:
        raise LibertyError(f"{where} is negative ({value})")


def _check_index(index, where):
    if not isinstance(index, (list, tuple)) or len(index) < 2:
        raise LibertyError(f"{where}: an index needs two points or more")
    for position, value in enumerate(index):
        _check_value(value, f"{where} point {position}")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise LibertyError(f"{where}: points do not rise")


def _check_table(table, rows, columns, where, signed=False):
    if table is None:
        raise LibertyError(f"{where}: table is missing")
    shape_rows = len(table) if isinstance(table, (list, tuple)) else 0
    widths = {len(row) if isinstance(row, (list, tuple)) else 0 for row in table or []}
    if shape_rows != rows or widths != {columns}:
        width = "/".join(str(one) for one in sorted(widths)) or "0"
        raise LibertyError(f"{where}: table is {shape_rows}x{width}, the index is {rows}x{columns}")
    for row, column in itertools.product(range(rows), range(columns)):
        _check_value(table[row][column], f"{where}: value at row {row}, column {column}", signed)


def _parse_function(function, where):
    try:
        return parse_boolean_function(function)
    except Exception as error:
        raise LibertyError(f"{where}: function {function!r} not understood: {error}")


def _input_state(when, pins, where):
    """{pin: 0 or 1} of a leakage when that names every input once."""
    if not isinstance(when, str):
        raise LibertyError(f"{where}: when {when!r} is no text")
    state = {}
    for literal in when.split("&"):
        match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_]\w*)\s*", literal)
        if not match or match.group(2) not in pins or match.group(2) in state:
            raise LibertyError(f"{where}: when {when!r} is no state of inputs {', '.join(pins)}")
        state[match.group(2)] = 0 if match.group(1) else 1
    if len(state) != len(pins):
        raise LibertyError(f"{where}: when {when!r} is no state of inputs {', '.join(pins)}")
    return state


def _output_value(expression, state):
    return int(bool(expression.subs({sympy.Symbol(pin): bool(value)
                                     for pin, value in state.items()})))


def _check_corner(corner, where):
    _check_fields(corner, CORNER_FIELDS, where)
    if not isinstance(corner["name"], str) or not re.fullmatch(r"[A-Za-z]\w*", corner["name"]):
        raise LibertyError(f"{where}: name {corner['name']!r} is no word")
    if not isinstance(corner["process"], str) or not corner["process"]:
        raise LibertyError(f"{where}: process {corner['process']!r} is no text")
    _check_value(corner["vdd"], f"{where} vdd")
    if corner["vdd"] == 0:
        raise LibertyError(f"{where}: vdd is 0")
    if isinstance(corner["temp"], bool) or not isinstance(corner["temp"], (int, float)) \
            or not math.isfinite(corner["temp"]):
        raise LibertyError(f"{where}: temp {corner['temp']!r} is no number")
    library_name(corner)


def _check_result(result):
    if not isinstance(result, dict):
        raise LibertyError(f"a cell result is a dict, not {type(result).__name__}")
    cell = result.get("cell", "?")
    _check_fields(result, RESULT_FIELDS, f"{cell}")
    _check_corner(result["corner"], f"{cell} corner")
    _check_value(result["area"], f"{cell} area")
    _check_index(result["index_1"], f"{cell} index_1")
    _check_index(result["index_2"], f"{cell} index_2")

    # pins
    if not isinstance(result["inputs"], dict) or not result["inputs"]:
        raise LibertyError(f"{cell}: inputs is no dict of input pins")
    pins = list(result["inputs"])
    for pin in pins + [result["output"]]:
        if not isinstance(pin, str) or not re.fullmatch(r"[A-Za-z_]\w*", pin):
            raise LibertyError(f"{cell}: pin name {pin!r} is no word")
    if result["output"] in pins:
        raise LibertyError(f"{cell}: {result['output']} is both output and input")
    for pin, capacitances in result["inputs"].items():
        _check_fields(capacitances, INPUT_FIELDS, f"{cell} pin {pin}")
        for name in sorted(INPUT_FIELDS):
            _check_value(capacitances[name], f"{cell} pin {pin} {name}")

    # function
    expression = _parse_function(result["function"], f"{cell} pin {result['output']}")
    named = sorted(str(symbol) for symbol in expression.free_symbols)
    stray = [name for name in named if name not in pins]
    if stray:
        raise LibertyError(f"{cell}: function names {stray[0]}, which is no input pin")

    # arcs
    rows, columns = len(result["index_1"]), len(result["index_2"])
    arc_pins = []
    for number, arc in enumerate(result["arcs"]):
        pin = arc.get("pin", f"#{number}") if isinstance(arc, dict) else f"#{number}"
        _check_fields(arc, ARC_FIELDS, f"{cell} arc {pin}")
        if pin not in pins:
            raise LibertyError(f"{cell} arc {pin}: {pin} is no input pin")
        if arc["sense"] not in SENSES:
            raise LibertyError(f"{cell} arc {pin}: sense {arc['sense']!r} "
                               f"is none of {', '.join(SENSES)}")
        for name in DELAY_TABLES + POWER_TABLES:
            # Internal energy may be negative, as in the kit's own tables.
            _check_table(arc[name], rows, columns, f"{cell} arc {pin} {name}",
                         signed=name.endswith("_power"))
        arc_pins.append(pin)
    if sorted(arc_pins) != sorted(pins):
        raise LibertyError(f"{cell}: arcs from {', '.join(arc_pins) or 'no pin'}, "
                           f"inputs {', '.join(pins)}; one arc for each input")

    # leakage states
    states = set()
    for entry in result["leakage"]:
        _check_fields(entry, LEAKAGE_FIELDS, f"{cell} leakage")
        where = f"{cell} leakage {entry['when']}"
        state = tuple(sorted(_input_state(entry["when"], pins, where).items()))
        if state in states:
            raise LibertyError(f"{where}: state given twice")
        states.add(state)
        _check_value(entry["value"], f"{where}: value")
    if len(states) != 2 ** len(pins):
        raise LibertyError(f"{cell}: leakage of {len(states)} input states, "
                           f"not {2 ** len(pins)}")


def _check_results(results):
    if not results:
        raise LibertyError("no cell to write")
    for result in results:
        _check_result(result)
    first = results[0]
    names = [result["cell"] for result in results]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise LibertyError(f"cell {twice[0]} given twice")
    for result in results[1:]:
        for field in ("corner", "index_1", "index_2"):
            if result[field] != first[field]:
                raise LibertyError(f"{result['cell']}: {field} differs from {first['cell']}'s; "
                                   f"one library holds one corner and one index")


# ---- library as liberty-parser groups ------------------------------------

def _number(value):
    return f"{value:.{DIGITS}g}"


def _row(values):
    return ", ".join(_number(value) for value in values)


def _index(values):
    # Pass the index as one pre-quoted string: the serializer breaks a list
    # of EscapedString over lines, and the kit keeps an index on one line.
    return [f'"{_row(values)}"']


def _table(name, template, index_1, index_2, table):
    # Format each row here: Group.set_array writes six decimals, not six
    # significant digits, and would round small power values to zero.
    return Group(name, [template], attributes=[
        Attribute("index_1", _index(index_1)),
        Attribute("index_2", _index(index_2)),
        Attribute("values",  [EscapedString(_row(row)) for row in table]),
    ])


def _templates(index_1, index_2):
    size = f"{len(index_1)}x{len(index_2)}"
    return f"TIMING_DELAY_{size}", f"POWER_{size}"


def _header(corner, index_1, index_2):
    name = library_name(corner)
    delay, power = _templates(index_1, index_2)

    # The serializer writes every attribute before the groups, so
    # default_operating_conditions names its group before it; OpenSTA and
    # Yosys read it so without a word.
    attributes = [
        Attribute("delay_model",                   "table_lookup"),
        Attribute("capacitive_load_unit",          [1, "pf"]),
        Attribute("current_unit",                  EscapedString("1uA")),
        Attribute("leakage_power_unit",            EscapedString("1pW")),
        Attribute("pulling_resistance_unit",       EscapedString("1kohm")),
        Attribute("time_unit",                     EscapedString("1ns")),
        Attribute("voltage_unit",                  EscapedString("1V")),
        Attribute("input_threshold_pct_fall",      "50"),
        Attribute("input_threshold_pct_rise",      "50"),
        Attribute("nom_process",                   "1"),
        Attribute("nom_temperature",               _number(corner["temp"])),
        Attribute("nom_voltage",                   _number(corner["vdd"])),
        Attribute("output_threshold_pct_fall",     "50"),
        Attribute("output_threshold_pct_rise",     "50"),
        Attribute("slew_derate_from_library",      "1"),
        Attribute("slew_lower_threshold_pct_fall", "20"),
        Attribute("slew_lower_threshold_pct_rise", "20"),
        Attribute("slew_upper_threshold_pct_fall", "80"),
        Attribute("slew_upper_threshold_pct_rise", "80"),
        Attribute("default_operating_conditions",  name),
    ]

    # Keep the process corner in process_label: process is the kit's
    # derating factor 1 at every corner, as in the kit's own libraries.
    conditions = Group("operating_conditions", [name], attributes=[
        Attribute("process",       "1"),
        Attribute("process_label", EscapedString(corner["process"])),
        Attribute("temperature",   _number(corner["temp"])),
        Attribute("voltage",       _number(corner["vdd"])),
    ])
    templates = [
        Group("lu_table_template", [delay], attributes=[
            Attribute("variable_1", "input_net_transition"),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1",    _index(index_1)),
            Attribute("index_2",    _index(index_2)),
        ]),
        Group("power_lut_template", [power], attributes=[
            Attribute("variable_1", "input_transition_time"),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1",    _index(index_1)),
            Attribute("index_2",    _index(index_2)),
        ]),
    ]
    return attributes, [conditions, *templates]


def _cell_group(result):
    index_1, index_2 = result["index_1"], result["index_2"]
    delay, power = _templates(index_1, index_2)
    pins = list(result["inputs"])
    output = result["output"]
    expression = _parse_function(result["function"], f"{result['cell']} pin {output}")

    # leakage states, output in when
    leakage = []
    for entry in result["leakage"]:
        state = _input_state(entry["when"], pins, result["cell"])
        literal = output if _output_value(expression, state) else f"!{output}"
        leakage.append(Group("leakage_power", [], attributes=[
            Attribute("value", _number(entry["value"])),
            Attribute("when",  EscapedString(f"{entry['when']}&{literal}")),
        ]))
    mean = sum(entry["value"] for entry in result["leakage"]) / len(result["leakage"])

    # output pin
    timing, internal = [], []
    for arc in result["arcs"]:
        timing.append(Group("timing", [], attributes=[
            Attribute("related_pin",  EscapedString(arc["pin"])),
            Attribute("timing_sense", arc["sense"]),
            Attribute("timing_type",  "combinational"),
        ], groups=[_table(name, delay, index_1, index_2, arc[name]) for name in DELAY_TABLES]))
        internal.append(Group("internal_power", [], attributes=[
            Attribute("related_pin", EscapedString(arc["pin"])),
        ], groups=[_table(name, power, index_1, index_2, arc[name]) for name in POWER_TABLES]))
    output_pin = Group("pin", [output], attributes=[
        Attribute("direction",       EscapedString("output")),
        Attribute("function",        EscapedString(result["function"])),
        Attribute("max_capacitance", _number(index_2[-1])),
    ], groups=timing + internal)

    # input pins
    input_pins = []
    for pin, capacitances in result["inputs"].items():
        rise, fall = capacitances["rise_capacitance"], capacitances["fall_capacitance"]
        input_pins.append(Group("pin", [pin], attributes=[
            Attribute("direction",        EscapedString("input")),
            Attribute("max_transition",   _number(index_1[-1])),
            Attribute("capacitance",      _number((rise + fall) / 2)),
            Attribute("rise_capacitance", _number(rise)),
            Attribute("fall_capacitance", _number(fall)),
        ]))

    return Group("cell", [result["cell"]], attributes=[
        Attribute("area",               _number(result["area"])),
        Attribute("cell_leakage_power", _number(mean)),
    ], groups=leakage + [output_pin] + input_pins)


def library_group(results):
    """The library of one corner as a liberty-parser Group."""
    _check_results(results)
    first = results[0]
    attributes, groups = _header(first["corner"], first["index_1"], first["index_2"])
    cells = [_cell_group(result) for result in results]
    return Group("library", [library_name(first["corner"])],
                 attributes=attributes, groups=groups + cells)


# ---- writing -------------------------------------------------------------

def write_whole(path, text):
    """Write text to path through a temporary file and a rename, so that a
    failed write leaves no partial file."""
    path = Path(path)
    handle = tempfile.NamedTemporaryFile("w", dir=path.parent, prefix=f".{path.name}.",
                                         suffix=".tmp", delete=False)
    try:
        with handle:
            handle.write(text)
        os.replace(handle.name, path)
    except BaseException:
        Path(handle.name).unlink(missing_ok=True)
        raise
    return path


def write_library(results, path):
    """Write the cell results of one corner as one library. path is the
    .lib file, or a folder that gets library_file(corner) in it."""
    library = library_group(results)
    corner = results[0]["corner"]
    path = Path(path)
    target = path if path.suffix == ".lib" else path / library_file(corner)
    target.parent.mkdir(parents=True, exist_ok=True)

    # Prepend the banner as text: liberty-parser keeps no comments.
    banner = BANNER.format(file=target.name, corner=corner["name"])
    return write_whole(target, banner + str(library) + "\n")


# ---- reading -------------------------------------------------------------

def _text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def _attribute(group, name, where):
    values = group.get_attributes(name)
    if len(values) != 1:
        raise LibertyError(f"{where}: {len(values)} {name} attributes, not one")
    return values[0]


def _read_number(group, name, where):
    value = _attribute(group, name, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where}: {name} {_text(value)!r} is no number")
    return value


def _read_row(value, where):
    try:
        return [float(item) for item in _text(value).split(",")]
    except ValueError:
        raise LibertyError(f"{where}: row {_text(value)!r} is no list of numbers")


def _read_table(group, where):
    values = _attribute(group, "values", where)
    index_1 = _attribute(group, "index_1", where)
    index_2 = _attribute(group, "index_2", where)
    if not all(isinstance(one, list) and one for one in (values, index_1, index_2)):
        raise LibertyError(f"{where}: index_1, index_2 and values are lists")
    table = [_read_row(row, f"{where} values") for row in values]
    return (_read_row(index_1[0], f"{where} index_1"),
            _read_row(index_2[0], f"{where} index_2"), table)


def _one_group(parent, name, where):
    groups = parent.get_groups(name)
    if len(groups) != 1:
        raise LibertyError(f"{where}: {len(groups)} {name} groups, not one")
    return groups[0]


def _read_tables(group, names, where, indexes):
    tables = {}
    for name in names:
        table_group = _one_group(group, name, where)
        index_1, index_2, table = _read_table(table_group, f"{where} {name}")
        indexes.append((index_1, index_2, f"{where} {name}"))
        tables[name] = table
    return tables


def _read_cell(cell, corner):
    name = _text(cell.args[0]) if cell.args else "?"
    pins = cell.get_groups("pin")
    outputs = [pin for pin in pins if _text(pin.get("direction", "")) == "output"]
    inputs = [pin for pin in pins if _text(pin.get("direction", "")) == "input"]
    if len(outputs) != 1 or len(outputs) + len(inputs) != len(pins) or not inputs:
        raise LibertyError(f"{name}: one output and input pins expected")
    output = outputs[0]
    output_name = _text(output.args[0])

    # input pins
    capacitances = {}
    for pin in inputs:
        where = f"{name} pin {_text(pin.args[0])}"
        capacitances[_text(pin.args[0])] = {
            field: float(_read_number(pin, field, where)) for field in sorted(INPUT_FIELDS)}

    # arcs by related pin
    indexes = []
    power = {}
    for group in output.get_groups("internal_power"):
        pin = _text(_attribute(group, "related_pin", f"{name} internal_power"))
        if pin in power:
            raise LibertyError(f"{name} arc {pin}: two internal_power groups")
        power[pin] = _read_tables(group, POWER_TABLES, f"{name} arc {pin}", indexes)
    arcs = []
    for group in output.get_groups("timing"):
        pin = _text(_attribute(group, "related_pin", f"{name} timing"))
        where = f"{name} arc {pin}"
        if pin not in power:
            raise LibertyError(f"{where}: no internal_power group")
        if any(arc["pin"] == pin for arc in arcs):
            raise LibertyError(f"{where}: two timing groups")
        arcs.append({"pin": pin, "sense": _text(_attribute(group, "timing_sense", where)),
                     **_read_tables(group, DELAY_TABLES, where, indexes), **power.pop(pin)})
    if power:
        raise LibertyError(f"{name} arc {sorted(power)[0]}: internal power but no timing")
    if not indexes:
        raise LibertyError(f"{name}: no arc")
    for index_1, index_2, where in indexes[1:]:
        if (index_1, index_2) != indexes[0][:2]:
            raise LibertyError(f"{where}: index differs from {indexes[0][2]}'s")

    # leakage, output taken off when
    function = _text(_attribute(output, "function", name))
    expression = _parse_function(function, f"{name} pin {output_name}")
    leakage = []
    for group in cell.get_groups("leakage_power"):
        when = _text(_attribute(group, "when", f"{name} leakage_power"))
        inputs_when, _, literal = when.rpartition("&")
        state = _input_state(inputs_when, list(capacitances), f"{name} leakage {when}")
        expected = output_name if _output_value(expression, state) else f"!{output_name}"
        if literal.replace(" ", "") != expected:
            raise LibertyError(f"{name} leakage {when}: function {function} gives {expected}")
        value = _read_number(group, "value", f"{name} leakage {when}")
        leakage.append({"when": inputs_when, "value": float(value)})

    result = {
        "cell": name, "area": float(_read_number(cell, "area", name)), "corner": corner,
        "output": output_name, "function": function,
        "index_1": indexes[0][0], "index_2": indexes[0][1],
        "inputs": capacitances, "arcs": arcs, "leakage": leakage,
    }
    _check_result(result)
    return result


def _read_corner(library):
    name = _text(library.args[0]) if library.args else ""
    match = re.fullmatch(rf"{LIBRARY_PREFIX}_(.+)_(\d+)p(\d\d)V_(m?\d+)C", name)
    if not match:
        raise LibertyError(f"library name {name!r} is not {LIBRARY_PREFIX}_CORNER_VpmmV_TC")
    conditions = _one_group(library, "operating_conditions", name)
    corner = {
        "name":    match.group(1),
        "process": _text(_attribute(conditions, "process_label",
                                    f"{name} operating_conditions")),
        "vdd":     float(_read_number(library, "nom_voltage", name)),
        "temp":    _read_number(library, "nom_temperature", name),
    }
    if library_name(corner) != name:
        raise LibertyError(f"library {name}: nom_voltage and nom_temperature "
                           f"give {library_name(corner)}")
    return corner


def read_library(path):
    """{cell: result} of a Liberty file that write_library wrote."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"Liberty unreadable: {path}: {error}")

    # Catch every exception: liberty-parser raises assorted ones on garbled input.
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{path}: not Liberty: {error}")
    if library.group_name != "library":
        raise LibertyError(f"{path}: top group is {library.group_name}, not library")

    # Turn lookup slips into LibertyError: liberty-parser asserts on an
    # attribute given twice, and a group may lack its name.
    cells = {}
    try:
        corner = _read_corner(library)
        for cell in library.get_groups("cell"):
            result = _read_cell(cell, corner)
            if result["cell"] in cells:
                raise LibertyError(f"{path}: cell {result['cell']} twice")
            cells[result["cell"]] = result
    except (AssertionError, AttributeError, IndexError, KeyError, TypeError) as error:
        raise LibertyError(f"{path}: not a library of asg char: {error!r}")
    if not cells:
        raise LibertyError(f"{path}: no cell")
    return cells
