# ------------------------------------------------------------------------
# rules.py   hardening rules read from hard.yaml
# ------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import yaml


class RulesError(Exception):
    pass


# ---- keys ----------------------------------------------------------------

LENGTH_KEYS = ("tap_distance_um", "storage_spacing_um", "np_spacing_um")
ALL_KEYS    = LENGTH_KEYS + ("straight_gates", "storage_nodes")


@dataclass
class HardRules:
    tap_distance:    int          # nm
    storage_spacing: int          # nm
    np_spacing:      int          # nm
    straight_gates:  bool
    storage_nodes:   dict         # cell -> list of (net, net)


def read_mapping(path, keys, what, error):
    """A YAML file of the generator's: one mapping, with no unknown key."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as reason:
        raise error(f"{what} unreadable: {reason}")
    try:
        data = yaml.safe_load(text)
    except yaml.YAMLError as reason:
        raise error(f"{path.name}: not readable YAML: {reason}")
    if not isinstance(data, dict):
        raise error(f"{path.name}: expected a mapping of {what}")
    unknown = sorted(set(data) - set(keys))
    if unknown:
        raise error(f"{path.name}: unknown key '{unknown[0]}'")
    return data


def read_rules(path):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"rules file missing: {path}")
    data = read_mapping(path, ALL_KEYS, "rules", RulesError)
    missing = [key for key in ALL_KEYS if key not in data]
    if missing:
        raise RulesError(f"{path.name}: missing key '{missing[0]}'")

    # lengths
    lengths = {}
    for key in LENGTH_KEYS:
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise RulesError(f"{path.name}: {key} must be a positive length in um")
        nm = round(value * 1000)
        if abs(value * 1000 - nm) > 1e-6 or nm % 5:
            raise RulesError(f"{path.name}: {key} is off the 5 nm grid")
        lengths[key] = nm

    if data["straight_gates"] is not True:
        raise RulesError(f"{path.name}: straight_gates must be true; the generator draws no bent gate")

    # storage pairs
    pairs = data["storage_nodes"] or {}
    if not isinstance(pairs, dict):
        raise RulesError(f"{path.name}: storage_nodes must map a cell to its pairs")
    storage = {}
    for cell, entries in pairs.items():
        if not isinstance(entries, list):
            raise RulesError(f"{path.name}: storage_nodes.{cell} must be a list of pairs")
        storage[cell] = []
        for entry in entries:
            if not (isinstance(entry, list) and len(entry) == 2 and all(isinstance(n, str) for n in entry)):
                raise RulesError(f"{path.name}: storage_nodes.{cell} entry {entry!r} is not a pair of nets")
            storage[cell].append(tuple(entry))

    return HardRules(lengths["tap_distance_um"], lengths["storage_spacing_um"],
                     lengths["np_spacing_um"], True, storage)
