"""SKY130 layers and drawing rules used by the Islib generators."""

import os
from pathlib import Path

KIT = "sky130A"
GRID = 0.005
DBU = 0.001

# GDS layer and datatype
LAYERS = {
    "dnwell": (64, 18),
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
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "poly_res": (66, 13),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "pnpid": (82, 44),
}

# Rule values in um, under their names in the SkyWater SKY130 periphery rules (section
# Periphery rules). tests/test_rules.py holds each to the kit's KLayout deck
# (sky130A_mr.drc) or, where that deck leaves a rule out, to Magic's (sky130A.tech,
# section drc). The KLayout deck checks licon.1 as its licon.3, licon.13 as its licon.4
# and n/psd.1 as its nsdm.2 and psdm.2. A rule that neither deck states is marked
# "periphery rules only", and a value stricter than a deck's says why.
RULES = {
    "difftap.2": 0.42,    # channel width
    "difftap.3": 0.27,    # diff and tap spacing
    "difftap.8": 0.18,    # nwell enclosure of pdiff
    "difftap.10": 0.18,   # nwell enclosure of ntap
    "difftap.11": 0.13,   # ptap spacing to nwell
    "nwell.1": 0.84,      # nwell width
    "nwell.2a": 1.27,     # nwell spacing
    "nwell.5a": 0.40,     # nwell enclosure of dnwell, outside it, periphery rules only
    "nwell.6": 1.03,      # dnwell enclosure of a hole in the nwell
    "poly.2": 0.21,       # poly spacing
    "poly.8": 0.13,       # gate endcap
    "npc.4": 0.09,        # npc spacing to gate, periphery rules only
    "npc.2": 0.27,        # npc spacing
    "n/psd.1": 0.38,      # implant width
    "n/psd.5a": 0.125,    # implant enclosure of diff, periphery rules only
    "n/psd.5b": 0.125,    # implant enclosure of tap, periphery rules only
    "n/psd.7": 0.13,      # implant spacing to diff or tap of the other type, periphery rules only
    "licon.1": 0.17,      # licon size
    "licon.2": 0.17,      # licon spacing
    "licon.5a": 0.04,     # diff enclosure of licon
    "licon.5c": 0.06,     # diff enclosure of licon, one direction
    "licon.7": 0.12,      # tap enclosure of licon, one direction
    "licon.8": 0.05,      # poly enclosure of licon
    "licon.8a": 0.08,     # poly enclosure of licon, one direction
    "licon.9": 0.11,      # poly licon spacing to psdm, periphery rules only
    "licon.11": 0.055,    # diff licon to gate
    "licon.13": 0.09,     # npc spacing to diff licon
    "licon.14": 0.19,     # poly licon to diff or tap
    "licon.15": 0.10,     # npc enclosure of poly licon, periphery rules only
    "li.3": 0.17,         # li spacing
    "li.5": 0.08,         # li enclosure of licon, one direction
    "ct.1": 0.17,         # mcon size
    "ct.2": 0.19,         # mcon spacing
    "m1.1": 0.14,         # met1 width
    "m1.2": 0.14,         # met1 spacing
    "m1.3b": 0.28,        # met1 spacing to met1 over 3 um wide
    "m1.4": 0.03,         # met1 enclosure of mcon
    "m1.5": 0.06,         # met1 enclosure of mcon, one direction
    "m1.6": 0.083,        # met1 area, um2
    "m1.7": 0.14,         # area of a hole in met1, um2
    "via.1a": 0.15,       # via size
    "via.2": 0.17,        # via spacing
    "via.4a": 0.055,      # met1 enclosure of via
    "via.5a": 0.085,      # met1 enclosure of via, one direction
    "m2.1": 0.14,         # met2 width
    "m2.2": 0.14,         # met2 spacing
    "m2.3b": 0.28,        # met2 spacing to met2 over 3 um wide
    "m2.4": 0.055,        # met2 enclosure of via
    "m2.5": 0.085,        # met2 enclosure of via, one direction
    "m2.6": 0.0676,       # met2 area, um2
    "m2.7": 0.14,         # area of a hole in met2, um2
    "via2.1a": 0.20,      # via2 size
    "via2.2": 0.20,       # via2 spacing
    "via2.4": 0.04,       # met2 enclosure of via2
    "m3.1": 0.30,         # met3 width
    "m3.2": 0.30,         # met3 spacing
    "m3.3d": 0.40,        # met3 spacing to met3 over 3 um wide
    "m3.4": 0.065,        # met3 enclosure of via2
    "m3.6": 0.24,         # met3 area, um2
    "m3.7": 0.2,          # area of a hole in met3, um2
    "via3.1": 0.20,       # via3 size
    "via3.2": 0.20,       # via3 spacing
    "via3.4": 0.06,       # met3 enclosure of via3
    "via3.5": 0.09,       # met3 enclosure of via3, one direction
    "m4.1": 0.30,         # met4 width
    "m4.2": 0.30,         # met4 spacing
    "m4.4a": 0.24,        # met4 area, um2
    "m4.7": 0.2,          # area of a hole in met4, um2
    "m4.3": 0.065,        # met4 enclosure of via3
    "m4.5b": 0.40,        # met4 spacing to a plate over 3 um wide
    "capm.2a": 0.84,      # capm spacing
    "capm.3": 0.14,       # met3 enclosure of capm
    "capm.4": 0.14,       # capm enclosure of via3
    "capm.5": 0.14,       # capm spacing to via3 outside it
    "via2.5": 0.085,      # met2 enclosure of via2, one direction
    "capm.8": 0.14,       # capm spacing to via2, as Magic checks it
    "capm.11": 1.34,      # capm spacing to unrelated met3, as Magic checks it, stricter than the KLayout deck
    # precision poly resistors
    "licon.1b": 0.19,     # contact slot width in a precision resistor
    "licon.1c": 2.0,      # contact slot length in a precision resistor, periphery rules only
    "licon.2c": 0.51,     # slot spacing, side by side, periphery rules only
    "poly.9": 0.48,       # precision resistor spacing to diff or tap
    "rpm.1a": 1.27,       # rpm and urpm width
    "rpm.3": 0.20,        # rpm enclosure of the resistor, periphery rules only
    "rpm.4": 0.11,        # psdm enclosure of the resistor, periphery rules only
    "rpm.5": 0.095,       # npc enclosure of the resistor, periphery rules only
}

# Devices that the library draws, with the kit's model names
DEVICES = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
}

# Finger width in um. The nfet's model bins start at 0.36 um and the pfet's at 0.42 um,
# but difftap.2 allows no channel under 0.42 um. The bins reach 100 um, while the body
# tap runs along one side only, so a finger over 10 um leaves diffusion more than 15 um
# from its tap (LU.2, LU.3).
MOS_W_RANGE = (RULES["difftap.2"], 10.0)
MOS_L_RANGE = (0.15, 20.0)

# Precision poly resistors, with the implant that sets each one's sheet resistance
RESISTORS = {
    "res_high_po": ("sky130_fd_pr__res_high_po", "rpm"),
    "res_xhigh_po": ("sky130_fd_pr__res_xhigh_po", "urpm"),
}

# The kit's resistor widths in um, with the contact slots in each head (rpm.1g to rpm.1k)
RES_WIDTHS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}

# Body length in um, the marker's. Magic reads the body as the marker less 0.08 um at
# each end and wants it 0.35 um long at least (its P+ poly.1a), so 0.51 um, just above the
# kit's own 0.5 um. We have run segments up to 50 um through sign-off, and a longer
# resistor takes more segments.
RES_L_RANGE = (0.51, 50.0)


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
