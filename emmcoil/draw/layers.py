# GDS layers and rule values of the kit

import json
from functools import lru_cache

from .. import stack

GRID = 0.005  # um

# name: (layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2), "TopMetal2.text": (134, 25), "IND": (27, 0), "IND.pin": (27, 2),
    "IND.text": (27, 25), "TEXT": (63, 0), "NoRCX": (148, 0), "PWell.block": (46, 21),
    "Activ.nofill": (1, 23), "GatPoly.nofill": (5, 23), "Metal1.nofill": (8, 23), "Metal2.nofill": (10, 23),
    "Metal3.nofill": (30, 23), "Metal4.nofill": (50, 23), "Metal5.nofill": (67, 23),
    "TopMetal1.nofill": (126, 23), "TopMetal2.nofill": (134, 23),
    "NWell": (31, 0), "Substrate": (40, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0), "PolyRes": (128, 0),
    "Metal5": (67, 0), "Metal5.text": (67, 25), "MIM": (36, 0), "Vmim": (129, 0), "TopMetal1.text": (126, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "TopVia1": (125, 0),
}
NOFILL = ["Activ.nofill", "GatPoly.nofill", "Metal1.nofill", "Metal2.nofill", "Metal3.nofill", "Metal4.nofill",
          "Metal5.nofill", "TopMetal1.nofill", "TopMetal2.nofill"]
RULE_FILE = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
# The parameter table of the kit's PCells, with each device's least and greatest sizes
DEVICE_FILE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
PREFIXES = {"m": 1e3, "u": 1.0, "n": 1e-3}  # to um


def _table(relative, key, what):
    path = stack.kit_root() / relative
    if not path.is_file():
        raise stack.StackError(f"the kit's {what} {path} are missing")
    try:
        return json.loads(path.read_text())[key]
    except (ValueError, KeyError) as error:
        raise stack.StackError(f"{path} does not parse: {error}") from None


@lru_cache(maxsize=1)
def rules():
    """The rule values of the kit's DRC deck, in um."""
    return _table(RULE_FILE, "drc_rules", "rule values")


def rule(name):
    values = rules()
    if name not in values:
        raise stack.StackError(f"the kit has no rule value {name}")
    return float(values[name])


@lru_cache(maxsize=1)
def devices():
    """The parameter table of the kit's PCells."""
    return _table(DEVICE_FILE, "techParams", "device parameters")


def device(name):
    """One entry of the kit's device table: a length in um (from "10u" or "1m") or a plain number."""
    values = devices()
    if name not in values:
        raise stack.StackError(f"the kit's device table has no entry {name}")
    text = str(values[name]).strip()
    try:
        if text and text[-1] in PREFIXES:
            return float(text[:-1]) * PREFIXES[text[-1]]
        return float(text)
    except ValueError:
        raise stack.StackError(f"the kit's device table gives {name} as {text!r}, not a number") from None
