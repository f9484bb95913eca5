import os
import re
from pathlib import Path

import pytest

from islib import cells
from islib.lna import PORTS, Lna
from spice_run import run, values
from test_mim import hand_capacitance
from islib.mim import MimArray

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "lna.spice"

# Hand value of one segment at tt from the kit's continuous models (models_resistors.spice):
# res_high_po has one head of 345.8312 ohm·um over (w - 0.001 + 0.1558) and a body of
# 325 ohm/sq over l + 0.247 by w - 0.001; res_xhigh_po has two heads of 188.2 ohm·um over
# (w_eff + 1.41) and a body of 2000 ohm/sq over l - 0.0592 by w_eff, where w_eff is
# w - 0.056 - 0.0672·(0.69 - w) under 0.69 um.
def segment_ohms(model, l):
    width = float(re.search(r"_(\d+)p(\d+)$", model).group(0)[1:].replace("p", "."))
    if "xhigh" in model:
        w_eff = width - 0.056 - 0.0672 * max(0.69 - width, 0)
        return 2 * 188.2 / (w_eff + 1.41) + 2000 * (l - 0.0592) / w_eff
    return 345.8312 / (width - 0.001 + 0.1558) + 325 * (l + 0.247) / (width - 0.001)


def groups(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            found.setdefault(line.split("_")[0][1:], []).append(line)
    return found


def test_committed_netlist_is_the_generator_s():
    assert NETLIST.read_text() == cells.netlist("lna")


def test_ports_and_no_multiplier():
    text = NETLIST.read_text()
    assert f".subckt lna {' '.join(PORTS)}" in text
    assert not re.search(r"\bm\s*=", text)
    assert all(line.split()[-1] != "lna" for line in text.splitlines() if line.startswith("X"))


RESISTORS = {  # group, the two nets it joins, and its segments as (in series, in parallel)
    "RF": ("RFIN", "F", 2, 1),
    "RL3": ("VDD", "RFOUT", 2, 2),
    "RIN": ("RFIN", "VSS", 1, 1),
    "RB1N": ("X1", "G1N", 1, 1),
    "RB1P": ("B1P", "G1P", 1, 1),
    "RBK": ("IB2", "GK", 1, 1),
    "RBG2": ("VG2R", "VG2", 1, 1),
    "RB3N": ("B3N", "G3N", 1, 1),
    "RB3P": ("B3P", "G3P", 1, 1),
}


def deck(lines, drive, ground):
    """1 V on one net at 1 MHz, the other net and the bodies grounded, over the group's lines alone."""
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    body = []
    for line in lines:
        words = line.split()
        model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        nodes = ["drive" if node == drive else "0" if node in (ground, "VSS") else node
                 for node in words[1:model]]
        body.append(" ".join([words[0], *nodes, *words[model:]]))
    return f"""group check
.lib {lib} tt
{chr(10).join(body)}
Vdrive drive 0 dc 1 ac 1
.control
op
let ohm = -1/i(vdrive)
print ohm
ac lin 1 1meg 1meg
let farad = mag(i(vdrive))/(2*pi*1e6)
print farad
.endc
.end
"""


@pytest.mark.parametrize("group", sorted(RESISTORS))
def test_resistor_against_hand(tmp_path, group):
    first, second, series, parallel = RESISTORS[group]
    lines = [line for line in groups(NETLIST.read_text())[group] if "_D" not in line.split()[0]]
    assert len(lines) == series * parallel
    words = lines[0].split()
    length = float(re.search(r"l=(\S+)", lines[0]).group(1))
    hand = segment_ohms(words[4], length) * series / parallel
    found = values(run(tmp_path, deck(lines, first, second)), ["ohm"])["ohm"]
    assert found == pytest.approx(hand, rel=0.01)


def test_cascode_divider(tmp_path):
    """VCAS sits at 6/8 of VDD: two segments above it and six below."""
    lines = [line for line in groups(NETLIST.read_text())["RCAS"] if "_D" not in line.split()[0]]
    text = run(tmp_path, deck(lines, "VDD", "VSS").replace("let ohm", "let vcas = v(vcas)\nprint vcas\nlet ohm"))
    assert values(text, ["vcas"])["vcas"] == pytest.approx(0.75, rel=1e-3)


CAPACITORS = {"C1N": ("RFIN", "G1N"), "C1P": ("RFIN", "G1P"), "C3N": ("RFIN", "G3N"), "C3P": ("RFIN", "G3P"),
              "CF": ("F", "X1"), "C2": ("X1", "S2"), "CK": ("GK", "VSS"), "CG2": ("VG2", "VSS"),
              "CCAS": ("VCAS", "VSS")}


@pytest.mark.parametrize("group", sorted(CAPACITORS))
def test_capacitor_against_hand(tmp_path, group):
    top, bottom = CAPACITORS[group]
    lines = groups(NETLIST.read_text())[group]
    side = float(re.search(r"w=(\S+)", lines[0]).group(1))
    hand = hand_capacitance(MimArray(w=side, l=side, units=(len(lines),), ring=False), len(lines))
    found = values(run(tmp_path, deck(lines, top, bottom)), ["farad"])["farad"]
    assert found == pytest.approx(hand, rel=0.02)


def test_plan_values():
    """The hand values of the design's passives, against the figures that doc/lna_design.md gives."""
    lna = Lna()
    assert segment_ohms("sky130_fd_pr__res_high_po_5p73", lna.rf_l) * 2 == pytest.approx(203.4, abs=0.5)
    assert segment_ohms("sky130_fd_pr__res_xhigh_po_0p35", lna.bias_l) == pytest.approx(44.0e3, rel=0.01)
