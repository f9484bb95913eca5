import cmath
import math
from pathlib import Path

import pytest

from islib.measure import null
import spice_run
from spice_run import run, values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "null"
STANDIN = CASES / "lna_standin.spice"
GOOD = CASES / "null_good.txt"

NAMES = ["residue_db", "residue_at_ghz", "residue_500mhz_db", "null_ib2_ua", "null_residue_db",
         "null_inside"]
SWEEP = [25e-6 * 2 ** ((index - 8) / 4) for index in range(17)]
BAND = [0.2e9 + index * 0.01e9 for index in range(81)]


def post(folder):
    return spice_run.post("null", folder)


def figures(folder):
    result = post(folder)
    assert result.returncode == 0, result.stderr
    return values(result.stdout, NAMES)


def db(value):
    return 20 * math.log10(abs(value))


# Hand model of the stand-in

def standin(frequency, ib2, gain=0.02):
    """(G_x1, G_out, H_x1, H_out) of tests/cases/null/lna_standin.spice in the bench.

    G per volt of source EMF, H per ampere injected into x1. gain is b2's factor in S/V.
    """
    omega = 2 * math.pi * frequency
    coupling = 1j * omega * 20e-12
    share = coupling / (coupling + 1 / 100)           # v(s2) / v(x1)
    output = 1 / (1 / 200 + 1j * omega * 100e-15)     # rl and Cload
    m2 = gain * 10e3 * ib2                            # b2 at the IB2 pin's 10k

    def solve(emf, injected):
        # rfin: (1/50 + 1/100 + 1/200) v_in - v_x1/200 = emf/50
        # x1: (40m - 1/200) v_in + (1/200 + 1/250 + coupling (1 - share)) v_x1 = injected
        a, b = 1 / 50 + 1 / 100 + 1 / 200, -1 / 200
        c, d = 40e-3 - 1 / 200, 1 / 200 + 1 / 250 + coupling * (1 - share)
        determinant = a * d - b * c
        v_in = (emf / 50 * d - b * injected) / determinant
        v_x1 = (a * injected - c * emf / 50) / determinant
        return v_x1, (m2 * share * v_x1 - 60e-3 * v_in) * output

    g_x1, g_out = solve(1, 0)
    h_x1, h_out = solve(0, 1)
    return g_x1, g_out, h_x1, h_out


def hand_residue(frequency, ib2, gain=0.02):
    g_x1, g_out, h_x1, h_out = standin(frequency, ib2, gain)
    return abs(h_out * g_x1) / abs(h_x1 * g_out)


def hand_figures(gain=0.02):
    worst = max(BAND, key=lambda frequency: hand_residue(frequency, 25e-6, gain))
    sweep = [hand_residue(0.5e9, current, gain) for current in SWEEP]
    index = sweep.index(min(sweep))
    return {"residue_db": db(hand_residue(worst, 25e-6, gain)),
            "residue_at_ghz": worst / 1e9,
            "residue_500mhz_db": db(hand_residue(0.5e9, 25e-6, gain)),
            "null_ib2_ua": SWEEP[index] * 1e6,
            "null_residue_db": db(sweep[index]),
            "null_inside": 0 if index in (0, len(SWEEP) - 1) else 1}


def bench_text():
    return (ROOT / "benches" / "null.sp").read_text()


def bench(folder, gain=0.02):
    """The bench's own text on the stand-in, with what signoff puts after the title."""
    title, body = bench_text().split("\n", 1)
    model = STANDIN.read_text()
    if gain != 0.02:
        model = model.replace("i=0.02*v(s2)", f"i={gain:g}*v(s2)")
        assert f"i={gain:g}*v(s2)" in model
    (folder / "standin.spice").write_text(model)
    setup = f".temp 27\n.param vdd=1.8\n.include {folder / 'standin.spice'}\n"
    return run(folder, f"{title}\n{setup}{body}")


# The bench on the stand-in against the hand model

def test_hand_model_puts_the_null_inside_the_sweep():
    """The stand-in's null at 500 MHz lies near 43.1 uA, next to the 42.04 uA step."""
    continuous = min((hand_residue(0.5e9, 25e-6 * 2 ** (step / 256 - 2)), step) for step in range(1025))
    assert 25e-6 * 2 ** (continuous[1] / 256 - 2) == pytest.approx(43.08e-6, rel=3e-3)
    hand = hand_figures()
    assert hand["null_ib2_ua"] == pytest.approx(42.0448, rel=1e-5)
    assert hand["null_residue_db"] == pytest.approx(-29.51, abs=0.01)
    # both neighbours are more than 2.5 dB shallower, so the pick does not hang on rounding
    assert db(hand_residue(0.5e9, SWEEP[10])) > hand["null_residue_db"] + 2.5
    assert db(hand_residue(0.5e9, SWEEP[12])) > hand["null_residue_db"] + 2.5


def test_bench_on_the_standin(tmp_path):
    bench(tmp_path)
    found = figures(tmp_path)
    hand = hand_figures()
    assert found["residue_db"] == pytest.approx(hand["residue_db"], abs=1e-3)
    assert found["residue_db"] == pytest.approx(-17.74, abs=0.01)
    assert found["residue_at_ghz"] == pytest.approx(0.2)
    assert found["residue_500mhz_db"] == pytest.approx(hand["residue_500mhz_db"], abs=1e-3)
    assert found["null_ib2_ua"] == pytest.approx(42.0448, rel=1e-5)
    assert found["null_residue_db"] == pytest.approx(hand["null_residue_db"], abs=1e-3)
    assert found["null_inside"] == 1


def test_bench_table_holds_the_hand_responses(tmp_path):
    """The injection's sign and size and the EMF's show in the responses, which the residue hides."""
    bench(tmp_path)
    points = null.read_null(tmp_path / null.FILE)
    assert [point.ib2 for point in points] == pytest.approx(SWEEP, rel=1e-8)
    for point in (points[0], points[8], points[16]):
        assert point.frequencies == pytest.approx(BAND, rel=1e-9)
        index = point.frequencies.index(min(point.frequencies, key=lambda f: abs(f - 0.5e9)))
        found = (point.g_x1[index], point.g_out[index], point.h_x1[index], point.h_out[index])
        for value, hand in zip(found, standin(0.5e9, point.ib2)):
            assert abs(value - hand) <= 1e-6 * abs(hand), (point.ib2, value, hand)

    # current injected into x1 raises it
    assert points[8].h_x1[30].real > 0


@pytest.mark.parametrize("gain, ib2, hand_continuous", [(0.005, 100.0, 172.3e-6), (0.2, 6.25, 4.308e-6)],
                         ids=["null_above_the_sweep", "null_below_the_sweep"])
def test_bench_with_the_null_past_an_end(tmp_path, gain, ib2, hand_continuous):
    """The least residue sits on an end of the sweep, which the bench prints as outside."""
    continuous = min((hand_residue(0.5e9, 25e-6 * 2 ** (step / 256 - 4), gain), step)
                     for step in range(2049))
    assert 25e-6 * 2 ** (continuous[1] / 256 - 4) == pytest.approx(hand_continuous, rel=3e-3)

    bench(tmp_path, gain)
    found = figures(tmp_path)
    hand = hand_figures(gain)
    assert found["null_ib2_ua"] == pytest.approx(ib2, rel=1e-6)
    assert hand["null_ib2_ua"] == pytest.approx(ib2, rel=1e-6)
    assert found["null_inside"] == 0
    assert found["null_residue_db"] == pytest.approx(hand["null_residue_db"], abs=1e-3)
    assert found["residue_db"] == pytest.approx(hand["residue_db"], abs=1e-3)


# The transient against the ac result

def fundamental(times, samples, frequency):
    """Complex amplitude at frequency by a rectangular-window sum over the uniform record."""
    count = len(times)
    total = sum(sample * cmath.exp(-2j * math.pi * frequency * time)
                for time, sample in zip(times, samples))
    return 2 * total / count


def transient(folder, emf, injected):
    """v(e), v(x1) and v(rfout) at 500 MHz with the bench's netlist, its sources made sines.

    The record is the last 20 ns of 60 ns on a 10 ps grid: 10 whole cycles, 2000 samples with
    the end point left out. The slowest pole of the stand-in (20 pF into about 140 ohm, 2.8 ns)
    has settled by 40 ns to under 1e-6.
    """
    title, body = bench_text().split("\n", 1)
    lines = []
    for line in body.split(".control")[0].splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == "ve":
            line = f"Ve e 0 dc 0 sin(0 {emf} 500meg)"
        elif word == "iinj":
            line = f"Iinj 0 xdut.x1 dc 0 sin(0 {injected} 500meg)"
        lines.append(line)
    assert sum(line.startswith(("Ve ", "Iinj ")) for line in lines) == 2
    netlist = "\n".join(lines)

    folder.mkdir()
    run(folder, f"""{title}
.temp 27
.param vdd=1.8
.include {STANDIN}
{netlist}
.control
tran 10p 60n 0 10p
linearize v(e) v(xdut.x1) v(rfout)
set wr_singlescale
set wr_vecnames
wrdata tran.txt v(e) v(xdut.x1) v(rfout)
.endc
.end
""")
    rows = [[float(word) for word in line.split()]
            for line in (folder / "tran.txt").read_text().splitlines()[1:]]
    record = [row for row in rows if 40e-9 - 1e-15 <= row[0] < 60e-9 - 1e-15]
    assert len(record) == 2000
    times = [row[0] for row in record]
    return [fundamental(times, [row[column] for row in record], 0.5e9) for column in (1, 2, 3)]


def test_transient_residue_matches_ac(tmp_path):
    """1 uA at x1 in one run and 1 mV of EMF in another, at nominal IB2.

    The residue from the fundamentals must hold the ac bench's within 0.01 dB. By hand, twice
    or half the M2 path moves it from -19.87 dB to -26.68 or -15.04 dB, and the M2 path with
    its sign swapped gives -6.15 dB.
    """
    (tmp_path / "ac").mkdir()
    bench(tmp_path / "ac")
    ac = figures(tmp_path / "ac")

    emf, g_x1, g_out = transient(tmp_path / "emf", 1e-3, 0)
    injected, h_x1, h_out = transient(tmp_path / "injection", 0, 1e-6)
    # A sin(omega t) is the phasor -j A. Resampling onto the grid takes about (omega h)^2 / 12
    # = 8e-5 off every amplitude alike.
    assert abs(emf + 1e-3j) <= 3e-4 * 1e-3
    assert abs(injected) < 1e-12
    source = -1e-6j

    residue = abs(h_out * g_x1) / abs(h_x1 * g_out)
    assert db(residue) == pytest.approx(ac["residue_500mhz_db"], abs=0.01)

    # the responses themselves, per volt of EMF and per ampere injected
    hand = standin(0.5e9, 25e-6)
    for value, expected in zip((g_x1 / emf, g_out / emf, h_x1 / source, h_out / source), hand):
        assert abs(value - expected) <= 1e-3 * abs(expected), (value, expected)

    # what the tolerance must catch
    for gain in (0.04, 0.01, -0.02):
        assert abs(db(hand_residue(0.5e9, 25e-6, gain)) - ac["residue_500mhz_db"]) > 4


# Picks on synthetic values

@pytest.mark.parametrize("order", ["rising", "falling"])
def test_null_at_either_end_is_outside(order):
    residues = [0.1, 0.2, 0.3, 0.5, 0.8]
    currents = SWEEP[6:11]
    if order == "falling":
        residues = residues[::-1]
    current, depth, inside = null.deepest_null(currents, residues)
    assert (current, depth, inside) == ((currents[0] if order == "rising" else currents[-1]), 0.1, 0)


@pytest.mark.parametrize("order", ["left_deeper", "right_deeper"])
def test_null_inside_picks_the_least_of_unequal_values(order):
    residues = [0.9, 0.05, 0.06, 0.4, 0.7]
    if order == "right_deeper":
        residues = residues[::-1]
    currents = SWEEP[6:11]
    current, depth, inside = null.deepest_null(currents, residues)
    assert depth == 0.05
    assert current == (currents[1] if order == "left_deeper" else currents[3])
    assert inside == 1
    # one step in from either end is inside
    assert null.deepest_null(currents, [0.5, 0.1, 0.2, 0.3, 0.4])[2] == 1
    assert null.deepest_null(currents, [0.5, 0.4, 0.3, 0.1, 0.2])[2] == 1


@pytest.mark.parametrize("residues", [[0.3, 0.1, 0.2, 0.1, 0.4], [0.1, 0.3, 0.3, 0.4, 0.1]],
                         ids=["inside", "both_ends"])
def test_tied_null_is_undecided(residues):
    with pytest.raises(ValueError, match=r"^null: the least residue 0.1 is shared"):
        null.deepest_null(SWEEP[6:11], residues)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_residue_band_pick_in_both_orders(order):
    frequencies = [0.1e9, 0.2e9, 0.5e9, 0.8e9, 1.0e9, 1.2e9]
    levels = [0.01, 0.02, 0.05, 0.1, 0.2, 0.4]
    if order == "falling":
        levels = levels[::-1]
    worst, frequency = null.residue_max_db(frequencies, levels)
    if order == "rising":
        assert (worst, frequency) == pytest.approx((db(0.2), 1.0e9))
    else:
        assert (worst, frequency) == pytest.approx((db(0.2), 0.2e9))


def test_residue_band_pick_inside_the_band():
    frequencies = [0.2e9, 0.4e9, 0.6e9, 1.0e9]
    assert null.residue_max_db(frequencies, [0.1, 0.3, 0.2, 0.1]) == pytest.approx((db(0.3), 0.4e9))
    assert null.residue_max_db(frequencies, [0.1, 0.2, 0.3, 0.1]) == pytest.approx((db(0.3), 0.6e9))


def synthetic(residue):
    """The bench's 17 points, with G_x1 = 1, G_out = 2, H_x1 = 1 and the residue given."""
    count = len(BAND)
    return [null.Point(ib2, list(BAND), [1] * count, [2] * count, [1] * count,
                       [2 * residue(ib2, frequency) for frequency in BAND])
            for ib2 in SWEEP]


def test_figures_on_synthetic_points():
    """A null at 14.87 uA, and at nominal IB2 0.1 with a peak of 0.3 at 0.6 GHz."""
    def residue(ib2, frequency):
        if ib2 == SWEEP[8]:
            return 0.3 if abs(frequency - 0.6e9) < 1 else 0.1
        return (0.02 + abs(math.log2(ib2 / SWEEP[5]))) * (1 + frequency / 1e10)

    found = dict(null.figures(synthetic(residue)))
    assert found["residue_db"] == pytest.approx(db(0.3))
    assert found["residue_at_ghz"] == pytest.approx(0.6)
    assert found["residue_500mhz_db"] == pytest.approx(-20)
    assert found["null_ib2_ua"] == pytest.approx(14.8651, rel=1e-5)
    assert found["null_residue_db"] == pytest.approx(db(0.02 * 1.05))
    assert found["null_inside"] == 1


@pytest.mark.parametrize("end", [0, 16])
def test_figures_with_the_null_at_an_end(end):
    found = dict(null.figures(synthetic(lambda ib2, frequency: 0.01 + abs(math.log2(ib2 / SWEEP[end])))))
    assert found["null_ib2_ua"] == pytest.approx(SWEEP[end] * 1e6)
    assert found["null_residue_db"] == pytest.approx(-40)
    assert found["null_inside"] == 0


def test_perfect_null_has_no_db_value():
    """A residue of exactly 0 on a step is refused rather than printed as minus infinity."""
    points = synthetic(lambda ib2, frequency: 0.0 if ib2 == SWEEP[5] else 0.1)
    with pytest.raises(ValueError, match=r"^null: the ratio is 0 at 0.5 GHz"):
        null.figures(points)


def test_residue_definition():
    """1 where RFOUT follows X1 alike for both excitations, 0 where the injection cancels."""
    assert null.residues([1e9], [2], [6], [50], [150], "x") == [pytest.approx(1)]
    assert null.residues([1e9], [2], [6], [50], [0], "x") == [0]
    assert null.residues([1e9], [-2], [6j], [50], [-15], "x") == [pytest.approx(0.1)]
    assert null.residues([1e9], [2], [6], [50], [300], "x") == [pytest.approx(2)]


# Limits, each just either side

@pytest.mark.parametrize("factor, refused", [(1.0, False), (1.001, True)])
def test_ib2_step_limit(factor, refused):
    currents = list(SWEEP)
    currents[9:] = [current * factor for current in currents[9:]]
    if refused:
        with pytest.raises(ValueError, match=r"^sweep: the step from .* coarser than 4 points per octave"):
            null.check_sweep(currents)
    else:
        assert null.check_sweep(currents) == 8


@pytest.mark.parametrize("end, factor, refused", [
    ("low", 1.0, False), ("low", 1.001, True), ("high", 1.0, False), ("high", 0.999, True)])
def test_ib2_span_limit(end, factor, refused):
    currents = list(SWEEP)
    if end == "low":
        currents[0] *= factor
    else:
        currents[-1] *= factor
    if refused:
        with pytest.raises(ValueError, match=r"^sweep: IB2 from .* does not reach 6.25 and 100 uA"):
            null.check_sweep(currents)
    else:
        null.check_sweep(currents)


@pytest.mark.parametrize("offset, refused", [(0.5e-6, False), (2e-6, True)])
def test_nominal_point_limit(offset, refused):
    """5 points per octave from 4.7 to 133 uA, all moved together, so only the nominal point can fail."""
    currents = [25e-6 * 2 ** ((index - 12) / 5) * (1 + offset) for index in range(25)]
    if refused:
        with pytest.raises(ValueError, match=r"^sweep: no point at the nominal IB2 of 25 uA"):
            null.check_sweep(currents)
    else:
        assert null.check_sweep(currents) == 12


def test_sweep_must_rise():
    currents = list(SWEEP)
    currents[4], currents[5] = currents[5], currents[4]
    with pytest.raises(ValueError, match=r"^sweep: IB2 12.5 uA follows 14.8651 uA, where the sweep"):
        null.check_sweep(currents)
    with pytest.raises(ValueError, match=r"must rise"):
        null.check_sweep(SWEEP[::-1])
    with pytest.raises(ValueError, match=r"must rise"):
        null.check_sweep(SWEEP[:9] + SWEEP[8:])


@pytest.mark.parametrize("count, refused", [(2, True), (3, False)])
def test_null_needs_three_points(count, refused):
    currents, residues = SWEEP[:count], [0.3, 0.1, 0.2][:count]
    if refused:
        with pytest.raises(ValueError, match=r"^null: 2 IB2 points, at least 3"):
            null.deepest_null(currents, residues)
        with pytest.raises(ValueError, match=r"^sweep: 2 IB2 points, at least 3"):
            null.check_sweep(currents)
    else:
        assert null.deepest_null(currents, residues) == (SWEEP[1], 0.1, 1)


@pytest.mark.parametrize("low, high, covers", [
    (0.2e9, 1e9, True), (0.201e9, 1e9, False), (0.2e9, 0.99e9, False),
    (0.2e9 * (1 + 1e-7), 1e9 * (1 - 1e-7), True)])
def test_residue_band_edges(low, high, covers):
    frequencies = [low + (high - low) * index / 80 for index in range(81)]
    levels = [0.1] * 81
    if covers:
        null.residue_max_db(frequencies, levels)
    else:
        with pytest.raises(ValueError, match=r"^residue: the sweep .* does not cover the band"):
            null.residue_max_db(frequencies, levels)


@pytest.mark.parametrize("low, refused", [(0.5e9, False), (0.501e9, True)])
def test_null_frequency_inside_the_sweep(low, refused):
    frequencies = [low, 0.8e9, 1e9]
    if refused:
        with pytest.raises(ValueError, match=r"^residue: 0.5 GHz is outside the sweep"):
            null.residue_at(frequencies, [0.1, 0.2, 0.3], 0.5e9)
    else:
        assert null.residue_at(frequencies, [0.1, 0.2, 0.3], 0.5e9) == 0.1


REFUSED = [
    (null.residues, ([1e9], [0], [1], [1], [1], "IB2 25 uA"), "IB2 25 uA: G_x1 is 0"),
    (null.residues, ([1e9], [1], [0], [1], [1], "IB2 25 uA"), "IB2 25 uA: G_out is 0"),
    (null.residues, ([1e9], [1], [1], [0j], [1], "IB2 25 uA"), "IB2 25 uA: H_x1 is 0"),
    (null.residues, ([1e9], [1], [complex(math.nan, 0)], [1], [1], "x"), "x: G_out is .* not finite"),
    (null.residues, ([1e9], [1], [1], [1], [math.inf], "x"), "x: H_out is inf .* not finite"),
    (null.residue_max_db, ([0.2e9, 1e9], [0.1, math.nan]), "residue: nan"),
    (null.residue_max_db, ([0.2e9, 1e9], [0.1, 0.0]), "residue: the ratio is 0"),
    (null.residue_max_db, ([1e9, 0.2e9], [0.1, 0.1]), "residue: frequency"),
    (null.deepest_null, (SWEEP[:3], [0.1, math.nan, 0.2]), "null: residue nan"),
    (null.deepest_null, (SWEEP[:3], [0.1, 0.2]), "null: 3 IB2 points for 2 residues"),
    (null.check_sweep, ([1e-6, -1e-6, 2e-6], ), "sweep: IB2 -1e-06 A is not a positive number"),
    (null.check_sweep, ([1e-6, math.nan, 2e-6], ), "sweep: IB2 nan A"),
]


@pytest.mark.parametrize("function, arguments, message", REFUSED,
                         ids=[f"{case[0].__name__}-{number}" for number, case in enumerate(REFUSED)])
def test_refused(function, arguments, message):
    with pytest.raises(ValueError, match=rf"^{message}"):
        function(*arguments)


# Bench outputs

def test_reader_takes_blocks_and_columns_in_their_order():
    points = null.read_null(GOOD)
    assert [point.ib2 for point in points] == [6.25e-6, 25e-6, 100e-6]
    middle = points[1]
    assert middle.frequencies == [0.45e9, 0.5e9, 0.55e9]
    assert middle.g_x1[1] == complex(-1.5, 0.25)
    assert middle.g_out[1] == complex(-5.5, 1.5)
    assert middle.h_x1[1] == complex(60, -5)
    assert middle.h_out[1] == complex(-10, 7)


def _swap_blocks(text):
    header = text.splitlines()[0]
    blocks = text.split(header + "\n")[1:]
    return "".join(header + "\n" + block for block in [blocks[1], blocks[0]] + blocks[2:])


def _replace_line(number, new):
    def change(text):
        lines = text.splitlines()
        lines[number - 1] = new(lines[number - 1])
        return "\n".join(lines) + "\n"
    return change


def _word(number, column, word):
    def new(line):
        words = line.split()
        words[column] = word
        return " ".join(words)
    return _replace_line(number, new)


# (name, change to null_good.txt, message)
GARBLED = [
    ("missing", None, "no such file"),
    ("empty", lambda text: "", "the file is empty"),
    ("header", lambda text: text.replace("h_out", "v(rfout)", 2), "line 1: the header reads"),
    ("later_header", _replace_line(5, lambda line: line.replace("g_x1", "g_x2")), "line 5: the header reads"),
    ("row_first", lambda text: text.split("\n", 1)[1], "line 1: a row before the first header"),
    ("short_row", _replace_line(3, lambda line: " ".join(line.split()[:-1])), "line 3: 9 columns, where 10"),
    ("not_a_number", _word(3, 4, "-5.5000000f+00"), "line 3: '-5.5000000f\\+00' is not a number"),
    ("nan", _word(6, 8, "nan"), "line 6: nan is not finite"),
    ("infinite", _word(6, 3, "-inf"), "line 6: -inf is not finite"),
    ("ib2_changes", _word(7, 1, "2.5000001e-05"), "line 7: IB2 2.5000001e-05 A in a block of 2.5e-05 A"),
    ("ib2_zero", lambda text: text.replace("6.25000000e-06", "0.0"), "line 2: IB2 0 A is not above 0"),
    ("falling", _word(3, 0, "4.40000000e+08"), "line 3: frequency 4.4e\\+08 Hz follows 4.5e\\+08 Hz"),
    ("zero_frequency", _word(2, 0, "0.0"), "line 2: frequency 0 Hz is not above 0"),
    ("coarse", _word(4, 0, "5.62000000e+08"), "line 4: the step from 5e\\+08 to 5.62e\\+08 Hz is coarser"),
    ("other_frequencies", _word(8, 0, "5.60000000e+08"), "line 5: the block's frequencies differ"),
    ("one_row", lambda text: "\n".join(text.splitlines()[:5] + text.splitlines()[7:]) + "\n",
     "line 5: the block has too few rows \\(1, at least 2\\)"),
    ("blank_line", lambda text: text.replace("\n", "\n\n", 1), "line 2: 0 columns, where 10"),
]


@pytest.mark.parametrize("name, change, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_null_output_is_refused(tmp_path, name, change, message):
    if change is not None:
        (tmp_path / null.FILE).write_text(change(GOOD.read_text()))
    with pytest.raises(ValueError, match=message):
        null.read_null(tmp_path / null.FILE)

    result = post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("null: ")
    assert len(result.stderr.splitlines()) == 1


def test_good_table_fails_only_on_its_short_sweep(tmp_path):
    """null_good.txt reads, but three points an octave apart are no sweep."""
    (tmp_path / null.FILE).write_text(GOOD.read_text())
    result = post(tmp_path)
    assert result.returncode == 1
    assert "coarser than 4 points per octave" in result.stderr


def test_bench_output_with_swapped_blocks_is_refused(tmp_path):
    bench(tmp_path)
    (tmp_path / null.FILE).write_text(_swap_blocks((tmp_path / null.FILE).read_text()))
    result = post(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "where the sweep must rise" in result.stderr


def test_bench_output_cut_short_is_refused(tmp_path):
    """A run that stopped after 12 of 17 points leaves a table that reads but does not reach 100 uA."""
    bench(tmp_path)
    lines = (tmp_path / null.FILE).read_text().splitlines()
    (tmp_path / null.FILE).write_text("\n".join(lines[:12 * 82]) + "\n")
    result = post(tmp_path)
    assert result.returncode == 1
    assert "does not reach 6.25 and 100 uA" in result.stderr


def test_post_without_its_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert null.main() == 1
