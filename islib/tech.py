"""SKY130 layers and drawing rules used by the Islib generators."""

import os
from pathlib import Path

KIT = "sky130A"
GRID = 0.005
DBU = 0.001

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "boundary": (235, 4),
}

# Rule values in um, from the kit's KLayout deck (sky130A_mr.drc) and the
# periphery rules that Magic's sky130A tech file carries. Names follow the rules.
RULES = {
    "difftap.1": 0.15,    # diff and tap width
    "difftap.3": 0.27,    # diff and tap spacing
    "difftap.8": 0.18,    # nwell enclosure of pdiff
    "difftap.9": 0.34,    # ndiff spacing to nwell
    "difftap.10": 0.18,   # nwell enclosure of ntap
    "difftap.11": 0.13,   # ptap spacing to nwell
    "nwell.1": 0.84,      # nwell width
    "poly.1a": 0.15,      # poly width
    "poly.2": 0.21,       # poly spacing
    "poly.4": 0.075,      # field poly to diff
    "poly.7": 0.25,       # diff extension past the gate
    "poly.8": 0.13,       # gate endcap
    "licon.1": 0.17,      # licon size
    "licon.2": 0.17,      # licon spacing
    "licon.4": 0.09,      # diff licon to npc
    "licon.5a": 0.04,     # diff enclosure of licon
    "licon.5c": 0.06,     # diff enclosure of licon, one direction
    "licon.7": 0.12,      # tap enclosure of licon, one direction
    "licon.8": 0.05,      # poly enclosure of licon
    "licon.8a": 0.08,     # poly enclosure of licon, one direction
    "licon.9": 0.235,     # poly licon to pdiff
    "licon.11": 0.055,    # diff licon to gate
    "licon.14": 0.19,     # poly licon to diff
    "npc.1": 0.27,        # npc width
    "npc.encl": 0.10,     # npc enclosure of poly licon
    "nsd.5a": 0.125,      # implant enclosure of diff and tap
    "nsd.1": 0.38,        # implant width and spacing
    "li.1": 0.17,         # li width
    "li.3": 0.17,         # li spacing
    "li.5": 0.08,         # li enclosure of licon, one direction
    "li.6": 0.0561,       # li area, um2
    "mcon.1": 0.17,       # mcon size
    "mcon.2": 0.19,       # mcon spacing
    "met1.1": 0.14,       # met1 width
    "met1.2": 0.14,       # met1 spacing
    "met1.4": 0.03,       # met1 enclosure of mcon
    "met1.5": 0.06,       # met1 enclosure of mcon, one direction
    "met1.6": 0.083,      # met1 area, um2
}

# Devices that the library draws, with the kit's model names
DEVICES = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
}

# Finger sizes. The model bins start at 0.42 um and end far above 10 um, but the body
# tap runs along one side only, so a wider finger leaves diffusion more than 15 um from
# its tap (LU.2, LU.3).
MOS_W_RANGE = (0.42, 10.0)
MOS_L_RANGE = (0.15, 20.0)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


def check_kit(kit=KIT):
    """Raise ValueError unless the kit and its primitive library are installed."""
    path = pdk_root() / kit / "libs.ref" / "sky130_fd_pr"
    if not path.is_dir():
        raise ValueError(f"kit: {kit!r} is not installed under {pdk_root()} (no {path})")
    return kit


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
