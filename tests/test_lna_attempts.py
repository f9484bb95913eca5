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
