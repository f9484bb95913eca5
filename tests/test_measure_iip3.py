"""The two-tone measurement: a cubic of known intercept through the bench itself, and records
that must be refused."""

import math
from pathlib import Path

import pytest

from islib.measure import iip3
import spice_run
from spice_run import run, values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "iip3"


def post(folder):
    return spice_run.post("iip3", folder)


def emf_peak(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def test_cubic_through_the_bench(tmp_path):
    """A_IIP3 = sqrt(4/3 |a1/a3|) at RFIN, which is half the EMF into 50 ohm, so the available
    power is (2 A_IIP3)^2 / 400 ohm = 1.2494 dBm. At -30 dBm the tone's own compression,
    (9/4) a3/a1 A^2 = -0.0196 dB, lowers the reading by half of that."""
    title, body = (ROOT / "benches" / "iip3.sp").read_text().split("\n", 1)
    run(tmp_path, f"{title}\n.param vdd=1.8\n.include {CASES / 'cubic_lna.spice'}\n{body}")
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = values(result.stdout, ["iip3_dbm", "im3_slope", "pin_dbm"])

    intercept = 10 * math.log10((2 * math.sqrt(4 / 3 * 5 / 50)) ** 2 / 400 / 1e-3)
    assert intercept == pytest.approx(1.2494, abs=1e-4)
    assert found["iip3_dbm"] == pytest.approx(intercept - 0.0098, abs=0.01)
    assert found["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert found["pin_dbm"] == pytest.approx(-30.0, abs=0.01)


# Synthetic records on the bench's own 100 ns window

def record(path, span=100e-9, emf=0.02, fundamentals=(0.1, 0.1), products=(1e-4, 1e-4), step=10e-12, late=2.8e-12):
    """A wrdata table of v(e) and v(rfout) with the given peaks, its first point a little late
    as ngspice saves it."""
    count = round(span / step)
    lines = [" ".join(iip3.COLUMNS)]
    for index in range(count + 1):
        time = 20e-9 + index * step + (late if index == 0 else 0)
        source = sum(emf * math.sin(2 * math.pi * tone * time) for tone in iip3.TONES)
        output = (sum(peak * math.sin(2 * math.pi * tone * time) for peak, tone in zip(fundamentals, iip3.TONES))
                  + sum(peak * math.sin(2 * math.pi * product * time)
                        for peak, product in zip(products, iip3.PRODUCTS)))
        lines.append(f"{time:.10e} {source:.10e} {output:.10e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def levels(path, **shape):
    return iip3.levels(*iip3.read_record(record(path, **shape)))


def test_amplitude_of_a_known_sine():
    samples = [0.3 * math.cos(2 * math.pi * 470e6 * index * 10e-12 + 0.4) for index in range(10000)]
    assert iip3.amplitude(samples, 470e6) == pytest.approx(0.3, rel=1e-9)
    assert iip3.amplitude(samples, 490e6) == pytest.approx(0, abs=1e-12)


def test_available_power_of_the_bench_s_tones():
    assert iip3.available_dbm(0.02) == pytest.approx(-30.0, abs=1e-6)
    assert iip3.available_dbm(0.035566) == pytest.approx(-25.0, abs=1e-3)


def test_intercept_by_hand(tmp_path):
    """Fundamental 0.1, IM3 1e-4: 60 dB apart, so IIP3 = P_in + 30 dB."""
    power, fundamentals, products = levels(tmp_path / "a.txt")
    assert power == pytest.approx(-30.0, abs=1e-3)
    assert iip3.intercepts(power, fundamentals, products) == pytest.approx([0.0, 0.0], abs=2e-3)


def test_half_a_cycle_off_is_refused(tmp_path):
    half = 0.5 / 490e6
    with pytest.raises(ValueError, match="not a whole number"):
        levels(tmp_path / "a.txt", span=100e-9 + round(half / 10e-12) * 10e-12)


@pytest.mark.parametrize("products, worst", [((1e-4, 2e-4), 1), ((2e-4, 1e-4), 0)])
def test_lesser_intercept_in_both_orders(tmp_path, products, worst):
    low = levels(tmp_path / "low.txt", products=products)
    high = levels(tmp_path / "high.txt", emf=0.02 * 10 ** (5 / 20),
                  fundamentals=(0.1 * 10 ** (5 / 20),) * 2, products=tuple(p * 10 ** (15 / 20) for p in products))
    intercept, slope = iip3.iip3(low, high)
    assert intercept == pytest.approx(iip3.intercepts(*low)[worst], abs=1e-9)
    assert intercept == pytest.approx(-30 + 30 - 10 * math.log10(2), abs=0.01)
    assert slope == pytest.approx(3.0, abs=1e-3)


def pair(tmp_path, rises):
    """Two levels 5 dB apart whose products rise by the given dB."""
    low = levels(tmp_path / "low.txt")
    high = levels(tmp_path / "high.txt", emf=0.02 * 10 ** (5 / 20), fundamentals=(0.1 * 10 ** (5 / 20),) * 2,
                  products=tuple(1e-4 * 10 ** (rise / 20) for rise in rises))
    return low, high


@pytest.mark.parametrize("rises", [(10, 10), (15, 10), (10, 15)])
def test_slope_of_two_is_refused(tmp_path, rises):
    with pytest.raises(ValueError, match="slope 2.000"):
        iip3.iip3(*pair(tmp_path, rises))


@pytest.mark.parametrize("slope, accepted", [(3.29, True), (3.31, False), (2.71, True), (2.69, False)])
def test_slope_just_inside_and_past_its_limits(tmp_path, slope, accepted):
    low, high = pair(tmp_path, (15, 5 * slope))
    if accepted:
        assert iip3.iip3(low, high)[1] == pytest.approx(slope, abs=1e-3)
    else:
        with pytest.raises(ValueError, match="outside"):
            iip3.iip3(low, high)


def test_unequal_tones_are_refused(tmp_path):
    path = record(tmp_path / "a.txt")
    lines = path.read_text().splitlines()
    # the 510 MHz tone 0.2 dB high
    edited = [lines[0]]
    for line in lines[1:]:
        time, source, output = (float(word) for word in line.split())
        source += 0.02 * (10 ** (0.2 / 20) - 1) * math.sin(2 * math.pi * 510e6 * time)
        edited.append(f"{time:.10e} {source:.10e} {output:.10e}")
    path.write_text("\n".join(edited) + "\n")
    with pytest.raises(ValueError, match="not equal"):
        iip3.levels(*iip3.read_record(path))


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("time v(e)\n1e-9 0\n", "header"),
    ("time v(e) v(rfout)\n1e-9 0\n2e-9 0 0\n", "2 columns"),
    ("time v(e) v(rfout)\n1e-9 0 0\n2e-9 0 x\n", "not a number"),
    ("time v(e) v(rfout)\n1e-9 0 0\n2e-9 0 nan\n", "not finite"),
    ("time v(e) v(rfout)\n2e-9 0 0\n1e-9 0 0\n", "follows"),
    ("time v(e) v(rfout)\n1e-9 0 0\n", "too few"),
])
def test_garbled_records_fail(tmp_path, text, message):
    path = tmp_path / "tone_30.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        iip3.read_record(path)


def test_missing_record_fails_the_post_script(tmp_path):
    record(tmp_path / "tone_30.txt")
    result = post(tmp_path)
    assert result.returncode == 1
    assert "tone_25.txt: no such file" in result.stderr
