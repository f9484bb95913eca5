"""The library's test cells, each a dataclass with its generator and writers."""

from islib import assembly, inverter, lef, mim, mirror, mos, pnp, resistor, ring, spice
from islib.assembly import Assembly, Link, Part
from islib.inverter import InverterPair
from islib.lna import Lna
from islib.mim import MimArray
from islib.mirror import Mirror
from islib.mos import Mos
from islib.pnp import PnpArray
from islib.resistor import ResistorArray
from islib.ring import GuardedMos

CELLS = {
    "mos_n": Mos("nfet_01v8", w=2, l=0.15, fingers=8),
    "mos_p": Mos("pfet_01v8", w=2, l=0.15, fingers=8),
    "mos_n_l030": Mos("nfet_01v8", w=5, l=0.3, fingers=4),
    "mos_p_l030": Mos("pfet_01v8", w=5, l=0.3, fingers=4),
    "mos_n_m2": Mos("nfet_01v8", w=2, l=0.15, fingers=3, multiplier=2),
    "mos_p_f3": Mos("pfet_01v8", w=1, l=0.15, fingers=3, dummies=2),
    "mos_n_w4": Mos("nfet_01v8", w=4, l=0.15, fingers=24, gate_ends=2),
    "inverter": InverterPair(Mos("nfet_01v8", w=1, l=0.15, fingers=2),
                             Mos("pfet_01v8", w=2, l=0.15, fingers=2)),
    "inverter_m1": InverterPair(Mos("nfet_01v8", w=4, l=0.15, fingers=41),
                                Mos("pfet_01v8", w=4, l=0.15, fingers=19), gates="split"),
    "mirror_n": Mirror("nfet_01v8", w=2, l=1, fingers=2, ratio=(1, 4), pattern="common_centroid"),
    "mirror_p": Mirror("pfet_01v8", w=2, l=1, fingers=2, ratio=(1, 2), pattern="interdigitated"),
    "res_ratio": ResistorArray("res_high_po", w=1.41, l=4, segments=(1, 2, 4)),
    "res_bias": ResistorArray("res_xhigh_po", w=0.69, l=3.3, segments=(2,)),
    "mim_array": MimArray(w=10, l=10, units=(2, 2)),
    "mim_dcblock": MimArray(w=22.2, l=22.2, units=(60,), ring=False),
    "ring_ptap": GuardedMos(Mos("nfet_01v8", w=2, l=0.15, fingers=4), "ptap"),
    "ring_ntap": GuardedMos(Mos("pfet_01v8", w=2, l=0.15, fingers=4), "ntap"),
    "ring_dnw": GuardedMos(Mos("nfet_01v8", w=2, l=0.15, fingers=4), "dnw"),
    "pnp_1x8": PnpArray(emitter=0.68),
    "pnp_1x8_w340": PnpArray(emitter=3.4),
}

# The router's test cell: IN is fed 0.4 mA, so OUT sinks 1.6 mA at the mirror's 1:4 ratio
# and VSS returns 2.0 mA. R1 of res_ratio feeds IN from REF, and R2 and R3 are brought out.
CELLS["route_demo"] = Assembly(
    parts=(Part("MN", "mirror_n", CELLS["mirror_n"], (0, 0)),
           Part("RES", "res_ratio", CELLS["res_ratio"], (22, 0))),
    links=(Link("VSS", (("MN", "VSS"), ("RES", "VSS")), 2.0),
           Link("IN", (("MN", "IN"), ("RES", "B1")), 0.4)),
    port_pins=(("REF", "RES", "A1"), ("OUT", "MN", "OUT"), ("VSS", "MN", "VSS"),
               ("A2", "RES", "A2"), ("B2", "RES", "B2"), ("A3", "RES", "A3"), ("B3", "RES", "B3")),
)


def _draw_assembly(cell, name):
    return assembly.draw(cell, name, draw_cell)


DRAW = {Mos: mos.draw, Mirror: mirror.draw, InverterPair: inverter.draw,
        ResistorArray: resistor.draw, MimArray: mim.draw,
        GuardedMos: ring.draw_guarded, PnpArray: pnp.draw, Assembly: _draw_assembly}


def ports(name):
    return CELLS[name].ports


def draw_cell(name, cell):
    return DRAW[type(cell)](cell, name)


def draw(name):
    return draw_cell(name, CELLS[name])


# cells that have a schematic and no layout yet
SCHEMATICS = {"lna": Lna()}


def netlist(name):
    if name in SCHEMATICS:
        return SCHEMATICS[name].netlist()
    return spice.netlist(name, CELLS[name])


def abstract(name):
    cell = CELLS[name]
    uses = {"VDD": "POWER", "VSS": "GROUND"}
    if isinstance(cell, Mos):
        uses["B"] = "POWER" if cell.is_p else "GROUND"
    return lef.abstract(name, draw(name), uses=uses)
