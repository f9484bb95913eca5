"""The crossings table of studies/crossings: the worst corner and crossing of each row, the
misses and the crossings kept as corners, refusals, and one committed figure against a direct
ngspice run of the same bench and corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from islib.measure import ac

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "studies" / "crossings"))
import table  # noqa: E402

LIMITS, CORNERS, CROSSINGS = table.read_config(ROOT / "studies" / "crossings" / "crossings.toml")

# a figure for every row that meets it with room at every corner and crossing
ROOMY = {"gain": 16.0, "bandwidth": 2.5, "s11": -13.0, "nf": 3.0, "idd": 12.0}


def write_runs(folder, values):
    """values.csv of each bench as signoff sim leaves them, from {(row, corner): value}."""
    benches = {"ac": ("gain", "bandwidth", "s11"), "noise": ("nf",), "supply": ("idd",)}
    paths = []
    for bench, rows in benches.items():
        path = folder / f"crossings.sim.{bench}" / "spec" / "values.csv"
        path.parent.mkdir(parents=True)
        lines = ["row,where,value,unit,netlist"]
        lines += [f"{row},{corner},{value},x,schematic" for (row, corner), value in values.items() if row in rows]
        path.write_text("\n".join(lines) + "\n")
        paths.append(path)
    return paths


def roomy():
    return {(row, corner): value for row, value in ROOMY.items() for corner in CORNERS + CROSSINGS}


def test_configuration_holds_the_eight_crossings():
    assert CORNERS == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    assert CROSSINGS == ["ss_lowrc_cold", "ss_lowrc_hot", "ff_highrc_cold", "ff_highrc_hot", "sf_cold", "sf_hot",
                         "fs_cold", "fs_hot"]
    assert LIMITS["s11"][:2] == (None, -10) and LIMITS["gain"][:2] == (12, None)


@pytest.mark.parametrize("first, second", [(-10.5, -11.0), (-11.0, -10.5)])
def test_worst_crossing_in_both_orders(first, second):
    values = roomy()
    values["s11", "sf_cold"], values["s11", "fs_hot"] = first, second
    row = next(item for item in table.summary(values, LIMITS, CORNERS, CROSSINGS) if item[0] == "s11")
    assert row[3][:2] == (("sf_cold", -10.5) if first > second else ("fs_hot", -10.5))


@pytest.mark.parametrize("first, second", [(12.3, 12.6), (12.6, 12.3)])
def test_worst_corner_of_a_least_row_in_both_orders(first, second):
    values = roomy()
    values["gain", "ss_hot"], values["gain", "ff_cold"] = first, second
    row = next(item for item in table.summary(values, LIMITS, CORNERS, CROSSINGS) if item[0] == "gain")
    assert row[2][:2] == (("ss_hot", 12.3) if first < second else ("ff_cold", 12.3))


def test_a_crossing_just_past_the_limit_is_a_miss_and_one_at_the_corner_s_margin_is_kept():
    values = roomy()
    values["nf", "sf_hot"] = 4.01
    values["nf", "ff_hot"] = 3.9
    values["nf", "fs_cold"] = 3.9
    values["nf", "fs_hot"] = 3.95
    values["nf", "ss_lowrc_cold"] = 3.89
    row = next(item for item in table.summary(values, LIMITS, CORNERS, CROSSINGS) if item[0] == "nf")
    assert row[4] == ["sf_hot"]
    assert row[5] == ["fs_cold", "fs_hot"]


def test_a_missing_crossing_fails():
    values = roomy()
    del values["idd", "ff_highrc_hot"]
    with pytest.raises(table.TableError, match="ff_highrc_hot"):
        table.summary(values, LIMITS, CORNERS, CROSSINGS)


@pytest.mark.parametrize("value", ["nan", "12,5", ""])
def test_a_garbled_figure_fails(tmp_path, value):
    paths = write_runs(tmp_path, roomy())
    text = paths[0].read_text().replace("gain,tt,16.0", f"gain,tt,{value}")
    paths[0].write_text(text)
    with pytest.raises(table.TableError):
        table.read_values(paths)


def test_a_repeated_figure_fails(tmp_path):
    paths = write_runs(tmp_path, roomy())
    paths[1].write_text(paths[1].read_text() + "nf,tt,3.0,dB,schematic\n")
    with pytest.raises(table.TableError, match="twice"):
        table.read_values(paths)


def test_a_missing_run_fails(tmp_path):
    assert table.main(["--runs", str(tmp_path), "--out", str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_table_from_runs(tmp_path):
    values = roomy()
    values["s11", "tt"] = -12.0
    values["s11", "ff_highrc_hot"] = -9.9
    write_runs(tmp_path, values)
    assert table.main(["--runs", str(tmp_path), "--out", str(tmp_path / "out.md")]) == 0
    text = (tmp_path / "out.md").read_text()
    assert "| ff_highrc_hot | 16.00 (+4.00) | 2.50 (+1.00) | -9.90 (-0.10) | 3.00 (+1.00) | 12.00 (+3.00) |" in text
    assert "| s11 | ≤ -10 dB | -12.00 at tt (+2.00) | -9.90 at ff_highrc_hot (-0.10) | ff_highrc_hot | none |" in text


# sf at 125 C with nominal passives, composed here file by file from the kit's combined models
SF_HOT = ["continuous/parameters_fet_sf.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
          "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/sf.spice", "corners/sf/specialized_cells.spice",
          "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]


def test_committed_sf_hot_figures_match_a_direct_run(tmp_path):
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    params = "".join(f".param {name}={value}\n" for name, value in (
        ("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
        ("mismatch_factor", 1)))
    header = params + "".join(f'.include "{combined / name}"\n' for name in SF_HOT)
    title, body = (ROOT / "benches" / "ac.sp").read_text().split("\n", 1)
    deck = f"{title}\n{header}.temp 125\n.param vdd=1.8\n.include {ROOT / 'cells' / 'lna.spice'}\n{body}"
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    frequencies, emf, rfin, rfout = ac.read_ac(tmp_path / "ac.txt")
    gain = ac.gain_min_db(frequencies, ac.ratios(frequencies, rfout, emf, "gain"))[0]
    s11 = ac.s11_max_db(frequencies, ac.ratios(frequencies, rfin, emf, "S11"))[0]

    committed = (ROOT / "studies" / "crossings" / "crossings.md").read_text()
    line = next(line for line in committed.splitlines() if line.startswith("| sf_hot |"))
    figures = [float(word) for word in re.findall(r"(-?\d+\.\d+) \(", line)]
    assert gain == pytest.approx(figures[0], abs=0.006)
    assert s11 == pytest.approx(figures[2], abs=0.006)
