"""Tables of the junction study from runs/, exit 1 if a device-only figure is off by more than 1 %."""

import math
import re
import sys
from pathlib import Path

from netlists import NetlistError, node_totals, read

RUNS = Path(__file__).parent / "runs"
CELLS = ["mos_n", "mos_n_l030"]
BIASES = ["sat", "off"]
PORTS = ["S", "D"]
VARIANTS = ["schematic", "perimeter_old", "magic_devices", "magic_wiring"]
BRANCHES = {"zero": "0 V", "plus": "+1 uV", "minus": "-1 uV"}
NAMES = ["id_sat_ua", "id_off_ua", "cs_sat_ff", "cd_sat_ff", "cs_off_ff", "cd_off_ff"]
LIMIT_PERCENT = 1.0
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def figures(cell, variant, branch):
    """The printed values of one run, each exactly once, or SystemExit."""
    log = RUNS / cell / variant / branch / "out.log"
    if not log.is_file():
        raise SystemExit(f"{log}: missing")
    found = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in NAMES:
            continue
        name = match.group(1)
        if name in found:
            raise SystemExit(f"{log}: {name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SystemExit(f"{log}: unparsed value in {line!r}")
        if not math.isfinite(value):
            raise SystemExit(f"{log}: {name} = {value}")
        found[name] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    for name in NAMES:
        if name.startswith("c") and found[name] <= 0:
            raise SystemExit(f"{log}: {name} = {found[name]} is not a capacitance")
    return found


def capacitance(values, bias, port):
    return values[f"c{port.lower()}_{bias}_ff"]


def percent(value, reference):
    return (value / reference - 1) * 100


def revision():
    path = RUNS / "revision.txt"
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    lines = path.read_text().split("\n")
    commit = lines[0].removeprefix("commit ").strip()
    changed = [line.removeprefix("changed ").strip() for line in lines[1:] if line.strip()]
    return commit, changed


def netlist(cell, variant):
    try:
        return read(RUNS / cell / variant / "zero" / "netlist.spice")
    except (NetlistError, OSError, ValueError) as error:
        raise SystemExit(str(error))


def device_differences(results):
    """Schematic against Magic's devices for every figure of every branch, in %."""
    return [percent(capacitance(results[cell]["schematic"][branch], bias, port),
                    capacitance(results[cell]["magic_devices"][branch], bias, port))
            for cell in CELLS for branch in BRANCHES for bias in BIASES for port in PORTS]


def judge(differences):
    """The largest difference in % and whether it lies within the bar; no figure at all is an error."""
    if not differences:
        raise SystemExit("no figures to compare")
    worst = max(abs(value) for value in differences)
    return worst, worst <= LIMIT_PERCENT


def comparison(results):
    print(f"Schematic against Magic at 1 GHz, tt, 27 C, S = B = 0 V (bar on devices only: {LIMIT_PERCENT:.0f} %)")
    print("| cell | bias | port | schematic (fF) | Magic, devices (fF) | difference (%) "
          "| Magic with wiring (fF) | schematic against it (%) |")
    print("|---|---|---|---|---|---|---|---|")
    for cell in CELLS:
        for bias in BIASES:
            for port in PORTS:
                schematic = capacitance(results[cell]["schematic"]["zero"], bias, port)
                devices = capacitance(results[cell]["magic_devices"]["zero"], bias, port)
                wiring = capacitance(results[cell]["magic_wiring"]["zero"], bias, port)
                print(f"| {cell} | {bias} | C_{port} | {schematic:.3f} | {devices:.3f} "
                      f"| {percent(schematic, devices):+.3f} | {wiring:.3f} | {percent(schematic, wiring):+.2f} |")


def branches(results):
    print()
    print("C_S with S held 1 uV above and below B, which settles the source side of each dummy")
    print("| cell | bias | netlist | 0 V (fF) | +1 uV (fF) | -1 uV (fF) | 0 V took |")
    print("|---|---|---|---|---|---|---|")
    for cell in CELLS:
        for bias in BIASES:
            for variant in VARIANTS:
                values = {branch: capacitance(results[cell][variant][branch], bias, "S") for branch in BRANCHES}
                took = [BRANCHES[branch] for branch in ("plus", "minus")
                        if abs(percent(values["zero"], values[branch])) < 0.01]
                print(f"| {cell} | {bias} | {variant} | {values['zero']:.3f} | {values['plus']:.3f} "
                      f"| {values['minus']:.3f} | {' and '.join(took) or 'neither'} |")

    print()
    print("Schematic against Magic's devices in each branch (%)")
    print("| cell | bias | port | schematic at 0 V (fF) | 0 V | +1 uV | -1 uV |")
    print("|---|---|---|---|---|---|---|")
    branch_rows(results, "schematic")


def branch_rows(results, variant):
    """One row a cell, bias and port: the variant at 0 V, and its difference to Magic's devices in each branch."""
    for cell in CELLS:
        for bias in BIASES:
            for port in PORTS:
                row = [percent(capacitance(results[cell][variant][branch], bias, port),
                               capacitance(results[cell]["magic_devices"][branch], bias, port))
                       for branch in BRANCHES]
                value = capacitance(results[cell][variant]["zero"], bias, port)
                print(f"| {cell} | {bias} | C_{port} | {value:.3f} | "
                      + " | ".join(f"{difference:+.3f}" for difference in row) + " |")


def sensitivity(results):
    print()
    print("Sensitivity: schematic with W taken off every pd and ps (the old convention), against Magic's devices (%)")
    print("| cell | bias | port | old perimeters at 0 V (fF) | 0 V | +1 uV | -1 uV |")
    print("|---|---|---|---|---|---|---|")
    branch_rows(results, "perimeter_old")


def bias_points(results):
    print()
    print("Drain current of each copy at its operating point (uA)")
    print("| cell | netlist | saturation | off |")
    print("|---|---|---|---|")
    for cell in CELLS:
        for variant in ("schematic", "magic_devices"):
            values = results[cell][variant]["zero"]
            print(f"| {cell} | {variant} | {values['id_sat_ua']:.2f} | {values['id_off_ua']:.3e} |")


def junctions():
    print()
    print("Diffusion per net, summed over every device (area um2, perimeter um)")
    print("| cell | net | schematic area | Magic area | schematic perimeter | Magic perimeter "
          "| same | old perimeters |")
    print("|---|---|---|---|---|---|---|---|")
    for cell in CELLS:
        schematic = node_totals(netlist(cell, "schematic")[2])
        old = node_totals(netlist(cell, "perimeter_old")[2])
        magic = node_totals(netlist(cell, "magic_devices")[2])
        for net in sorted(set(schematic) | set(magic)):
            ours = schematic.get(net, [0.0, 0.0])
            theirs = magic.get(net, [0.0, 0.0])
            same = all(abs(a - b) < 1e-6 for a, b in zip(ours, theirs))
            print(f"| {cell} | {net} | {ours[0]:.4f} | {theirs[0]:.4f} | {ours[1]:.4f} | {theirs[1]:.4f} "
                  f"| {'yes' if same else 'no'} | {old.get(net, [0.0, 0.0])[1]:.4f} |")


def devices():
    print()
    print("Devices of each netlist (drain and source taken as one unordered pair)")
    print("| cell | netlist | devices | W (um) | L (um) | gate, diffusion pair: count | drain and source swapped |")
    print("|---|---|---|---|---|---|---|")
    for cell in CELLS:
        kinds = {}
        for variant in ("schematic", "magic_devices"):
            name, ports, items, capacitors = netlist(cell, variant)
            groups = {}
            for item in items:
                key = f"{item['gate']}, {'/'.join(sorted((item['drain'], item['source'])))}"
                groups[key] = groups.get(key, 0) + 1
            swapped = sum(1 for item in items if item["gate"] != item["body"] and item["drain"] == "S")
            widths = sorted({item["w"] for item in items})
            lengths = sorted({item["l"] for item in items})
            kinds[variant] = (groups, widths, lengths)
            listing = "; ".join(f"{key}: {count}" for key, count in sorted(groups.items()))
            print(f"| {cell} | {variant} | {len(items)} | {widths} | {lengths} | {listing} | {swapped} |")
        if kinds["schematic"] != kinds["magic_devices"]:
            print(f"{cell}: the schematic and Magic hold different devices")

    print()
    print("Magic's wiring capacitors (fF)")
    print("| cell | between | value |")
    print("|---|---|---|")
    for cell in CELLS:
        for name, first, second, value in netlist(cell, "magic_wiring")[3]:
            print(f"| {cell} | {first}, {second} | {value * 1e15:.3f} |")


def main():
    commit, changed = revision()
    print(f"Run: studies/junctions/run.sh on commit {commit}"
          + (f", working tree with uncommitted changes to {', '.join(changed)}" if changed else ", clean tree"))
    print()

    results = {cell: {variant: {branch: figures(cell, variant, branch) for branch in BRANCHES}
                      for variant in VARIANTS}
               for cell in CELLS}
    comparison(results)
    branches(results)
    sensitivity(results)
    bias_points(results)
    junctions()
    devices()

    worst, within = judge(device_differences(results))
    print()
    if not within:
        print(f"FAIL: a device-only figure differs by {worst:.3f} %, more than {LIMIT_PERCENT:.0f} %")
        sys.exit(1)
    print(f"PASS: every device-only figure of every branch within {LIMIT_PERCENT:.0f} % (largest {worst:.3f} %)")


if __name__ == "__main__":
    main()
