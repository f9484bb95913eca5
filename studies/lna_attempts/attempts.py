"""The LNA schematic and its NF attempts at the five corners, through our own benches."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies" / "device_noise"))

import noise as device_noise  # noqa: E402
from islib.lna import Lna  # noqa: E402
from islib.measure import ac, noise  # noqa: E402
from islib.mim import MimArray  # noqa: E402
from islib.mim import draw as draw_mim  # noqa: E402

# Each attempt changes the design in one kind of way.
VARIANTS = {
    "design": {},
    "m2_cancel": {"m2_fingers": 28, "sink_fingers": 56},
    "m3_pmos": {"m3p_fingers": 70},
    "rf_high": {"rf_l": 0.8},
}

# kept at RFIN for extraction in the second set of S11 figures
EXTRACTION = "0.2p"
WORST = "ff_hot"
BOLTZMANN = 1.380649e-23


def setup(corner, netlist):
    temperature = device_noise.CORNERS[corner][3]
    return f"{device_noise.corner_header(corner)}\n.temp {temperature}\n.param vdd=1.8\n.include {netlist}\n"


def bench(name, corner, netlist, extra=""):
    """A bench deck with what signoff adds after its title, and extra lines of our own."""
    title, body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)
    return f"{title}\n{setup(corner, netlist)}{extra}{body}"


def spice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join(device_noise.SPICEINIT) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)})
    text = result.stdout + result.stderr
    (folder / "out.log").write_text(text)
    device_noise.check_log(folder, result.returncode, text)
    return text


def figures(folder, corner, netlist):
    found = {}
    spice(folder / "ac", bench("ac", corner, netlist))
    frequencies, emf, rfin, rfout = ac.read_ac(folder / "ac" / "ac.txt")
    gains = ac.ratios(frequencies, rfout, emf, "gain")
    found["gain"] = ac.gain_min_db(frequencies, gains)[0]
    found["bw"] = ac.bandwidth_ghz(frequencies, gains)
    found["s11"] = ac.s11_max_db(frequencies, ac.ratios(frequencies, rfin, emf, "S11"))[0]

    spice(folder / "ac_extraction", bench("ac", corner, netlist, f"Cextraction rfin 0 {EXTRACTION}\n"))
    frequencies, emf, rfin, _ = ac.read_ac(folder / "ac_extraction" / "ac.txt")
    found["s11_extraction"] = ac.s11_max_db(frequencies, ac.ratios(frequencies, rfin, emf, "S11"))[0]

    spice(folder / "noise", bench("noise", corner, netlist))
    found["nf"] = noise.nf_max_db(*noise.read_noise(folder / "noise" / "noise.txt"))[0]

    text = spice(folder / "supply", bench("supply", corner, netlist))
    found.update(device_noise.read_figures(folder, text, ["idd_ma", "v_rfout"]))

    text = spice(folder / "branches", op_deck("branch currents", setup(corner, netlist), branch_prints(counts(netlist))))
    found.update(device_noise.read_figures(folder, text, list(BRANCHES)))
    return found


# one finger's drain current of each RF group, times its fingers, in mA
BRANCHES = {"i_m1": ("m1_n", "nfet"), "i_m2": ("m2_m", "nfet"), "i_m3n": ("m3n_m", "nfet"),
            "i_m3p": ("m3p_m", "pfet")}


def counts(netlist):
    text = Path(netlist).read_text().lower()
    return {name: len(re.findall(rf"^x{prefix}\d+ ", text, re.MULTILINE)) for name, (prefix, _) in BRANCHES.items()}


def op_deck(title, setup, prints):
    """The LNA biased as the benches bias it, with the source quiet, printing figures of its
    operating point."""
    return (f"{title}\n{setup}Xdut rfin rfout ibias ib2 vdd 0 lna\nVdd vdd 0 {{vdd}}\nIbias vdd ibias dc 50u\n"
            f"Ib2 vdd ib2 dc 25u\nVe e 0 dc 0\nRs e rfin 50\n.control\nop\n{prints}.endc\n.end\n")


def branch_prints(fingers):
    return "".join(f"let {name} = abs(@m.xdut.x{prefix}0.msky130_fd_pr__{device}_01v8[id])*{fingers[name]}*1e3\n"
                   f"echo \"{name} = $&{name}\"\n" for name, (prefix, device) in BRANCHES.items())


SHARES_DECK = """per-device noise at 0.2 GHz
{setup}Xdut rfin rfout ibias ib2 vdd 0 lna
Vdd vdd 0 {{vdd}}
Ibias vdd ibias dc 50u
Ib2 vdd ib2 dc 25u
Cload rfout 0 100f
Ve e 0 dc 0 ac 1
Rs e rfin 50 noisy=0
.control
noise v(rfout) ve lin 1 0.2g 0.2g 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata shares.txt all
.endc
.end
"""


def shares(folder, netlist):
    """Each group's share of F - 1 at 0.2 GHz at the worst corner, from ngspice's own generators."""
    spice(folder, SHARES_DECK.format(setup=setup(WORST, netlist)))
    return read_shares(folder / "shares.txt")


def read_shares(path):
    """F - 1 and each group's share of it from a wrdata table of one noise point."""
    lines = Path(path).read_text().split("\n") if Path(path).is_file() else []
    if len(lines) < 2:
        raise device_noise.StudyError(f"{path}: no table of noise generators")
    header, row = lines[:2]
    try:
        names, numbers = header.split(), [float(word) for word in row.split()]
    except ValueError as error:
        raise device_noise.StudyError(f"{path}: {error}") from None
    if len(names) != len(numbers):
        raise device_noise.StudyError(f"{path}: {len(names)} names for {len(numbers)} values")
    for needed in ("onoise_spectrum", "inoise_spectrum", "frequency"):
        if needed not in names:
            raise device_noise.StudyError(f"{path}: no {needed}")
    spectra = dict(zip(names, numbers))
    total_out = spectra.pop("onoise_spectrum")
    total_in = spectra.pop("inoise_spectrum")
    spectra.pop("frequency")
    factor = total_in ** 2 / (4 * BOLTZMANN * 290 * 50)
    # Each device's own total sits beside its generators (a MOS's as NAME.id and so on, a
    # resistor's as NAME_thermal and NAME_1overf), so only the totals are added. A kit device's
    # total has five dot-separated parts and a plain resistor's three (onoise_r.xdut.NAME).
    leaves = {name: density for name, density in spectra.items()
              if len(name.split(".")) in (3, 5) and not name.endswith(("_thermal", "_1overf"))}
    groups = {}
    for name, density in leaves.items():
        found = re.search(r"\.xdut\.[xr]([a-z0-9]+)_", name)
        if not found:
            raise device_noise.StudyError(f"{path}: generator {name} is not inside the LNA")
        groups[found.group(1).upper()] = groups.get(found.group(1).upper(), 0.0) + density ** 2
    share = {group: power / total_out ** 2 * factor for group, power in groups.items()}
    if not math.isclose(sum(share.values()), factor, rel_tol=1e-3):
        raise device_noise.StudyError(f"{path}: the generators add to {sum(share.values())}, not {factor}")
    return factor, share


def run_variant(root, name, text, jobs):
    netlist = root / name / "lna.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    netlist.write_text(text)
    with ThreadPoolExecutor(jobs) as pool:
        work = {corner: pool.submit(figures, root / name / corner, corner, netlist)
                for corner in device_noise.CORNERS}
        split = pool.submit(shares, root / name / "shares", netlist)
        return {corner: job.result() for corner, job in work.items()}, split.result()


# met3 plate to substrate, the area term alone of the kit's technology LEF, in F/um^2
PLATE = 12.4e-18


def plates(lna):
    """(net, farads) of each MiM capacitor's met3 plate that is not on VSS, with the plate's area
    taken from the drawn cell."""
    found = []
    for name, cell, nets in lna.groups():
        if isinstance(cell, MimArray) and nets["BOT"] != "VSS":
            canvas = draw_mim(cell, name)
            area = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer("met3"))).merged().area()
            found.append((name, nets["BOT"], area * canvas.layout.dbu ** 2 * PLATE))
    if not found:
        raise device_noise.StudyError("the LNA has no MiM capacitor with its plate off VSS")
    return found


def with_plates(text, lna):
    """The LNA with each MiM plate's capacitance to substrate, which the kit's model leaves out."""
    lines = text.splitlines()
    for name, net, farads in plates(lna):
        lines.insert(-1, f"CPLATE_{name} {net} VSS {farads:.4e}")
    return "\n".join(lines) + "\n"


# Gate resistance of each RF group by islib.mos.gate_resistance with Magic's poly figures: M3's
# halves strapped at both ends, M1's at one end as an InverterPair is drawn.
GATES = {"M3N": ("G3N", 4.29), "M3P": ("G3P", 6.06), "M1_N": ("G1N", 19.02), "M1_P": ("G1P", 41.04)}

def xhigh_ohms(length):
    """One res_xhigh_po_0p35 segment at tt by the kit's continuous model (models_resistors.spice):
    two heads of 188.2 ohm um over (w_eff + 1.41) and 2000 ohm/sq over l - 0.0592 by w_eff."""
    w_eff = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35)
    return 2 * 188.2 / (w_eff + 1.41) + 2000 * (length - 0.0592) / w_eff


def with_gate_resistance(text):
    """Each group's gates behind a plain resistor of its gate resistance."""
    lines = text.splitlines()
    for group, (net, ohms) in GATES.items():
        inner = f"{net}_GATE"
        lines = [re.sub(rf" {net} ", f" {inner} ", line, count=1) if line.startswith(f"X{group}")
                 and not line.startswith(f"X{group}D") else line for line in lines]
        lines.insert(-1, f"R{net}_1 {net} {inner} {ohms}")
    return "\n".join(lines) + "\n"


def with_plain_bias(text):
    """Each res_xhigh_po segment, whose body ngspice keeps noiseless, as a plain resistor of its
    value at tt; the dummies, with both ends on one net, stay as they are."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if line.startswith("X") and "res_xhigh_po_0p35" in line and words[1] != words[2]:
            length = float(re.search(r" l=([0-9.]+)", line).group(1))
            line = f"R{words[0][1:]} {words[1]} {words[2]} {xhigh_ohms(length):.1f}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def bounds(root):
    """F - 1 at the worst corner with the noise that the kit's models leave out put back, and
    the shares of the elements that carry it."""
    base = root / "design" / "lna.spice"
    rows = []
    for name, change, added in (("design", None, ()),
                                ("plain bias resistors", with_plain_bias,
                                 ("RIN", "RB1N", "RB1P", "RB3N", "RB3P", "RBK", "RBG2", "RCAS")),
                                ("gate resistance", with_gate_resistance, tuple(net for net, _ in GATES.values()))):
        netlist = base
        if change:
            netlist = root / "bounds" / name.replace(" ", "_") / "lna.spice"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text(change(base.read_text()))
        factor, split = shares(netlist.parent / "shares", netlist)
        missing = [group for group in added if group not in split]
        if missing:
            raise device_noise.StudyError(f"{netlist}: no noise from {', '.join(missing)}")
        rows.append((name, factor, {group: split[group] for group in added}))
    return rows


# The input paths: group of the gate, its coupling capacitor and the device of its fingers
INPUTS = {"M1 NMOS": ("m1_n", "nfet", "C1N"), "M1 PMOS": ("m1_p", "pfet", "C1P"),
          "M3 NMOS": ("m3n_m", "nfet", "C3N"), "M3 PMOS": ("m3p_m", "pfet", "C3P")}
MIM_FILE = "sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice"
# the kit's model shrinks each side of a MiM unit by this much (tests/test_mim.py)
MIM_SHRINK = 0.025

INPUT_PRINTS = "".join(
    f"let {name} = (@m.xdut.x{prefix}0.msky130_fd_pr__{device}_01v8[cgg]"
    f" + @m.xdut.x{prefix}0.msky130_fd_pr__{device}_01v8[cgso]"
    f" + @m.xdut.x{prefix}0.msky130_fd_pr__{device}_01v8[cgdo])*1e15\n"
    f"echo \"{name} = $&{name}\"\n"
    for name, (prefix, device, _) in (("c_" + key.replace(" ", "_").lower(), value) for key, value in INPUTS.items()))


def mim_farads(cell):
    """A MiM capacitor by the kit's area and perimeter figures at tt."""
    text = (Path(os.environ["PDK_ROOT"]) / MIM_FILE).read_text()
    found = dict(re.findall(r"\b(camimc|cpmimc)\s*=\s*(\S+)", text))
    if set(found) != {"camimc", "cpmimc"}:
        raise device_noise.StudyError(f"{MIM_FILE}: no MiM figures")
    w, l = cell.w - MIM_SHRINK, cell.l - MIM_SHRINK
    return cell.units[0] * (float(found["camimc"]) * w * l + float(found["cpmimc"]) * 2 * (w + l))


def input_budget(root):
    """Each input path's capacitance at RFIN at tt by hand: its fingers' gate capacitance from the
    operating point (C_gg, which the model reports without the overlaps, plus C_gso and C_gdo) in series with its coupling capacitor, the plate on the gate side; and C_in of the
    whole input from the ac bench, Im(Y_in)/omega at 0.5 and 1.5 GHz, without and with plates."""
    lna = Lna()
    netlist = root / "design" / "lna.spice"
    text = spice(root / "input", op_deck("gate capacitance of one finger", setup("tt", netlist), INPUT_PRINTS))
    names = ["c_" + key.replace(" ", "_").lower() for key in INPUTS]
    per_finger = device_noise.read_figures(root / "input", text, names)
    cells = {name: cell for name, cell, _ in lna.groups()}
    plate = {name: farads for name, _, farads in plates(lna)}
    rows = []
    for (key, (prefix, _, coupling)), name in zip(INPUTS.items(), names):
        fingers = len(re.findall(rf"^x{prefix}\d+ ", netlist.read_text().lower(), re.MULTILINE))
        gate = per_finger[name] * 1e-15 * fingers
        series = mim_farads(cells[coupling])
        seen = 1 / (1 / series + 1 / (gate + plate[coupling]))
        rows.append((key, fingers, gate, series, plate[coupling], seen))
    measured = {}
    for case in ("design", "design_with_plates"):
        frequencies, emf, rfin, _ = ac.read_ac(root / case / "tt" / "ac" / "ac.txt")
        for target in (0.5e9, 1.5e9):
            index = min(range(len(frequencies)), key=lambda i: abs(frequencies[i] - target))
            ratio = rfin[index] / emf[index]
            admittance = (1 - ratio) / (50 * ratio)
            measured[case, target] = (frequencies[index], admittance.imag / (2 * math.pi * frequencies[index]))
    return rows, measured


# The S11 and NF front: R_F against the width of M1, every point with its MiM plates
FRONT_RF = (0.51, 0.65, 0.8, 1.0)
FRONT_M1 = ((41, 19), (47, 22))


def front(root, jobs):
    """Worst-corner S11, NF, gain and supply current at each point of the front."""
    rows = []
    for m1n, m1p in FRONT_M1:
        for rf_l in FRONT_RF:
            lna = replace(Lna(), rf_l=rf_l, m1n_fingers=m1n, m1p_fingers=m1p)
            name = f"front/rf{rf_l:g}_m1n{m1n}"
            folder = root / name
            folder.mkdir(parents=True, exist_ok=True)
            netlist = folder / "lna.spice"
            netlist.write_text(with_plates(lna.netlist(), lna))
            with ThreadPoolExecutor(jobs) as pool:
                work = {corner: pool.submit(figures, folder / corner, corner, netlist)
                        for corner in device_noise.CORNERS}
                corners = {corner: job.result() for corner, job in work.items()}
            worst = lambda key, pick: pick(corners.items(), key=lambda pair: pair[1][key])
            rows.append((rf_l, m1n, m1p, worst("s11", max), worst("nf", max), worst("gain", min),
                         worst("idd_ma", max)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="attempts.py")
    parser.add_argument("folder", type=Path)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    arguments.folder = arguments.folder.resolve()
    commit = device_noise.revision("islib", "benches", "studies/lna_attempts/attempts.py")
    lines = [f"<!-- generated by studies/lna_attempts/attempts.py on commit {commit}; do not edit -->", ""]
    runs = [(name, ", ".join(f"{key} = {value}" for key, value in change.items()) or "none",
             replace(Lna(), **change).netlist()) for name, change in VARIANTS.items()]
    runs.append(("design_with_plates", "each MiM plate off VSS loaded by its met3 area at 12.4 aF/um^2: "
                 + ", ".join(f"{net} {farads * 1e15:.1f} fF" for _, net, farads in plates(Lna())),
                 with_plates(Lna().netlist(), Lna())))
    for name, change, text in runs:
        corners, (factor, split) = run_variant(arguments.folder, name, text, arguments.jobs)
        lines += [f"## {name} ({change})", "",
                  "| Corner | Gain (dB) | BW (GHz) | S11 (dB) | S11 with 0.2 pF (dB) | NF (dB) | Idd (mA) | RFOUT (V) "
                  "| M1 (mA) | M2 (mA) | M3 NMOS (mA) | M3 PMOS (mA) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for corner, item in corners.items():
            lines.append(f"| {corner} | {item['gain']:.2f} | {item['bw']:.2f} | {item['s11']:.2f} "
                         f"| {item['s11_extraction']:.2f} | {item['nf']:.2f} | {item['idd_ma']:.2f} "
                         f"| {item['v_rfout']:.3f} | {item['i_m1']:.2f} | {item['i_m2']:.2f} "
                         f"| {item['i_m3n']:.2f} | {item['i_m3p']:.2f} |")
        ranked = sorted(split.items(), key=lambda pair: -pair[1])
        lines += ["", f"Shares of F - 1 = {factor:.3f} at 0.2 GHz at {WORST}: "
                  + ", ".join(f"{group} {value:.3f}" for group, value in ranked if value >= 0.005) + ".", ""]
    lines += ["## The S11 and NF front, with the MiM plates", "",
              "Each point is the design with R_F's segment length and M1's fingers changed, and the "
              "plates of design_with_plates; each figure is the worst over the five corners.", "",
              "| rf_l (um) | M1 fingers (N/P) | S11 (dB) | NF (dB) | Gain (dB) | Idd (mA) |",
              "|---|---|---|---|---|---|"]
    for rf_l, m1n, m1p, s11, nf, gain, idd in front(arguments.folder, arguments.jobs):
        lines.append(f"| {rf_l:g} | {m1n}/{m1p} | {s11[1]['s11']:.2f} ({s11[0]}) | {nf[1]['nf']:.2f} ({nf[0]}) "
                     f"| {gain[1]['gain']:.2f} ({gain[0]}) | {idd[1]['idd_ma']:.2f} ({idd[0]}) |")
    lines.append("")
    rows, measured = input_budget(arguments.folder)
    lines += ["## Input capacitance at tt", "",
              "Each path: its fingers' gate capacitance from the operating point (C_gg + C_gso + C_gdo, "
              "with the drain held, so without the Miller share of C_gd), in series with its coupling capacitor by "
              "the kit's MiM figures, with the plate of design_with_plates on the gate side.", "",
              "| Path | Fingers | Gate (pF) | Coupling (pF) | Plate (fF) | Seen at RFIN (pF) |",
              "|---|---|---|---|---|---|"]
    lines += [f"| {key} | {fingers} | {gate * 1e12:.3f} | {series * 1e12:.2f} | {plate * 1e15:.1f} | {seen * 1e12:.3f} |"
              for key, fingers, gate, series, plate, seen in rows]
    lines += [f"| sum | | | | | {sum(row[5] for row in rows) * 1e12:.3f} |", ""]
    lines += [f"C_in from the ac bench, Im(Y_in)/omega at {frequency / 1e9:.2f} GHz: {farads * 1e12:.3f} pF "
              f"({case})." for (case, _), (frequency, farads) in measured.items()]
    lines.append("")
    rows = bounds(arguments.folder)
    lines += ["## Noise that the kit's models leave out, at 0.2 GHz at ff_hot", "",
              "| Netlist | F - 1 | NF (dB) | Shares of the added elements |", "|---|---|---|---|"]
    lines += [f"| {name} | {factor:.3f} | {10 * math.log10(1 + factor):.2f} | "
              + (", ".join(f"{group} {value:.4f}" for group, value in added.items()) or "none") + " |"
              for name, factor, added in rows]
    (HERE / "attempts.md").write_text("\n".join(lines) + "\n")
    print(HERE / "attempts.md")
    return 0


if __name__ == "__main__":
    sys.exit(main())
