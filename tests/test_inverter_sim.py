import re

import pytest

from islib import cells
from islib.inverter import InverterPair
from spice_run import run, setting, values

# every input and OUT on one node, so the pair sits at its own switching point
PAIR_DECK = """inverter pair {name} at its switching point
.lib {lib} tt
.include {netlist}
Xpair {pins} {name}
Vdd vdd 0 1.8
.control
op
print v(x) i(Vdd)
.endc
.end
"""

# one kit finger of each half, alone, at the bias that the pair found
FINGER_DECK = """kit fingers at the bias of {name}
.lib {lib} tt
Xn nd ng 0 0 {n_model} L={n_l} W={n_w} nf=1
Xp pd pg vdd vdd {p_model} L={p_l} W={p_w} nf=1
Vdd vdd 0 1.8
Vng ng 0 {bias}
Vnd nd 0 {bias}
Vpg pg 0 {bias}
Vpd pd 0 {bias}
.control
op
print i(Vnd) i(Vpd)
.endc
.end
"""

SWING_DECK = """inverter pair {name} swing
.lib {lib} tt
.include {netlist}
Xpair {pins} {name}
Vdd vdd 0 1.8
Vin in 0 0
.control
dc Vin 0 1.8 1.8
print v(y)
.endc
.end
"""

NAMES = sorted(name for name, cell in cells.CELLS.items() if isinstance(cell, InverterPair))


def pins(pair, gate, out):
    """Nodes on the pair's ports in their order: every input on `gate`."""
    nodes = {"OUT": out, "VDD": "vdd", "VSS": "0"}
    return " ".join(nodes.get(port, gate) for port in pair.ports)


@pytest.mark.parametrize("name", NAMES)
def test_pair_current_matches_kit_fingers(tmp_path, name):
    """The pair's supply current equals active fingers times one kit finger, for each half."""
    pair = cells.CELLS[name]
    found = values(run(tmp_path, PAIR_DECK.format(**setting(tmp_path, name), pins=pins(pair, "x", "x"))),
                   ["v(x)", "i(vdd)"])
    assert 0.5 < found["v(x)"] < 1.3
    supply = -found["i(vdd)"]

    alone = tmp_path / "alone"
    alone.mkdir()
    deck = FINGER_DECK.format(**setting(alone, name), bias=f"{found['v(x)']:.9g}",
                              n_model=pair.n.model, n_l=pair.n.l, n_w=pair.n.w,
                              p_model=pair.p.model, p_l=pair.p.l, p_w=pair.p.w)
    fingers = values(run(alone, deck), ["i(vnd)", "i(vpd)"])
    assert supply == pytest.approx(-pair.n.active * fingers["i(vnd)"], rel=1e-3)
    assert supply == pytest.approx(pair.p.active * fingers["i(vpd)"], rel=1e-3)


@pytest.mark.parametrize("name", NAMES)
def test_pair_swings_rail_to_rail(tmp_path, name):
    pair = cells.CELLS[name]
    output = run(tmp_path, SWING_DECK.format(**setting(tmp_path, name), pins=pins(pair, "in", "y")))
    swing = [float(value) for value in re.findall(r"^\d+\s+\S+\s+(\S+)\s*$", output, re.MULTILINE)]
    assert len(swing) == 2, output
    assert swing[0] > 1.75 and swing[1] < 0.05
