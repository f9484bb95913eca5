"""Writes GDS and netlists of MOS arrays at the edges of the Mos limits into build/sweep."""

import sys
from pathlib import Path

from islib.mos import Mos, draw
from islib.spice import mos_cell

CASES = {
    "sweep_n_min": Mos("nfet_01v8", w=0.42, l=0.15, fingers=1),
    "sweep_p_min": Mos("pfet_01v8", w=0.42, l=0.15, fingers=1),
    "sweep_n_odd": Mos("nfet_01v8", w=1.005, l=0.18, fingers=3, dummies=4),
    "sweep_p_odd": Mos("pfet_01v8", w=0.755, l=0.5, fingers=5, multiplier=2, dummies=2),
    "sweep_n_long": Mos("nfet_01v8", w=10, l=20, fingers=2),
    "sweep_p_wide": Mos("pfet_01v8", w=10, l=0.15, fingers=2),
    "sweep_n_mult": Mos("nfet_01v8", w=0.65, l=0.25, fingers=2, multiplier=3, dummies=3),
    "sweep_p_l035": Mos("pfet_01v8", w=0.42, l=0.35, fingers=7),
    "sweep_p_l0155": Mos("pfet_01v8", w=1.5, l=0.155, fingers=4, dummies=2),
}


def main(folder):
    root = Path(folder)
    (root / "gds").mkdir(parents=True, exist_ok=True)
    (root / "cells").mkdir(parents=True, exist_ok=True)
    for name, mos in CASES.items():
        draw(mos, name).write(str(root / "gds" / f"{name}.gds"))
        (root / "cells" / f"{name}.spice").write_text(mos_cell(name, mos))


if __name__ == "__main__":
    main(sys.argv[1])
