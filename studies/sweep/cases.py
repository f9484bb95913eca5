"""Writes GDS and netlists of every cell kind at the edges of its limits into build/sweep."""

import sys
from pathlib import Path

from islib.assembly import Assembly, Link, Part
from islib.cells import CELLS, draw_cell
from islib.route import RoutingError
from islib.spice import netlist
from islib.inverter import InverterPair
from islib.mim import MimArray
from islib.mirror import Mirror
from islib.mos import Mos
from islib.pnp import PnpArray
from islib.resistor import ResistorArray
from islib.ring import GuardedMos

MIRROR, RATIO, BIAS, MIM = CELLS["mirror_n"], CELLS["res_ratio"], CELLS["res_bias"], CELLS["mim_array"]


def demo(current, gap=2.0):
    """route_demo's parts, the resistor array `gap` um right of the mirror, VSS at `current` and IN at 0.4 mA."""
    return Assembly(
        parts=(Part("MN", "mirror_n", MIRROR, (0, 0)), Part("RES", "res_ratio", RATIO, (15.9 + gap, 0))),
        links=(Link("VSS", (("MN", "VSS"), ("RES", "VSS")), current),
               Link("IN", (("MN", "IN"), ("RES", "B1")), 0.4)),
        port_pins=(("REF", "RES", "A1"), ("OUT", "MN", "OUT"), ("VSS", "MN", "VSS"), ("A2", "RES", "A2"),
                   ("B2", "RES", "B2"), ("A3", "RES", "A3"), ("B3", "RES", "B3")))


def both_at(current):
    """The same parts 2 um apart with IN taken to B3, which has room for a wider wire than B1, both at `current`."""
    return Assembly(
        parts=(Part("MN", "mirror_n", MIRROR, (0, 0)), Part("RES", "res_ratio", RATIO, (17.9, 0))),
        links=(Link("VSS", (("MN", "VSS"), ("RES", "VSS")), current),
               Link("IN", (("MN", "IN"), ("RES", "B3")), current)),
        port_pins=(("A1", "RES", "A1"), ("B1", "RES", "B1"), ("A2", "RES", "A2"), ("B2", "RES", "B2"),
                   ("A3", "RES", "A3"), ("OUT", "MN", "OUT"), ("VSS", "MN", "VSS")))


def pair(current):
    """Two mirrors 2 um apart with only their VSS rails joined, so that the wire needs no via."""
    return Assembly(
        parts=(Part("MA", "mirror_n", MIRROR, (0, 0)), Part("MB", "mirror_n", MIRROR, (17.9, 0))),
        links=(Link("VSS", (("MA", "VSS"), ("MB", "VSS")), current),),
        port_pins=(("INA", "MA", "IN"), ("OUTA", "MA", "OUT"), ("INB", "MB", "IN"), ("OUTB", "MB", "OUT")))


def beside_mim(links, ports):
    """A mirror 2 um each side of mim_array, whose pins are at its right-hand edge."""
    return Assembly(
        parts=(Part("MA", "mirror_n", MIRROR, (0, 0)), Part("CAP", "mim_array", MIM, (18, 0)),
               Part("MB", "mirror_n", MIRROR, (92, 0))),
        links=links, port_pins=ports)


STACKED = (Part("RES", "res_ratio", RATIO, (0, 0)), Part("MN", "mirror_n", MIRROR, (0, 12.15)),
           Part("RB", "res_bias", BIAS, (18, 0)))
STACKED_PORTS = (("VREF", "RB", "A"), ("OUT", "MN", "OUT"), ("VSS", "MN", "VSS"), ("A1", "RES", "A1"),
                 ("B2", "RES", "B2"), ("A3", "RES", "A3"), ("B3", "RES", "B3"))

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

    # gate strapped at both ends of the fingers
    "sweep_ends2_min": Mos("nfet_01v8", w=0.42, l=0.15, fingers=1, gate_ends=2),
    "sweep_ends2_p": Mos("pfet_01v8", w=2, l=0.15, fingers=5, dummies=2, gate_ends=2),
    "sweep_ends2_l1": Mos("nfet_01v8", w=1, l=1, fingers=3, gate_ends=2),
    "sweep_ends2_ring_ptap": GuardedMos(Mos("nfet_01v8", w=2, l=0.15, fingers=4, gate_ends=2), "ptap"),

    # PNP arrays in two rings of dummies
    "sweep_pnp_068_d2": PnpArray(emitter=0.68, dummies=2),
    "sweep_pnp_340_d2": PnpArray(emitter=3.4, dummies=2),

    # router: currents from none to over 3 um of met1 and met2
    "sweep_route_0ma": both_at(0.0),
    "sweep_route_0p1265ma": both_at(0.1265),
    "sweep_route_1ma": both_at(1.0),
    "sweep_route_2ma": both_at(2.0),
    "sweep_route_vss_3p5ma": demo(3.5),
    "sweep_route_vss_3p5ma_gap1": demo(3.5, gap=1.0),
    "sweep_route_pair_3p5ma": pair(3.5),
    "sweep_route_pair_5ma": pair(5.0),

    # router: parts 1 um apart and 60 um apart
    "sweep_route_gap1": demo(2.0, gap=1.0),
    "sweep_route_far": demo(2.0, gap=60.0),

    # router: the mirror 1.5 um above the resistor array, and VSS on three parts
    "sweep_route_stacked_0p4ma": Assembly(
        parts=STACKED,
        links=(Link("VSS", (("MN", "VSS"), ("RES", "VSS"), ("RB", "VSS")), 0.4),
               Link("IN", (("MN", "IN"), ("RES", "B1")), 0.4),
               Link("REF", (("RES", "A2"), ("RB", "B")), 0.1)),
        port_pins=STACKED_PORTS),

    # router: the outer mirrors 1 um from a pfet mirror and joined across it
    "sweep_route_over": Assembly(
        parts=(Part("M1", "mirror_n", MIRROR, (0, 0)), Part("M2", "mirror_p", CELLS["mirror_p"], (16.9, 0)),
               Part("M3", "mirror_n", MIRROR, (28.8, 0))),
        links=(Link("VSS", (("M1", "VSS"), ("M3", "VSS")), 1.0),
               Link("BIAS", (("M1", "OUT"), ("M2", "IN"), ("M3", "IN")), 0.2),
               Link("MID", (("M2", "OUT"), ("M3", "OUT")), 0.1265)),
        port_pins=(("IN", "M1", "IN"), ("VDD", "M2", "VDD"), ("VSS", "M1", "VSS"))),

    # router: the lower mirror goes to the top of the resistor array and the upper one to its bottom
    "sweep_route_cross": Assembly(
        parts=(Part("MA", "mirror_n", MIRROR, (0, 0)), Part("MB", "mirror_n", MIRROR, (0, 6)),
               Part("RES", "res_ratio", RATIO, (18, 0))),
        links=(Link("VSS", (("MA", "VSS"), ("MB", "VSS"), ("RES", "VSS")), 2.0),
               Link("INA", (("MA", "IN"), ("RES", "B1")), 0.5),
               Link("INB", (("MB", "IN"), ("RES", "B3")), 0.5)),
        port_pins=(("OUTA", "MA", "OUT"), ("OUTB", "MB", "OUT"), ("VSS", "MA", "VSS"), ("A1", "RES", "A1"),
                   ("A2", "RES", "A2"), ("B2", "RES", "B2"), ("A3", "RES", "A3"))),

    # router: past mim_array, and from its top plate A down to a mirror
    "sweep_route_mim": beside_mim(
        links=(Link("VSS", (("MA", "VSS"), ("MB", "VSS")), 1.0),
               Link("BIAS", (("MA", "IN"), ("MB", "IN")), 0.3),
               Link("TOPA", (("CAP", "TOPA"), ("MB", "OUT")), 0.1)),
        ports=(("BOTA", "CAP", "BOTA"), ("OUTA", "MA", "OUT"), ("TOPB", "CAP", "TOPB"), ("BOTB", "CAP", "BOTB"),
               ("VSS", "MA", "VSS"), ("VSSC", "CAP", "VSS"))),
    "sweep_route_mim_plates": beside_mim(
        links=(Link("VSS", (("MA", "VSS"), ("MB", "VSS")), 1.0),
               Link("BIAS", (("MA", "IN"), ("MB", "IN")), 0.3),
               Link("TOPA", (("CAP", "TOPA"), ("MB", "OUT")), 0.1),
               Link("BOTA", (("CAP", "BOTA"), ("MA", "OUT")), 0.1)),
        ports=(("TOPB", "CAP", "TOPB"), ("BOTB", "CAP", "BOTB"), ("VSS", "MA", "VSS"), ("VSSC", "CAP", "VSS"))),
    "sweep_route_mim_ring": Assembly(
        parts=(Part("MA", "mirror_n", MIRROR, (0, 0)), Part("CAP", "mim_array", MIM, (18, 0))),
        links=(Link("VSS", (("MA", "VSS"), ("CAP", "VSS")), 0.0),),
        port_pins=(("IN", "MA", "IN"), ("OUT", "MA", "OUT"), ("TOPA", "CAP", "TOPA"), ("BOTA", "CAP", "BOTA"),
                   ("TOPB", "CAP", "TOPB"), ("BOTB", "CAP", "BOTB"))),

    # router: mirrors 2 um below and above the resistor array, joined across its met2 links
    "sweep_route_res": Assembly(
        parts=(Part("MA", "mirror_n", MIRROR, (0, -6)), Part("RES", "res_ratio", RATIO, (0, 0)),
               Part("MB", "mirror_n", MIRROR, (0, 12.65))),
        links=(Link("VSS", (("MA", "VSS"), ("MB", "VSS"), ("RES", "VSS")), 1.0),
               Link("BIAS", (("MA", "IN"), ("MB", "IN")), 0.3),
               Link("OUT", (("MA", "OUT"), ("MB", "OUT"), ("RES", "B2")), 0.2)),
        port_pins=(("REF", "RES", "A1"), ("B1", "RES", "B1"), ("A2", "RES", "A2"), ("A3", "RES", "A3"),
                   ("B3", "RES", "B3"), ("VSS", "MA", "VSS"))),
}


# Router cases that must be refused, with a piece of the message that says why. A 3.88 um
# wire (3.5 mA) cannot cover mirror_n's 0.32 um IN strap, which sits 0.14 um from the drain
# columns where a wide wire needs 0.28 um, and a 2.22 um wire cannot land inside a 1.5 um gap.
# res_ratio's A1 pin is 0.26 um tall between two met2 shapes 0.14 um away, and met2 runs only
# vertically, so no wire reaches it on met2 and no via pad fits on it.
REFUSED = {
    "sweep_route_3p5ma": (both_at(3.5), "net IN: no path to terminal met2 (30.315, 0.83, 31.365, 1.09)"),
    "sweep_route_stacked": (Assembly(
        parts=STACKED,
        links=(Link("VSS", (("MN", "VSS"), ("RES", "VSS"), ("RB", "VSS")), 2.0),
               Link("IN", (("MN", "IN"), ("RES", "B1")), 0.4),
               Link("REF", (("RES", "A2"), ("RB", "B")), 0.1)),
        port_pins=STACKED_PORTS), "net VSS: terminal met1 (0.455, 12.26, 15.445, 12.58) is blocked"),
    "sweep_route_res_a1": (Assembly(
        parts=(Part("RES", "res_ratio", RATIO, (0, 0)), Part("MN", "mirror_n", MIRROR, (0, 12.15))),
        links=(Link("REF", (("RES", "A1"), ("MN", "IN")), 0.0),),
        port_pins=(("OUT", "MN", "OUT"), ("VSS", "MN", "VSS"), ("B1", "RES", "B1"), ("VSSR", "RES", "VSS"),
                   ("A2", "RES", "A2"), ("B2", "RES", "B2"), ("A3", "RES", "A3"), ("B3", "RES", "B3"))),
        "net REF: no path to terminal met1 (2.055, 15.81, 13.845, 16.13)"),
}


def main(folder):
    root = Path(folder)
    (root / "gds").mkdir(parents=True, exist_ok=True)
    (root / "cells").mkdir(parents=True, exist_ok=True)
    for name, cell in CASES.items():
        (root / "cells" / f"{name}.spice").write_text(netlist(name, cell))
        draw_cell(name, cell).write(str(root / "gds" / f"{name}.gds"))
    wrong = []
    for name, (cell, reason) in REFUSED.items():
        try:
            draw_cell(name, cell)
        except RoutingError as error:
            if reason in str(error):
                print(f"{name}: refused as it must be: {error}")
                continue
            wrong.append(f"{name}: refused for another reason: {error}")
            continue
        wrong.append(f"{name}: routed, but it must be refused ({reason})")
    for line in wrong:
        print(line)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
