# ------------------------------------------------------------------------
# pin_access.py   OpenROAD pin access on a row of our cells
# ------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from assuredgates import kit
from assuredgates.views import lef as lefview


class PinAccessError(Exception):
    pass


# ---- setup ---------------------------------------------------------------

TECH_LEF      = "sg13g2_tech.lef"
STDCELL_LEF   = "sg13g2_stdcell.lef"
NEIGHBOURS    = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_a22oi_1", "sg13g2_nor4_1")
ROWS          = (("N", ("N", "FN")), ("FS", ("FS", "S")))    # row orient, cell orients
FLIPS         = ("N", "FS", "FN", "S")
SUPPLY_USES   = ("POWER", "GROUND")
TRACK_MODES   = ("plan", "platform")
OPENROAD      = "openroad"
GUARD_SECONDS = 3600        # a guard against a hung openroad only; reaching it fails
DESIGN        = "pin_access_row"
PASS_FILES    = re.compile(r"^pass_\d+\.(def|tcl|log)$")


def kit_lef(name):
    try:
        return lefview.kit_lef(name)
    except lefview.LefError as error:
        raise PinAccessError(str(error))


def platform_dir():
    """The ORFS platform of the kit, under $FLOW_HOME/platforms."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise PinAccessError("FLOW_HOME is not set; the ORFS platform "
                             f"{kit.KIT_NAME} gives the tracks and routing layers")
    path = Path(flow) / "platforms" / kit.KIT_NAME
    if not path.is_dir():
        raise PinAccessError(f"no ORFS platform {kit.KIT_NAME} under {flow}/platforms")
    return path


def database_units():
    """DATABASE MICRONS of the kit's tech LEF; the DEF is written in it."""
    path = kit_lef(TECH_LEF)
    match = re.search(r"^\s*DATABASE\s+MICRONS\s+(\d+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise PinAccessError(f"no DATABASE MICRONS in {path}")
    return int(match.group(1))


def routing_layers():
    """(bottom, top) signal routing layers of the platform's config.mk."""
    path = platform_dir() / "config.mk"
    if not path.is_file():
        raise PinAccessError(f"platform config missing: {path}")
    text = path.read_text()
    found = []
    for key in ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER"):
        match = re.search(rf"^export\s+{key}\s*\??=\s*(\S+)\s*$", text, re.MULTILINE)
        if not match:
            raise PinAccessError(f"no {key} in {path}")
        found.append(match.group(1))
    return tuple(found)


# ---- tracks --------------------------------------------------------------

TRACK_OPTIONS = ("x_offset", "x_pitch", "y_offset", "y_pitch")


def platform_tracks_file():
    path = platform_dir() / "make_tracks.tcl"
    if not path.is_file():
        raise PinAccessError(f"platform tracks missing: {path}")
    return path


def platform_tracks():
    """{layer: {x_offset, x_pitch, y_offset, y_pitch}} of the platform's
    make_tracks.tcl, in um, in its order."""
    path = platform_tracks_file()
    tracks = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split()
        options = dict(zip(words[2::2], words[3::2]))
        if (words[0] != "make_tracks" or len(words) != 2 + 2 * len(TRACK_OPTIONS)
                or sorted(options) != sorted(f"-{o}" for o in TRACK_OPTIONS)):
            raise PinAccessError(f"{path}:{number}: cannot read '{line}'")
        try:
            tracks[words[1]] = {o: float(options[f"-{o}"]) for o in TRACK_OPTIONS}
        except ValueError:
            raise PinAccessError(f"{path}:{number}: cannot read '{line}'")
    if not tracks:
        raise PinAccessError(f"{path}: no make_tracks")
    return tracks


def plan_tracks():
    """The block flow's tracks: Metal1 at the kit's tech LEF pitch, Metal2
    on the site pitch, the layers above as the platform makes them."""
    tracks = platform_tracks()
    metal1, metal2 = (lefview.lef_layer_name(k) for k in ("Metal1", "Metal2"))
    for layer in (metal1, metal2):
        if layer not in tracks:
            raise PinAccessError(f"{platform_tracks_file()}: no tracks for {layer}")
    _, site_width, _ = lefview.core_site()

    # Metal1 at the kit's pitch
    pitch, offset = lefview.routing_track(metal1)
    tracks[metal1] = {"x_offset": offset, "x_pitch": pitch, "y_offset": offset, "y_pitch": pitch}

    # Metal2 x on the site pitch
    pitch, offset = lefview.routing_track(metal2)
    tracks[metal2] = {"x_offset": offset, "x_pitch": site_width,
                      "y_offset": offset, "y_pitch": pitch}
    return tracks


def _number(value):
    return f"{value:.6f}".rstrip("0").rstrip(".")


def track_lines(tracks):
    return [f"make_tracks {layer} " + " ".join(f"-{o} {_number(v[o])}" for o in TRACK_OPTIONS)
            for layer, v in tracks.items()]


def phase_count(tracks, site_width, dbu):
    """Site offsets that differ against the Metal2 x tracks: 1 where the
    track pitch divides the site, 7 for 0.42 um on 0.48 um sites."""
    pitch = round(tracks[lefview.lef_layer_name("Metal2")]["x_pitch"] * dbu)
    site = round(site_width * dbu)
    return math.lcm(pitch, site) // site


# ---- cells ---------------------------------------------------------------

@dataclass
class Master:
    name: str
    width: int                  # database units
    signals: list               # signal pin names, LEF order
    path: Path


def read_master(path, name=None, site=None, dbu=None):
    """Size and signal pins of one LEF macro; PinAccessError if unreadable."""
    path = Path(path)
    if not path.is_file():
        raise PinAccessError(f"LEF missing: {path}")
    try:
        macro = lefview.read_lef(path, name)
    except (lefview.LefError, UnicodeDecodeError, ValueError, IndexError) as error:
        message = str(error)
        raise PinAccessError("LEF unreadable: " + (message if str(path) in message
                                                   else f"{path}: {message}"))
    site_name, site_width, site_height = site or lefview.core_site()
    dbu = dbu or database_units()
    if macro.size is None:
        raise PinAccessError(f"LEF unreadable: {path}: MACRO {macro.name} has no SIZE")
    width, height = (round(v * dbu) for v in macro.size)
    if width <= 0 or width % round(site_width * dbu) or height != round(site_height * dbu):
        raise PinAccessError(f"{path}: {macro.name} is {macro.size[0]} by {macro.size[1]} um, "
                             f"not whole {site_name} sites of {site_width} by {site_height} um")
    signals = [p.name for p in macro.pins if p.use not in SUPPLY_USES]
    if not signals:
        raise PinAccessError(f"{path}: {macro.name} has no signal pin")
    return Master(macro.name, width, signals, path)


# ---- row -----------------------------------------------------------------

@dataclass
class Placement:
    name: str
    master: Master
    x: int
    y: int
    orient: str
    ours: bool
    phase: int = 0


def plan_row(cells, neighbours, site_width, site_height, phases):
    """Placements of two rows (N and FS): every cell in each flip at each
    phase, with a kit cell on both sides.  Returns (placements, width)."""
    placements, ends = [], []
    count = 0

    def neighbour(x, y, orient):
        nonlocal count
        master = neighbours[count % len(neighbours)]
        placements.append(Placement(f"kit_{count}", master, x, y, orient, False))
        count += 1
        return x + master.width

    for row, (row_orient, orients) in enumerate(ROWS):
        y = row * site_height
        x = neighbour(0, y, orients[0])
        for cell in cells:
            for orient in orients:
                for phase in range(phases):
                    # Shift by whole sites, with a fresh kit cell on the left,
                    # so that this copy sits at its own Metal2 track phase.
                    if (x // site_width - phase) % phases:
                        left = neighbours[count % len(neighbours)].width // site_width
                        gap = (phase - x // site_width - left) % phases
                        x = neighbour(x + gap * site_width, y, orients[count % 2])
                    name = f"{cell.name}_{orient}" + (f"_{phase}" if phases > 1 else "")
                    placements.append(Placement(name, cell, x, y, orient, True, phase))
                    x = neighbour(x + cell.width, y, orients[count % 2])
        ends.append(x)
    return placements, max(ends)


def write_def(path, placements, width, site, dbu, cut=frozenset()):
    """DEF of the rows; every signal pin on a net of its own, except the
    (instance, pin) pairs in cut.  Supply pins are left unconnected."""
    site_name, site_width, site_height = site
    step, height = round(site_width * dbu), round(site_height * dbu)
    nets = [(p.name, pin) for p in placements for pin in p.master.signals
            if (p.name, pin) not in cut]
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        f"DESIGN {DESIGN} ;",
        f"UNITS DISTANCE MICRONS {dbu} ;",
        f"DIEAREA ( 0 0 ) ( {width} {height * len(ROWS)} ) ;",
    ]
    for row, (row_orient, _) in enumerate(ROWS):
        lines.append(f"ROW ROW_{row} {site_name} 0 {row * height} {row_orient} "
                     f"DO {width // step} BY 1 STEP {step} 0 ;")
    lines.append(f"COMPONENTS {len(placements)} ;")
    lines += [f"- {p.name} {p.master.name} + PLACED ( {p.x} {p.y} ) {p.orient} ;"
              for p in placements]
    lines += ["END COMPONENTS", f"NETS {len(nets)} ;"]
    lines += [f"- {name}_{pin} ( {name} {pin} ) ;" for name, pin in nets]
    lines += ["END NETS", "END DESIGN", ""]
    Path(path).write_text("\n".join(lines))
    return len(nets)


def write_script(path, def_path, lefs, tracks, mode, layers):
    """Tcl for openroad -exit -no_init: libraries, tracks, pin access."""
    bottom, top = layers
    lines = [
        "# " + "-" * 72,
        f"# {Path(path).name}   pin access on a row of our cells",
        "# " + "-" * 72,
        "",
        "set_thread_count 1",
        "",
        "# ---- libraries " + "-" * 57,
        "# Read the kit's sg13g2_tech.lef, not the ORFS platform copy: the cells",
        "# are drawn and their access counted against the kit's, and the copy",
        "# adds a Metal2 WIREEXTENSION and changes TopMetal1 and the TopVia rules.",
    ]
    lines += [f"read_lef {{{lef}}}" for lef in lefs]
    lines += [f"read_def {{{def_path}}}", "", "# ---- tracks " + "-" * 60]
    if mode == "platform":
        lines.append(f"source {{{platform_tracks_file()}}}")
    else:
        pitch = tracks[lefview.lef_layer_name("Metal2")]["x_pitch"]
        lines.append(f"# Metal2 x on the {_number(pitch)} um site pitch, as the block flow makes it")
        lines += track_lines(tracks)
    lines += [
        "",
        "# ---- pin access " + "-" * 56,
        f"set_routing_layers -signal {bottom}-{top}",
        "pin_access",
        "",
    ]
    Path(path).write_text("\n".join(lines))


# ---- log -----------------------------------------------------------------

MESSAGE   = re.compile(r"^\[(INFO|WARNING|ERROR|CRITICAL)\s+([A-Z]+-\d+)\]\s*(.*?)\s*$")
NO_ACCESS = re.compile(r"^No access point for (\S+)/(\S+) \((\S+)\)\.?$")
STATISTIC = re.compile(r"^#\s*(\w+(?:\s+\w+)*?)\s*=\s*(\d+)$")
LEF_READ  = re.compile(r"^LEF file: (.*), created (\d+) library cells?$")
TCL_ERROR = re.compile(r"^Error: ")
ALARM     = re.compile(r"^\W*(warning|error|critical)\b", re.IGNORECASE)
STARTED   = "DRT-0165"
FINISHED  = "DRT-0166"
NO_POINT  = "DRT-0073"

# The kit's tech LEF carries LEF58_ENCLOSURE without CUTCLASS, which the
# router skips while reading the tech, before pin access.
TECH_WARNINGS = {"DRT-0349"}


@dataclass
class Log:
    finished: bool = False
    no_access: list = field(default_factory=list)     # (instance, pin, master, line)
    problems: list = field(default_factory=list)      # other router warnings
    errors: list = field(default_factory=list)        # errors: the run is broken
    stats: dict = field(default_factory=dict)         # pin access counts
    lef_cells: dict = field(default_factory=dict)     # LEF path -> library cells
    tech_warnings: int = 0


def parse_log(text):
    """Read an openroad pin-access log.  Every line between the start and
    the end of pin access must be a message or a count; PinAccessError
    if not."""
    log = Log()
    inside = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        message = MESSAGE.match(line)
        if message:
            severity, code, body = message.groups()
            if code == STARTED:
                inside = True
                continue
            if code == FINISHED:
                inside, log.finished = False, True
                continue
            if severity == "INFO":
                read = LEF_READ.match(body)
                if read:
                    log.lef_cells[read.group(1)] = int(read.group(2))
                continue
            if code == NO_POINT:
                found = NO_ACCESS.match(body)
                if not found:
                    raise PinAccessError(f"log line {number}: cannot read '{line}'")
                log.no_access.append(found.groups() + (line,))
                continue
            if code in TECH_WARNINGS and severity == "WARNING" and not inside:
                log.tech_warnings += 1
                continue
            # A LEF or DEF the database reader warns about is not read as written.
            if severity != "WARNING" or code.startswith("ODB-"):
                log.errors.append(line)
            else:
                log.problems.append(line)
            continue
        if TCL_ERROR.match(line):
            if not line.endswith(NO_POINT):
                log.errors.append(line)
            continue
        if ALARM.match(line):
            log.errors.append(line)
            continue
        if inside:
            statistic = STATISTIC.match(line)
            if statistic:
                log.stats[" ".join(statistic.group(1).split())] = int(statistic.group(2))
                continue
            if line:
                raise PinAccessError(f"log line {number}: cannot read '{line}' "
                                     f"inside pin access")
    return log


def read_pass(text, code, source="log"):
    """The log of one openroad pass with its exit code: either pins
    without an access point, or a finished pin access.  PinAccessError
    for anything else."""
    log = parse_log(text)
    if log.errors:
        raise PinAccessError(f"openroad failed in {source}:\n" + "\n".join(log.errors))
    if log.no_access:
        if code == 0 or log.finished:
            raise PinAccessError(f"{source}: pin access reports {NO_POINT} but "
                                 f"{'finished' if log.finished else 'exited 0'}")
        return log
    if code != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise PinAccessError(f"openroad exited {code}; {source} ends:\n{tail}")
    if not log.finished:
        raise PinAccessError(f"{source} lacks '[INFO {FINISHED}] Complete pin access.': "
                             f"pin access did not finish")
    if log.stats.get("stdCellPinNoAp") != 0:
        raise PinAccessError(f"{source}: #stdCellPinNoAp is "
                             f"{log.stats.get('stdCellPinNoAp', 'missing')}, not 0")
    return log


# ---- run -----------------------------------------------------------------

@dataclass
class PinVerdict:
    cell: str
    orient: str
    pin: str
    lines: list = field(default_factory=list)     # the DRT-0073 lines naming it

    @property
    def ok(self):
        return not self.lines


@dataclass
class PinAccessResult:
    tracks: str
    folder: Path
    pins: list                  # PinVerdict per cell, flip and signal pin
    kit_lines: list             # DRT-0073 on the kit neighbours
    problems: list              # every other router warning
    passes: int
    phases: int
    stats: dict                 # counts of the finished pass

    @property
    def failing(self):
        return [p for p in self.pins if not p.ok]

    @property
    def ok(self):
        return not self.failing and not self.kit_lines and not self.problems

    def verdict(self, cell, orient, pin):
        for p in self.pins:
            if (p.cell, p.orient, p.pin) == (cell, orient, pin):
                return p
        raise KeyError((cell, orient, pin))


def _openroad(executable, script, log_path, folder):
    with open(log_path, "w") as log:
        try:
            done = subprocess.run([executable, "-exit", "-no_init", str(script)],
                                  cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=GUARD_SECONDS)
        except subprocess.TimeoutExpired:
            raise PinAccessError(f"openroad ran past the {GUARD_SECONDS} s guard on {script}; "
                                 f"log {log_path}")
        except OSError as error:
            raise PinAccessError(f"openroad would not start ({executable}): {error}")
    return done.returncode


def run(lef_paths, folder, tracks="plan", openroad=OPENROAD):
    """Pin access of every signal pin of the given LEF macros, in each flip,
    on a row beside kit cells.  Returns a PinAccessResult; raises
    PinAccessError when the check can't run or its log can't be read."""
    if tracks not in TRACK_MODES:
        raise PinAccessError(f"tracks '{tracks}' is none of {', '.join(TRACK_MODES)}")
    executable = shutil.which(openroad)
    if executable is None:
        raise PinAccessError(f"{openroad} not found on PATH; pin access can't run")
    if not lef_paths:
        raise PinAccessError("no LEF given")

    # kit, platform and cells
    dbu = database_units()
    site = lefview.core_site()
    tech, stdcell = kit_lef(TECH_LEF), kit_lef(STDCELL_LEF)
    layers = routing_layers()
    track_table = plan_tracks() if tracks == "plan" else platform_tracks()
    cells = [read_master(p, site=site, dbu=dbu) for p in lef_paths]
    names = [c.name for c in cells]
    if len(set(names)) != len(names):
        raise PinAccessError(f"a macro is given twice: {', '.join(names)}")
    neighbours = [read_master(stdcell, n, site=site, dbu=dbu) for n in NEIGHBOURS]

    # row
    site_width, site_height = round(site[1] * dbu), round(site[2] * dbu)
    phases = phase_count(track_table, site[1], dbu)
    placements, width = plan_row(cells, neighbours, site_width, site_height, phases)
    by_name = {p.name: p for p in placements}
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.iterdir():
        if PASS_FILES.match(stale.name):
            stale.unlink()
    lefs = [tech, stdcell] + [c.path.resolve() for c in cells]

    # Pin access stops at the first pin without an access point in each
    # instance, so rerun with that pin cut from its net until a pass ends.
    cut, seen, problems, kit_lines = set(), {}, [], []
    terminals = sum(len(p.master.signals) for p in placements)
    for number in range(1, terminals + 2):
        def_path, script, log_path = (folder / f"pass_{number}.{e}" for e in ("def", "tcl", "log"))
        connected = write_def(def_path, placements, width, site, dbu, cut)
        write_script(script, def_path, lefs, track_table, tracks, layers)
        code = _openroad(executable, script, log_path, folder)
        log = read_pass(log_path.read_text(errors="replace"), code, log_path)

        # inputs read
        for lef in lefs[1:]:
            if log.lef_cells.get(str(lef), 0) < 1:
                raise PinAccessError(f"openroad read no cell from {lef}; see {log_path}")
        problems += [line for line in log.problems if line not in problems]

        # pins without an access point
        for instance, pin, master, line in log.no_access:
            placement = by_name.get(instance)
            if placement is None or pin not in placement.master.signals:
                raise PinAccessError(f"{log_path}: '{line}' names no pin of the row")
            if (instance, pin) in cut:
                raise PinAccessError(f"{log_path}: '{line}' names a pin cut from its net")
            cut.add((instance, pin))
            if placement.ours:
                seen.setdefault((placement.master.name, placement.orient, pin), []).append(line)
            else:
                kit_lines.append(line)
        if log.no_access:
            continue

        # every pin on a net counted
        if (log.stats.get("unique instances") == len(placements)
                and log.stats.get("stdCellPinCnt") != connected):
            raise PinAccessError(f"{log_path}: pin access counted "
                                 f"{log.stats.get('stdCellPinCnt')} pins of {connected} on nets")
        break
    else:
        raise PinAccessError(f"pin access did not finish in {terminals + 1} passes")

    pins = [PinVerdict(c.name, orient, pin, seen.get((c.name, orient, pin), []))
            for c in cells for orient in FLIPS for pin in c.signals]
    return PinAccessResult(tracks, folder, pins, kit_lines, problems, number, phases, log.stats)


# ---- command line --------------------------------------------------------

def report(result, out=sys.stdout):
    width = max(len(p.cell) for p in result.pins) + 2
    pin_width = max(len(p.pin) for p in result.pins) + 2
    rows = {}
    for p in result.pins:
        rows.setdefault((p.cell, p.pin), {})[p.orient] = p
    for (cell, pin), flips in rows.items():
        words = [f"{o} {'ok' if flips[o].ok else 'NO ACCESS'}" for o in FLIPS]
        print(f"{cell:<{width}}{pin:<{pin_width}}" + "   ".join(f"{w:<12}" for w in words).rstrip(),
              file=out)
    for p in result.failing:
        for line in p.lines:
            print(f"  {line}", file=out)
    for line in result.kit_lines + result.problems:
        print(f"  {line}", file=out)
    verdict = "ok" if result.ok else "FAILED"
    print(f"pin access {verdict}: {len(result.pins)} pin flips, {result.tracks} tracks, "
          f"{result.phases} Metal2 phase(s), {result.passes} pass(es), {result.folder}", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m assuredgates.views.pin_access",
        description="OpenROAD pin access on a row of our cells in every flip")
    parser.add_argument("lefs", nargs="+", help="LEF files of our cells")
    parser.add_argument("--out", default="build/pin_access", help="run folder")
    parser.add_argument("--tracks", choices=TRACK_MODES, default="plan",
                        help="plan: Metal2 on the site pitch; platform: make_tracks.tcl")
    parser.add_argument("--openroad", default=OPENROAD, help="openroad executable")
    args = parser.parse_args(argv)
    try:
        result = run(args.lefs, args.out, tracks=args.tracks, openroad=args.openroad)
    except (PinAccessError, kit.KitError, lefview.LefError) as error:
        print(f"pin access: {error}", file=sys.stderr)
        return 2
    report(result)
    return 0 if result.ok else 1


if __name__ == "__main__":
    sys.exit(main())
