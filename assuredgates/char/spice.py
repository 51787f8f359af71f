# ------------------------------------------------------------------------
# spice.py   ngspice decks and runs for characterisation
# ------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

from .. import kit


class SpiceError(Exception):
    pass


MODEL_LIB = "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI      = "libs.tech/ngspice/osdi/psp103.osdi"

# Tighter than ngspice's defaults: 10 ps steps alone miss a 20 ps edge by 4 %.
OPTIONS   = ".option reltol=1e-4 trtol=1"

# Lines of ngspice's output that void a run.
FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted"
                    r"|singular matrix|no such vector|unknown subckt|could not find",
                    re.IGNORECASE | re.MULTILINE)


# ---- kit -----------------------------------------------------------------

def kit_path(relative):
    try:
        path = kit.kit_root() / relative
    except kit.KitError as error:
        raise SpiceError(str(error))
    if not path.is_file():
        raise SpiceError(f"kit file missing: {path}")
    return path


def header(corner):
    """Models, temperature and supply of one locked corner."""
    return "\n".join([
        f".lib {kit_path(MODEL_LIB)} mos_{corner['process']}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        OPTIONS,
    ])


def spiceinit():
    return "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        f"osdi {kit_path(OSDI)}",
        "",
    ])


# ---- subcircuit ----------------------------------------------------------

def ports(netlist, cell):
    """Port order of the cell's .subckt line in an extracted netlist."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SpiceError(f"extracted netlist unreadable: {error}")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise SpiceError(f"{netlist}: no .subckt {cell}")
    return match.group(1).split()


# ---- run -----------------------------------------------------------------

def run(folder, deck):
    """Run one deck in its own folder with one thread; return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise SpiceError(f"can't run ngspice: {error}")
    (folder / "ngspice.out").write_text(done.stdout)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited with {done.returncode} in {folder}")
    found = FAILED.search(done.stdout)
    if found:
        raise SpiceError(f"ngspice reports '{found.group(0).strip()}' in {folder}")
    return done.stdout
