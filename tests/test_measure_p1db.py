import math
import re
from pathlib import Path

import pytest

from islib.measure import p1db
import spice_run
from spice_run import run, values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "p1db"
BENCH = ROOT / "benches" / "p1db.sp"

TONE = 500e6
REFERENCE_DBM = -50.0


def post(folder):
    return spice_run.post("p1db", folder)


def bench(tmp_path, standin, text=None):
    """The bench deck on a stand-in, with what signoff adds after the title line."""
    title, body = (text or BENCH.read_text()).split("\n", 1)
    setup = f".temp 27\n.param vdd=1.8\n.include {CASES / standin}\n"
    run(tmp_path, f"{title}\n{setup}{body}")
    return p1db.read_steps(tmp_path / p1db.FILE)


def emf(power_dbm):
    """Peak EMF in V of a 50 ohm source with this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def dbm(peak):
    return 10 * math.log10(peak ** 2 / (8 * 50) / 1e-3)


def db(ratio):
    return 20 * math.log10(abs(ratio))


# The bench on stand-ins with a known answer

A1, A3 = 4.0, -200.0


def cubic_gain(dbm_level):
    """Fundamental of RFOUT over the EMF for RFOUT = a1 v + a3 v^3, with v(rfin) half the EMF."""
    peak = emf(dbm_level) / 2
    return (A1 + 0.75 * A3 * peak ** 2) / 2


def test_cubic_standin_matches_the_hand_figure(tmp_path):
    """The 1 dB amplitude at RFIN is sqrt(0.145 |a1/a3|), and the EMF is twice that."""
    hand = dbm(2 * math.sqrt(0.145 * abs(A1 / A3)))
    assert hand == pytest.approx(-15.376, abs=1e-3)

    # The reference at -50 dBm is itself down 0.0003 dB, which moves the point 0.0013 dB higher.
    target = 10 ** (-1 / 20) * cubic_gain(REFERENCE_DBM)
    peak = math.sqrt((target * 2 - A1) / (0.75 * A3))
    biased = dbm(2 * peak)
    assert biased - hand == pytest.approx(0.0013, abs=2e-4)

    points = bench(tmp_path, "cubic.spice")
    assert len(points) == 8
    for power, gain in points:
        assert gain == pytest.approx(db(cubic_gain(power)), abs=2e-4)

    figure, low, high = p1db.compression_point(points[0], points[1:])
    assert high - low == pytest.approx(0.25, abs=1e-3)
    assert low < hand < high
    assert figure == pytest.approx(biased, abs=0.01)
    assert figure == pytest.approx(hand, abs=p1db.RESOLUTION_DB / 2)

    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = values(result.stdout, ["ip1db_dbm", "gain_ss_db", "steps"])
    assert found["ip1db_dbm"] == pytest.approx(figure, abs=1e-4)
    assert found["gain_ss_db"] == pytest.approx(db(cubic_gain(REFERENCE_DBM)), abs=1e-4)
    assert found["steps"] == 7


def test_linear_standin_is_refused(tmp_path):
    """Gain 4 behind 1 kohm into 100 fF, a sine of known amplitude 17.4 degrees behind RFIN."""
    hand = db(4 / 2 / (1 + 2j * math.pi * TONE * 1e3 * 100e-15))
    assert hand == pytest.approx(5.612, abs=1e-3)

    points = bench(tmp_path, "linear.spice")
    assert [power for power, _ in points] == pytest.approx(
        [REFERENCE_DBM, -16, -8, -4, -2, -1, -0.5, -0.25], abs=2e-3)
    for _, gain in points:
        assert gain == pytest.approx(hand, abs=2e-4)

    result = post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.match(r"^p1db: the gain never falls 1 dB under its small-signal value up to "
                    r"-0.25 dBm, the highest step", result.stderr), result.stderr


def test_expanding_standin_is_refused(tmp_path):
    """RFOUT = 4 v + 200 v^3 - 40000 v^5: the gain peaks 0.48 dB up and falls 1 dB at -10.9 dBm."""
    points = bench(tmp_path, "expanding.spice")
    peak = math.sqrt(100 * 10 ** (-16 / 10) * 1e-3)
    rise = db((A1 + 0.75 * 200 * peak ** 2 - 0.625 * 40000 * peak ** 4) / A1)
    assert points[1][1] - points[0][1] == pytest.approx(rise, abs=1e-3)
    assert rise == pytest.approx(0.463, abs=1e-3)

    result = post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert re.match(r"^p1db: the gain at -16 dBm is 0.463 dB above its small-signal value",
                    result.stderr), result.stderr


def test_fundamental_of_a_fixed_tone(tmp_path):
    """0.3 V at 40 degrees on 0.2 V DC with 0.1 V at 1.5 GHz reads 0.3 V over the EMF at each step.

    The tone does not follow the input, so its gain falls 1 dB at -49 dBm, under the search.
    """
    points = bench(tmp_path, "tone.spice")
    for power, gain in points:
        assert gain == pytest.approx(db(0.3 / emf(power)), abs=2e-4)
    assert points[-1][0] == pytest.approx(-31.75, abs=2e-3)

    result = post(tmp_path)
    assert result.returncode == 1
    assert re.match(r"^p1db: the gain is already 18.25\d* dB down at -31.75 dBm, the lowest "
                    r"step", result.stderr), result.stderr


def test_window_half_a_cycle_off_is_refused(tmp_path):
    """With 9 ns of window the tone's fundamental leaks, and the table says 4.5 cycles."""
    text = BENCH.read_text()
    assert text.count("tran 10p 18n 10n 10p") == 1
    with pytest.raises(ValueError, match=r"line 2: the window holds 4.5 cycles"):
        bench(tmp_path, "tone.spice", text.replace("tran 10p 18n 10n 10p", "tran 10p 19n 10n 10p"))

    # the reading itself is wrong, so it must not pass
    rows = (tmp_path / p1db.FILE).read_text().splitlines()[1:]
    gain = float(rows[0].split()[3])
    assert abs(gain - db(0.3 / emf(REFERENCE_DBM))) > 0.05

    result = post(tmp_path)
    assert result.returncode == 1
    assert "4.5 cycles" in result.stderr


def test_transients_keep_the_house_limits():
    """10 ps maximum step and at most 200 ns in one transient, 8 transients of 18 ns."""
    text = BENCH.read_text()
    transients = re.findall(r"^\s*tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    assert transients == [("10p", "18n", "10n", "10p")]
    assert re.search(r"^repeat 8$", text, re.MULTILINE)


# The search on tables with a known answer

REFERENCE = (-50.0, 10.0)


def points_of(drops):
    return [(power, REFERENCE[1] - drop) for power, drop in drops]


@pytest.mark.parametrize("drop, falls", [(0.999, False), (1.0, True)])
def test_drop_either_side_of_1_db(drop, falls):
    points = points_of([(-16.0, 0.6), (-15.75, drop)])
    if falls:
        assert p1db.compression_point(REFERENCE, points) == pytest.approx((-15.75, -16.0, -15.75))
    else:
        with pytest.raises(ValueError, match=r"^the gain never falls 1 dB .* up to -15.75 dBm"):
            p1db.compression_point(REFERENCE, points)


@pytest.mark.parametrize("rise, expands", [(0.099, False), (0.101, True)])
def test_expansion_either_side_of_its_allowance(rise, expands):
    points = points_of([(-24.0, -rise), (-16.0, 1.2), (-16.25, 0.8)])
    if expands:
        with pytest.raises(ValueError, match=r"^the gain at -24 dBm is 0.101 dB above"):
            p1db.compression_point(REFERENCE, points)
    else:
        figure, _, _ = p1db.compression_point(REFERENCE, points)
        assert figure == pytest.approx(-16.125)


@pytest.mark.parametrize("width, resolved", [(0.25, True), (0.26, False)])
def test_bracket_either_side_of_the_resolution(width, resolved):
    points = points_of([(-16.0, 0.5), (-16.0 + width, 1.5)])
    if resolved:
        assert p1db.compression_point(REFERENCE, points)[0] == pytest.approx(-16 + width / 2)
    else:
        with pytest.raises(ValueError, match=r"^the 1 dB point lies between -16 and -15.74 dBm"):
            p1db.compression_point(REFERENCE, points)


@pytest.mark.parametrize("above, kept", [(15.0, True), (14.9, False)])
def test_reference_either_side_of_its_margin(above, kept):
    high = REFERENCE[0] + above
    points = points_of([(high - 0.25, 0.5), (high, 1.5)])
    if kept:
        assert p1db.compression_point(REFERENCE, points)[0] == pytest.approx(high - 0.125)
    else:
        with pytest.raises(ValueError, match=r"^the small-signal reference at -50 dBm is less "
                                             r"than 15 dB under"):
            p1db.compression_point(REFERENCE, points)


# Bisection order, then rising, then falling power: the greatest short step and the least step
# past 1 dB must be found among decoys in every order.
STEPS = [(-16.0, 1.9), (-24.0, 0.2), (-20.0, 0.6), (-18.0, 1.2), (-19.0, 0.8), (-18.5, 0.9),
         (-18.25, 1.1)]


@pytest.mark.parametrize("order", ["bisection", "rising", "falling"])
def test_bracket_picks_in_every_order(order):
    steps = {"bisection": STEPS, "rising": sorted(STEPS), "falling": sorted(STEPS, reverse=True)}
    figure, low, high = p1db.compression_point(REFERENCE, points_of(steps[order]))
    assert (low, high) == (-18.5, -18.25)
    assert figure == pytest.approx(-18.375)


def test_uneven_fall_is_refused():
    """1 dB down at -20 dBm but not at -19.75 dBm."""
    points = points_of([(-20.0, 1.1), (-19.75, 0.9)])
    with pytest.raises(ValueError, match=r"^the gain is 1.100 dB down at -20 dBm but only 0.900 dB "
                                         r"at -19.75 dBm"):
        p1db.compression_point(REFERENCE, points)


@pytest.mark.parametrize("points, message", [
    ([], r"^no steps beyond the reference"),
    ([(-50.0, 9.0)], r"^the step at -50 dBm is not above"),
], ids=["none", "at_the_reference"])
def test_bad_steps_are_refused(points, message):
    with pytest.raises(ValueError, match=message):
        p1db.compression_point(REFERENCE, points)


# Bench tables

def test_reader_takes_the_power_set():
    points = p1db.read_steps(CASES / "table_good.txt")
    assert len(points) == 8
    assert points[0] == (-50.0, 6.02027)
    assert points[-1] == (-15.25, 4.98934)


GARBLED = [
    ("table_missing.txt", "no such file"),
    ("table_empty.txt", "the header reads nothing"),
    ("table_header.txt", "the header reads"),
    ("table_short_row.txt", "line 4: 4 columns, where 5"),
    ("table_not_a_number.txt", "line 5: '3.6755e' is not a number"),
    ("table_nan.txt", "line 6: nan is not finite"),
    ("table_step_order.txt", "line 7: step 6 where step 5 is expected"),
    ("table_half_cycle.txt", "line 2: the window holds 4.5 cycles"),
    ("table_source.txt", "line 4: the source reads -8.02087 dBm, where -8 dBm was set"),
    ("table_reference_only.txt", "1 steps, where the reference and at least one more"),
]


@pytest.mark.parametrize("name, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_table_is_refused(tmp_path, name, message):
    with pytest.raises(ValueError, match=message):
        p1db.read_steps(CASES / name)

    if (CASES / name).exists():
        (tmp_path / p1db.FILE).write_bytes((CASES / name).read_bytes())
    result = post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("p1db: ")
    assert len(result.stderr.splitlines()) == 1


def test_truncated_table_is_refused(tmp_path):
    """A run that stopped after three steps leaves the point between -16 and -12 dBm."""
    (tmp_path / p1db.FILE).write_bytes((CASES / "table_truncated.txt").read_bytes())
    result = post(tmp_path)
    assert result.returncode == 1
    assert re.match(r"^p1db: the 1 dB point lies between -16 and -12 dBm, wider than "
                    r"the 0.25 dB", result.stderr), result.stderr


def test_post_without_its_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert p1db.main() == 1
