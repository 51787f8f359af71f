# ------------------------------------------------------------------------
# kit.py   layer numbers and rule values read from the kit
# ------------------------------------------------------------------------

import json
import os
import re
from pathlib import Path


class KitError(Exception):
    pass


# ---- kit files -----------------------------------------------------------

KIT_NAME = "ihp-sg13g2"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT_NAME
    if not path.is_dir():
        raise KitError(f"no kit {KIT_NAME} under PDK_ROOT ({root})")
    return path


def klayout_tech():
    return kit_root() / "libs.tech" / "klayout" / "tech"


# ---- layers --------------------------------------------------------------

LAYER_NAMES = {
    "Activ":      "Activ.drawing",
    "GatPoly":    "GatPoly.drawing",
    "Cont":       "Cont.drawing",
    "Metal1":     "Metal1.drawing",
    "Metal1_pin": "Metal1.pin",
    "Metal1_txt": "Metal1.text",
    "Via1":       "Via1.drawing",
    "Metal2":     "Metal2.drawing",
    "Metal2_pin": "Metal2.pin",
    "pSD":        "pSD.drawing",
    "NWell":      "NWell.drawing",
    "prBoundary": "prBoundary.boundary",
}


def layers():
    """(layer, datatype) of each layer we draw, from the kit's .lyp."""
    path = klayout_tech() / "sg13g2.lyp"
    if not path.is_file():
        raise KitError(f"kit layer properties missing: {path}")
    text = path.read_text()
    found = {}
    for match in re.finditer(r"<name>([^<]*)</name>\s*<source>(\d+)/(\d+)", text):
        found[match.group(1)] = (int(match.group(2)), int(match.group(3)))
    result = {}
    for key, name in LAYER_NAMES.items():
        if name not in found:
            raise KitError(f"kit layer {name} not in {path}")
        result[key] = found[name]
    return result


# ---- rule values ---------------------------------------------------------

def rules():
    """The kit's DRC rule values in um, keyed as the deck keys them (Gat_c)."""
    path = klayout_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    if not path.is_file():
        raise KitError(f"kit rule values missing: {path}")
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (ValueError, KeyError) as error:
        raise KitError(f"kit rule values unreadable: {path}: {error}")
    return values


def rule(values, name):
    if name not in values:
        raise KitError(f"kit rule {name} not found")
    return values[name]
