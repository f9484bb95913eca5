import math
import shutil
from pathlib import Path

import pytest

from islib.measure import ac, noise
from spice_run import post, run, values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OUTPUTS = CASES / "lna_bench"
K = noise.BOLTZMANN




def figures(module, folder, names):
    result = post(module, folder)
    assert result.returncode == 0, result.stderr
    return values(result.stdout, names)


def sweep(low, high, per_decade=50):
    count = round(per_decade * math.log10(high / low))
    return [low * (high / low) ** (index / count) for index in range(count + 1)]


def db(ratio):
    return 20 * math.log10(abs(ratio))


# Figures against ngspice on networks with a known answer

AC_CONTROL = """.control
ac dec 50 10meg 20g
set wr_singlescale
set wr_vecnames
wrdata ac.txt v(e) v(rfin) v(rfout)
.endc
.end
"""


def test_divider_pole_and_75_ohm_load(tmp_path):
    """Gain 1/4 with a 5 GHz pole from 300 and 100 ohm, and S11 of 75 ohm: (75 - 50)/125."""
    pole = 5e9
    capacitance = 1 / (2 * math.pi * 75 * pole)
    run(tmp_path, f"""ac check
ve e 0 dc 0 ac 1
rs e rfin 50
rl rfin 0 75
r1 e rfout 300
r2 rfout 0 100
c1 rfout 0 {capacitance:.12g}
{AC_CONTROL}""")
    found = figures("ac", tmp_path, ["gain_min_db", "gain_min_at_ghz", "bw_ghz", "s11_max_db"])

    assert found["gain_min_db"] == pytest.approx(db(0.25) - 10 * math.log10(1 + (1e9 / pole) ** 2), abs=1e-3)
    assert found["gain_min_at_ghz"] == pytest.approx(1.0)

    # 3 dB under the gain at 0.2 GHz, which is already 0.007 dB under the pole's DC gain
    hand = pole * math.sqrt((1 + (0.2e9 / pole) ** 2) * 10 ** 0.3 - 1)
    assert found["bw_ghz"] * 1e9 == pytest.approx(hand, rel=2e-3)
    assert found["bw_ghz"] * 1e9 == pytest.approx(pole, rel=0.01)

    assert found["s11_max_db"] == pytest.approx(db(0.2), abs=1e-3)
    assert found["s11_max_db"] == pytest.approx(-13.98, abs=5e-3)


def pad(left, right, loss_db):
    """A matched 50 ohm T attenuator, its resistors at the circuit temperature."""
    k = math.sqrt(10 ** (loss_db / 10))
    series = 50 * (k - 1) / (k + 1)
    shunt = 2 * 50 * k / (k * k - 1)
    return (f"ra {left} m {series:.12g}\n"
            f"rb m {right} {series:.12g}\n"
            f"rc m 0 {shunt:.12g}\n")


# (loss in dB, source resistor options, circuit temperature in C, NF by hand)
PADS = [
    (3.0, "", 16.85, 3.0),
    (6.0, "", 16.85, 6.0),
    (3.0, "temp=100", 16.85, 3.0),
    (3.0, "", 100.0, 10 * math.log10(1 + (10 ** 0.3 - 1) * 373.15 / 290)),
]


@pytest.mark.parametrize("loss_db, source, celsius, hand", PADS,
                         ids=["3db", "6db", "source_at_100c", "pad_at_100c"])
def test_attenuator_noise_figure(tmp_path, loss_db, source, celsius, hand):
    """A matched pad's F is its loss at 290 K and 1 + (L - 1) T/290 elsewhere; the source counts for nothing."""
    run(tmp_path, f"""nf check
ve e 0 dc 0 ac 1
rs e a 50 noisy=0 {source}
{pad("a", "out", loss_db)}rl out 0 50 noisy=0
.temp {celsius}
.control
noise v(out) ve lin 81 0.2g 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
""")
    assert figures("noise", tmp_path, ["nf_max_db"])["nf_max_db"] == pytest.approx(hand, abs=1e-3)


# Picks and band edges on synthetic sweeps

BAND = [0.1e9, 0.2e9, 0.4e9, 0.6e9, 0.8e9, 1.0e9, 1.5e9]
RISING = [1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_picks_in_both_orders(order):
    levels = RISING if order == "rising" else RISING[::-1]
    at = dict(zip(BAND, levels))
    low, high = (0.2e9, 1.0e9) if order == "rising" else (1.0e9, 0.2e9)

    assert ac.gain_min_db(BAND, levels) == pytest.approx((db(at[low]), low))
    assert ac.gain_peak_db(BAND, levels) == pytest.approx((db(at[high]), high))

    # |2 v - 1| is the level
    inputs = [(1 + level) / 2 for level in levels]
    s11_edge = 1.5e9 if order == "rising" else 0.1e9
    assert ac.s11_max_db(BAND, inputs) == pytest.approx((db(at[s11_edge]), s11_edge))

    densities = [level * 1e-9 for level in levels]
    hand = 10 * math.log10(1 + (at[high] * 1e-9) ** 2 / (4 * K * 290 * 50))
    assert noise.nf_max_db(BAND, densities) == pytest.approx((hand, high))


def test_edges_between_points_are_interpolated_in_log_f():
    frequencies = [0.15e9, 0.3e9, 0.9e9, 1.2e9]
    gains = [1 + math.log(frequency / 1e8) for frequency in frequencies]
    assert ac.gain_min_db(frequencies, gains) == pytest.approx((db(1 + math.log(2)), 0.2e9), rel=1e-12)
    assert ac.gain_peak_db(frequencies, gains) == pytest.approx((db(1 + math.log(10)), 1e9), rel=1e-12)


def test_bandwidth_is_the_first_fall_after_the_peak():
    """The gain falls 3 dB by 2 GHz, recovers and falls again at 8 GHz."""
    frequencies = sweep(0.1e9, 10e9)
    down = 10 ** (-4 / 20)

    def gain(frequency):
        if frequency < 2e9:
            return 1.0
        return down if frequency < 4e9 else (1.0 if frequency < 8e9 else down)

    found = ac.bandwidth_ghz(frequencies, [gain(frequency) for frequency in frequencies])
    assert 1.9 < found < 2.1


@pytest.mark.parametrize("drop_db, falls", [(2.99, False), (3.01, True)])
def test_bandwidth_drop_just_either_side_of_3_db(drop_db, falls):
    frequencies = sweep(0.1e9, 20e9)
    gains = [1.0 if frequency < 5e9 else 10 ** (-drop_db / 20) for frequency in frequencies]
    if falls:
        assert 4.9 < ac.bandwidth_ghz(frequencies, gains) < 5.3
    else:
        with pytest.raises(ValueError, match=r"^bandwidth: the gain never falls 3 dB"):
            ac.bandwidth_ghz(frequencies, gains)


# (function, low, high, whether it covers its band)
EDGES = [
    (ac.gain_min_db, 0.2e9, 0.99e9, False),
    (ac.gain_min_db, 0.2e9, 1e9 * (1 - 1e-7), True),
    (ac.gain_min_db, 0.201e9, 1e9, False),
    (ac.s11_max_db, 0.1e9, 1.49e9, False),
    (ac.s11_max_db, 0.101e9, 1.5e9, False),
    (ac.s11_max_db, 0.1e9 * (1 + 1e-7), 1.5e9, True),
    (noise.nf_max_db, 0.2e9, 0.99e9, False),
    (noise.nf_max_db, 0.2e9, 1e9, True),
]


@pytest.mark.parametrize("function, low, high, covers", EDGES,
                         ids=[f"{case[0].__name__}-{case[1]:.6g}-{case[2]:.6g}" for case in EDGES])
def test_band_edges(function, low, high, covers):
    frequencies = [low * (high / low) ** (index / 20) for index in range(21)]
    levels = [0.6] * len(frequencies)
    if covers:
        function(frequencies, levels)
    else:
        with pytest.raises(ValueError, match=r"does not cover the band"):
            function(frequencies, levels)


REFUSED = [
    (ac.gain_min_db, ([0.2e9, 1e9], [1.0, math.nan]), "gain"),
    (ac.gain_min_db, ([0.2e9, 1e9], [1.0]), "gain"),
    (ac.gain_min_db, ([1e9], [1.0]), "gain"),
    (ac.gain_min_db, ([1e9, 0.2e9], [1.0, 1.0]), "gain"),
    (ac.gain_min_db, ([0.2e9, 1e9], [1.0, 0.0]), "gain"),
    (ac.s11_max_db, ([0.1e9, 1.5e9], [0.5, 0.5]), "S11"),
    (noise.nf_max_db, ([0.2e9, 1e9], [1e-9, -1e-9]), "noise"),
    (noise.nf_max_db, ([0.2e9, 1e9], [1e-9, math.inf]), "noise"),
    (ac.ratios, ([1e9], [1.0], [0.0], "gain"), "gain"),
]


@pytest.mark.parametrize("function, arguments, name", REFUSED,
                         ids=[f"{case[0].__name__}-{number}" for number, case in enumerate(REFUSED)])
def test_refused(function, arguments, name):
    with pytest.raises(ValueError, match=rf"^{name}:"):
        function(*arguments)


# Bench outputs

def test_reader_takes_columns_in_their_order():
    frequencies, emf, rfin, rfout = ac.read_ac(OUTPUTS / "ac_good.txt")
    assert frequencies == [1.0e9, 1.122e9, 1.2e9]
    assert emf[1] == 1
    assert rfin[1] == complex(0.49, -0.02)
    assert rfout[1] == complex(-3.5, -2.5)


GARBLED = [
    ("ac_missing.txt", "no such file"),
    ("ac_empty.txt", "the header reads nothing"),
    ("ac_header.txt", "the header reads"),
    ("ac_short_row.txt", "line 3: 6 columns, where 7"),
    ("ac_not_a_number.txt", "line 3: '-3.5000000000f\\+00' is not a number"),
    ("ac_nan.txt", "line 3: -nan is not finite"),
    ("ac_falling.txt", "line 3: frequency 9e\\+08 Hz follows 1e\\+09 Hz"),
    ("ac_zero_frequency.txt", "line 2: frequency 0 Hz is not above 0"),
    ("ac_coarse.txt", "line 3: the step .* is coarser than 20 points per decade"),
    ("ac_one_point.txt", "too few points \\(1, at least 2\\)"),
]


@pytest.mark.parametrize("name, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_ac_output_is_refused(tmp_path, name, message):
    with pytest.raises(ValueError, match=message):
        ac.read_ac(OUTPUTS / name)

    if (OUTPUTS / name).exists():
        shutil.copy(OUTPUTS / name, tmp_path / ac.FILE)
    result = post("ac", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("ac: ")


def test_garbled_noise_output_is_refused(tmp_path):
    with pytest.raises(ValueError, match="inoise_spectrum -9.97323e-10 at 2.1e\\+08 Hz is below 0"):
        noise.read_noise(OUTPUTS / "noise_negative.txt")
    with pytest.raises(ValueError, match="the header reads"):
        noise.read_noise(OUTPUTS / "ac_good.txt")

    result = post("noise", tmp_path)
    assert result.returncode == 1
    assert "noise.txt: no such file" in result.stderr


def test_post_without_its_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ac.main() == 1
    assert noise.main() == 1


# The three benches on a linear stand-in of the LNA

def bench(tmp_path, name, celsius=16.85):
    """A bench deck with what signoff adds after the title, in place of signoff's own set-up.

    signoff defines vdd as a .param rather than replacing the text, so the same is done here.
    """
    title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    setup = f".temp {celsius}\n.param vdd=1.8\n.include {CASES / 'lna_standin.spice'}\n"
    return run(tmp_path, f"{title}\n{setup}{body}")


def standin(frequency):
    """v(rfin)/e, v(rfout)/e and v(g)/v(rfin) of the stand-in with the bench's 100 fF."""
    omega = 2 * math.pi * frequency
    coupling = 100e3 + 1 / (1j * omega * 10e-12)
    rfin = 1 / (1 / 50 + 1j * omega * 0.2e-12 + 1 / coupling)
    share = 100e3 / coupling
    output = 1 / (1 / 250 + 1j * omega * 0.4e-12)
    return rfin / (50 + rfin), -rfin / (50 + rfin) * share * 40e-3 * output, share


def test_ac_bench_on_the_standin(tmp_path):
    bench(tmp_path, "ac")
    found = figures("ac", tmp_path, ["gain_min_db", "gain_min_at_ghz", "bw_ghz", "s11_max_db", "s11_max_at_ghz"])

    rfin, rfout, _ = standin(1e9)
    assert found["gain_min_db"] == pytest.approx(db(rfout), abs=2e-3)
    assert found["gain_min_at_ghz"] == pytest.approx(1.0)
    assert found["bw_ghz"] == pytest.approx(1.6087, rel=1e-3)
    rfin, _, _ = standin(1.5e9)
    assert found["s11_max_db"] == pytest.approx(db(2 * rfin - 1), abs=5e-3)
    assert found["s11_max_at_ghz"] == pytest.approx(1.5)


def test_noise_bench_on_the_standin(tmp_path):
    """At 290 K the 50 ohm termination gives F = 2, and the 250 ohm load adds 4kT 250 over the gain."""
    bench(tmp_path, "noise")
    found = figures("noise", tmp_path, ["nf_max_db", "nf_max_at_ghz"])

    rfin, _, share = standin(1e9)
    load = 4 * K * 290 / 250 / abs(40e-3 * share * rfin) ** 2
    hand = 10 * math.log10(2 + load / (4 * K * 290 * 50))
    assert found["nf_max_db"] == pytest.approx(hand, abs=1e-3)
    assert found["nf_max_at_ghz"] == pytest.approx(1.0)


def test_supply_bench_on_the_standin(tmp_path):
    """RFIN sits at 0.9 V behind 50 ohm into the 50 ohm source, and IBIAS and IB2 feed their own resistors."""
    names = ["idd_ma", "v_ibias", "v_ib2", "v_rfout", "v_rfin", "i_rfin_ua", "v_x1", "v_s2", "v_vg2"]
    found = values(bench(tmp_path, "supply"), names)

    # RFIN divider 13.5 mA, load 1.8 mA, bias 75 uA
    hand = {"idd_ma": 15.375, "v_ibias": 0.5, "v_ib2": 0.6, "v_rfout": 0.9, "v_rfin": 0.45,
            "i_rfin_ua": 9000, "v_x1": 0.9, "v_s2": 0.2, "v_vg2": 0.5}
    assert found == pytest.approx(hand, rel=1e-6)
