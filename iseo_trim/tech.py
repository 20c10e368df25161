import json
import os
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
DBU = 0.001
GRID = 5  # nm, manufacturing grid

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
    "NWell": (31, 0),
    "Substrate": (40, 0),
}

# Values the generators use when the kit's file is missing. Names follow the
# kit's rule names (Act.b is Act_b).
FALLBACK_RULES = {
    "Act_b": 0.21, "Cnt_a": 0.16, "Cnt_b": 0.18, "Cnt_c": 0.07, "Cnt_d": 0.07,
    "Cnt_f": 0.11, "Gat_b": 0.18, "Gat_e": 0.09, "M1_a": 0.16, "M1_b": 0.18,
    "M1_c1": 0.05, "M1_d": 0.09, "V1_a": 0.19, "V1_b": 0.22, "V1_c1": 0.05,
    "Mn_a": 0.2, "Mn_b": 0.21, "Mn_c1": 0.05, "Mn_d": 0.144, "NW_c": 0.31,
    "NW_e": 0.24, "pSD_c": 0.03, "pSD_d": 0.18,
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
    """Rule values from the kit's PCell technology file."""
    if path is None:
        path = pdk_root() / "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
    with open(path) as handle:
        params = json.load(handle)["techParams"]
    return {name: float(params[name]) for name in FALLBACK_RULES if name in params}


def rule(name):
    return _RULES.get(name, FALLBACK_RULES[name])


def nm(value_um):
    """Micrometres to database units, snapped up to the grid."""
    units = int(round(value_um / DBU))
    return -(-units // GRID) * GRID


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(db.LayerInfo(number, datatype, name))


try:
    _RULES = kit_rules()
except (RuntimeError, OSError, KeyError, ValueError):
    _RULES = {}
