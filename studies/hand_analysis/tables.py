"""Hand figures of the LNA at the plan's budget point, from the device noise table."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from islib import analysis  # noqa: E402

# The plan's schematic study at its budget point: gain (dB), BW (GHz), S11 (dB), NF (dB), Idd (mA)
STUDY = {
    "tt": (15.1, 2.28, -11.1, 3.95, 12.3),
    "ss_hot": (16.5, 1.85, -10.4, 4.42, 13.5),
    "ss_cold": (17.2, 1.95, -10.5, 3.00, 12.1),
    "ff_hot": (12.4, 2.70, -11.3, 5.20, 14.4),
    "ff_cold": (13.1, 2.88, -11.8, 3.85, 12.1),
}

# Budget: total width (um) and drain current at tt (A) of each part
PARTS = {
    "m1n": (164, 3.8e-3),
    "m1p": (76, 3.8e-3),
    "m2": (52, 0.7e-3),
    "sink": (120, 0.7e-3),
    "m3n": (272, 7.5e-3),
    "m3c": (552, 7.5e-3),
    "m3p": (236, 4.9e-3),
}

RESISTORS = {"feedback_resistance": 260.0, "load_resistance": 190.0}
CAPACITORS = {"feedback_capacitance": 11e-12, "m1n_coupling": 5.5e-12, "m1p_coupling": 1.8e-12,
              "m2_coupling": 44e-12, "m3n_coupling": 9.1e-12, "m3p_coupling": 3.6e-12}

# kept at RFIN for extraction, as the study did for S11
EXTRACTION = 0.2e-12

# MiM plate to substrate, the area term alone of the kit's technology LEF
PLATE = 12.4e-18

NF_LIMIT_DB = 4.0
S11_LIMIT_DB = -10.0
IDD_LIMIT_MA = 15.0
IN_BAND = analysis.band(0.2e9, 1e9, 9)
S11_BAND = analysis.band(0.1e9, 1.5e9, 15)

PASSIVE_COLUMNS = ("part", "corner", "temp_c", "value", "ratio")
RESISTOR = "res_high_po_1p41_l4"
MIM = "cap_mim_m3_1_w10_l10"


def read_passives(path):
    return analysis.read_table(path, PASSIVE_COLUMNS, ("part", "corner"), ("part", "corner"))


def mim_density(passives):
    """cap_mim_m3_1 per um² at tt, from the 10 x 10 um unit of the passive table (in fF)."""
    return passives[(MIM, "tt")]["value"] * 1e-15 / 100.0


def current_scale(corner):
    """Every branch current follows the study's supply current at the corner."""
    return STUDY[corner][4] / STUDY["tt"][4]


def budget_point(corner, devices, passives, scale=None):
    if scale is None:
        scale = current_scale(corner)
    parts = {name: analysis.device_at(devices[(name, corner)], width, current * scale)
             for name, (width, current) in PARTS.items()}
    resistor = passives[(RESISTOR, corner)]["ratio"]
    capacitor = passives[(MIM, corner)]["ratio"]
    values = {name: value * resistor for name, value in RESISTORS.items()}
    values.update({name: value * capacitor for name, value in CAPACITORS.items()})
    return analysis.LnaPoint(
        temperature=devices[("m3n", corner)]["temp_c"] + 273.15,
        input_capacitance=EXTRACTION,
        plate_ratio=PLATE / mim_density(passives),
        **values, **parts)


def figures(point):
    gain = analysis.worst(((f, analysis.respond(point, f).gain_db) for f in IN_BAND), greatest=False)
    noise = analysis.worst_noise_figure(point, IN_BAND)
    s11 = analysis.worst(((f, analysis.respond(point, f).s11_db) for f in S11_BAND), greatest=True)
    middle = analysis.respond(point, 0.5e9)
    edge = analysis.respond(point, 1.5e9)
    return {"gain": gain, "nf": noise, "s11": s11, "r_in": middle.input_impedance.real,
            "response": analysis.respond(point, noise[0]), "c_in": edge.input_capacitance,
            "r_edge": 1 / (1 / edge.input_impedance).real}


def resistances_of(s11_db):
    """The two real input resistances that give |S11| = s11_db against 50 ohm."""
    reflection = 10 ** (s11_db / 20)
    return 50 * (1 - reflection) / (1 + reflection), 50 * (1 + reflection) / (1 - reflection)


def floor_row(corner, point, found):
    """The NF floor's steps at one corner, at the NF-worst frequency of the budget point."""
    frequency = found["nf"][0]
    budget = analysis.noise_factor(NF_LIMIT_DB) - 1
    shares = found["response"].group_shares()
    others = sum(share for group, share in shares.items() if group != "M3")
    m3n, m3p = point.m3n, point.m3p
    g_m3 = analysis.current_reuse_transconductance(m3n.gm, m3p.gm)
    share_p = m3p.gm / g_m3
    excess_n, excess_p = m3n.excess(frequency), m3p.excess(frequency)
    floor = analysis.m3_noise_floor(m3n.gm, m3p.gm, excess_n, excess_p, point.feedback_resistance,
                                    point.source_resistance, point.temperature)
    alone = analysis.m3_transconductance_for(budget, excess_n, excess_p, share_p,
                                             point.feedback_resistance, point.source_resistance,
                                             point.temperature)
    with_others = None
    if budget > others:
        with_others = analysis.m3_transconductance_for(budget - others, excess_n, excess_p, share_p,
                                                       point.feedback_resistance,
                                                       point.source_resistance, point.temperature)

    # the network's own answer: M3 widened until the worst NF is 4 dB
    scale = current_scale(corner)
    try:
        factor = analysis.m3_scale_for(point, NF_LIMIT_DB, IN_BAND, high=16.0)
    except ValueError:
        factor = None
    row = {"corner": corner, "frequency": frequency, "others": others, "m3": shares["M3"],
           "floor": floor, "g_m3": g_m3, "alone": alone, "with_others": with_others,
           "factor": factor, "current_n": PARTS["m3n"][1] * scale}
    gm_per_id = m3n.gm / (PARTS["m3n"][1] * scale)
    row["current_alone"] = analysis.drain_current(alone * (1 - share_p), gm_per_id)
    if factor is not None:
        wide = analysis.scaled(point, analysis.M3_PARTS, factor, analysis.M3_COUPLINGS)
        row["idd"] = STUDY[corner][4] + (factor - 1) * row["current_n"] * 1e3
        row["s11_wide"] = analysis.worst(((f, analysis.respond(wide, f).s11_db) for f in S11_BAND),
                                         greatest=True)[1]
        row["c_in_wide"] = analysis.respond(wide, 1.5e9).input_capacitance
    row["c_allowed"] = analysis.s11_capacitance_limit(1.5e9, found["r_edge"], S11_LIMIT_DB)
    row["r_edge"] = found["r_edge"]
    row["c_in"] = found["c_in"]
    return row


def m2_sweep(point, corner):
    rows = []
    for factor in (0.5, 1.0, 2.0, 3.0):
        swept = analysis.scaled(point, ("m2", "sink"), factor)
        found = figures(swept)
        shares = found["response"].group_shares()
        extra = (factor - 1) * PARTS["m2"][1] * current_scale(corner) * 1e3
        rows.append((factor, found["nf"][1], found["s11"][1], found["gain"][1], found["r_in"],
                     shares["M1"], shares["M2"], shares["M3"], STUDY[corner][4] + extra))
    return rows


def ghz(frequency):
    return f"{frequency / 1e9:.2f}"


def write(path, devices_path, passives_path, commit):
    devices = analysis.read_device_table(devices_path)
    passives = read_passives(passives_path)
    points = {corner: budget_point(corner, devices, passives) for corner in analysis.CORNERS}
    found = {corner: figures(point) for corner, point in points.items()}

    lines = [f"<!-- generated by studies/hand_analysis/tables.py on commit {commit}; do not edit -->", ""]
    lines += ["## Hand figures against the study", "",
              "| Corner | T (K) | Current scale | Gain hand (dB) | Gain study (dB) | NF hand (dB) at GHz "
              "| NF hand at 1 GHz (dB) | NF study (dB) | S11 hand (dB) at GHz | S11 study (dB) | R_in hand at 0.5 GHz (ohm) "
              "| R_in from study S11 (ohm) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, point in points.items():
        item, study = found[corner], STUDY[corner]
        top = analysis.noise_figure_db(analysis.respond(point, 1e9).noise_factor)
        low, high = resistances_of(study[2])
        lines.append(f"| {corner} | {point.temperature:.1f} | {current_scale(corner):.3f} "
                     f"| {item['gain'][1]:.2f} | {study[0]:.1f} "
                     f"| {item['nf'][1]:.2f} at {ghz(item['nf'][0])} | {top:.2f} | {study[3]:.2f} "
                     f"| {item['s11'][1]:.2f} at {ghz(item['s11'][0])} | {study[2]:.1f} "
                     f"| {item['r_in']:.1f} | {low:.1f} or {high:.1f} |")

    lines += ["", "## Shares of F - 1 at the NF-worst frequency", "",
              "| Corner | GHz | " + " | ".join(analysis.GROUPS) + " | M3 NMOS | M3 cascode | M3 PMOS | F - 1 | NF (dB) |",
              "|---|---|" + "---|" * (len(analysis.GROUPS) + 5)]
    for corner in points:
        response = found[corner]["response"]
        shares = response.group_shares()
        cells = [f"{shares[group]:.3f}" for group in analysis.GROUPS]
        cells += [f"{response.shares[name]:.3f}" for name in analysis.M3_PARTS]
        lines.append(f"| {corner} | {ghz(response.frequency)} | " + " | ".join(cells)
                     + f" | {response.noise_factor - 1:.3f} | {analysis.noise_figure_db(response.noise_factor):.2f} |")

    lines += ["", "## Cancellation at the budget point", "",
              "First order, with R_out common to both paths: the cancelling g_m2 + g_mb2 is "
              "g_m3·R_A/(R_A + R_F) by equation 4.186, and the residue is 1 - that over the actual one.", "",
              "| Corner | g_m3 (mS) | g_m2 + g_mb2 (mS) | Cancelling g_m2 + g_mb2 (mS) | Ratio | Residue |",
              "|---|---|---|---|---|---|"]
    for corner, point in points.items():
        g_m3 = point.m3n.gm + point.m3p.gm
        g_m2 = point.m2.gm + point.m2.gmbs
        r_f, r_a = point.feedback_resistance, point.source_resistance
        cancelling = g_m3 * r_a / (r_a + r_f)
        residue = analysis.cancellation_residue(r_f, r_a, g_m2, -g_m3)
        lines.append(f"| {corner} | {g_m3 * 1e3:.1f} | {g_m2 * 1e3:.2f} | {cancelling * 1e3:.2f} "
                     f"| {g_m2 / cancelling:.2f} | {residue:.2f} |")

    lines += ["", "## M3 NMOS at L = 0.3 um against 0.15 um, at the same current", "",
              "The floor goes as the excess over g_m, so the last column is the floor's ratio.", "",
              "| Corner | g_m/I_D at 0.15 (1/V) | at 0.3 (1/V) | Excess at 0.2 GHz, 0.15 | at 0.3 | Floor ratio |",
              "|---|---|---|---|---|---|"]
    for corner in analysis.CORNERS:
        short, long = devices[("m3n", corner)], devices[("m3n_l030", corner)]
        excess = [analysis.device_at(row, 1.0, 1e-3).excess(0.2e9) for row in (short, long)]
        ratio = (excess[1] / long["gm_per_id"]) / (excess[0] / short["gm_per_id"])
        lines.append(f"| {corner} | {short['gm_per_id']:.2f} | {long['gm_per_id']:.2f} | {excess[0]:.3f} "
                     f"| {excess[1]:.3f} | {ratio:.2f} |")

    lines += ["", "## Device figures at the NF-worst frequency", "",
              "| Corner | Part | g_m (mS) | gamma thermal | flicker over thermal | excess |",
              "|---|---|---|---|---|---|"]
    for corner, point in points.items():
        frequency = found[corner]["nf"][0]
        for name in ("m1n", "m1p", "m2", "m3n", "m3p"):
            part = getattr(point, name)
            lines.append(f"| {corner} | {name} | {part.gm * 1e3:.1f} | {part.gamma:.3f} "
                         f"| {part.flicker(frequency):.3f} | {part.excess(frequency):.3f} |")

    rows = {corner: floor_row(corner, point, found[corner]) for corner, point in points.items()}
    lines += ["", "## NF floor by formula", "",
              f"F - 1 for {NF_LIMIT_DB:g} dB is {analysis.noise_factor(NF_LIMIT_DB) - 1:.4f}.", "",
              "| Corner | GHz | Others' F - 1 | M3's F - 1 | M3 floor at its g_m | g_m3 (mS) "
              "| g_m3 for 4 dB, M3 alone (mS) | M3 NMOS current for it (mA) "
              "| g_m3 for 4 dB beside the others (mS) |",
              "|---|---|---|---|---|---|---|---|---|"]
    for corner, row in rows.items():
        with_others = "none: the others alone pass the limit" if row["with_others"] is None \
            else f"{row['with_others'] * 1e3:.0f}"
        lines.append(f"| {corner} | {ghz(row['frequency'])} | {row['others']:.3f} | {row['m3']:.3f} "
                     f"| {row['floor']:.3f} | {row['g_m3'] * 1e3:.0f} | {row['alone'] * 1e3:.0f} "
                     f"| {row['current_alone'] * 1e3:.1f} | {with_others} |")

    lines += ["", "## M3 widened in the network until NF is 4 dB", "",
              "| Corner | Widening | Idd then (mA) | R_in at 1.5 GHz (ohm) | C_in at 1.5 GHz, budget (pF) "
              "| C_in allowed by S11 (pF) | C_in widened (pF) | S11 widened (dB) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, row in rows.items():
        capacitance = f"{row['r_edge']:.1f} | {row['c_in'] * 1e12:.3f} | {row['c_allowed'] * 1e12:.3f}"
        if row["factor"] is None:
            lines.append(f"| {corner} | more than 16 | - | {capacitance} | - | - |")
        else:
            lines.append(f"| {corner} | {row['factor']:.2f} | {row['idd']:.1f} | {capacitance} "
                         f"| {row['c_in_wide'] * 1e12:.3f} | {row['s11_wide']:.2f} |")

    lines += ["", "## M2 and its sink widened at the same density", "",
              "| Corner | M2 factor | NF (dB) | S11 (dB) | Gain (dB) | R_in at 0.5 GHz (ohm) | M1 share "
              "| M2 share | M3 share | Idd (mA) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in ("ss_hot", "ff_hot"):
        for factor, nf, s11, gain, r_in, m1, m2, m3, idd in m2_sweep(points[corner], corner):
            lines.append(f"| {corner} | {factor:g} | {nf:.2f} | {s11:.2f} | {gain:.2f} | {r_in:.1f} "
                         f"| {m1:.3f} | {m2:.3f} | {m3:.3f} | {idd:.1f} |")

    lines += ["", "## The tt currents at every corner", "",
              "| Corner | Gain (dB) | NF (dB) | S11 (dB) | R_in at 0.5 GHz (ohm) |", "|---|---|---|---|---|"]
    for corner in analysis.CORNERS:
        item = figures(budget_point(corner, devices, passives, scale=1.0))
        lines.append(f"| {corner} | {item['gain'][1]:.2f} | {item['nf'][1]:.2f} | {item['s11'][1]:.2f} "
                     f"| {item['r_in']:.1f} |")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--devices", type=Path, default=ROOT / "studies/device_noise/devices.csv")
    parser.add_argument("--passives", type=Path, default=ROOT / "studies/device_noise/passives.csv")
    parser.add_argument("--output", type=Path, default=HERE / "tables.md")
    arguments = parser.parse_args()
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "islib", "studies"],
                           capture_output=True, text=True, check=True).stdout.strip()
    write(arguments.output, arguments.devices, arguments.passives,
          commit + (" with a changed working tree" if dirty else ""))


if __name__ == "__main__":
    main()
