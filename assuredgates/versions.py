# ------------------------------------------------------------------------
# versions.py   installed ortools and klayout against their pins
# ------------------------------------------------------------------------

import re
import tomllib
from importlib import metadata
from pathlib import Path


class VersionError(Exception):
    pass


# ---- packages ------------------------------------------------------------

# The solver and the GDS writer decide every byte of the GDS.
PINNED    = ("ortools", "klayout")
PYPROJECT = Path(__file__).resolve().parents[1] / "pyproject.toml"

REQUIREMENT = re.compile(r"\s*([A-Za-z0-9][A-Za-z0-9._-]*)\s*(\[[^\]]*\])?\s*([^;]*?)\s*(;.*)?")
EXACT       = re.compile(r"==\s*([0-9][0-9A-Za-z.+!-]*)")


def canonical(name):
    return re.sub(r"[-_.]+", "-", name).lower()


# ---- installed -----------------------------------------------------------

def installed():
    found = {}
    for name in PINNED:
        try:
            found[name] = metadata.version(name)
        except metadata.PackageNotFoundError:
            raise VersionError(f"{name} is not installed")
    return found


# ---- pins ----------------------------------------------------------------

def pins(pyproject=PYPROJECT):
    path = Path(pyproject)
    try:
        with path.open("rb") as file:
            project = tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise VersionError(f"can't read the pins of {path}: {error}")
    dependencies = project.get("project", {}).get("dependencies")
    if not isinstance(dependencies, list):
        raise VersionError(f"{path} has no [project] dependencies")

    # one exact pin a package
    found = {}
    for text in dependencies:
        requirement = REQUIREMENT.fullmatch(text) if isinstance(text, str) else None
        if not requirement:
            raise VersionError(f"{path}: unreadable dependency {text!r}")
        name = canonical(requirement.group(1))
        if name not in PINNED:
            continue
        pin = EXACT.fullmatch(requirement.group(3))
        if not pin:
            raise VersionError(f"{path}: {text!r} is not pinned with ==")
        found[name] = pin.group(1)

    missing = [name for name in PINNED if name not in found]
    if missing:
        raise VersionError(f"{path} has no dependency {missing[0]}")
    return found


def check(pyproject=PYPROJECT):
    wanted, have = pins(pyproject), installed()
    wrong = [f"{name} {have[name]} is installed, {wanted[name]} pinned"
             for name in PINNED if have[name] != wanted[name]]
    if wrong:
        raise VersionError("; ".join(wrong))
    return have
