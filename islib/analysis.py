"""Hand analysis of the noise-cancelling LNA: formulas of floats in SI units.

The first group restates the formulas of the wide-band LNA reference (sections 4.4.7.1 to
4.4.7.3) and of Tutorial 1: Noise Solutions. The second group is our own: the input
impedance, branch gains and output resistance of this LNA, a small-signal network of it that
gives each part's share of F - 1, and the steps of the NF floor that M3 sets.
"""

import cmath
import csv
import math
from dataclasses import dataclass, fields, replace

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise ValueError(f"{name}: {value!r} is not a number")
    return float(value)


def _positive(name, value):
    if not _number(name, value) > 0 or math.isinf(value):
        raise ValueError(f"{name}: {value!r} must be positive and finite")
    return float(value)


def _not_negative(name, value):
    if not _number(name, value) >= 0 or math.isinf(value):
        raise ValueError(f"{name}: {value!r} must be zero or positive, and finite")
    return float(value)


def _temperature(name, value):
    return _positive(name, value)


def noise_figure_db(factor):
    if not _number("factor", factor) >= 1:
        raise ValueError(f"factor: {factor!r} is under 1, which no noise factor can be")
    return 10 * math.log10(factor)


def noise_factor(figure_db):
    if not _number("figure_db", figure_db) >= 0:
        raise ValueError(f"figure_db: {figure_db!r} dB is under 0 dB")
    return 10 ** (figure_db / 10)


# Shunt-feedback stage, wide-band LNA reference section 4.4.7.2

def feedback_resistance(gain, source_resistance):
    """R_F = (|A_v| + 1)·R_A, equation 4.183. gain is |A_v| from the input node."""
    if not _number("gain", gain) >= 0:
        raise ValueError(f"gain: {gain!r} is a magnitude and cannot be negative "
                         f"(under -1 it would make R_F negative)")
    return (gain + 1) * _positive("source_resistance", source_resistance)


def feedback_transconductance(feedback_resistance, load_resistance, source_resistance):
    """g_m = (R_F + R_L - R_A)/(R_A·R_L), equation 4.184."""
    r_f = _positive("feedback_resistance", feedback_resistance)
    r_l = _positive("load_resistance", load_resistance)
    r_a = _positive("source_resistance", source_resistance)
    if r_f + r_l <= r_a:
        raise ValueError(f"feedback_resistance: R_F + R_L = {r_f + r_l!r} ohm is not above "
                         f"R_A = {r_a!r} ohm, so no g_m matches the input")
    return (r_f + r_l - r_a) / (r_a * r_l)


def feedback_drain_current(supply, threshold, load_resistance, transconductance):
    """I_D = (V_DD - V_T)/(R_L + 1/g_m), equation 4.185."""
    if not _number("supply", supply) > _number("threshold", threshold):
        raise ValueError(f"supply: {supply!r} V is not above the threshold {threshold!r} V")
    r_l = _positive("load_resistance", load_resistance)
    g_m = _positive("transconductance", transconductance)
    return (supply - threshold) / (r_l + 1 / g_m)


def feedback_noise_reduction(feedback_resistance, source_resistance):
    """delta = (R_F + R_A)/(2·R_F), equation 4.177."""
    r_f = _positive("feedback_resistance", feedback_resistance)
    r_a = _positive("source_resistance", source_resistance)
    return (r_f + r_a) / (2 * r_f)


def feedback_noise_factor(transconductance, load_resistance, feedback_resistance, source_resistance,
                          gamma):
    """F of the matched shunt-feedback stage, equation 4.179 with |A_v| from 4.165."""
    g_m = _positive("transconductance", transconductance)
    r_l = _positive("load_resistance", load_resistance)
    r_f = _positive("feedback_resistance", feedback_resistance)
    r_a = _positive("source_resistance", source_resistance)
    gamma = _positive("gamma", gamma)
    if r_f <= r_a:
        raise ValueError(f"feedback_resistance: {r_f!r} ohm is not above R_A = {r_a!r} ohm, "
                         f"so the matched stage has no gain")
    delta = feedback_noise_reduction(r_f, r_a)
    gain = (r_f - r_a) / r_a
    excess = gamma * g_m * r_l + r_l * r_f / (r_l + r_f + r_a) ** 2 + 1
    return 1 + 4 * delta ** 2 * excess / (r_a / r_l * gain ** 2)


# Common-gate stage, section 4.4.7.1

def common_gate_noise_reduction(rds, source_resistance, load_resistance):
    """delta = r_ds/(2·r_ds + R_A + R_L), equation 4.156."""
    r_ds = _positive("rds", rds)
    r_a = _positive("source_resistance", source_resistance)
    r_l = _positive("load_resistance", load_resistance)
    return r_ds / (2 * r_ds + r_a + r_l)


def common_gate_noise_factor(transconductance, load_resistance, rds, source_resistance, gamma):
    """F = 1 + 4·(delta²·gamma + 1/(g_m·R_L)), equation 4.158."""
    g_m = _positive("transconductance", transconductance)
    r_l = _positive("load_resistance", load_resistance)
    delta = common_gate_noise_reduction(rds, source_resistance, r_l)
    return 1 + 4 * (delta ** 2 * _positive("gamma", gamma) + 1 / (g_m * r_l))


# Noise cancellation, section 4.4.7.3

def cancelling_gain(feedback_resistance, source_resistance, gain_m2):
    """A_v3 = -((R_A + R_F)/R_A)·a_v2, equation 4.186."""
    r_f = _positive("feedback_resistance", feedback_resistance)
    r_a = _positive("source_resistance", source_resistance)
    return -(r_a + r_f) / r_a * _positive("gain_m2", gain_m2)


def cancellation_residue(feedback_resistance, source_resistance, gain_m2, gain_m3):
    """M1's noise at the output over what the M2 path alone carries, from equation 4.187.

    It is 0 at the cancelling ratio and 1 with no M3 path.
    """
    r_f = _positive("feedback_resistance", feedback_resistance)
    r_a = _positive("source_resistance", source_resistance)
    a_v2 = _positive("gain_m2", gain_m2)
    return (a_v2 + r_a / (r_a + r_f) * _number("gain_m3", gain_m3)) / a_v2


# Tutorial 1: Noise Solutions

def cascade_noise_factor(factors, gains):
    """F = F1 + (F2 - 1)/G1 + (F3 - 1)/(G1·G2) + ..., with available power gains."""
    factors = [float(factor) for factor in factors]
    gains = [float(gain) for gain in gains]
    if not factors:
        raise ValueError("factors: no stage is given")
    if len(gains) != len(factors) - 1:
        raise ValueError(f"gains: {len(gains)} gains for {len(factors)} stages, where "
                         f"{len(factors) - 1} are needed")
    for index, factor in enumerate(factors):
        if not _number(f"factors[{index}]", factor) >= 1:
            raise ValueError(f"factors[{index}]: {factor!r} is under 1")
    total, gain = factors[0], 1.0
    for index, factor in enumerate(factors[1:]):
        gain *= _positive(f"gains[{index}]", gains[index])
        total += (factor - 1) / gain
    return total


def common_source_input_noise(transconductance, load_resistance, gamma, temperature):
    """Input-referred noise voltage in V²/Hz of a resistor-loaded CS stage, Problem 1."""
    g_m = _positive("transconductance", transconductance)
    r_l = _positive("load_resistance", load_resistance)
    kt4 = 4 * BOLTZMANN * _temperature("temperature", temperature)
    return kt4 * (_positive("gamma", gamma) * g_m * r_l + 1) / (g_m ** 2 * r_l)


def two_stage_noise_factor(first_transconductance, second_transconductance, first_load,
                           source_resistance, gamma):
    """F = 1 + gamma/(R_s·g_m1) + gamma/(R_s·g_m2·(g_m1·R_1)²), Problem 3."""
    g_m1 = _positive("first_transconductance", first_transconductance)
    g_m2 = _positive("second_transconductance", second_transconductance)
    r_1 = _positive("first_load", first_load)
    r_s = _positive("source_resistance", source_resistance)
    gamma = _positive("gamma", gamma)
    return 1 + gamma / (r_s * g_m1) + gamma / (r_s * g_m2 * (g_m1 * r_1) ** 2)


def source_noise_share(factor):
    """Share of the output noise power that comes from the source, Problem 4."""
    if not _number("factor", factor) >= 1:
        raise ValueError(f"factor: {factor!r} is under 1")
    return 1 / factor


# Our extensions for this LNA

def parallel(*impedances):
    """Impedances in parallel; complex values are allowed."""
    if not impedances:
        raise ValueError("impedances: none given")
    total = 0
    for index, impedance in enumerate(impedances):
        if impedance == 0:
            raise ValueError(f"impedances[{index}]: a short leaves nothing in parallel")
        total += 1 / impedance
    return 1 / total


def coupling_factor(coupling, gate):
    """Share of the RFIN voltage that reaches a gate behind a coupling capacitor."""
    c_c = _positive("coupling", coupling)
    return c_c / (c_c + _not_negative("gate", gate))


def coupled_capacitance(coupling, gate):
    """The series pair of a coupling capacitor and the gate behind it, as RFIN sees it."""
    c_c = _positive("coupling", coupling)
    c_g = _not_negative("gate", gate)
    return c_c * c_g / (c_c + c_g)


def source_admittance(frequency, coupling, conductance):
    """M2's source conductance g_m2 + g_mb2 + g_sink as X1 sees it through its capacitor."""
    omega = 2 * math.pi * _positive("frequency", frequency)
    y_c = 1j * omega * _positive("coupling", coupling)
    g_s = _positive("conductance", conductance)
    return y_c * g_s / (y_c + g_s)


def input_impedance(frequency, transconductance, feedback_resistance, feedback_capacitance,
                    output_impedance, input_capacitance=0.0):
    """Z_in of the shunt-feedback stage with C_F in series with R_F.

    Equation 4.161, (Z_F + Z_p)/(1 + g_m·Z_p), with Z_p the whole load on X1 (r_ds of M1 and
    M2's source through its capacitor), in parallel with the gate capacitance that RFIN sees.
    """
    omega = 2 * math.pi * _positive("frequency", frequency)
    g_m = _positive("transconductance", transconductance)
    z_f = _positive("feedback_resistance", feedback_resistance) \
        + 1 / (1j * omega * _positive("feedback_capacitance", feedback_capacitance))
    if output_impedance == 0:
        raise ValueError("output_impedance: a short on X1 leaves no loop gain")
    z_in = (z_f + output_impedance) / (1 + g_m * output_impedance)
    c_in = _not_negative("input_capacitance", input_capacitance)
    return z_in if c_in == 0 else parallel(z_in, 1 / (1j * omega * c_in))


def input_resistance(transconductance, feedback_resistance, output_resistance):
    """r_i = (R_F + r_p)/(1 + g_m·r_p), equation 4.161 at low frequency."""
    g_m = _positive("transconductance", transconductance)
    r_p = _positive("output_resistance", output_resistance)
    return (_positive("feedback_resistance", feedback_resistance) + r_p) / (1 + g_m * r_p)


def current_reuse_transconductance(nmos, pmos):
    """g_m3 = g_m3n + g_m3p, both halves driven from RFIN into RFOUT."""
    return _positive("nmos", nmos) + _not_negative("pmos", pmos)


def cascode_share(cascode_transconductance, cascode_conductance, device_conductance):
    """Share of M3's NMOS current that its cascode passes into RFOUT."""
    g_c = _positive("cascode_transconductance", cascode_transconductance) \
        + _not_negative("cascode_conductance", cascode_conductance)
    return g_c / (g_c + _not_negative("device_conductance", device_conductance))


def cascode_output_resistance(rds, cascode_transconductance, cascode_rds):
    """r_ds + r_dsc + g_mc·r_ds·r_dsc, with g_mc the cascode's g_m + g_mb."""
    r_ds = _positive("rds", rds)
    r_c = _positive("cascode_rds", cascode_rds)
    return r_ds + r_c + _positive("cascode_transconductance", cascode_transconductance) * r_ds * r_c


def common_gate_output_resistance(rds, transconductance, source_resistance):
    """M2 at RFOUT: r_ds2 + R_s + (g_m2 + g_mb2)·r_ds2·R_s."""
    r_ds = _positive("rds", rds)
    r_s = _not_negative("source_resistance", source_resistance)
    return r_ds + r_s + _positive("transconductance", transconductance) * r_ds * r_s


def m3_noise_floor(nmos, pmos, nmos_excess, pmos_excess, feedback_resistance, source_resistance,
                   temperature):
    """The least F - 1 that M3 alone leaves, at the cancelling ratio with the input matched.

    The gain from the source is then A_v3·R_F/(R_F + R_A), so
    F3 - 1 = (T/290 K)·(gamma_n·g_m3n + gamma_p·g_m3p)/(R_A·g_m3²)·(1 + R_A/R_F)².
    The excess factors are gamma times (1 + flicker over thermal) at the frequency in question.
    """
    g_m = current_reuse_transconductance(nmos, pmos)
    noise = _positive("nmos_excess", nmos_excess) * nmos + _positive("pmos_excess", pmos_excess) * pmos
    r_f = _positive("feedback_resistance", feedback_resistance)
    r_a = _positive("source_resistance", source_resistance)
    ratio = _temperature("temperature", temperature) / REFERENCE_TEMPERATURE
    return ratio * noise / (r_a * g_m ** 2) * (1 + r_a / r_f) ** 2


def m3_transconductance_for(budget, nmos_excess, pmos_excess, pmos_share, feedback_resistance,
                            source_resistance, temperature):
    """The g_m3 at which M3's floor equals a share of F - 1, for a fixed PMOS share of g_m3."""
    budget = _positive("budget", budget)
    share = _not_negative("pmos_share", pmos_share)
    if share >= 1:
        raise ValueError(f"pmos_share: {pmos_share!r} leaves no NMOS, which the cascode needs")
    excess = _positive("nmos_excess", nmos_excess) * (1 - share) \
        + _positive("pmos_excess", pmos_excess) * share
    r_f = _positive("feedback_resistance", feedback_resistance)
    r_a = _positive("source_resistance", source_resistance)
    ratio = _temperature("temperature", temperature) / REFERENCE_TEMPERATURE
    return ratio * excess * (1 + r_a / r_f) ** 2 / (r_a * budget)


def drain_current(transconductance, gm_per_id):
    """I_D from g_m at a given g_m/I_D."""
    return _positive("transconductance", transconductance) / _positive("gm_per_id", gm_per_id)


def s11_capacitance_limit(frequency, input_resistance, s11_db, source_resistance=50.0):
    """Largest shunt capacitance at RFIN that keeps |S11| at s11_db with R_in in parallel."""
    omega = 2 * math.pi * _positive("frequency", frequency)
    r_in = _positive("input_resistance", input_resistance)
    r_0 = _positive("source_resistance", source_resistance)
    if not _number("s11_db", s11_db) < 0:
        raise ValueError(f"s11_db: {s11_db!r} dB is not a reflection under 0 dB")
    reflection = 10 ** (s11_db / 20)
    g = r_0 / r_in
    room = reflection ** 2 * (1 + g) ** 2 - (1 - g) ** 2
    if room < 0:
        raise ValueError(f"input_resistance: {r_in!r} ohm alone gives more than {s11_db!r} dB")
    return math.sqrt(room / (1 - reflection ** 2)) / (omega * r_0)


# Small-signal network of the LNA

@dataclass(frozen=True)
class Device:
    """Small-signal figures of one transistor, in S, F and plain ratios.

    cdd is the drain's capacitance to ground other than cgd. cgd keeps its sign, because the
    kit's pfet at L = 0.15 um reads a few aF/um under zero at the fast corners. gamma is the
    thermal figure; flicker_0g2 and flicker_1g are the flicker noise over the thermal noise at
    0.2 and 1 GHz.
    """
    gm: float
    gds: float
    gmbs: float = 0.0
    cgg: float = 0.0
    cgd: float = 0.0
    cdd: float = 0.0
    gamma: float = 1.0
    flicker_0g2: float = 0.0
    flicker_1g: float = 0.0

    def __post_init__(self):
        _positive("gm", self.gm)
        for name in ("gds", "gmbs", "cgg", "cdd", "flicker_0g2", "flicker_1g"):
            _not_negative(name, getattr(self, name))
        _positive("gamma", self.gamma)
        if not abs(_number("cgd", self.cgd)) <= self.cgg:
            raise ValueError(f"cgd: {self.cgd!r} F is larger than cgg {self.cgg!r} F")
        if (self.flicker_0g2 == 0) != (self.flicker_1g == 0):
            raise ValueError("flicker_1g: flicker is given at one frequency only, so it has no slope")

    def flicker(self, frequency):
        """Flicker over thermal, on the power law through the two given points."""
        frequency = _positive("frequency", frequency)
        if self.flicker_0g2 == 0:
            return 0.0
        slope = math.log(self.flicker_0g2 / self.flicker_1g) / math.log(5)
        return self.flicker_0g2 * (0.2e9 / frequency) ** slope

    def excess(self, frequency):
        """Drain noise over 4kT·g_m at a frequency."""
        return self.gamma * (1 + self.flicker(frequency))


@dataclass(frozen=True)
class LnaPoint:
    """Every small-signal value of the LNA at one corner."""
    temperature: float
    feedback_resistance: float
    feedback_capacitance: float
    load_resistance: float
    m1n: Device
    m1p: Device
    m2: Device
    sink: Device
    m3n: Device
    m3c: Device
    m3p: Device
    m1n_coupling: float
    m1p_coupling: float
    m2_coupling: float
    m3n_coupling: float
    m3p_coupling: float
    bias_resistance: float = 44e3
    load_capacitance: float = 100e-15
    input_capacitance: float = 0.0
    plate_ratio: float = 0.0
    source_resistance: float = 50.0

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, Device):
                continue
            if item.name in ("input_capacitance", "plate_ratio"):
                _not_negative(item.name, value)
            else:
                _positive(item.name, value)


NODES = ("in", "x1", "s2", "out", "g1n", "g1p", "g3n", "g3p", "c3")

# Noise sources: name, the group that the share tables use, and the two nodes the current joins
SOURCES = (
    ("r_f", "R_F", "x1", "in"),
    ("m1n", "M1", "x1", None),
    ("m1p", "M1", "x1", None),
    ("m2", "M2", "out", "s2"),
    ("sink", "sink", "s2", None),
    ("m3n", "M3", "c3", None),
    ("m3c", "M3", "out", "c3"),
    ("m3p", "M3", "out", None),
    ("r_l3", "R_L3", "out", None),
)

GROUPS = ("R_F", "M1", "M2", "sink", "M3", "R_L3")


class _Network:
    def __init__(self):
        self.index = {node: number for number, node in enumerate(NODES)}
        size = len(NODES)
        self.matrix = [[0j] * size for _ in range(size)]

    def admittance(self, a, b, value):
        for node, other in ((a, b), (b, a)):
            if node is None:
                continue
            row = self.index[node]
            self.matrix[row][row] += value
            if other is not None:
                self.matrix[row][self.index[other]] -= value

    def transconductance(self, out_p, out_n, control_p, control_n, value):
        """A current value·(v(control_p) - v(control_n)) from out_p through to out_n."""
        for node, sign in ((out_p, 1), (out_n, -1)):
            if node is None:
                continue
            row = self.index[node]
            if control_p is not None:
                self.matrix[row][self.index[control_p]] += sign * value
            if control_n is not None:
                self.matrix[row][self.index[control_n]] -= sign * value

    def mos(self, device, drain, gate, source, omega):
        self.transconductance(drain, source, gate, source, device.gm)
        self.transconductance(drain, source, None, source, device.gmbs)
        self.admittance(drain, source, device.gds)
        self.admittance(gate, drain, 1j * omega * device.cgd)
        self.admittance(gate, source, 1j * omega * (device.cgg - device.cgd))
        self.admittance(drain, None, 1j * omega * device.cdd)


def _build(point, frequency):
    omega = 2 * math.pi * _positive("frequency", frequency)
    network = _Network()
    bias = 1 / point.bias_resistance

    network.admittance("in", None, 1 / point.source_resistance + bias
                       + 1j * omega * point.input_capacitance)
    network.admittance("x1", "in", _feedback_admittance(point, omega))

    # coupling capacitors, each plate on the gate side
    for gate, coupling in (("g1n", point.m1n_coupling), ("g1p", point.m1p_coupling),
                           ("g3n", point.m3n_coupling), ("g3p", point.m3p_coupling)):
        network.admittance("in", gate, 1j * omega * coupling)
        network.admittance(gate, None, 1j * omega * coupling * point.plate_ratio)
    network.admittance("g1n", "x1", bias)
    for gate in ("g1p", "g3n", "g3p"):
        network.admittance(gate, None, bias)
    network.admittance("x1", "s2", 1j * omega * point.m2_coupling)
    network.admittance("s2", None, 1j * omega * point.m2_coupling * point.plate_ratio)

    network.mos(point.m1n, "x1", "g1n", None, omega)
    network.mos(point.m1p, "x1", "g1p", None, omega)
    network.mos(point.m2, "out", None, "s2", omega)
    network.mos(point.sink, "s2", None, None, omega)
    network.mos(point.m3n, "c3", "g3n", None, omega)
    network.mos(point.m3c, "out", None, "c3", omega)
    network.mos(point.m3p, "out", "g3p", None, omega)

    network.admittance("out", None, 1 / point.load_resistance + 1j * omega * point.load_capacitance)
    return network


def _feedback_admittance(point, omega):
    return 1 / (point.feedback_resistance + 1 / (1j * omega * point.feedback_capacitance))


def _solve(matrix, vector):
    """Gaussian elimination with partial pivoting on copies of a small complex system."""
    size = len(vector)
    rows = [list(row) + [vector[number]] for number, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-30:
            raise ValueError(f"network: node {NODES[column]} has no path to ground")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            if factor:
                for entry in range(column, size + 1):
                    rows[row][entry] -= factor * rows[column][entry]
    result = [0j] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][entry] * result[entry] for entry in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


@dataclass(frozen=True)
class Response:
    frequency: float
    gain: complex
    input_impedance: complex
    s11: complex
    shares: dict
    voltages: dict

    @property
    def input_capacitance(self):
        """Im(1/Z_in)/omega: the shunt capacitance that RFIN shows at this frequency."""
        return (1 / self.input_impedance).imag / (2 * math.pi * self.frequency)

    @property
    def gain_db(self):
        return 20 * math.log10(abs(self.gain))

    @property
    def s11_db(self):
        return 20 * math.log10(abs(self.s11))

    @property
    def noise_factor(self):
        return 1 + sum(self.shares.values())

    def group_shares(self):
        totals = dict.fromkeys(GROUPS, 0.0)
        for name, group, _, _ in SOURCES:
            totals[group] += self.shares[name]
        return totals


def respond(point, frequency):
    """Gain from the EMF, input impedance, S11 and each part's share of F - 1 at one frequency.

    Each device's drain noise is 4kT·gamma·(1 + flicker)·g_m at the device temperature T, and
    every share is against the source resistor's 4k·290 K/R_A, as the NF row defines it.
    """
    network = _build(point, frequency)
    size = len(NODES)
    index = network.index
    r_a = point.source_resistance

    drive = [0j] * size
    drive[index["in"]] = 1 / r_a
    voltages = _solve(network.matrix, drive)
    gain = voltages[index["out"]]
    ratio = voltages[index["in"]]

    # one transposed solve gives the transimpedance from every node to RFOUT
    transposed = [[network.matrix[column][row] for column in range(size)] for row in range(size)]
    probe = [0j] * size
    probe[index["out"]] = 1
    to_out = _solve(transposed, probe)

    def transfer(a, b):
        return (to_out[index[a]] if a else 0) - (to_out[index[b]] if b else 0)

    kt4 = 4 * BOLTZMANN * point.temperature
    omega = 2 * math.pi * frequency
    reference = abs(transfer("in", None)) ** 2 * 4 * BOLTZMANN * REFERENCE_TEMPERATURE / r_a
    shares = {}
    for name, _, a, b in SOURCES:
        if name == "r_f":
            density = kt4 * point.feedback_resistance * abs(_feedback_admittance(point, omega)) ** 2
        elif name == "r_l3":
            density = kt4 / point.load_resistance
        else:
            device = getattr(point, name)
            density = kt4 * device.excess(frequency) * device.gm
        shares[name] = abs(transfer(a, b)) ** 2 * density / reference

    nodes = {node: voltages[index[node]] for node in NODES}
    return Response(frequency, gain, r_a * ratio / (1 - ratio), 2 * ratio - 1, shares, nodes)


def scaled(point, names, factor, couplings=()):
    """The point with some devices widened by a factor at the same current density.

    Every conductance and capacitance of each named device scales, and so do the named
    coupling capacitors, so each gate keeps its divider.
    """
    factor = _positive("factor", factor)
    changes = {}
    for name in names:
        part = getattr(point, name)
        if not isinstance(part, Device):
            raise ValueError(f"names: {name!r} is not a device of the point")
        changes[name] = Device(part.gm * factor, part.gds * factor, part.gmbs * factor,
                               part.cgg * factor, part.cgd * factor, part.cdd * factor,
                               part.gamma, part.flicker_0g2, part.flicker_1g)
    for name in couplings:
        if not name.endswith("_coupling"):
            raise ValueError(f"couplings: {name!r} is not a coupling capacitor of the point")
        changes[name] = getattr(point, name) * factor
    return replace(point, **changes)


def band(start, stop, count):
    """count frequencies spaced evenly in log from start to stop."""
    start = _positive("start", start)
    stop = _positive("stop", stop)
    if not isinstance(count, int) or count < 2:
        raise ValueError(f"count: {count!r} must be an integer of 2 or more")
    if stop <= start:
        raise ValueError(f"stop: {stop!r} Hz is not above start {start!r} Hz")
    return [start * (stop / start) ** (number / (count - 1)) for number in range(count)]


def worst(values, greatest):
    """The worst of (key, figure) pairs, as (key, figure): the greatest or the least."""
    values = list(values)
    if not values:
        raise ValueError("values: nothing to pick from")
    for key, figure in values:
        _number(f"values[{key!r}]", figure)
    pick = max if greatest else min
    return pick(values, key=lambda pair: pair[1])


M3_PARTS = ("m3n", "m3c", "m3p")
M3_COUPLINGS = ("m3n_coupling", "m3p_coupling")


def worst_noise_figure(point, frequencies):
    """(frequency, NF in dB) where the network's NF is greatest over the frequencies."""
    return worst(((frequency, noise_figure_db(respond(point, frequency).noise_factor))
                  for frequency in frequencies), greatest=True)


def m3_scale_for(point, target_db, frequencies, high=8.0, steps=40):
    """The factor on M3's width (and its coupling capacitors) that brings the worst NF to target_db.

    Bisection in log over steps halvings between 1 and high. It returns 1 when the point
    already holds the target, and fails when even high does not reach it.
    """
    _positive("target_db", target_db)
    high = _positive("high", high)
    if high <= 1:
        raise ValueError(f"high: {high!r} is not above 1")

    def figure(factor):
        return worst_noise_figure(scaled(point, M3_PARTS, factor, M3_COUPLINGS), frequencies)[1]

    if figure(1.0) <= target_db:
        return 1.0
    if figure(high) > target_db:
        raise ValueError(f"target_db: {target_db!r} dB is not reached with M3 {high!r} times as wide")
    low = 1.0
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if figure(middle) > target_db:
            low = middle
        else:
            high = middle
    return high


# The device noise table of studies/device_noise

TABLE_COLUMNS = ("part", "device", "l_um", "w_finger_um", "fingers", "corner", "temp_c",
                 "id_ua_per_um", "vds_v", "vgs_v", "gm_per_id", "gds_per_id", "gmbs_per_id",
                 "cgg_ff_per_um", "cgd_ff_per_um", "cdd_ff_per_um", "gamma_1ghz", "gamma_thermal",
                 "flicker_0g2", "flicker_1g")

TEXT_COLUMNS = ("part", "device", "corner")

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")


def read_table(path, columns, text_columns, key_columns, corners=CORNERS):
    """Rows of a study's CSV by key, every figure a float; a gap or a garbled line fails.

    Lines that begin with # are comments. Every key other than the corner must be present at
    every corner of the set, and at no other corner.
    """
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise ValueError(f"{path}: cannot be read ({error.strerror})") from error
    reader = csv.reader(lines)
    header = next(reader, None)
    if header is None or tuple(header) != tuple(columns):
        raise ValueError(f"{path}: the header is {header!r}, where {list(columns)!r} is expected")

    rows = {}
    for number, line in enumerate(reader, start=2):
        if len(line) != len(columns):
            raise ValueError(f"{path}: row {number} has {len(line)} fields, not {len(columns)}")
        row = {}
        for name, text in zip(columns, line):
            if name in text_columns:
                if not text.strip():
                    raise ValueError(f"{path}: row {number} has no {name}")
                row[name] = text.strip()
                continue
            try:
                row[name] = float(text)
            except ValueError:
                raise ValueError(f"{path}: row {number}, {name}: {text!r} is not a number") from None
            if not math.isfinite(row[name]):
                raise ValueError(f"{path}: row {number}, {name}: {text!r} is not finite")
        key = tuple(row[name] for name in key_columns)
        if key in rows:
            raise ValueError(f"{path}: row {number} repeats {key!r}")
        rows[key] = row

    corner_at = key_columns.index("corner")
    found = {key[corner_at] for key in rows}
    if found - set(corners):
        raise ValueError(f"{path}: corners {sorted(found - set(corners))} are not in the set {list(corners)}")
    if set(corners) - found:
        raise ValueError(f"{path}: corners {sorted(set(corners) - found)} are missing")
    names = {key[:corner_at] + key[corner_at + 1:] for key in rows}
    for name in sorted(names):
        for corner in corners:
            key = name[:corner_at] + (corner,) + name[corner_at:]
            if key not in rows:
                raise ValueError(f"{path}: {'/'.join(name)} has no row at {corner}")
    return rows


def read_device_table(path, corners=CORNERS):
    return read_table(path, TABLE_COLUMNS, TEXT_COLUMNS, ("part", "corner"), corners)


def device_at(row, width, current):
    """A Device of a table row, at a total width in um and a drain current in A.

    The table's cdd is the whole drain capacitance with the gate grounded, so cgd comes off it.
    """
    width = _positive("width", width)
    current = _positive("current", current)
    femto_per_um = 1e-15 * width
    return Device(
        gm=row["gm_per_id"] * current,
        gds=row["gds_per_id"] * current,
        gmbs=row["gmbs_per_id"] * current,
        cgg=row["cgg_ff_per_um"] * femto_per_um,
        cgd=row["cgd_ff_per_um"] * femto_per_um,
        cdd=(row["cdd_ff_per_um"] - row["cgd_ff_per_um"]) * femto_per_um,
        gamma=row["gamma_thermal"],
        flicker_0g2=row["flicker_0g2"],
        flicker_1g=row["flicker_1g"],
    )
