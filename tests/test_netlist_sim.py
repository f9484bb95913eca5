import re

import pytest

from islib import cells
from islib.inverter import InverterPair
from islib.mirror import Mirror
from islib.mos import Mos
from spice_run import run, setting, values

MOS_DECK = """netlist check of {name}
.lib {lib} tt
.include {netlist}
Xarray d g s b {name}
Xfinger fd g s b {model} L={l} W={w} nf=1
Vd d s {vds}
Vfd fd s {vds}
Vg g s {vgs}
Vs s 0 {vs}
Vb b 0 {vb}
.control
op
print i(Vd) i(Vfd) i(Vb)
.endc
.end
"""

# OUT is held at the voltage of IN, so every unit sees the same bias
MIRROR_DECK = """mirror check of {name}
.lib {lib} tt
.include {netlist}
Xmirror in out rail {name}
Vrail rail 0 {rail}
Iin {feed} 10u
Ehold held 0 in 0 1
Vsense held out 0
.control
op
print v(in) i(Vsense)
.endc
.end
"""

# one nfet and one pfet finger biased from the inverter's own input and output
INVERTER_DECK = """inverter check of {name}
.lib {lib} tt
.include {netlist}
Xpair x x vdd 0 {name}
Vdd vdd 0 1.8
En gd 0 x 0 1
Vn gd nd 0
Xn nd gd 0 0 {n_model} L={n_l} W={n_w} nf=1
Xswing in y swing 0 {name}
Vswing swing 0 1.8
Vin in 0 0
.control
op
print v(x) i(Vdd) i(Vn)
dc Vin 0 1.8 1.8
print v(y)
.endc
.end
"""


def named(kind):
    return [name for name, cell in cells.CELLS.items() if isinstance(cell, kind)]


@pytest.mark.parametrize("name", named(Mos))
def test_array_conducts_as_its_fingers(tmp_path, name):
    """The array carries exactly fingers x multiplier times one finger's current, in the same direction."""
    mos = cells.CELLS[name]
    sign = -1 if mos.is_p else 1
    deck = MOS_DECK.format(**setting(tmp_path, name), model=mos.model, l=mos.l, w=mos.w,
                           vds=sign * 0.9, vgs=sign * 1.8, vs=0.9 if mos.is_p else 0,
                           vb=1.8 if mos.is_p else 0)
    current = values(run(tmp_path, deck), ["i(vd)", "i(vfd)", "i(vb)"])
    assert abs(current["i(vfd)"]) > 1e-5
    assert current["i(vd)"] == pytest.approx(mos.active * current["i(vfd)"], rel=1e-3)


@pytest.mark.parametrize("name", named(Mirror))
def test_mirror_holds_its_ratio(tmp_path, name):
    """10 uA into IN gives B/A times 10 uA at OUT, sunk by an nfet mirror and sourced by a pfet one."""
    mirror = cells.CELLS[name]
    feed = "rail in" if not mirror.is_p else "in 0"
    rail = 1.8 if mirror.is_p else 0
    output = run(tmp_path, MIRROR_DECK.format(**setting(tmp_path, name), feed=feed, rail=rail))
    found = values(output, ["v(in)", "i(vsense)"])
    inputs, outputs = mirror.ratio
    assert found["i(vsense)"] == pytest.approx((1 if not mirror.is_p else -1) * 10e-6 * outputs / inputs,
                                               rel=1e-3)
    # the diode sits a threshold or more from its rail
    assert 0.4 < abs(found["v(in)"] - rail) < 1.4


@pytest.mark.parametrize("name", named(InverterPair))
def test_inverter_draws_its_fingers_current_and_swings(tmp_path, name):
    pair = cells.CELLS[name]
    deck = INVERTER_DECK.format(**setting(tmp_path, name), n_model=pair.n.model, n_l=pair.n.l, n_w=pair.n.w)
    output = run(tmp_path, deck)
    found = values(output, ["v(x)", "i(vdd)", "i(vn)"])
    assert 0.6 < found["v(x)"] < 1.2
    assert -found["i(vdd)"] == pytest.approx(pair.n.active * found["i(vn)"], rel=1e-3)
    swing = [float(value) for value in re.findall(r"^\d+\s+\S+\s+(\S+)\s*$", output, re.MULTILINE)]
    assert len(swing) == 2, output
    assert swing[0] > 1.75 and swing[1] < 0.05
