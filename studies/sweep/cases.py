"""Writes GDS and netlists of every cell kind at the edges of its limits into build/sweep."""

import sys
from pathlib import Path

from islib.cells import draw_cell
from islib.spice import netlist
from islib.inverter import InverterPair
from islib.mim import MimArray
from islib.mirror import Mirror
from islib.mos import Mos
from islib.resistor import ResistorArray
from islib.ring import GuardedMos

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
    "sweep_mirror_n_2_5": Mirror("nfet_01v8", w=1, l=0.5, fingers=2, ratio=(2, 5), pattern="interdigitated"),
    "sweep_mirror_p_7_4": Mirror("pfet_01v8", w=0.42, l=0.15, fingers=4, ratio=(7, 4), pattern="interdigitated",
                                 dummies=3),
    "sweep_inverter_min": InverterPair(Mos("nfet_01v8", w=0.42, l=0.15, fingers=1),
                                       Mos("pfet_01v8", w=0.42, l=0.15, fingers=1)),
    "sweep_inverter_odd": InverterPair(Mos("nfet_01v8", w=1, l=0.18, fingers=3, dummies=2),
                                       Mos("pfet_01v8", w=2, l=0.18, fingers=5)),
    "sweep_inverter_wide_n": InverterPair(Mos("nfet_01v8", w=4, l=0.5, fingers=10),
                                          Mos("pfet_01v8", w=1, l=0.15, fingers=2)),
    "sweep_inverter_near": InverterPair(Mos("nfet_01v8", w=1, l=0.15, fingers=1),
                                        Mos("pfet_01v8", w=1, l=0.15, fingers=2)),
    "sweep_inverter_split_min": InverterPair(Mos("nfet_01v8", w=0.42, l=0.15, fingers=1),
                                             Mos("pfet_01v8", w=0.42, l=0.15, fingers=1), gates="split"),
    "sweep_inverter_split_wide_p": InverterPair(Mos("nfet_01v8", w=1, l=0.15, fingers=2),
                                                Mos("pfet_01v8", w=4, l=0.3, fingers=9, dummies=2), gates="split"),
    "sweep_res_min": ResistorArray("res_high_po", w=0.35, l=0.51, segments=(1,), dummies=0),
    "sweep_res_wide_long": ResistorArray("res_xhigh_po", w=5.73, l=50, segments=(2,)),
    "sweep_res_four": ResistorArray("res_high_po", w=0.69, l=2, segments=(1, 2, 4, 8), dummies=4),
    "sweep_res_four_x": ResistorArray("res_xhigh_po", w=2.85, l=0.51, segments=(16, 3, 2, 2), dummies=0),
    "sweep_res_x035_long": ResistorArray("res_xhigh_po", w=0.35, l=50, segments=(3, 2), dummies=4),
    "sweep_res_h573_short": ResistorArray("res_high_po", w=5.73, l=0.51, segments=(2, 2), dummies=0),
    "sweep_mim_pair_min": MimArray(w=2, l=2, units=(2, 2)),
    "sweep_mim_pair_max": MimArray(w=30, l=30, units=(4, 2)),
    "sweep_mim_pair_bare": MimArray(w=5, l=7.5, units=(2, 6), ring=False),
    "sweep_mim_single_min": MimArray(w=2, l=2, units=(1,), ring=False),
    "sweep_mim_single_odd": MimArray(w=30, l=2.005, units=(7,), ring=False),
    "sweep_mim_single_64": MimArray(w=4, l=4, units=(64,), ring=False),
    "sweep_ring_ptap_min": GuardedMos(Mos("nfet_01v8", w=0.42, l=0.15, fingers=1), "ptap", width=0.29, pitch=0.5),
    "sweep_ring_ptap_w041": GuardedMos(Mos("nfet_01v8", w=1, l=0.15, fingers=2), "ptap", width=0.41, pitch=0.5),
    "sweep_ring_ptap_f40": GuardedMos(Mos("nfet_01v8", w=0.42, l=0.15, fingers=40), "ptap", width=0.29,
                                      pitch=0.505),
    "sweep_ring_ntap_w100": GuardedMos(Mos("pfet_01v8", w=2, l=0.15, fingers=4), "ntap", width=1.0, pitch=0.5),
    "sweep_ring_ntap_sparse": GuardedMos(Mos("pfet_01v8", w=1, l=0.15, fingers=2), "ntap", width=0.29, pitch=2.0),
    "sweep_ring_ntap_dummies4": GuardedMos(Mos("pfet_01v8", w=1, l=0.5, fingers=3, dummies=4), "ntap", width=0.5,
                                           pitch=0.77),
    "sweep_ring_dnw_w030": GuardedMos(Mos("nfet_01v8", w=1, l=0.18, fingers=3), "dnw", width=0.3, pitch=0.505),
    "sweep_ring_dnw_f1": GuardedMos(Mos("nfet_01v8", w=10, l=0.15, fingers=1), "dnw", width=0.29, pitch=0.5),
    "sweep_ring_dnw_wide": GuardedMos(Mos("nfet_01v8", w=10, l=20, fingers=2), "dnw", width=1.0, pitch=2.0),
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
