"""Writes GDS and netlists of MOS arrays, mirrors and inverters at the edges of their limits into build/sweep."""

import sys
from pathlib import Path

from islib.cells import draw_cell
from islib.spice import netlist
from islib.inverter import InverterPair
from islib.mirror import Mirror
from islib.mos import Mos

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
    "sweep_mirror_n_1_8": Mirror("nfet_01v8", w=0.42, l=0.15, fingers=2, ratio=(1, 8), pattern="common_centroid"),
    "sweep_mirror_p_3_5": Mirror("pfet_01v8", w=1.005, l=0.5, fingers=4, ratio=(3, 5), pattern="interdigitated",
                                 dummies=2),
    "sweep_mirror_n_long": Mirror("nfet_01v8", w=10, l=20, fingers=2, ratio=(2, 2), pattern="common_centroid"),
    "sweep_mirror_p_4_1": Mirror("pfet_01v8", w=0.42, l=0.155, fingers=6, ratio=(4, 1), pattern="common_centroid",
                                 dummies=4),
    "sweep_inverter_min": InverterPair(Mos("nfet_01v8", w=0.42, l=0.15, fingers=1),
                                       Mos("pfet_01v8", w=0.42, l=0.15, fingers=1)),
    "sweep_inverter_odd": InverterPair(Mos("nfet_01v8", w=1, l=0.18, fingers=3, dummies=2),
                                       Mos("pfet_01v8", w=2, l=0.18, fingers=5)),
    "sweep_inverter_wide_n": InverterPair(Mos("nfet_01v8", w=4, l=0.5, fingers=10),
                                          Mos("pfet_01v8", w=1, l=0.15, fingers=2)),
    "sweep_inverter_near": InverterPair(Mos("nfet_01v8", w=1, l=0.15, fingers=1),
                                        Mos("pfet_01v8", w=1, l=0.15, fingers=2)),
}


def main(folder):
    root = Path(folder)
    (root / "gds").mkdir(parents=True, exist_ok=True)
    (root / "cells").mkdir(parents=True, exist_ok=True)
    for name, cell in CASES.items():
        draw_cell(name, cell).write(str(root / "gds" / f"{name}.gds"))
        (root / "cells" / f"{name}.spice").write_text(netlist(name, cell))


if __name__ == "__main__":
    main(sys.argv[1])
