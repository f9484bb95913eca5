import math
import os
import re
import sys
from pathlib import Path

import pytest

from islib import cells
from islib.mos import Mos, gate_finger, gate_resistance, magic_tech, poly_figures, two_end_finger

SHEET, CONTACT = 48.2, 152.0


def test_kit_figures_from_magic():
    """resist (allpolynonres)/active 48200 and contact pc,xpc 152000, in milliohms."""
    assert poly_figures(magic_tech()) == (SHEET, CONTACT)


def test_mos_n_w4_by_hand():
    """W 4 um, L 0.15 um, 24 fingers.

    Top: the drain columns' met1 ends at 3.945 um, the drain strap runs 4.085 to 4.405 and the
    gate strap 4.545 to 4.865, so the bar's licon starts at 4.62 um, 0.62 um above the
    diffusion. Bottom: the dummy contacts sit at -0.375 to -0.205 um, and the bar's npc keeps
    npc.2 from theirs, so its licon ends at -0.375 - 0.1 - 0.27 - 0.1 = -0.845 um.
    """
    finger = gate_finger(cells.CELLS["mos_n_w4"])
    assert (finger.w, finger.l, finger.top, finger.bottom) == (4.0, 0.15, 0.62, 0.845)

    line = 48.2 * 4 / 0.15                     # 1285.33 ohm
    top = 152 + 48.2 * 0.62 / 0.15             # 351.23 ohm
    bottom = 152 + 48.2 * 0.845 / 0.15         # 423.53 ohm
    one_end = (top + line / 3) / 24            # (351.23 + 428.44) / 24 = 32.49 ohm
    share = (bottom + line / 2) / (top + bottom + line)     # 1066.19 / 2060.09 = 0.5175
    two_ends = (share * top + share * line / 2 - line / 6) / 24   # (181.78 + 332.61 - 214.22) / 24 = 12.51 ohm

    found = gate_resistance(cells.CELLS["mos_n_w4"], SHEET, CONTACT)
    assert found.one_end == pytest.approx(one_end, rel=1e-12)
    assert found.two_ends == pytest.approx(two_ends, rel=1e-12)
    assert (round(found.one_end, 2), round(found.two_ends, 2)) == (32.49, 12.51)


def test_distributed_part_falls_to_a_quarter():
    found = gate_resistance(cells.CELLS["mos_n_w4"], SHEET, CONTACT)
    assert found.distributed_one_end == pytest.approx(48.2 * 4 / 0.15 / 3 / 24, rel=1e-12)
    assert found.distributed_two_ends == pytest.approx(found.distributed_one_end / 4, rel=1e-12)


def test_two_ends_equal_ends_by_the_plain_formula():
    assert two_end_finger(300, 300, 1200) == pytest.approx((300 + 1200 / 6) / 2, rel=1e-12)


def ladder(top, bottom, line, nodes=2000):
    """Mean drop per ampere over a ladder of `nodes` equal sinks along the line, solved node by node."""
    step = line / nodes
    ends = (1 / (top + step / 2), 1 / (bottom + step / 2))
    diagonal = [2 / step] * nodes
    diagonal[0] += ends[0] - 1 / step
    diagonal[-1] += ends[1] - 1 / step
    load = [-1 / nodes] * nodes

    # tridiagonal elimination, every off-diagonal -1/step
    for index in range(1, nodes):
        factor = (-1 / step) / diagonal[index - 1]
        diagonal[index] -= factor * (-1 / step)
        load[index] -= factor * load[index - 1]
    volts = [0.0] * nodes
    volts[-1] = load[-1] / diagonal[-1]
    for index in range(nodes - 2, -1, -1):
        volts[index] = (load[index] + volts[index + 1] / step) / diagonal[index]
    return -sum(volts) / nodes


@pytest.mark.parametrize("top, bottom", [(100, 400), (400, 100), (0, 0)])
def test_two_ends_against_a_ladder(top, bottom):
    assert two_end_finger(top, bottom, 1200) == pytest.approx(ladder(top, bottom, 1200), rel=1e-6)


def test_one_end_against_a_ladder():
    """A bottom end of very high resistance leaves the top alone: R + line/3."""
    assert ladder(300, 1e12, 1200) == pytest.approx(300 + 1200 / 3, rel=1e-6)


def test_one_gate_end_mos_still_gets_both_figures():
    one = gate_resistance(Mos("nfet_01v8", w=4, l=0.15, fingers=24), SHEET, CONTACT)
    assert one == gate_resistance(cells.CELLS["mos_n_w4"], SHEET, CONTACT)


@pytest.mark.parametrize("name, value", [
    ("sheet", 0), ("sheet", -1e-9), ("contact", 0), ("contact", -152),
    ("sheet", True), ("contact", "152"), ("sheet", math.nan), ("contact", None),
])
def test_resistance_outside_its_domain(name, value):
    figures = {"sheet": SHEET, "contact": CONTACT, name: value}
    with pytest.raises(ValueError, match=f"^{name}: "):
        gate_resistance(cells.CELLS["mos_n_w4"], **figures)


def test_smallest_figures_pass():
    found = gate_resistance(cells.CELLS["mos_n_w4"], 1e-9, 1e-9)
    assert found.one_end > found.two_ends > 0


def test_not_a_mos():
    with pytest.raises(ValueError, match="^mos: "):
        gate_resistance(cells.CELLS["ring_ptap"], SHEET, CONTACT)


def test_missing_tech_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        poly_figures(tmp_path / "nokit.tech")


GOOD = """tech
end

extract
 style ngspice variants (),(orig),(hrhc)
variants (),(orig)
 resist (allpolynonres)/active   48200
 contact pc,xpc			152000
variants (hrhc)
 resist (allpolynonres)/active   56400
 contact pc,xpc			200000
variants *
 contact mcon			  9300
end
"""


def test_default_variant_is_read(tmp_path):
    path = tmp_path / "probe.tech"
    path.write_text(GOOD)
    assert poly_figures(path) == (SHEET, CONTACT)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("48200", "48.2k"), "poly sheet resistance '48.2k' is not a whole number"),
    (GOOD.replace("152000", "0", 1), "poly contact resistance '0' is not a whole number"),
    (GOOD.replace(" resist (allpolynonres)/active   48200\n", ""), "0 values of the poly sheet resistance"),
    (GOOD.replace("pc,xpc", "pc"), "0 values of the poly contact resistance"),
    (GOOD.replace("variants (hrhc)", "variants (),(hrhc)"), "2 values of the poly sheet resistance"),
    (GOOD.replace("extract\n", "extraction\n"), "no extract section"),
    ("", "no extract section"),
])
def test_garbled_tech_file(tmp_path, text, message):
    path = tmp_path / "probe.tech"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        poly_figures(path)


# gate resistance study

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies" / "gate_resistance"))
import gate  # noqa: E402

EXTRACTED = """* hand-written in the form of Magic's RC extraction, two active fingers and a dummy
.subckt probe G D S B
X0 D.t0 G.t0 S.t0 B.t0 sky130_fd_pr__nfet_01v8 w=4 l=0.15
X1 D.t1 G.t1 S.t1 B.t1 sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 S.t2 B.t2 B.t3 B.t4
+ sky130_fd_pr__nfet_01v8 w=4 l=0.15
R0 G G.n0 10
R1 G.n0 G.t0 100
R2 G.n0 G.t1 100
R3 G.t0 G.n1 300
R4 G.n1 G.t1 300
R5 B B.t0 1
C0 G B 1f
.ends
"""
MODEL = "sky130_fd_pr__nfet_01v8"


def study(text, active=2):
    return gate.gate_ohms(*gate.parse(text, MODEL, terminals=4), active)


def test_study_ties_the_gates_together():
    """10 ohm, then the two 100 ohm branches in parallel; G.n1 only joins the tied gates."""
    assert study(EXTRACTED) == pytest.approx(10 + 50)


@pytest.mark.parametrize("old, new, message", [
    ("R0 G G.n0 10", "R0 G G.n0 10ohm", "unparsed value '10ohm'"),
    ("C0 G B 1f", ".option scale=1u", "unparsed line: .option"),
    ("R5 B B.t0 1", "R5 B B.t0", "unparsed resistor"),
    ("X1 D.t1 G.t1 S.t1 B.t1 sky130_fd_pr__nfet_01v8", "X1 D.t1 G.t1 S.t1 B.t1 sky130_fd_pr__pfet_01v8",
     "unexpected device"),
    (".subckt probe G D S B", ".subckt probe A D S B", "G: not a port"),
    (".subckt probe G D S B\n", "", "no .subckt line"),
    (".ends", ".subckt other G\n.ends", "a second .subckt"),
    ("X1 D.t1 G.t1", "X1 D.t1 B.t5", "1 gate terminals on G, not 2"),
    ("R2 G.n0 G.t1 100\nR3 G.t0 G.n1 300\nR4 G.n1 G.t1 300\n", "", "G: no wire resistor reaches G.t1"),
    ("R4 G.n1 G.t1 300", "R4 G.n1 S.t1 300", "wire resistor G.n1 S.t1 joins two nets"),
    ("R0 G G.n0 10", "R0 G G.n5 10", "G: not joined to gates"),
    ("R0 G G.n0 10", "R0 G G.n0 0", "wire resistor G G.n0 of 0.0 ohm"),
])
def test_study_refuses_a_garbled_netlist(old, new, message):
    assert old in EXTRACTED
    with pytest.raises(gate.StudyError, match=re.escape(message)):
        study(EXTRACTED.replace(old, new))


def test_study_centred_hand_figures():
    """Half the channel, 642.67 ohm, in series with each end: 993.89 ohm at the top, 1066.19 at the bottom."""
    top = 152 + 48.2 * 0.62 / 0.15 + 48.2 * 4 / 0.15 / 2
    bottom = 152 + 48.2 * 0.845 / 0.15 + 48.2 * 4 / 0.15 / 2
    one, two = gate.centred(cells.CELLS["mos_n_w4"], SHEET, CONTACT)
    assert one == pytest.approx(top / 24, rel=1e-12)
    assert two == pytest.approx(top * bottom / (top + bottom) / 24, rel=1e-12)


@pytest.mark.parametrize("script, message", [
    ("echo 'extraction finished'\nexit 1\n", "mos_n_w4_ends1: Magic failed"),
    ("echo 'extraction finished'\n", "mos_n_w4_ends1: Magic wrote no mos_n_w4_ends1.spice"),
])
def test_study_fails_on_a_bad_magic_run(tmp_path, monkeypatch, script, message):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "magic").write_text("#!/bin/sh\n" + script)
    (tools / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(gate.StudyError, match=message):
        gate.main([str(tmp_path / "run")])


def test_study_keeps_a_foreign_folder(tmp_path):
    (tmp_path / "keep").write_text("")
    with pytest.raises(gate.StudyError, match="is not a run folder of this study"):
        gate.main([str(tmp_path)])
    assert (tmp_path / "keep").exists()
