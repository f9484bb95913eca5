"""The noise-cancelling LNA: its Lna dataclass and the schematic built from library cells."""

import math
from dataclasses import dataclass, fields

from islib import spice
from islib.inverter import InverterPair
from islib.mim import MimArray
from islib.mos import Mos
from islib.params import check_int
from islib.resistor import ResistorArray

PORTS = ("RFIN", "RFOUT", "IBIAS", "IB2", "VDD", "VSS")

# every RF finger is 4 um, so the gate resistance stays near its two-ended figure
FINGER = 4.0

# bias mirrors: units of two fingers of 2/1 um, away from the RF path
BIAS_W, BIAS_L, BIAS_FINGERS = 2.0, 1.0, 2


@dataclass(frozen=True)
class Lna:
    """Every size and value of the LNA. Counts are fingers of 4 um unless the name says units.

    A capacitor is a count of square MiM units of a side in um, a resistor a segment length in
    um. Replicas and diodes are one finger of the device that they bias.
    """
    m1n_fingers: int = 41
    m1p_fingers: int = 19
    m2_fingers: int = 28
    sink_fingers: int = 42
    m3n_fingers: int = 70
    m3c_fingers: int = 138
    m3p_fingers: int = 50
    stack_l: float = 4.0
    stack_w: float = 2.0

    # bias legs from IBIAS, in mirror units of IBIAS each
    m1p_units: int = 5
    m3p_units: int = 3
    m3n_units: int = 3

    rf_segments: int = 2
    rf_l: float = 0.51
    rl3_l: float = 2.07
    bias_l: float = 6.0
    cascode_l: float = 5.0
    cascode_segments: tuple = (2, 6)

    cf_units: int = 10
    cf_w: float = 25.75
    c1n_units: int = 4
    c1n_w: float = 25.75
    c1p_units: int = 2
    c1p_w: float = 20.85
    c2_units: int = 32
    c2_w: float = 25.75
    c3n_units: int = 7
    c3n_w: float = 25.05
    c3p_units: int = 3
    c3p_w: float = 24.05
    decap_units: int = 2
    decap_w: float = 20.0

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.type is int or isinstance(item.default, int):
                check_int(item.name, value, 1, 400)
        self.groups()

    def groups(self):
        """(name, cell, nets) of every group, nets mapping the cell's ports to the LNA's."""
        n, p = "nfet_01v8", "pfet_01v8"
        mos = lambda device, w, l, count: Mos(device, w=w, l=l, fingers=count)
        bias = lambda device, units: Mos(device, w=BIAS_W, l=BIAS_L, fingers=units * BIAS_FINGERS)
        resistor = lambda device, w, l, segments: ResistorArray(device, w=w, l=l, segments=segments)
        mim = lambda units, w: MimArray(w=w, l=w, units=(units,), ring=False)
        xhigh = resistor("res_xhigh_po", 0.35, self.bias_l, (1,))
        decap = mim(self.decap_units, self.decap_w)
        rails = {"VSS": "VSS"}
        return (
            # input couplings, each met3 plate on the gate side
            ("C1N", mim(self.c1n_units, self.c1n_w), {"TOP": "RFIN", "BOT": "G1N"}),
            ("C1P", mim(self.c1p_units, self.c1p_w), {"TOP": "RFIN", "BOT": "G1P"}),
            ("C3N", mim(self.c3n_units, self.c3n_w), {"TOP": "RFIN", "BOT": "G3N"}),
            ("C3P", mim(self.c3p_units, self.c3p_w), {"TOP": "RFIN", "BOT": "G3P"}),
            # R_F from RFIN, and C_F with its met3 plate on X1, so that no plate loads RFIN through it
            ("RF", resistor("res_high_po", 5.73, self.rf_l, (self.rf_segments,)), {"A": "RFIN", "B": "F", **rails}),
            ("CF", mim(self.cf_units, self.cf_w), {"TOP": "F", "BOT": "X1"}),
            ("RIN", xhigh, {"A": "RFIN", "B": "VSS", **rails}),

            # M1 and its bias
            ("M1", InverterPair(mos(n, FINGER, 0.15, self.m1n_fingers), mos(p, FINGER, 0.15, self.m1p_fingers),
                                gates="split"),
             {"INN": "G1N", "INP": "G1P", "OUT": "X1", "VDD": "VDD", "VSS": "VSS"}),
            ("RB1N", xhigh, {"A": "X1", "B": "G1N", **rails}),
            ("RB1P", xhigh, {"A": "B1P", "B": "G1P", **rails}),
            ("R1P", mos(p, FINGER, 0.15, 1), {"D": "B1P", "G": "B1P", "S": "VDD", "B": "VDD"}),

            # M2, its source coupling and sink, and the VG2 stack
            ("C2", mim(self.c2_units, self.c2_w), {"TOP": "X1", "BOT": "S2"}),
            ("M2", mos(n, FINGER, 0.3, self.m2_fingers), {"D": "RFOUT", "G": "VG2", "S": "S2", "B": "VSS"}),
            ("SINK", mos(n, FINGER, 0.5, self.sink_fingers), {"D": "S2", "G": "GK", "S": "VSS", "B": "VSS"}),
            ("D2", mos(n, FINGER, 0.5, 1), {"D": "IB2", "G": "IB2", "S": "VSS", "B": "VSS"}),
            ("RBK", xhigh, {"A": "IB2", "B": "GK", **rails}),
            ("CK", decap, {"TOP": "GK", "BOT": "VSS"}),
            ("L2", mos(n, FINGER, 0.5, 1), {"D": "P2", "G": "IB2", "S": "VSS", "B": "VSS"}),
            ("P2", bias(p, 1), {"D": "P2", "G": "P2", "S": "VDD", "B": "VDD"}),
            ("O2", bias(p, 2), {"D": "VG2R", "G": "P2", "S": "VDD", "B": "VDD"}),
            ("R2", mos(n, FINGER, 0.3, 1), {"D": "VG2R", "G": "VG2R", "S": "S2R", "B": "VSS"}),
            ("T2", Mos(n, w=self.stack_w, l=self.stack_l, fingers=1),
             {"D": "S2R", "G": "VG2R", "S": "VSS", "B": "VSS"}),
            ("RBG2", xhigh, {"A": "VG2R", "B": "VG2", **rails}),
            ("CG2", decap, {"TOP": "VG2", "BOT": "VSS"}),

            # M3 in current reuse, with the cascode gate on a divider
            ("M3N", mos(n, FINGER, 0.15, self.m3n_fingers), {"D": "C3", "G": "G3N", "S": "VSS", "B": "VSS"}),
            ("M3C", mos(n, FINGER, 0.15, self.m3c_fingers), {"D": "RFOUT", "G": "VCAS", "S": "C3", "B": "VSS"}),
            ("M3P", mos(p, FINGER, 0.15, self.m3p_fingers), {"D": "RFOUT", "G": "G3P", "S": "VDD", "B": "VDD"}),
            ("RB3N", xhigh, {"A": "B3N", "B": "G3N", **rails}),
            ("RB3P", xhigh, {"A": "B3P", "B": "G3P", **rails}),
            ("R3N", mos(n, FINGER, 0.15, 1), {"D": "B3N", "G": "B3N", "S": "VSS", "B": "VSS"}),
            ("R3P", mos(p, FINGER, 0.15, 1), {"D": "B3P", "G": "B3P", "S": "VDD", "B": "VDD"}),
            ("RCAS", resistor("res_xhigh_po", 0.35, self.cascode_l, self.cascode_segments),
             {"A1": "VDD", "B1": "VCAS", "A2": "VCAS", "B2": "VSS", **rails}),
            ("CCAS", decap, {"TOP": "VCAS", "BOT": "VSS"}),
            ("RL3", resistor("res_high_po", 5.73, self.rl3_l, (2, 2)),
             {"A1": "VDD", "B1": "RFOUT", "A2": "VDD", "B2": "RFOUT", **rails}),

            # IBIAS mirror and its legs
            ("MB", bias(n, 1), {"D": "IBIAS", "G": "IBIAS", "S": "VSS", "B": "VSS"}),
            ("L1P", bias(n, self.m1p_units), {"D": "B1P", "G": "IBIAS", "S": "VSS", "B": "VSS"}),
            ("L3P", bias(n, self.m3p_units), {"D": "B3P", "G": "IBIAS", "S": "VSS", "B": "VSS"}),
            ("LPB", bias(n, 1), {"D": "PB", "G": "IBIAS", "S": "VSS", "B": "VSS"}),
            ("PB", bias(p, 1), {"D": "PB", "G": "PB", "S": "VDD", "B": "VDD"}),
            ("O3N", bias(p, self.m3n_units), {"D": "B3N", "G": "PB", "S": "VDD", "B": "VDD"}),
        )

    def lines(self):
        lines = []
        for name, cell, nets in self.groups():
            lines.append(f"* {name}")
            missing = set(cell.ports) - set(nets)
            if missing:
                raise ValueError(f"{name}: the cell's ports {sorted(missing)} are not mapped to nets of the LNA")
            lines += [_renamed(line, name, nets) for line in spice.device_lines(cell)]
        return lines

    def netlist(self):
        return spice.subcircuit("lna", PORTS, self.lines()).replace(
            "edit the generator, not this file", "edit islib/lna.py, not this file")


def _renamed(line, group, nets):
    """A cell's device line with its instance named after the group and its nodes mapped.

    A node that is not one of the cell's ports stays inside the group, under the group's name.
    """
    words = line.split()
    model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
    nodes = [nets.get(node, f"{group}_{node}") for node in words[1:model]]
    return " ".join([f"X{group}_{words[0][1:]}", *nodes, *words[model:]])


def mim_side(capacitance, units, density):
    """The side in um of a square unit for a capacitance split into units, at a density in F/um²."""
    return math.sqrt(capacitance / units / density)
