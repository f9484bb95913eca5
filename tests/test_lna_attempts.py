"""The helpers of studies/lna_attempts: the two netlist edits that put back the noise that the
kit's models leave out, and the reading of ngspice's per-generator noise table."""

import math
import sys
from pathlib import Path

import pytest

from islib.lna import Lna

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies" / "lna_attempts"))
import attempts  # noqa: E402

NETLIST = Lna().netlist()
KT4 = 4 * attempts.BOLTZMANN * 290


def test_xhigh_segment_matches_the_netlist_test_s_hand_value():
    # tests/test_lna_netlist.py holds the 6 um bias segment to 44.0 kOhm
    assert attempts.xhigh_ohms(6) == pytest.approx(44.0e3, rel=0.01)
    assert attempts.xhigh_ohms(5) / attempts.xhigh_ohms(6) == pytest.approx(0.8325, abs=0.001)


def test_plain_bias_replaces_each_xhigh_segment_and_no_dummy():
    before = NETLIST.splitlines()
    after = attempts.with_plain_bias(NETLIST).splitlines()
    assert len(after) == len(before)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    # RFIN's hold to 0 V, the bias feeds of M1N, M1P, M3N, M3P, the sink and VG2, and the
    # eight segments of the cascode divider
    assert len(changed) == 15
    for old, new in changed:
        name, plus, minus = old.split()[:3]
        assert "res_xhigh_po_0p35" in old and plus != minus
        length = float(old.split("l=")[1])
        assert new.split() == [f"R{name[1:]}", plus, minus, f"{attempts.xhigh_ohms(length):.1f}"]
    untouched = [line for line in after if "res_xhigh_po_0p35" in line]
    assert untouched and all(line.split()[1] == line.split()[2] == "VSS" for line in untouched)


def test_gate_resistance_moves_only_the_rf_gates():
    after = attempts.with_gate_resistance(NETLIST)
    for group, (net, ohms) in attempts.GATES.items():
        moved = [line for line in after.splitlines() if f" {net}_GATE " in line]
        fingers = [line for line in NETLIST.splitlines()
                   if line.startswith(f"X{group}") and f" {net} " in line]
        resistor = [line for line in moved if line.startswith("R")]
        assert resistor == [f"R{net}_1 {net} {net}_GATE {ohms}"]
        assert len(moved) - 1 == len(fingers) > 0
        # the coupling capacitor and the bias resistor stay on the outer net
        assert any(f" {net} " in line and line.startswith(("XC", "XRB")) for line in after.splitlines())
    assert after.rstrip().endswith(".ends lna")


def write_table(path, names, values):
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.6e}" for value in values) + "\n")
    return path


def known_table(path, first, second):
    """Two generators of known output density, and an input density that makes F - 1 = 1.5."""
    total_out = math.sqrt(first ** 2 + second ** 2)
    total_in = math.sqrt(1.5 * KT4 * 50)
    names = ["frequency", "onoise_spectrum", "inoise_spectrum",
             "onoise.m.xdut.xm3n_m0.msky130_fd_pr__nfet_01v8",
             "onoise.m.xdut.xm3n_m0.msky130_fd_pr__nfet_01v8.id",
             "onoise_r.xdut.rrb3n_r1_1", "onoise_r.xdut.rrb3n_r1_1_thermal"]
    return write_table(path, names, [2e8, total_out, total_in, first, first, second, second])


@pytest.mark.parametrize("first, second", [(3e-9, 1e-9), (1e-9, 3e-9)])
def test_shares_split_f_minus_one_by_output_power(tmp_path, first, second):
    factor, share = attempts.read_shares(known_table(tmp_path / "shares.txt", first, second))
    assert factor == pytest.approx(1.5, rel=1e-5)
    assert share["M3N"] == pytest.approx(1.5 * first ** 2 / (first ** 2 + second ** 2), rel=1e-5)
    assert share["RB3N"] == pytest.approx(1.5 * second ** 2 / (first ** 2 + second ** 2), rel=1e-5)
    assert max(share, key=share.get) == ("M3N" if first > second else "RB3N")


def test_shares_refuse_a_table_whose_generators_miss_the_total(tmp_path):
    path = known_table(tmp_path / "shares.txt", 3e-9, 1e-9)
    words = path.read_text().split("\n")
    values = words[1].split()
    values[1] = f"{float(values[1]) * 1.01:.6e}"
    path.write_text(words[0] + "\n" + " ".join(values) + "\n")
    with pytest.raises(attempts.device_noise.StudyError, match="add to"):
        attempts.read_shares(path)


def test_shares_refuse_a_generator_outside_the_lna(tmp_path):
    names = ["frequency", "onoise_spectrum", "inoise_spectrum", "onoise_r.xother.rload"]
    path = write_table(tmp_path / "shares.txt", names, [2e8, 1e-9, 1e-9, 1e-9])
    with pytest.raises(attempts.device_noise.StudyError, match="not inside the LNA"):
        attempts.read_shares(path)


@pytest.mark.parametrize("text", ["", "frequency onoise_spectrum\n2e8\n", "frequency onoise_spectrum\n2e8 x\n",
                                  "frequency other\n2e8 1e-9\n"])
def test_shares_refuse_a_garbled_table(tmp_path, text):
    path = tmp_path / "shares.txt"
    path.write_text(text)
    with pytest.raises(attempts.device_noise.StudyError):
        attempts.read_shares(path)


def test_shares_refuse_a_missing_table(tmp_path):
    with pytest.raises(attempts.device_noise.StudyError, match="no table"):
        attempts.read_shares(tmp_path / "shares.txt")


def test_gate_resistance_figures_follow_the_design_sizes():
    """M3's halves strapped at both ends, M1's at one end, with Magic's poly figures."""
    from islib.mos import Mos, gate_resistance

    lna = Lna()
    sizes = {"M3N": ("nfet_01v8", lna.m3n_fingers, "two_ends"), "M3P": ("pfet_01v8", lna.m3p_fingers, "two_ends"),
             "M1_N": ("nfet_01v8", lna.m1n_fingers, "one_end"), "M1_P": ("pfet_01v8", lna.m1p_fingers, "one_end")}
    for group, (device, fingers, ends) in sizes.items():
        found = getattr(gate_resistance(Mos(device, w=4, l=0.15, fingers=fingers), 48.2, 152.0), ends)
        assert attempts.GATES[group][1] == pytest.approx(found, abs=0.005), group


def test_plate_of_a_shared_array_by_hand():
    """C1N: 4 units of 25.75 um in 2 x 2 on one met3 plate, capm.2a (0.84 um) between units
    and 0.5 um of plate beyond the capm on every side."""
    found = {name: (net, farads) for name, net, farads in attempts.plates(Lna())}
    side = 2 * 25.75 + 0.84 + 2 * 0.5
    assert found["C1N"] == ("G1N", pytest.approx(side ** 2 * 12.4e-18, rel=1e-6))
    assert set(found) == {"C1N", "C1P", "C3N", "C3P", "CF", "C2"}


def test_plates_sit_before_the_end_of_the_subcircuit():
    text = attempts.with_plates(NETLIST, Lna())
    added = [line for line in text.splitlines() if line.startswith("CPLATE_")]
    assert [line.split()[1:3] for line in added] == [["G1N", "VSS"], ["G1P", "VSS"], ["G3N", "VSS"], ["G3P", "VSS"],
                                                    ["X1", "VSS"], ["S2", "VSS"]]
    assert text.rstrip().endswith(".ends lna")


GATE_DECK = """one finger's gate capacitance, by the operating point and by an ac run
{header}
.param vdd=1.8
Xm d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=0.56 as=0.56 pd=4.28 ps=4.28
Vd d 0 dc 0.9
Vg g 0 dc 0.7 ac 1
.control
op
let by_op = (@m.xm.msky130_fd_pr__nfet_01v8[cgg] + @m.xm.msky130_fd_pr__nfet_01v8[cgso] + @m.xm.msky130_fd_pr__nfet_01v8[cgdo])*1e15
echo "by_op = $&by_op"
ac lin 1 1e9 1e9
let by_ac = -imag(i(vg))/(2*pi*1e9)*1e15
echo "by_ac = $&by_ac"
.endc
.end
"""


def test_gate_capacitance_of_the_budget_matches_an_ac_run(tmp_path):
    """The input budget adds C_gso and C_gdo to C_gg, which the model reports without them; with
    the drain held, the gate's ac current must give the same capacitance."""
    text = attempts.spice(tmp_path, GATE_DECK.format(header=attempts.device_noise.corner_header("tt")))
    found = attempts.device_noise.read_figures(tmp_path, text, ["by_op", "by_ac"])
    assert 3.0 < found["by_op"] < 8.0
    assert found["by_op"] == pytest.approx(found["by_ac"], rel=0.01)
