"""Drain noise, small-signal figures and passive corners of single kit devices, from ngspice."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
GENERATOR = "studies/device_noise/noise.py"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")
HSA_NOTE = "Compatibility modes selected: hs a"
FAILURE = re.compile(r"error|warning|checkvalid|not available|no such vector|singular|too small"
                     r"|no convergence|\bnan\b", re.IGNORECASE)
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# process, resistor and capacitor corner, and temperature
CORNERS = {
    "tt": ("tt", "nom", "typical", 27),
    "ss_hot": ("ss", "high", "high", 125),
    "ss_cold": ("ss", "high", "high", -40),
    "ff_hot": ("ff", "low", "low", 125),
    "ff_cold": ("ff", "low", "low", -40),
}

FINGER_UM = 4.0
FINGERS = 10
SUPPLY = 1.8

# Diffusion between two gates is 2 * licon.11 + licon.1 = 0.28 um wide. Our arrays end in
# dummies, so every active finger owns half a region on each side, and the perimeter runs
# round the share with the gate edge included (permod = 1), as islib.spice.junctions has it.
REGION_UM = 2 * 0.055 + 0.17

NOISE_HZ = (0.2e9, 1e9)
CAP_HZ = 100e6


class StudyError(Exception):
    pass


class BiasError(StudyError):
    pass


@dataclass(frozen=True)
class Part:
    name: str
    device: str         # nfet or pfet
    l: float            # um
    density: float      # uA per um of total width
    vds: float          # magnitude, V

    @property
    def width(self):
        return FINGER_UM * FINGERS


PARTS = (
    Part("m1n", "nfet", 0.15, 23.17, 0.85),
    Part("m1p", "pfet", 0.15, 50.0, 0.95),
    Part("m2", "nfet", 0.30, 13.46, 0.60),
    Part("sink", "nfet", 0.50, 5.833, 0.40),
    Part("m3n", "nfet", 0.15, 27.57, 0.45),
    Part("m3c", "nfet", 0.15, 13.59, 0.50),
    Part("m3p", "pfet", 0.15, 20.76, 0.80),
    Part("m3n_l030", "nfet", 0.30, 27.57, 0.45),
    Part("m3p_l030", "pfet", 0.30, 20.76, 0.80),
)


@dataclass(frozen=True)
class Device:
    """What sits between nodes d, g and s, and how the deck reads it back.

    sign is +1 when the DC drain current flows in at d (nfet) and -1 when it flows out (pfet).
    """

    lines: tuple
    gm: str
    gds: str
    gmbs: str
    channel: str        # noise vector of the channel's thermal generator
    flicker: str        # noise vector of the flicker generator
    sign: int = 1


def finger_junction(width=FINGER_UM):
    """Area (um2) and perimeter (um) of one side of one active finger."""
    return REGION_UM * width / 2, REGION_UM + width


def kit_device(part):
    model = f"sky130_fd_pr__{part.device}_01v8"
    area, perimeter = finger_junction()
    area, perimeter = area * FINGERS, perimeter * FINGERS
    line = (f"XD d g s s {model} L={part.l:g} W={part.width:g} nf={FINGERS} "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")
    instance = f"m.xd.m{model}"
    return Device(
        lines=(line,),
        gm=f"@{instance}[gm]",
        gds=f"@{instance}[gds]",
        gmbs=f"@{instance}[gmbs]",
        channel=f"onoise.{instance}.id",
        flicker=f"onoise.{instance}.1overf",
        sign=1 if part.device == "nfet" else -1,
    )


# Corner header

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set, so the sky130A models cannot be found")
    return Path(root) / "sky130A" / "libs.tech" / "combined"


def corner_header(corner, files_of=None):
    """The model includes of one corner, composed as the sign-off composes them. `files_of`
    gives (process, resistor, rescap, temperature) for a corner that CORNERS does not hold."""
    process, resistor, rescap, _ = files_of or CORNERS[corner]
    combined = kit_root()
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{resistor}.spice",
        f"continuous/parameters_cap_{resistor}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{rescap}__cap_{rescap}.spice",
        f"rescap/res_{rescap}__cap_{rescap}__lin.spice",
    ]
    missing = [name for name in files if not (combined / name).is_file()]
    if missing:
        raise StudyError(f"{combined}: missing {', '.join(missing)}")
    lines = [f".param {name}={value}" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
        ("process_mc_factor", 1), ("mismatch_factor", 1))]
    lines += [f'.include "{combined / name}"' for name in files]
    return "\n".join(lines)


# Decks

def device_deck(title, header, temp_c, device, vds, current):
    """Bias search, op, drain noise and the Y-parameter capacitances of one device.

    The gate and drain sources sit on the source node, so their values are V_GS and V_DS,
    and the 1 ohm CCVS turns the drain current into the noise output.
    """
    sign = device.sign
    source = 0 if sign > 0 else SUPPLY
    sweep = "0 1.8" if sign > 0 else "-1.8 0"
    low, high = NOISE_HZ
    omega = 2 * math.pi * CAP_HZ
    return f"""generated by {GENERATOR}: {title}
{header}
.temp {temp_c}

Vs s 0 dc {source}
Vg g s dc 0 ac 1
Vsup sup s dc {sign * vds:g} ac 0
Vsense sup d dc 0
Hout out 0 Vsense 1
{chr(10).join(device.lines)}

.control
set rndseed=1

* gate voltage for the drain current
dc vg {sweep} 1m
let reach = vecmax(abs(i(vsense)))
print reach
meas dc vgs_found when i(vsense)={sign * current:.9e}
alter vg dc = $&vgs_found

op
let id = i(vsense)
let vgs = v(g) - v(s)
let vds = v(d) - v(s)
let gm = {device.gm}
let gds = {device.gds}
let gmbs = {device.gmbs}
print id
print vgs
print vds
print gm
print gds
print gmbs

* drain noise, total and per generator
noise v(out) vg lin 2 {low:g} {high:g} 1
setplot noise1
let s_total_0g2 = onoise_spectrum[0]^2
let s_total_1g = onoise_spectrum[1]^2
let s_flicker_0g2 = {device.flicker}[0]^2
let s_flicker_1g = {device.flicker}[1]^2
let s_channel_1g = {device.channel}[1]^2
print s_total_0g2
print s_total_1g
print s_flicker_0g2
print s_flicker_1g
print s_channel_1g

* gate drive, then drain drive
ac lin 1 {CAP_HZ:g} {CAP_HZ:g}
let cgg = imag(-i(vg)/v(g))/{omega:.12e}
print cgg
alter vg acmag = 0
alter vsup acmag = 1
ac lin 1 {CAP_HZ:g} {CAP_HZ:g}
let cgd = imag(i(vg)/v(d))/{omega:.12e}
let cdd = imag(i(vsense)/v(d))/{omega:.12e}
print cgd
print cdd
.endc
.end
"""


DEVICE_FIGURES = ("reach", "vgs_found", "id", "vgs", "vds", "gm", "gds", "gmbs",
                  "s_total_0g2", "s_total_1g", "s_flicker_0g2", "s_flicker_1g", "s_channel_1g",
                  "cgg", "cgd", "cdd")

# part, instance and the figure that reads it; the resistors carry a small test current
PROBE_CURRENT = 1e-6
PASSIVES = (
    ("res_high_po_1p41_l4", "XRH rh 0 0 sky130_fd_pr__res_high_po_1p41 l=4", "r_high"),
    ("res_xhigh_po_0p35_l10", "XRX rx 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=10", "r_xhigh"),
    ("cap_mim_m3_1_w10_l10", "XC top 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10", "c_mim"),
)


def passive_deck(title, header, temp_c):
    omega = 2 * math.pi * CAP_HZ
    return f"""generated by {GENERATOR}: {title}
{header}
.temp {temp_c}

Ihigh 0 rh dc {PROBE_CURRENT:g}
Ixhigh 0 rx dc {PROBE_CURRENT:g}
Vcap top 0 dc 0 ac 1
{chr(10).join(line for _, line, _ in PASSIVES)}

.control
set rndseed=1
op
let r_high = v(rh)/{PROBE_CURRENT:g}
let r_xhigh = v(rx)/{PROBE_CURRENT:g}
print r_high
print r_xhigh
ac lin 1 {CAP_HZ:g} {CAP_HZ:g}
let c_mim = imag(-i(vcap))/{omega:.12e}
print c_mim
.endc
.end
"""


# Running and reading

def run(folder, deck):
    """Runs the deck in its own folder as the sign-off would, and returns ngspice's exit code and log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (".spiceinit", "deck.spice", "out.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("\n".join((f"* generated by {GENERATOR}",) + SPICEINIT) + "\n")
    (folder / "deck.spice").write_text(deck)

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    # stdbuf keeps ngspice's stderr from landing inside a printed number
    with open(folder / "out.log", "w") as log:
        done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "deck.spice"], cwd=folder,
                              env=environment, stdin=subprocess.DEVNULL, stdout=log,
                              stderr=subprocess.STDOUT)
    return done.returncode, (folder / "out.log").read_text(errors="replace")


def check_log(where, code, text):
    trouble = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if trouble:
        raise StudyError(f"{where}: failed, see out.log: " + " | ".join(trouble[:5]))
    if code != 0:
        raise StudyError(f"{where}: ngspice exited with {code}, see out.log")
    if HSA_NOTE not in text:
        raise StudyError(f"{where}: ngspice did not read .spiceinit, so hsa is not in effect")


def read_figures(where, text, names):
    """Each named figure from its one `name = value` line, finite, or StudyError."""
    figures = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$", re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise StudyError(f"{where}: {len(found)} lines give {name}, not 1")
        value = found[0].strip()
        if not NUMBER.fullmatch(value):
            raise StudyError(f"{where}: {name} = {value!r} does not parse")
        figures[name] = float(value)
        if not math.isfinite(figures[name]):
            raise StudyError(f"{where}: {name} = {value} is not finite")
    return figures


def measure(folder, title, header, temp_c, device, vds, current, width=FINGER_UM * FINGERS):
    """Runs one device deck and returns its figures, gamma and flicker ratios included."""
    code, text = run(folder, device_deck(title, header, temp_c, device, vds, current))

    if not re.search(r"^\s*vgs_found\s*=", text, re.MULTILINE):
        reach = read_figures(folder, text, ("reach",))["reach"]
        if reach < current:
            raise BiasError(f"{title}: {current / width * 1e6:.4g} uA/um not reached at "
                            f"|V_DS| = {vds:g} V, at most {reach / width * 1e6:.4g} uA/um "
                            f"for |V_GS| up to {SUPPLY:g} V")
    check_log(folder, code, text)
    figures = read_figures(folder, text, DEVICE_FIGURES)

    found = abs(figures["id"])
    if abs(found / current - 1) > 1e-3:
        raise StudyError(f"{folder}: drain current {found:.6g} A, not {current:.6g} A")
    if figures["gm"] <= 0:
        raise StudyError(f"{folder}: g_m = {figures['gm']:g}")

    four_kt = 4 * BOLTZMANN * (temp_c + KELVIN)
    thermal = {}
    for point in ("0g2", "1g"):
        thermal[point] = figures[f"s_total_{point}"] - figures[f"s_flicker_{point}"]
        if thermal[point] <= 0:
            raise StudyError(f"{folder}: no thermal noise left at {point} once flicker is taken off")
    figures["s_thermal_0g2"], figures["s_thermal_1g"] = thermal["0g2"], thermal["1g"]
    figures["gamma_1ghz"] = figures["s_total_1g"] / (four_kt * figures["gm"])
    figures["gamma_thermal"] = thermal["1g"] / (four_kt * figures["gm"])
    figures["gamma_channel"] = figures["s_channel_1g"] / (four_kt * figures["gm"])
    figures["flicker_0g2"] = figures["s_flicker_0g2"] / thermal["0g2"]
    figures["flicker_1g"] = figures["s_flicker_1g"] / thermal["1g"]
    return figures


# Tables

DEVICE_COLUMNS = ("part", "device", "l_um", "w_finger_um", "fingers", "corner", "temp_c",
                  "id_ua_per_um", "vds_v", "vgs_v", "gm_per_id", "gds_per_id", "gmbs_per_id",
                  "cgg_ff_per_um", "cgd_ff_per_um", "cdd_ff_per_um", "gamma_1ghz",
                  "gamma_thermal", "flicker_0g2", "flicker_1g")
PASSIVE_COLUMNS = ("part", "corner", "temp_c", "value", "ratio")


def significant(value):
    """Four significant figures, without an exponent where a plain number reads better."""
    return f"{float(f'{value:.4g}'):.10g}"


def device_row(part, corner, figures):
    width = part.width
    current = abs(figures["id"])
    return {
        "part": part.name,
        "device": part.device,
        "l_um": f"{part.l:g}",
        "w_finger_um": f"{FINGER_UM:g}",
        "fingers": str(FINGERS),
        "corner": corner,
        "temp_c": str(CORNERS[corner][3]),
        "id_ua_per_um": significant(current / width * 1e6),
        "vds_v": significant(abs(figures["vds"])),
        "vgs_v": significant(abs(figures["vgs"])),
        "gm_per_id": significant(figures["gm"] / current),
        "gds_per_id": significant(figures["gds"] / current),
        "gmbs_per_id": significant(figures["gmbs"] / current),
        "cgg_ff_per_um": significant(figures["cgg"] / width * 1e15),
        "cgd_ff_per_um": significant(figures["cgd"] / width * 1e15),
        "cdd_ff_per_um": significant(figures["cdd"] / width * 1e15),
        "gamma_1ghz": significant(figures["gamma_1ghz"]),
        "gamma_thermal": significant(figures["gamma_thermal"]),
        "flicker_0g2": significant(figures["flicker_0g2"]),
        "flicker_1g": significant(figures["flicker_1g"]),
    }


def revision(*paths):
    """The commit, and whether the given paths (this script by default) differ from it."""
    commit = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", *(paths or (GENERATOR,))],
                             capture_output=True, text=True, check=True).stdout.strip()
    return f"{commit} (working tree)" if changed else commit


def write_table(path, columns, rows, commit):
    lines = [f"# generated by {GENERATOR} on commit {commit}; do not edit", ",".join(columns)]
    lines += [",".join(row[column] for column in columns) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


# Jobs

def device_job(folder, part, corner):
    header = corner_header(corner)
    temp_c = CORNERS[corner][3]
    current = part.density * part.width * 1e-6
    figures = measure(folder / part.name / corner, f"{part.name} at {corner}", header, temp_c,
                      kit_device(part), part.vds, current)
    return device_row(part, corner, figures), figures


def passive_job(folder, corner):
    header = corner_header(corner)
    temp_c = CORNERS[corner][3]
    where = folder / "passives" / corner
    code, text = run(where, passive_deck(f"passives at {corner}", header, temp_c))
    check_log(where, code, text)
    figures = read_figures(where, text, [name for _, _, name in PASSIVES])
    for name, value in figures.items():
        if value <= 0:
            raise StudyError(f"{where}: {name} = {value:g}")
    return figures


def passive_rows(results):
    rows = []
    for part, _, name in PASSIVES:
        scale = 1e15 if name.startswith("c_") else 1.0
        for corner in CORNERS:
            value = results[corner][name]
            rows.append({
                "part": part,
                "corner": corner,
                "temp_c": str(CORNERS[corner][3]),
                "value": significant(value * scale),
                "ratio": significant(value / results["tt"][name]),
            })
    return rows


def attempt(job, *arguments):
    try:
        return job(*arguments), None
    except StudyError as error:
        return None, str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise.py")
    parser.add_argument("folder", type=Path, help="where the run folders go")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="parallel ngspice runs")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("-j must be at least 1")

    try:
        for corner in CORNERS:
            corner_header(corner)
    except StudyError as error:
        print(error, file=sys.stderr)
        return 1

    devices = [(part, corner) for part in PARTS for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        device_results = [pool.submit(attempt, device_job, args.folder, part, corner)
                          for part, corner in devices]
        passive_results = {corner: pool.submit(attempt, passive_job, args.folder, corner)
                           for corner in CORNERS}
        device_results = [future.result() for future in device_results]
        passive_results = {corner: future.result() for corner, future in passive_results.items()}

    failures = [error for _, error in device_results if error]
    failures += [error for _, error in passive_results.values() if error]
    if failures:
        for error in failures:
            print(error, file=sys.stderr)
        print(f"{len(failures)} runs failed; no table written", file=sys.stderr)
        return 1

    # Capacitances keep the sign of a plain capacitor, so a negative one is the model's own
    for (part, corner), ((_, figures), _) in zip(devices, device_results):
        for name in ("cgg", "cgd", "cdd"):
            if figures[name] < 0:
                print(f"note: {part.name} at {corner}: {name} is negative, {figures[name]:.4g} F",
                      file=sys.stderr)

    commit = revision()
    write_table(HERE / "devices.csv", DEVICE_COLUMNS, [row for (row, _), _ in device_results], commit)
    results = {corner: figures for corner, (figures, _) in passive_results.items()}
    write_table(HERE / "passives.csv", PASSIVE_COLUMNS, passive_rows(results), commit)
    print(f"{HERE / 'devices.csv'}\n{HERE / 'passives.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
