import re

import pytest

from islib import cells
from islib.measure import mirror as measure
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

# OUT is swept over the mirror's window while 10 uA flows into IN
MIRROR_DECK = """mirror window check of {name} at {corner}
.lib {lib} {process}
.temp {temperature}
.include {netlist}
Xmirror in out rail {name}
Vrail rail 0 {rail}
Iin {feed} 10u
Vout out 0 {low}
.control
dc Vout {low} {high} {step}
print v(in) i(Vout)
.endc
.end
"""

# one output finger of the kit device at the mirror's V_GS and mid-window V_DS
FINGER_DECK = """output conductance of one {model} finger
.lib {lib} {process}
.temp {temperature}
Xfinger d g 0 0 {model} L={l} W={w} nf=1
Vd d 0 {vds}
Vg g 0 {vgs}
.control
op
print i(Vd) @m.xfinger.m{model}[gds]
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


MIRROR_CORNERS = {"tt": ("tt", 27), "ss_hot": ("ss", 125), "ff_cold": ("ff", -40)}
MIRROR_STEP = 0.05
MIRROR_INPUT = 10e-6


def sweep_mirror(tmp_path, name, corner):
    """V(IN) and the (V_OUT, I_OUT) points of the mirror's window, I_OUT in the mirror's direction."""
    mirror = cells.CELLS[name]
    low, high = measure.WINDOWS[mirror.device]
    process, temperature = MIRROR_CORNERS[corner]
    deck = MIRROR_DECK.format(**setting(tmp_path, name), corner=corner, process=process,
                              temperature=temperature, rail=1.8 if mirror.is_p else 0,
                              feed="in 0" if mirror.is_p else "rail in", low=low, high=high,
                              step=MIRROR_STEP)
    output = run(tmp_path, deck)
    rows = re.findall(r"^(\d+)\t(\S+)\t(\S+)\t(\S+)\t?$", output, re.MULTILINE)
    count = round((high - low) / MIRROR_STEP) + 1
    assert [int(row[0]) for row in rows] == list(range(count)), output
    diode = {row[2] for row in rows}
    assert len(diode) == 1, output

    # the source on OUT carries the sunk current out of its + node
    sign = 1 if mirror.is_p else -1
    points = [(float(row[1]), sign * float(row[3])) for row in rows]
    return float(diode.pop()), points


@pytest.fixture(scope="module")
def mirror_sweeps(tmp_path_factory):
    """One ngspice run per mirror and corner, shared by the tests that read it."""
    found = {}

    def sweep(name, corner):
        if (name, corner) not in found:
            found[name, corner] = sweep_mirror(tmp_path_factory.mktemp(f"{name}_{corner}"), name, corner)
        return found[name, corner]
    return sweep


@pytest.mark.parametrize("corner", MIRROR_CORNERS)
@pytest.mark.parametrize("name", named(Mirror))
def test_mirror_holds_its_ratio_over_its_window(mirror_sweeps, name, corner):
    """10 uA into IN gives B/A times 10 uA at OUT within the tolerance over the whole output window."""
    mirror = cells.CELLS[name]
    rail = 1.8 if mirror.is_p else 0
    diode, points = mirror_sweeps(name, corner)
    inputs, outputs = mirror.ratio
    measure.check(name, corner, points, MIRROR_INPUT, outputs / inputs, measure.WINDOWS[mirror.device],
                  measure.TOLERANCE, rail=rail)

    # every unit sees the same bias where OUT crosses V(IN), so the ratio is exact there
    voltages = [voltage for voltage, _ in points]
    assert voltages[0] < diode < voltages[-1]
    index = next(index for index, voltage in enumerate(voltages) if voltage > diode)
    (v0, i0), (v1, i1) = points[index - 1], points[index]
    matched = i0 + (i1 - i0) * (diode - v0) / (v1 - v0)
    assert matched == pytest.approx(MIRROR_INPUT * outputs / inputs, rel=1e-3)

    # the diode sits a threshold or more from its rail
    assert 0.4 < abs(diode - rail) < 1.4


def test_mirror_output_resistance_matches_the_kit_device(tmp_path, mirror_sweeps):
    """r_out of mirror_n's fit at tt against 1/g_ds of one kit finger, shared by the output fingers."""
    mirror = cells.CELLS["mirror_n"]
    low, high = measure.WINDOWS[mirror.device]
    diode, points = mirror_sweeps("mirror_n", "tt")
    inputs, outputs = mirror.ratio
    fitted = measure.measure(points, MIRROR_INPUT, outputs / inputs, (low, high)).r_out

    model = mirror.plan().model
    deck = FINGER_DECK.format(**setting(tmp_path, "mirror_n"), process="tt", temperature=27, model=model,
                              l=mirror.l, w=mirror.w, vds=(low + high) / 2, vgs=diode)
    found = values(run(tmp_path, deck), ["i(vd)", f"@m.xfinger.m{model}[gds]"])
    output_fingers = outputs * mirror.fingers
    kit = 1 / (found[f"@m.xfinger.m{model}[gds]"] * output_fingers)
    assert -found["i(vd)"] * output_fingers == pytest.approx(MIRROR_INPUT * outputs / inputs, rel=0.05)
    assert 0.75 < fitted / kit < 1.33, (fitted, kit)
