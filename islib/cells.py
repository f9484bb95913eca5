"""The library's test cells, each a dataclass with its generator and writers."""

from islib import lef, mos, spice
from islib.mos import Mos

CELLS = {
    "mos_n": Mos("nfet_01v8", w=2, l=0.15, fingers=8),
    "mos_p": Mos("pfet_01v8", w=2, l=0.15, fingers=8),
    "mos_n_l030": Mos("nfet_01v8", w=5, l=0.3, fingers=4),
    "mos_p_l030": Mos("pfet_01v8", w=5, l=0.3, fingers=4),
    "mos_n_m2": Mos("nfet_01v8", w=2, l=0.15, fingers=3, multiplier=2),
    "mos_p_f3": Mos("pfet_01v8", w=1, l=0.15, fingers=3, dummies=2),
}


def draw(name):
    return mos.draw(CELLS[name], name)


def netlist(name):
    return spice.mos_cell(name, CELLS[name])


def abstract(name):
    cell = CELLS[name]
    body = "POWER" if cell.is_p else "GROUND"
    return lef.abstract(name, draw(name), uses={"B": body})
