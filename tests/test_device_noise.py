import math
import sys
from pathlib import Path

import pytest

from islib import cells
from islib.spice import junctions

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "studies" / "device_noise"))
import noise  # noqa: E402

OHMS = 1000.0

# a 1 kohm resistor from drain to source, and a noiseless 1 mS VCCS so the bias search has a gate
RESISTOR = noise.Device(
    lines=(f"RD d s {OHMS:g}", "GD d s g s 1m"),
    gm=f"1/{OHMS:g}",
    gds=f"1/{OHMS:g}",
    gmbs="0",
    channel="onoise_rd_thermal",
    flicker="onoise_rd_1overf",
)


def test_finger_junction_matches_the_netlist_writer():
    plan = cells.CELLS["mos_n_w4"].plans()[0]
    inner = junctions(plan)[1]
    assert noise.finger_junction(4.0) == pytest.approx(inner, rel=1e-12)
    assert noise.finger_junction(4.0) == pytest.approx((0.56, 4.28), rel=1e-12)


def test_resistor_gives_4kt_over_r(tmp_path):
    """At 125 C, 4kT/R = 4 * 1.380649e-23 * 398.15 / 1000 = 2.1988e-23 A2/Hz."""
    figures = noise.measure(tmp_path, "resistor at 125 C", "", 125, RESISTOR, 0.5, 1e-3)
    assert figures["s_total_1g"] == pytest.approx(4 * 1.380649e-23 * 398.15 / OHMS, rel=1e-2)
    assert figures["gamma_thermal"] == pytest.approx(1, rel=1e-2)
    assert figures["gamma_1ghz"] == pytest.approx(1, rel=1e-2)
    assert figures["gamma_channel"] == pytest.approx(1, rel=1e-2)
    assert figures["flicker_0g2"] == 0 and figures["flicker_1g"] == 0
    assert figures["vgs"] == pytest.approx(0.5, rel=1e-3)


def test_unreached_current_is_a_bias_error(tmp_path):
    """At most 0.5 V / 1 kohm + 1.8 V * 1 mS = 2.3 mA, against 5 mA asked."""
    with pytest.raises(noise.BiasError, match="not reached"):
        noise.measure(tmp_path, "resistor at 27 C", "", 27, RESISTOR, 0.5, 5e-3)


def test_spiceinit_not_read_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "SPICEINIT", noise.SPICEINIT[:2])
    with pytest.raises(noise.StudyError, match="hsa"):
        noise.measure(tmp_path, "resistor at 27 C", "", 27, RESISTOR, 0.5, 1e-3)


GOOD = """
Note: Compatibility modes selected: hs a
gm = 1.056715e-02
gds = 7.496806e-04
"""


def test_good_log_is_read():
    noise.check_log("log", 0, GOOD)
    assert noise.read_figures("log", GOOD, ("gm", "gds")) == {"gm": 1.056715e-02, "gds": 7.496806e-04}


@pytest.mark.parametrize("change", [
    ("gds = 7.496806e-04\n", ""),
    ("gds = 7.496806e-04", "gds = 7.49x6806e-04"),
    ("gds = 7.496806e-04", "gds = "),
    ("gds = 7.496806e-04", "gds = 7.496806e-04\ngds = 7.496806e-04"),
])
def test_garbled_figure_fails(change):
    with pytest.raises(noise.StudyError, match="gds"):
        noise.read_figures("log", GOOD.replace(*change), ("gm", "gds"))


@pytest.mark.parametrize("change", [
    ("gds = 7.496806e-04", "gds = nan"),
    ("gm = 1.056715e-02", "Warning: gm not available\ngm = 1.056715e-02"),
    ("gm = 1.056715e-02", "Error: no such vector gm"),
    ("gm = 1.056715e-02", "doAnalyses: iteration limit reached\nno convergence"),
    ("Note: Compatibility modes selected: hs a\n", ""),
])
def test_bad_log_fails(change):
    with pytest.raises(noise.StudyError):
        noise.check_log("log", 0, GOOD.replace(*change))


def test_ngspice_exit_code_fails():
    with pytest.raises(noise.StudyError, match="exited"):
        noise.check_log("log", 1, GOOD)


def test_every_corner_header_is_on_disk():
    for corner in noise.CORNERS:
        assert noise.corner_header(corner).count(".include") == 13


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(noise.StudyError, match="missing"):
        noise.corner_header("tt")


def test_m3n_at_tt(tmp_path):
    """The one kit run: M3 NMOS at 27.57 uA/um and 0.45 V, 40 um of 4 um fingers."""
    part = next(part for part in noise.PARTS if part.name == "m3n")
    row, figures = noise.device_job(tmp_path, part, "tt")
    assert float(row["id_ua_per_um"]) == pytest.approx(27.57, rel=1e-3)
    assert float(row["vds_v"]) == pytest.approx(0.45, rel=1e-6)
    assert 0.5 < figures["gamma_thermal"] < 3
    assert figures["gamma_channel"] < figures["gamma_thermal"] < figures["gamma_1ghz"]
    assert figures["flicker_0g2"] > figures["flicker_1g"] > 0
    assert all(figures[name] > 0 for name in ("cgg", "cgd", "cdd"))
    assert math.isclose(figures["s_thermal_1g"] + figures["s_flicker_1g"], figures["s_total_1g"])
