"""The table of the LNA's small-signal rows at the specification's corners and at the crossings.

Reads the spec/values.csv that `signoff sim studies/crossings/crossings.toml BENCH --schematic`
leaves for the ac, noise and supply benches, the limits of signoff/lna.limits.toml and the
crossings that crossings.toml adds, and writes crossings.md beside this file.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "studies" / "device_noise"))

import noise as device_noise  # noqa: E402

# the small-signal rows, in the order of the table
ROWS = ("gain", "bandwidth", "s11", "nf", "idd")
BENCHES = ("ac", "noise", "supply")


class TableError(Exception):
    pass


def read_config(path):
    """(limits, corners, crossings): each row's (min, max, unit), the specification's corners and
    the crossings, in their order, from the study's configuration and the file it includes."""
    config = tomllib.loads(Path(path).read_text())
    if "include" not in config:
        raise TableError(f"{path}: no included specification")
    spec = tomllib.loads((ROOT / config["include"]).read_text())
    limits = {}
    for row in spec.get("spec", []):
        if row["name"] in ROWS:
            limits[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""))
    missing = [name for name in ROWS if name not in limits]
    if missing:
        raise TableError(f"{config['include']}: no row {', '.join(missing)}")
    corners = [corner["name"] for corner in spec.get("corner", [])]
    crossings = [corner["name"] for corner in config.get("corner", [])]
    if not corners or not crossings:
        raise TableError(f"{path}: {'no corners' if not corners else 'no crossings'}")
    return limits, corners, crossings


def read_values(paths):
    """{(row, corner): value} from signoff's values.csv files; a garbled or repeated line fails."""
    values = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: missing; run make crossings")
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not a values table")
            for line, item in enumerate(reader, start=2):
                if None in item or None in item.values():
                    raise TableError(f"{path}:{line}: {len(reader.fieldnames)} fields expected")
                try:
                    value = float(item["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{line}: {item['row']} at {item['where']} is {item['value']!r}") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}:{line}: {item['row']} at {item['where']} is {value}")
                key = (item["row"], item["where"])
                if key in values:
                    raise TableError(f"{path}:{line}: {item['row']} at {item['where']} appears twice")
                values[key] = value
    return values


def margin(value, limit):
    """How far a figure lies inside its limit, negative outside."""
    low, high, _ = limit
    found = [value - low] if low is not None else []
    found += [high - value] if high is not None else []
    if not found:
        raise TableError("a row with neither min nor max")
    return min(found)


def worst(values, row, names, limit):
    """(corner, value, margin) of the least margin over the named corners; every one must be there."""
    missing = [name for name in names if (row, name) not in values]
    if missing:
        raise TableError(f"{row}: no figure at {', '.join(missing)}")
    found = [(name, values[row, name], margin(values[row, name], limit)) for name in names]
    return min(found, key=lambda item: item[2])


def summary(values, limits, corners, crossings):
    """Per row: the worst corner, the worst crossing, the crossings that miss the row and those
    that hold it with no more margin than the worst corner (kept as corners)."""
    rows = []
    for row in ROWS:
        limit = limits[row]
        corner = worst(values, row, corners, limit)
        crossing = worst(values, row, crossings, limit)
        misses = [name for name in crossings if margin(values[row, name], limit) < 0]
        kept = [name for name in crossings
                if margin(values[row, name], limit) <= corner[2] and margin(values[row, name], limit) >= 0]
        rows.append((row, limit, corner, crossing, misses, kept))
    return rows


def bound(limit):
    low, high, unit = limit
    return " and ".join(([f"≥ {low:g}"] if low is not None else []) + ([f"≤ {high:g}"] if high is not None else [])) \
        + f" {unit}"


def write(values, limits, corners, crossings, stamp):
    lines = [f"<!-- generated by studies/crossings/table.py {stamp}; do not edit -->", "",
             "## Each row at each crossing", "",
             "Figure and margin to the limit (negative outside it).", "",
             "| Crossing | " + " | ".join(f"{row} ({limits[row][2]})" for row in ROWS) + " |",
             "|---" * (len(ROWS) + 1) + "|"]
    for name in crossings:
        cells = []
        for row in ROWS:
            if (row, name) not in values:
                raise TableError(f"{row}: no figure at {name}")
            value = values[row, name]
            cells.append(f"{value:.2f} ({margin(value, limits[row]):+.2f})")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines += ["", "## Worst corner and worst crossing", "",
              "| Row | Limit | Worst corner | Worst crossing | Crossings that miss | Kept as corners |",
              "|---|---|---|---|---|---|"]
    for row, limit, corner, crossing, misses, kept in summary(values, limits, corners, crossings):
        lines.append(f"| {row} | {bound(limit)} | {corner[1]:.2f} at {corner[0]} ({corner[2]:+.2f}) "
                     f"| {crossing[1]:.2f} at {crossing[0]} ({crossing[2]:+.2f}) "
                     f"| {', '.join(misses) or 'none'} | {', '.join(kept) or 'none'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="table.py")
    parser.add_argument("--config", type=Path, default=HERE / "crossings.toml")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                        help="the folder that holds crossings.sim.BENCH")
    parser.add_argument("--out", type=Path, default=HERE / "crossings.md")
    arguments = parser.parse_args(argv)
    try:
        limits, corners, crossings = read_config(arguments.config)
        values = read_values(arguments.runs / f"crossings.sim.{bench}" / "spec" / "values.csv" for bench in BENCHES)
        commit = device_noise.revision("cells", "benches", "islib", "signoff/lna.limits.toml",
                                       "studies/crossings/crossings.toml", "studies/crossings/table.py")
        text = write(values, limits, corners, crossings,
                     f"from signoff sim studies/crossings/crossings.toml ac, noise and supply --schematic on commit {commit}")
    except (TableError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"table.py: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    print(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
