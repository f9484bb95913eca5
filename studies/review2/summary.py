"""Collects the figures of every run under runs/ and works out VG2 margins and S11."""

import cmath
import math
import re
from pathlib import Path

RUNS = Path(__file__).parent / "runs"
CORNERS = ["ss_cold", "tt", "ss_hot", "ff_hot", "ff_cold"]
TEMPERATURES = {"tt": 27, "ss_cold": -40, "ss_hot": 125, "ff_hot": 125, "ff_cold": -40}
BOLTZMANN = 1.380649e-23
LINE = re.compile(r"^(?:\w+\.)?(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def records(deck, corner):
    """Every name = value line of one run, in order."""
    text = (RUNS / deck / corner / "out.log").read_text()
    found = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def figures(deck, corner):
    return dict(records(deck, corner))


def spread(values):
    values = list(values)
    return f"{min(values):.3f} to {max(values):.3f}"


def s11_db(resistance, capacitance, frequency=1.5e9):
    omega = 2 * math.pi * frequency
    impedance = resistance / (1 + 1j * omega * resistance * capacitance)
    return 20 * math.log10(abs((impedance - 50) / (impedance + 50)))


def shunt_c_for(s11_limit_db, frequency=1.5e9):
    # |G| = x/sqrt(4 + x^2) with x = w*50*C for 50 ohm in parallel with C
    gamma = 10 ** (s11_limit_db / 20)
    x = math.sqrt(4 * gamma**2 / (1 - gamma**2))
    return x / (2 * math.pi * frequency * 50)


def fingers():
    print("Finger check at tt, V_GS = V_DS = 0.9 V, L = 0.15 um")
    print("| ngbehavior | 90 um, nf = 18 (mA) | 18 x 5 um, nf = 1 (mA) | excess (%) |")
    print("|---|---|---|---|")
    for behaviour in ("hsa", "default"):
        check = figures("fingers", behaviour)
        print(f"| {behaviour} | {check['id_wide_ma']:.3f} | {check['id_fingers_ma']:.3f} "
              f"| {check['excess_percent']:.2f} |")

    # every other run needs hsa in effect
    if abs(figures("fingers", "hsa")["excess_percent"]) > 0.01:
        raise SystemExit("fingers: the hsa run still bins by total width, so .spiceinit was not read")
    print()


def case1():
    print("Case 1, VG2 headroom (VDD - 0.3 V = 1.5 V)")
    print("| corner | plain inverter I (mA) | plain X1 (V) | X1, 90 um at 4.5 mA (V) | V_ov (V) "
          "| X1, 180 um (V) | W2 for 0.25 V (um) | V_GS2 (V) | X1 + V_GS2 (V) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        x1 = figures("case1_x1", corner)
        m2 = figures("case1_m2", corner)
        print(f"| {corner} | {x1['i_plain_ma']:.2f} | {x1['x1_plain']:.3f} | {x1['x1_w90']:.3f} "
              f"| {x1['vov_w90']:.3f} | {x1['x1_w180']:.3f} | {m2['w2_um']:.2f} | {m2['vgs2']:.3f} "
              f"| {x1['x1_w90'] + m2['vgs2']:.3f} |")

    print()
    print("M2 at the tt width, planned stack and the fix with its source held at 0.3 V")
    print("| corner | W2 (um) | I_D/g_m (V) | V_GS2 (V) | VG2 stacked on X1 (V) | VG2 with fix (V) "
          "| margin to 1.5 V (V) | highest source for 1.5 V (V) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        fix = figures("case1_fix", corner)
        print(f"| {corner} | {fix['w2_um']:.3f} | {fix['id_over_gm2']:.3f} | {fix['vgs_m2']:.3f} "
              f"| {fix['vg2_planned']:.3f} | {fix['vg2_fix']:.3f} | {1.5 - fix['vg2_fix']:.3f} "
              f"| {1.5 - fix['vgs_m2']:.3f} |")

    print()
    print("Sink at V_DS = 0.3 V and 1 mA against M2, drain noise at 500 MHz, ratios also at 1 GHz")
    print("| corner | sink V_GS (V) | sink V_DSsat (V) | sink g_m (mS) | sink g_ds (mS) | M2 g_m (mS) "
          "| sink S_id (A^2/Hz) | M2 S_id (A^2/Hz) | ratio | ratio at 1 GHz "
          "| sink S_id/4kTg_m at 1 GHz | M2 S_id/4kTg_m at 1 GHz |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        fix = figures("case1_fix", corner)
        four_kt = 4 * BOLTZMANN * (273.15 + TEMPERATURES[corner])
        print(f"| {corner} | {fix['vgs_sink']:.3f} | {fix['vdsat_sink']:.3f} | {fix['gm_sink_ms']:.2f} "
              f"| {fix['gds_sink_ms']:.3f} | {fix['gm2_ms']:.2f} | {fix['sid_sink']:.3e} "
              f"| {fix['sid_m2']:.3e} | {fix['sid_ratio']:.2f} | {fix['sid_ratio_1g']:.2f} "
              f"| {fix['sid_sink_1g'] / (four_kt * fix['gm_sink_ms'] * 1e-3):.2f} "
              f"| {fix['sid_m2_1g'] / (four_kt * fix['gm2_ms'] * 1e-3):.2f} |")

    x1 = {corner: figures("case1_x1", corner) for corner in CORNERS}
    m2 = {corner: figures("case1_m2", corner) for corner in CORNERS}
    fixes = {corner: figures("case1_fix", corner) for corner in CORNERS}
    print()
    print(f"overdrive at 90 um {spread(x1[c]['vov_w90'] for c in CORNERS)} V, "
          f"X1 lower at 180 um by {spread(x1[c]['x1_w90'] - x1[c]['x1_w180'] for c in CORNERS)} V")
    print(f"M2 V_th {spread(m2[c]['vth2'] for c in CORNERS)} V, V_GS2 {spread(m2[c]['vgs2'] for c in CORNERS)} V, "
          f"X1 + V_GS2 {spread(x1[c]['x1_w90'] + m2[c]['vgs2'] for c in CORNERS)} V")
    print(f"tt width: VG2 on X1 {spread(fixes[c]['vg2_planned'] for c in CORNERS)} V, "
          f"with the fix {spread(fixes[c]['vg2_fix'] for c in CORNERS)} V")

    # share of each noise current that reaches M2's drain through the X1 impedance
    m1 = figures("case2_m1", "tt")
    fix = figures("case1_fix", "tt")
    loop = fix["gm2_ms"] * 1e-3 * m1["zx1"]
    m2_part = 1 / (1 + loop) ** 2
    sink_part = (loop / (1 + loop)) ** 2
    print()
    print(f"tt: |Z_X1| = {m1['zx1']:.1f} ohm, g_m2*|Z_X1| = {loop:.3f}, M2 noise reaches its drain "
          f"with {m2_part:.3f} of its power, the sink's with {sink_part:.3f}, "
          f"so the sink adds {fix['sid_ratio'] * sink_part / m2_part:.2f} of M2's share at RFOUT")


def case2():
    m1 = figures("case2_m1", "tt")
    m3 = figures("case2_m3", "tt")
    reuse = []
    for name, value in records("case2_m3_reuse", "tt"):
        if name == "share":
            reuse.append({})
        if reuse:
            reuse[-1][name] = value
    best_share = figures("case2_m3_reuse", "tt")["share_best"]
    best = next(point for point in reuse if abs(point.get("share", -1) - best_share) < 1e-9)

    print()
    print("Case 2, input capacitance at tt and 1 GHz")
    print("| block | sizing | g_m (mS) | C_in (pF) | R_in (ohm) |")
    print("|---|---|---|---|---|")
    print(f"| M1, plan 90/180 um on 3.5 mA | k = 1 | {m1['gm1_plan_ms']:.1f} | {m1['cin_plan_pf']:.3f} "
          f"| {m1['rin_plan']:.1f} |")
    print(f"| M1 at g_m1 = 60 mS | {m1['wn_um']:.0f}/{m1['wp_um']:.0f} um | {m1['gm1_ms']:.1f} "
          f"| {m1['cin_pf']:.3f} | {m1['rin']:.1f} |")
    if "k_rin50" in m1:
        print(f"| M1 at R_in = 50 ohm | {90 * m1['k_rin50']:.0f}/{180 * m1['k_rin50']:.0f} um "
              f"| {m1['gm1_rin50_ms']:.1f} | {m1['cin_rin50_pf']:.3f} | {m1['rin_rin50']:.1f} |")
    print(f"| M1 at 10x plan width | 900/1800 um | {m1['gm1_hi_ms']:.1f} | {m1['cin_hi_pf']:.3f} "
          f"| {m1['rin_hi']:.1f} |")
    print(f"| M3 NMOS, cascode | {m3['w3_um']:.0f} um | {m3['gm3_ms']:.1f} | {m3['cin_casc_pf']:.3f} | - |")
    print(f"| M3 NMOS, no cascode, 180 ohm | {m3['w3_um']:.0f} um | {m3['gm30_ms']:.1f} "
          f"| {m3['cin_plain_pf']:.3f} | - |")
    for point in reuse:
        print(f"| M3 reuse, NMOS share {point['share']:.2f} | {point['wn_um']:.0f} + {point['wp_um']:.0f} um "
              f"| {point['gmn_ms'] + point['gmp_ms']:.1f} | {point['cin_reuse_pf']:.3f} "
              f"| {'saturated' if point['saturated'] else 'M3P in triode'} |")

    print()
    print(f"PMOS source on the 3.5 mA head: {m1['v_head_plan']:.3f} V at the plan sizing, "
          f"{m1['v_head']:.3f} V at g_m1 = {m1['gm1_ms']:.1f} mS ({(1.8 - m1['v_head']) * 1e3:.0f} mV under VDD)")
    print(f"gain to X1 at g_m1 = {m1['gm1_ms']:.1f} mS: {m1['av1']:.2f}, R_F and 138.9 ohm alone: "
          f"{(m1['gm1_ms'] * 1e-3 - 1 / 330) * (138.9 * 330 / (138.9 + 330)):.2f}")
    print(f"C_in at 1.5 GHz against 1 GHz: M1 {(m1['cin_1g5_pf'] / m1['cin_pf'] - 1) * 100:+.3f} %, "
          f"cascoded NMOS M3 {(m3['cin_casc_1g5_pf'] / m3['cin_casc_pf'] - 1) * 100:+.3f} %")
    if "k_rin50" in m1:
        print(f"R_in = 50 ohm at k = {m1['k_rin50']:.3f}, PMOS source {m1['v_head_rin50']:.3f} V")
    else:
        print(f"R_in stays above 50 ohm up to k = 10 ({m1['rin_hi']:.1f} ohm)")

    print()
    print(f"-10 dB allows {shunt_c_for(-10) * 1e12:.3f} pF and -11.5 dB {shunt_c_for(-11.5) * 1e12:.3f} pF "
          f"at 50 ohm and 1.5 GHz")
    print("| M3 | C_M1 + C_M3 + 0.42 + 0.2 (pF) | S11 at 50 ohm (dB) | S11 at the measured R_in (dB) |")
    print("|---|---|---|---|")
    for label, c_m3 in (("NMOS, cascode", m3["cin_casc_pf"]), ("reuse, best", best["cin_reuse_pf"])):
        total = m1["cin_pf"] + c_m3 + 0.42 + 0.2
        print(f"| {label} | {m1['cin_pf']:.3f} + {c_m3:.3f} + 0.62 = {total:.3f} "
              f"| {s11_db(50, total * 1e-12):.2f} | {s11_db(m1['rin'], total * 1e-12):.2f} "
              f"(R_in = {m1['rin']:.1f}) |")
    total = m1["cin_pf"] + m3["cin_casc_pf"] + 0.62
    x = 2 * math.pi * 1.5e9 * 50 * total * 1e-12
    print(f"NMOS case: x = {x:.3f}, |G| = {x / math.sqrt(4 + x * x):.3f}")


fingers()
case1()
case2()
