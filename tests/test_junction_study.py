import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies" / "junctions"))
import netlists  # noqa: E402
import summary  # noqa: E402

NETLIST = """* probe
.subckt probe D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.28 pd=2.28 as=0.57 ps=4.57 w=2 l=0.15
Cw0 D S 1e-15
.ends probe
"""

LOG = """Compatibility modes selected: hs a
id_sat_ua = 654.1
id_off_ua = 1.2e-06
cs_sat_ff = 19.5
cd_sat_ff = 8.38
cs_off_ff = 13.7
cd_off_ff = 8.385
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_netlist_reads_devices_and_capacitors(tmp_path):
    name, ports, devices, capacitors = netlists.read(write(tmp_path, "a.spice", NETLIST))
    assert (name, ports) == ("probe", ["D", "G", "S", "B"])
    assert devices[0]["as"] == 0.57 and devices[0]["ps"] == 4.57
    assert netlists.node_totals(devices) == {"D": [0.28, 2.28], "S": [0.57, 4.57]}
    assert capacitors == [("Cw0", "D", "S", 1e-15)]


@pytest.mark.parametrize("change", [
    ("as=0.57 ", ""),          # a junction value missing
    ("w=2", "w=2u2"),          # garbled number
    ("l=0.15", "l=0.15 m=2"),  # not a single finger
    (".ends probe", ""),       # no end
])
def test_garbled_netlist_is_refused(tmp_path, change):
    with pytest.raises(netlists.NetlistError):
        netlists.read(write(tmp_path, "a.spice", NETLIST.replace(*change)))


def test_old_perimeter_takes_w_off_and_clips():
    line = "X0 D G S B model ad=0.28 pd=2.28 as=0.57 ps=1.5 w=2 l=0.15"
    assert netlists.old_perimeter(line) == "X0 D G S B model ad=0.28 pd=0.28 as=0.57 ps=0 w=2 l=0.15"


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.setattr(summary, "RUNS", tmp_path)
    (tmp_path / "mos_n" / "schematic" / "zero").mkdir(parents=True)
    return tmp_path / "mos_n" / "schematic" / "zero"


def test_log_values_are_read(runs):
    write(runs, "out.log", LOG)
    assert summary.figures("mos_n", "schematic", "zero")["cs_off_ff"] == 13.7


@pytest.mark.parametrize("change", [
    ("cd_off_ff = 8.385\n", ""),                           # missing
    ("cs_sat_ff = 19.5", "cs_sat_ff = 19.5.1"),            # unparsed
    ("cs_sat_ff = 19.5", "cs_sat_ff = nan"),               # not a number
    ("cs_sat_ff = 19.5", "cs_sat_ff = 0"),                 # not a capacitance
    ("cs_off_ff = 13.7\n", "cs_off_ff = 13.7\ncs_off_ff = 13.7\n"),  # twice
])
def test_bad_log_fails(runs, change):
    write(runs, "out.log", LOG.replace(*change))
    with pytest.raises(SystemExit):
        summary.figures("mos_n", "schematic", "zero")


def test_missing_log_fails(runs):
    with pytest.raises(SystemExit):
        summary.figures("mos_n", "schematic", "zero")


@pytest.mark.parametrize("differences", [[0.5, -1.01], [-1.01, 0.5], [1.01, -0.2]])
def test_just_past_the_bar_fails(differences):
    worst, within = summary.judge(differences)
    assert worst == pytest.approx(1.01)
    assert not within


@pytest.mark.parametrize("differences", [[0.2, -1.0], [-1.0, 0.2]])
def test_at_the_bar_passes(differences):
    assert summary.judge(differences) == (1.0, True)


def test_no_figures_fails():
    with pytest.raises(SystemExit):
        summary.judge([])
