import json
import os
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
DBU = 0.001
GRID = 5  # nm, manufacturing grid

_rules = None

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "MIM": (36, 0),
    "Vmim": (129, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "NWell": (31, 0),
    "Substrate": (40, 0),
}

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise RuntimeError(f"kit {KIT} not found under {root}")
    return kit


def kit_rules(path=None):
    """Rule values (um) from the kit's PCell technology file, keyed as Act_b for Act.b."""
    if path is None:
        path = pdk_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    with open(path) as handle:
        params = json.load(handle)["techParams"]
    return {name: float(value) for name, value in params.items()
            if isinstance(value, (int, float)) and not isinstance(value, bool)}


def rule(name):
    global _rules
    if _rules is None:
        _rules = kit_rules()
    if name not in _rules:
        raise KeyError(f"the kit's technology file has no rule {name}")
    return _rules[name]


def nm(value_um):
    """Micrometres to database units, snapped up to the grid."""
    units = int(round(value_um / DBU))
    return -(-units // GRID) * GRID


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(db.LayerInfo(number, datatype, name))
