import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from islib import analysis
from islib.analysis import Device, LnaPoint
from spice_run import run, values

CASES = Path(__file__).resolve().parent / "cases" / "analysis"
K = analysis.BOLTZMANN


# Worked examples of the wide-band LNA reference, compared only: they come from another process

def test_example_4_11():
    r_f = analysis.feedback_resistance(6.4, 50)
    g_m = analysis.feedback_transconductance(370, 200, 50)
    current = analysis.feedback_drain_current(2.0, 0.3, 200, g_m)
    assert r_f == pytest.approx(370)
    assert g_m == pytest.approx(52e-3)
    assert current == pytest.approx(7.75e-3, rel=1e-3)


def test_example_4_11_noise_reduction():
    """delta = 0.567 at R_F = 370 ohm as the example prints it, which cuts 0.5676 short."""
    assert analysis.feedback_noise_reduction(370, 50) == pytest.approx(0.567, abs=1e-3)


def test_common_gate_example():
    factor = analysis.common_gate_noise_factor(20e-3, 500, 1000, 50, 0.7)
    assert factor == pytest.approx(1.83, abs=5e-3)
    assert analysis.noise_figure_db(factor) == pytest.approx(2.6, abs=0.05)


def test_feedback_noise_factor_by_hand():
    """g_m 52 mS, R_L 200, R_F 370, R_A 50, gamma 1.

    delta = 420/740 = 0.56757, |A_v| = 6.4, excess = 10.4 + 200·370/620² + 1 = 11.59251,
    F = 1 + 4·0.322133·11.59251/(0.25·40.96) = 2.45872.
    """
    factor = analysis.feedback_noise_factor(52e-3, 200, 370, 50, 1.0)
    assert factor == pytest.approx(2.45872, rel=1e-5)


def test_source_share():
    assert analysis.source_noise_share(analysis.noise_factor(3.0)) == pytest.approx(0.5012, abs=1e-4)
    assert analysis.source_noise_share(analysis.noise_factor(1.0)) == pytest.approx(0.7943, abs=1e-4)


def test_cancellation():
    a_v2 = 1.2
    a_v3 = analysis.cancelling_gain(260, 50, a_v2)
    assert a_v3 == pytest.approx(-1.2 * 310 / 50)
    assert analysis.cancellation_residue(260, 50, a_v2, a_v3) == pytest.approx(0, abs=1e-12)
    assert analysis.cancellation_residue(260, 50, a_v2, 0.0) == pytest.approx(1)
    assert analysis.cancellation_residue(260, 50, a_v2, 2 * a_v3) == pytest.approx(-1)


def test_cascade_by_hand():
    assert analysis.cascade_noise_factor([2.0, 4.0], [0.5]) == pytest.approx(8.0)
    assert analysis.cascade_noise_factor([1.5, 3.0, 11.0], [10.0, 5.0]) == pytest.approx(1.9)


# Domain limits, each just past its edge

REFUSED = [
    (analysis.feedback_resistance, (-1e-9, 50), "gain"),
    (analysis.feedback_resistance, (-1.5, 50), "gain"),
    (analysis.feedback_resistance, (6.4, 0.0), "source_resistance"),
    (analysis.feedback_resistance, (6.4, -50), "source_resistance"),
    (analysis.feedback_transconductance, (0.0, 200, 50), "feedback_resistance"),
    (analysis.feedback_transconductance, (370, -1e-9, 50), "load_resistance"),
    (analysis.feedback_transconductance, (20, 30, 50), "feedback_resistance"),
    (analysis.feedback_drain_current, (0.3, 0.3, 200, 0.05), "supply"),
    (analysis.feedback_drain_current, (2.0, 0.3, 200, 0.0), "transconductance"),
    (analysis.feedback_noise_reduction, (-370, 50), "feedback_resistance"),
    (analysis.feedback_noise_factor, (52e-3, 200, 50, 50, 1.0), "feedback_resistance"),
    (analysis.feedback_noise_factor, (52e-3, 200, 370, 50, 0.0), "gamma"),
    (analysis.common_gate_noise_factor, (20e-3, 500, 0.0, 50, 0.7), "rds"),
    (analysis.common_gate_noise_factor, (20e-3, 0.0, 1000, 50, 0.7), "load_resistance"),
    (analysis.cancelling_gain, (260, 50, 0.0), "gain_m2"),
    (analysis.common_source_input_noise, (20e-3, 500, 1.0, 0.0), "temperature"),
    (analysis.common_source_input_noise, (20e-3, 500, 1.0, -1e-9), "temperature"),
    (analysis.two_stage_noise_factor, (20e-3, 20e-3, 1000, 0.0, 1.0), "source_resistance"),
    (analysis.m3_noise_floor, (60e-3, 30e-3, 1.5, 1.2, 260, 50, 0.0), "temperature"),
    (analysis.m3_noise_floor, (60e-3, 30e-3, 1.5, 1.2, -260, 50, 300.0), "feedback_resistance"),
    (analysis.m3_transconductance_for, (0.0, 1.5, 1.2, 0.3, 260, 50, 300.0), "budget"),
    (analysis.m3_transconductance_for, (1.5, 1.5, 1.2, 1.0, 260, 50, 300.0), "pmos_share"),
    (analysis.s11_capacitance_limit, (1.5e9, 96.3, -10.0), "input_resistance"),
    (analysis.s11_capacitance_limit, (1.5e9, 50, 0.0), "s11_db"),
    (analysis.source_noise_share, (0.999,), "factor"),
    (analysis.noise_figure_db, (float("nan"),), "factor"),
    (analysis.cascade_noise_factor, ([2.0, 4.0], [0.0]), "gains[0]"),
    (analysis.cascade_noise_factor, ([2.0, 4.0], []), "gains"),
    (analysis.cascade_noise_factor, ([0.9], []), "factors[0]"),
]


@pytest.mark.parametrize("function, arguments, name", REFUSED,
                         ids=[f"{case[0].__name__}-{case[2]}-{number}" for number, case in enumerate(REFUSED)])
def test_refused(function, arguments, name):
    with pytest.raises(ValueError, match=rf"^{re.escape(name)}:"):
        function(*arguments)



def test_edges_that_hold():
    """The values at each edge that are still inside the domain."""
    assert analysis.feedback_resistance(0.0, 50) == 50
    assert analysis.s11_capacitance_limit(1.5e9, 96.2, -10.0) > 0
    assert analysis.noise_figure_db(1.0) == 0


# Tutorial formulas against ngspice .noise on linear circuits

def noise_figures(tmp_path, body, temperature, names):
    deck = f"""analysis check
{body}
.temp {temperature}
.control
noise v(out) ve lin 2 0.2g 1g
setplot noise1
let s = inoise_spectrum[0]
echo "inoise = $&s"
.endc
.end
"""
    return values(run(tmp_path, deck), names)


def channel(name, drain, source, gamma_gm):
    """Drain noise of 4kT·gamma·g_m: a resistor's noise current copied by a CCCS."""
    return (f"rn{name} n{name} 0 {1 / gamma_gm:.12g}\n"
            f"vn{name} n{name} 0 0\n"
            f"fn{name} {drain} {source} vn{name} 1\n")


def test_common_source_against_ngspice(tmp_path):
    g_m, r_l, gamma, celsius = 20e-3, 500.0, 1.3, 125.0
    body = ("ve out_in 0 dc 0 ac 1\n"
            "rin out_in 0 1e9 noisy=0\n"
            f"g1 out 0 out_in 0 {g_m}\n"
            f"rl out 0 {r_l}\n"
            + channel("1", "out", "0", gamma * g_m)).replace("out_in", "vin")
    found = noise_figures(tmp_path, body, celsius, ["inoise"])["inoise"] ** 2
    hand = analysis.common_source_input_noise(g_m, r_l, gamma, celsius + 273.15)
    assert found == pytest.approx(hand, rel=1e-4)


def test_two_stage_against_ngspice(tmp_path):
    g_m1, g_m2, r_1, r_s, gamma, celsius = 30e-3, 10e-3, 300.0, 50.0, 1.2, 27.0
    body = ("ve e 0 dc 0 ac 1\n"
            f"rs e g1 {r_s}\n"
            f"ga a 0 g1 0 {g_m1}\n"
            f"r1 a 0 {r_1} noisy=0\n"
            f"gb out 0 a 0 {g_m2}\n"
            "r2 out 0 400 noisy=0\n"
            + channel("1", "a", "0", gamma * g_m1)
            + channel("2", "out", "0", gamma * g_m2))
    found = noise_figures(tmp_path, body, celsius, ["inoise"])["inoise"] ** 2
    factor = found / (4 * K * (celsius + 273.15) * r_s)
    assert factor == pytest.approx(analysis.two_stage_noise_factor(g_m1, g_m2, r_1, r_s, gamma), rel=1e-4)


def pad(name, left, right, loss, impedance=50.0):
    """A matched T attenuator of a power loss, in resistors at the circuit temperature."""
    k = math.sqrt(loss)
    series = impedance * (k - 1) / (k + 1)
    shunt = 2 * impedance * k / (loss - 1)
    return (f"ra{name} {left} m{name} {series:.12g}\n"
            f"rb{name} m{name} {right} {series:.12g}\n"
            f"rc{name} m{name} 0 {shunt:.12g}\n")


def test_cascade_against_ngspice(tmp_path):
    """Two matched pads at 290 K: each stage's F is its loss, and Friis gives L1·L2."""
    body = ("ve e 0 dc 0 ac 1\n"
            "rs e a 50 noisy=0\n"
            + pad("1", "a", "b", 2.0) + pad("2", "b", "out", 4.0)
            + "rl out 0 50 noisy=0\n")
    found = noise_figures(tmp_path, body, 290 - 273.15, ["inoise"])["inoise"] ** 2
    factor = 1 + found / (4 * K * 290 * 50)
    assert factor == pytest.approx(analysis.cascade_noise_factor([2.0, 4.0], [0.5]), rel=1e-4)
    assert factor == pytest.approx(8.0, rel=1e-4)


# The LNA network

def device(gm, gds, **values):
    return Device(gm=gm, gds=gds, **values)


def budget_like(**changes):
    """A point near the plan's budget, with capacitances of the right order and no flicker."""
    point = LnaPoint(
        temperature=398.15,
        feedback_resistance=260.0,
        feedback_capacitance=11e-12,
        load_resistance=190.0,
        m1n=device(45e-3, 2.5e-3, gmbs=5e-3, cgg=300e-15, cgd=70e-15, cdd=90e-15, gamma=1.3),
        m1p=device(20e-3, 1.5e-3, gmbs=3e-3, cgg=150e-15, cgd=30e-15, cdd=60e-15, gamma=1.1),
        m2=device(9e-3, 0.2e-3, gmbs=1.8e-3, cgg=120e-15, cgd=20e-15, cdd=30e-15, gamma=1.2),
        sink=device(6e-3, 0.15e-3, gmbs=1.2e-3, cgg=500e-15, cgd=60e-15, cdd=80e-15, gamma=1.0),
        m3n=device(70e-3, 5e-3, gmbs=10e-3, cgg=480e-15, cgd=110e-15, cdd=150e-15, gamma=1.3),
        m3c=device(55e-3, 2e-3, gmbs=9e-3, cgg=900e-15, cgd=200e-15, cdd=250e-15, gamma=1.2),
        m3p=device(28e-3, 2e-3, gmbs=4e-3, cgg=420e-15, cgd=90e-15, cdd=140e-15, gamma=1.0),
        m1n_coupling=5.5e-12,
        m1p_coupling=1.8e-12,
        m2_coupling=44e-12,
        m3n_coupling=9.1e-12,
        m3p_coupling=3.6e-12,
        input_capacitance=0.2e-12,
        plate_ratio=0.0062,
    )
    return replace(point, **changes)


def element_lines(point):
    """The same network as islib.analysis builds, in ngspice elements."""
    lines = ["ve e 0 dc 0 ac 1", f"ra e in {point.source_resistance} noisy=0",
             f"rbin in 0 {point.bias_resistance} noisy=0", f"cin in 0 {point.input_capacitance}",
             f"rf x1 f {point.feedback_resistance}", f"cf f in {point.feedback_capacitance}",
             f"rl out 0 {point.load_resistance}", f"cl out 0 {point.load_capacitance}",
             f"c2 x1 s2 {point.m2_coupling}", f"cp2 s2 0 {point.m2_coupling * point.plate_ratio}"]
    for gate, coupling in (("g1n", point.m1n_coupling), ("g1p", point.m1p_coupling),
                           ("g3n", point.m3n_coupling), ("g3p", point.m3p_coupling)):
        lines += [f"cc{gate} in {gate} {coupling}", f"cp{gate} {gate} 0 {coupling * point.plate_ratio}"]
    lines += [f"rb1n g1n x1 {point.bias_resistance} noisy=0"]
    lines += [f"rb{gate} {gate} 0 {point.bias_resistance} noisy=0" for gate in ("g1p", "g3n", "g3p")]

    def mos(name, drain, gate, source, item):
        gate = gate or "0"
        text = [f"gm{name} {drain} {source} {gate} {source} {item.gm}",
                f"gb{name} {drain} {source} 0 {source} {item.gmbs}",
                f"rd{name} {drain} {source} {1 / item.gds} noisy=0",
                f"cgd{name} {gate} {drain} {item.cgd}",
                f"cgs{name} {gate} {source} {item.cgg - item.cgd}",
                f"cdd{name} {drain} 0 {item.cdd}"]
        return text + channel(name, drain, source, item.gamma * item.gm).splitlines()

    lines += mos("1n", "x1", "g1n", "0", point.m1n)
    lines += mos("1p", "x1", "g1p", "0", point.m1p)
    lines += mos("2", "out", None, "s2", point.m2)
    lines += mos("k", "s2", None, "0", point.sink)
    lines += mos("3n", "c3", "g3n", "0", point.m3n)
    lines += mos("3c", "out", None, "c3", point.m3c)
    lines += mos("3p", "out", "g3p", "0", point.m3p)
    return "\n".join(lines) + "\n"


def test_network_against_ngspice(tmp_path):
    point = budget_like()
    deck = f"""lna small-signal network
{element_lines(point)}
.temp {point.temperature - 273.15}
.control
ac lin 1 0.2g 0.2g
let g_lo_re = real(v(out))
let g_lo_im = imag(v(out))
let s_lo_re = real(2*v(in) - 1)
let s_lo_im = imag(2*v(in) - 1)
print g_lo_re g_lo_im s_lo_re s_lo_im
ac lin 1 1g 1g
let g_hi_re = real(v(out))
let g_hi_im = imag(v(out))
let s_hi_re = real(2*v(in) - 1)
let s_hi_im = imag(2*v(in) - 1)
print g_hi_re g_hi_im s_hi_re s_hi_im
noise v(out) ve lin 2 0.2g 1g
setplot previous
let n_lo = inoise_spectrum[0]
let n_hi = inoise_spectrum[1]
print n_lo n_hi
.endc
.end
"""
    names = ["g_lo_re", "g_lo_im", "g_hi_re", "g_hi_im", "s_lo_re", "s_lo_im", "s_hi_re", "s_hi_im",
             "n_lo", "n_hi"]
    found = values(run(tmp_path, deck), names)
    for tag, frequency in (("lo", 0.2e9), ("hi", 1e9)):
        response = analysis.respond(point, frequency)
        gain = complex(found[f"g_{tag}_re"], found[f"g_{tag}_im"])
        s11 = complex(found[f"s_{tag}_re"], found[f"s_{tag}_im"])
        assert abs(response.gain - gain) <= 1e-4 * abs(gain)
        assert abs(response.s11 - s11) <= 1e-4 * abs(s11)
        excess = found[f"n_{tag}"] ** 2 / (4 * K * 290 * point.source_resistance)
        assert response.noise_factor - 1 == pytest.approx(excess, rel=1e-4)


def bare(point):
    """The point with every device capacitance, r_ds of M2 and bias current path taken out."""
    devices = {name: replace(getattr(point, name), cgg=0.0, cgd=0.0, cdd=0.0)
               for name in ("m1n", "m1p", "m2", "sink", "m3n", "m3c", "m3p")}
    devices["m2"] = replace(devices["m2"], gds=0.0)
    return replace(point, bias_resistance=1e15, plate_ratio=0.0, **devices)


def test_closed_forms_against_network():
    point = bare(budget_like())
    frequency = 0.5e9
    omega = 2 * math.pi * frequency
    response = analysis.respond(point, frequency)

    g_1 = point.m1n.gm + point.m1p.gm
    conductance = point.m2.gm + point.m2.gmbs + point.sink.gds
    z_p = 1 / (point.m1n.gds + point.m1p.gds
               + analysis.source_admittance(frequency, point.m2_coupling, conductance))
    z_in = analysis.input_impedance(frequency, g_1, point.feedback_resistance,
                                    point.feedback_capacitance, z_p, point.input_capacitance)
    assert abs(z_in - response.input_impedance) <= 1e-9 * abs(z_in)

    y_f = 1 / (point.feedback_resistance + 1 / (1j * omega * point.feedback_capacitance))
    a_v1 = (y_f - g_1) / (y_f + 1 / z_p)
    y_2 = 1j * omega * point.m2_coupling
    r_cascode = analysis.cascode_output_resistance(1 / point.m3n.gds, point.m3c.gm + point.m3c.gmbs,
                                                   1 / point.m3c.gds)
    z_out = analysis.parallel(point.load_resistance, 1 / (1j * omega * point.load_capacitance),
                              1 / point.m3p.gds, r_cascode)
    a_v2 = y_2 / (y_2 + conductance) * (point.m2.gm + point.m2.gmbs) * z_out
    share = analysis.cascode_share(point.m3c.gm + point.m3c.gmbs, point.m3c.gds, point.m3n.gds)
    a_v3 = -(share * point.m3n.gm + point.m3p.gm) * z_out
    gain = z_in / (point.source_resistance + z_in) * (a_v1 * a_v2 + a_v3)
    assert abs(gain - response.gain) <= 1e-9 * abs(gain)


def test_input_resistance_is_the_low_frequency_limit():
    point = bare(budget_like(feedback_capacitance=1.0, m2_coupling=1.0, input_capacitance=0.0,
                             load_capacitance=1e-30))
    r_p = 1 / (point.m1n.gds + point.m1p.gds + point.m2.gm + point.m2.gmbs + point.sink.gds)
    r_in = analysis.input_resistance(point.m1n.gm + point.m1p.gm, point.feedback_resistance, r_p)
    assert analysis.respond(point, 1e6).input_impedance.real == pytest.approx(r_in, rel=1e-6)


def matched(input_resistance=50.0, feedback=260.0, gm3n=60e-3, gm3p=30e-3):
    """A bare point with M3 at the cancelling ratio and a chosen input resistance.

    Only M1 has an r_ds, sized so that it and M2's source (through a 1 F capacitor) load X1
    with 25 ohm in all, and g_m1 then sets R_in by equation 4.161.
    """
    r_a = 50.0
    r_p = 25.0
    g_1 = ((feedback + r_p) / input_resistance - 1) / r_p
    g_m3 = gm3n + gm3p
    g_m2 = g_m3 * r_a / (r_a + feedback)
    point = budget_like(feedback_resistance=feedback, feedback_capacitance=1.0, m2_coupling=1.0,
                        input_capacitance=0.0, load_capacitance=1e-30,
                        m1n=device(g_1, 1 / r_p - g_m2, gamma=1.3), m1p=device(1e-9, 0.0, gamma=1.0),
                        m2=device(g_m2, 0.0, gamma=1.2), sink=device(1e-3, 0.0),
                        m3n=device(gm3n, 0.0, gamma=1.4, flicker_0g2=0.8, flicker_1g=0.2),
                        m3c=device(50e-3, 0.0), m3p=device(gm3p, 0.0, gamma=1.1))
    return bare(point)


@pytest.mark.parametrize("input_resistance", [50.0, 30.0, 80.0])
def test_m3_floor_against_network(input_resistance):
    """At the cancelling ratio the gain from the source is A_v3·R_F/(R_F + R_A) whatever R_in is."""
    point = matched(input_resistance)
    response = analysis.respond(point, 0.2e9)
    shares = response.group_shares()
    assert response.input_impedance.real == pytest.approx(input_resistance, rel=1e-6)
    assert shares["M1"] < 1e-12 * shares["M3"]
    floor = analysis.m3_noise_floor(point.m3n.gm, point.m3p.gm, point.m3n.excess(0.2e9),
                                    point.m3p.excess(0.2e9), 260.0, 50.0, point.temperature)
    assert shares["M3"] == pytest.approx(floor, rel=1e-9)


def test_m3_share_under_the_floor_with_more_m2():
    """Past the cancelling ratio the gain rises, so M3's share falls under the floor and M1's returns."""
    point = matched()
    heavy = replace(point, m2=replace(point.m2, gm=2 * point.m2.gm),
                    m1n=replace(point.m1n, gds=point.m1n.gds - point.m2.gm))
    shares = analysis.respond(heavy, 0.2e9).group_shares()
    floor = analysis.m3_noise_floor(point.m3n.gm, point.m3p.gm, point.m3n.excess(0.2e9),
                                    point.m3p.excess(0.2e9), 260.0, 50.0, point.temperature)
    assert shares["M3"] < 0.6 * floor
    assert shares["M1"] > 0.01


def test_m3_transconductance_inverts_the_floor():
    budget, share = 1.2, 0.3
    g_m = analysis.m3_transconductance_for(budget, 1.9, 1.4, share, 260, 50, 398.15)
    floor = analysis.m3_noise_floor(g_m * (1 - share), g_m * share, 1.9, 1.4, 260, 50, 398.15)
    assert floor == pytest.approx(budget, rel=1e-12)
    assert analysis.drain_current(g_m * (1 - share), 10.0) == pytest.approx(g_m * 0.07)


def test_floor_scales_with_temperature_and_gm():
    """Hotter by a factor and twice the g_m: the floor moves by that factor over two."""
    cold = analysis.m3_noise_floor(60e-3, 30e-3, 1.5, 1.2, 260, 50, 290.0)
    hot = analysis.m3_noise_floor(120e-3, 60e-3, 1.5, 1.2, 260, 50, 398.15)
    assert hot / cold == pytest.approx(398.15 / 290 / 2, rel=1e-12)


def test_s11_capacitance_limit():
    """At R_in = 50 ohm, |S11| = x/sqrt(4 + x²) with x = omega·C·50, so -10 dB is x = 2/3."""
    limit = analysis.s11_capacitance_limit(1.5e9, 50, -10.0)
    assert limit == pytest.approx(2 / 3 / (2 * math.pi * 1.5e9 * 50), rel=1e-12)
    assert limit == pytest.approx(1.4147e-12, rel=1e-4)
    for r_in in (35.0, 80.0):
        limit = analysis.s11_capacitance_limit(1.5e9, r_in, -10.0)
        admittance = 1 / r_in + 1j * 2 * math.pi * 1.5e9 * limit
        reflection = (1 - admittance * 50) / (1 + admittance * 50)
        assert 20 * math.log10(abs(reflection)) == pytest.approx(-10.0, abs=1e-9)


def test_flicker_power_law():
    part = device(10e-3, 0.0, gamma=1.25, flicker_0g2=1.0, flicker_1g=0.2)
    assert part.flicker(0.5e9) == pytest.approx(0.4)
    assert part.excess(1e9) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="^flicker_1g:"):
        device(10e-3, 0.0, flicker_0g2=1.0, flicker_1g=0.0)


def test_shares_follow_temperature():
    """Every part's share scales with the device temperature against the fixed 290 K source."""
    hot = analysis.respond(budget_like(), 0.5e9)
    cold = analysis.respond(budget_like(temperature=290.0), 0.5e9)
    for name, share in hot.shares.items():
        assert share / cold.shares[name] == pytest.approx(398.15 / 290, rel=1e-12)


def test_device_refuses():
    with pytest.raises(ValueError, match="^gm:"):
        device(0.0, 1e-3)
    with pytest.raises(ValueError, match="^cgd:"):
        device(1e-3, 1e-3, cgg=1e-15, cgd=1.01e-15)
    with pytest.raises(ValueError, match="^cgd:"):
        device(1e-3, 1e-3, cgg=1e-15, cgd=-1.01e-15)
    assert device(1e-3, 1e-3, cgg=1e-15, cgd=-0.02e-15).cgd < 0
    with pytest.raises(ValueError, match="^cdd:"):
        analysis.device_at({"gm_per_id": 10.0, "gds_per_id": 0.5, "gmbs_per_id": 1.0,
                            "cgg_ff_per_um": 1.2, "cgd_ff_per_um": 0.25, "cdd_ff_per_um": 0.2,
                            "gamma_thermal": 1.3, "flicker_0g2": 0.0, "flicker_1g": 0.0}, 10, 1e-3)
    with pytest.raises(ValueError, match="^temperature:"):
        budget_like(temperature=0.0)
    with pytest.raises(ValueError, match="^feedback_resistance:"):
        budget_like(feedback_resistance=-1.0)


@pytest.mark.parametrize("greatest, expected", [(True, ("b", 4.5)), (False, ("a", 3.9))])
def test_worst_in_both_orders(greatest, expected):
    pairs = [("a", 3.9), ("b", 4.5)]
    assert analysis.worst(pairs, greatest) == expected
    assert analysis.worst(reversed(pairs), greatest) == expected


def test_worst_refuses():
    with pytest.raises(ValueError, match="^values:"):
        analysis.worst([], True)
    with pytest.raises(ValueError, match=r"^values\['a'\]:"):
        analysis.worst([("a", float("nan")), ("b", 1.0)], True)


def test_band():
    frequencies = analysis.band(0.2e9, 1e9, 5)
    assert frequencies[0] == pytest.approx(0.2e9) and frequencies[-1] == pytest.approx(1e9)
    with pytest.raises(ValueError, match="^count:"):
        analysis.band(0.2e9, 1e9, 1)


# The device noise table

def table_text():
    return (CASES / "device_table.csv").read_text()


def test_table_reads():
    rows = analysis.read_device_table(CASES / "device_table.csv")
    assert len(rows) == 10
    row = rows[("m3n", "ss_hot")]
    assert row["gm_per_id"] == 9.5 and row["temp_c"] == 125
    part = analysis.device_at(row, 272, 7.5e-3)
    assert part.gm == pytest.approx(71.25e-3)
    assert part.cgg == pytest.approx(1.6e-15 * 272)
    assert part.cdd == pytest.approx((0.55 - 0.4) * 1e-15 * 272)


def broken(tmp_path, text):
    path = tmp_path / "table.csv"
    path.write_text(text)
    return path


def drop_line(text, start):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(start))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("9.5,", "9.5x,", 1), "is not a number"),
    (lambda text: text.replace("9.5,", "nan,", 1), "is not finite"),
    (lambda text: drop_line(text, "m3n,nfet,0.15,4,10,ss_hot"), "m3n has no row at ss_hot"),
    (lambda text: drop_line(text, "m3n,nfet,0.15,4,10,ff_cold").replace(",ff_cold,", ",tt,"), "repeats"),
    (lambda text: drop_line(drop_line(text, "m3n,nfet,0.15,4,10,ff_cold"), "m3p,pfet,0.15,4,10,ff_cold"),
     r"corners \['ff_cold'\] are missing"),
    (lambda text: text.replace(",ss_cold,", ",sf_cold,"), "not in the set"),
    (lambda text: text.replace(",gamma_thermal,", ",gamma,"), "the header is"),
    (lambda text: text.rstrip("\n") + ",1\n", "fields, not"),
    (lambda text: "", "the header is None"),
])
def test_table_refuses(tmp_path, change, message):
    with pytest.raises(ValueError, match=message):
        analysis.read_device_table(broken(tmp_path, change(table_text())))


def test_table_missing(tmp_path):
    with pytest.raises(ValueError, match="cannot be read"):
        analysis.read_device_table(tmp_path / "none.csv")


def test_input_capacitance_of_a_bare_point():
    point = bare(budget_like(feedback_capacitance=1.0, m2_coupling=1.0, load_capacitance=1e-30))
    assert analysis.respond(point, 1.5e9).input_capacitance == pytest.approx(0.2e-12, rel=1e-6)


def test_scaled():
    point = budget_like()
    assert analysis.scaled(point, ("m3n", "m3p"), 1.0, ("m3n_coupling",)) == point
    wide = analysis.scaled(point, ("m3n", "m3c", "m3p"), 2.0, ("m3n_coupling", "m3p_coupling"))
    assert wide.m3n.gm == 2 * point.m3n.gm and wide.m3p.cgg == 2 * point.m3p.cgg
    assert wide.m3n.gamma == point.m3n.gamma and wide.m2 == point.m2
    assert wide.m3p_coupling == 2 * point.m3p_coupling and wide.m1n_coupling == point.m1n_coupling
    with pytest.raises(ValueError, match="^names:"):
        analysis.scaled(point, ("temperature",), 2.0)
    with pytest.raises(ValueError, match="^couplings:"):
        analysis.scaled(point, (), 2.0, ("load_resistance",))
    with pytest.raises(ValueError, match="^factor:"):
        analysis.scaled(point, ("m3n",), 0.0)


def test_m3_scale_for():
    point = budget_like()
    frequencies = analysis.band(0.2e9, 1e9, 3)
    start = analysis.worst_noise_figure(point, frequencies)[1]
    target = start - 0.3
    factor = analysis.m3_scale_for(point, target, frequencies)
    wide = analysis.scaled(point, analysis.M3_PARTS, factor, analysis.M3_COUPLINGS)
    narrower = analysis.scaled(point, analysis.M3_PARTS, factor / 1.01, analysis.M3_COUPLINGS)
    assert factor > 1
    assert analysis.worst_noise_figure(wide, frequencies)[1] == pytest.approx(target, abs=1e-6)
    assert analysis.worst_noise_figure(narrower, frequencies)[1] > target
    assert analysis.m3_scale_for(point, start + 0.01, frequencies) == 1.0
    with pytest.raises(ValueError, match="^target_db:"):
        analysis.m3_scale_for(point, 0.5, frequencies, high=2.0)
