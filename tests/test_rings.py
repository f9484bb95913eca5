"""The guard-ring check on the ring cells and on test layouts with the LNA's groups."""

import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from islib import cells
from islib.checks import rings as ring_check
from islib.checks.rings import GROUPS, check, largest_gap
from islib.draw import Canvas
from islib.ring import Ring, contact_centres, draw_ring, pin_box

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import ring_layouts  # noqa: E402

RING_CELLS = tuple(name for name, cell in cells.CELLS.items() if hasattr(cell, "rings"))


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")
    for name in RING_CELLS:
        cells.draw(name).write(folder / f"{name}.gds")
    return folder


def layout_case(tmp_path, variant):
    path = tmp_path / f"{variant}.gds"
    return path, ring_layouts.build(path, variant)


# library cells

@pytest.mark.parametrize("name", RING_CELLS)
def test_ring_cells_pass(built, name):
    assert {"ring_ptap", "ring_ntap", "ring_dnw", "pnp_1x8", "pnp_1x8_w340"} <= set(RING_CELLS)
    assert check(built / f"{name}.gds", cells.CELLS[name].rings()) == []


def test_command_line_passes_on_ring_cells(built, capsys):
    assert ring_check.main([str(built)]) == 0
    out = capsys.readouterr().out
    assert "PASS ring_dnw: tap rings closed, contacted and tied: 2; groups inside rings: 0" in out
    assert "PASS pnp_1x8: tap rings closed, contacted and tied: 26; groups inside rings: 0" in out
    assert "OPEN lna: not built yet" in out


def test_command_line_fails_without_gds(tmp_path, capsys):
    assert ring_check.main([str(tmp_path)]) == 1
    assert "ring_ptap: " in capsys.readouterr().out


def test_stated_pitch_just_under_the_drawn_gap(tmp_path):
    """A ring drawn at 0.6 um passes at its own largest gap and fails 5 nm under it."""
    drawn = Ring("ptap", (0.0, 0.0, 3.0, 2.0), 0.29, 0.6, "VSS")
    canvas = Canvas("pitch")
    canvas.port("VSS", "met1", pin_box(draw_ring(canvas, drawn)["VSS"], 290))
    path = tmp_path / "pitch.gds"
    canvas.write(path)
    tap = drawn.taps()[0]
    positions = [ring_check.loop_position(tap, kdb.Point(x, y)) for x, y in contact_centres(tap, 600)]
    gap = largest_gap(positions, ring_check.perimeter(tap))[0]
    assert 505 <= gap <= 600
    fits = Ring("ptap", drawn.inner, 0.29, gap / 1000, "VSS")
    assert check(path, [fits]) == []
    tight = Ring("ptap", drawn.inner, 0.29, (gap - 5) / 1000, "VSS")
    problems = check(path, [tight])
    assert problems and all(f"over the stated pitch of {(gap - 5) / 1000:.3f} um" in problem for problem in problems)


def test_ring_on_another_net(built):
    ring = cells.CELLS["ring_ntap"].rings()[0]
    stated = Ring(ring.kind, ring.inner, ring.width, ring.pitch, "VSS")
    assert check(built / "ring_ntap.gds", [stated]) == [
        "ring_ntap: ntap ring on VSS is not tied to a VSS label; its net carries VDD"]


def test_ring_where_none_is_drawn(built):
    ring = cells.CELLS["ring_ptap"].rings()[0]
    moved = Ring(ring.kind, tuple(value + 20 for value in ring.inner), ring.width, ring.pitch, ring.net)
    problems = check(built / "ring_ptap.gds", [moved])
    assert len(problems) == 1 and "has a gap in its tap" in problems[0]


def test_ptap_stated_as_ntap(built):
    ring = cells.CELLS["ring_ptap"].rings()[0]
    stated = Ring("ntap", ring.inner, ring.width, ring.pitch, ring.net)
    problems = check(built / "ring_ptap.gds", [stated])
    assert "ring_ptap: ntap ring on VSS: part of the tap is not under nsdm" in problems
    assert "ring_ptap: ntap ring on VSS: part of the tap is not in nwell" in problems


def test_dnw_without_deep_well(built, tmp_path):
    layout = kdb.Layout()
    layout.read(str(built / "ring_dnw.gds"))
    layout.clear_layer(layout.find_layer(64, 18))
    path = tmp_path / "ring_dnw.gds"
    layout.write(str(path))
    problems = check(path, cells.CELLS["ring_dnw"].rings())
    assert len(problems) == 1 and "the deep n-well does not cover" in problems[0]


# the LNA's groups on test layouts

def test_groups_in_closed_tied_rings(tmp_path):
    path, rings = layout_case(tmp_path, "closed")
    assert check(path, rings, GROUPS["lna"]) == []


def test_gap_of_one_pitch(tmp_path):
    path, rings = layout_case(tmp_path, "gap")
    problems = check(path, rings, GROUPS["lna"])
    assert problems[0] == "gap: ptap ring on VSS has a gap in its tap, 0.290 x 0.500 um at (6.000, 2.500)-(6.290, 3.000)"
    assert all("inside a ring that fails the check" in problem for problem in problems[1:])
    assert len(problems) == 5


def test_untied_ring(tmp_path):
    path, rings = layout_case(tmp_path, "untied")
    problems = check(path, rings, GROUPS["lna"])
    assert problems[0] == "untied: ptap ring on VSS is not tied to a VSS label; its net carries no label"


def test_no_ring_round_mirror(tmp_path):
    path, rings = layout_case(tmp_path, "no_mirror_ring")
    assert check(path, rings, GROUPS["lna"]) == [
        "no_mirror_ring: bias mirror group: MB at (9.000, 0.300)-(11.000, 1.700) is not inside a guard ring"]


def test_no_ring_round_core(tmp_path):
    path, rings = layout_case(tmp_path, "no_core_ring")
    problems = check(path, rings, GROUPS["lna"])
    assert [problem.split(" at ")[0] for problem in problems] == [
        f"no_core_ring: core group: {member}" for member in GROUPS["lna"]["core"]]
    assert all(problem.endswith("is not inside a guard ring") for problem in problems)


def test_group_member_missing(tmp_path):
    path, rings = layout_case(tmp_path, "closed")
    groups = {"core": GROUPS["lna"]["core"] + ("M4",)}
    assert check(path, rings, groups) == ["closed: core group: M4 is not in the layout"]


# inputs that cannot be read

def test_not_a_gds(tmp_path):
    path = tmp_path / "lna.gds"
    path.write_text("this is not a GDS file\n")
    problems = check(path, cells.CELLS["ring_ptap"].rings())
    assert len(problems) == 1 and "not a readable GDS" in problems[0]


def test_truncated_gds(built, tmp_path):
    path = tmp_path / "ring_ptap.gds"
    path.write_bytes((built / "ring_ptap.gds").read_bytes()[:600])
    problems = check(path, cells.CELLS["ring_ptap"].rings())
    assert len(problems) == 1 and "not a readable GDS" in problems[0]


def test_missing_file(tmp_path):
    problems = check(tmp_path / "ring_ptap.gds", cells.CELLS["ring_ptap"].rings())
    assert len(problems) == 1 and "no such file" in problems[0]


def test_two_top_cells(tmp_path):
    layout = kdb.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(65, 44)).insert(kdb.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    problems = check(path, cells.CELLS["ring_ptap"].rings())
    assert len(problems) == 1 and "2 top cells" in problems[0]


def test_nothing_stated(built):
    assert check(built / "ring_ptap.gds", []) == [
        "ring_ptap: no ring or group is stated, so there is nothing to check"]


# the largest gap, with the largest in either place

@pytest.mark.parametrize("positions, expected", [
    ([0, 300, 1000], (700, 300)),
    ([1000, 300, 0], (700, 300)),
    ([100, 500, 1000], (500, 500)),
    ([1000, 500, 100], (500, 500)),
    ([100, 600, 1000], (500, 100)),
    ([1000, 600, 100], (500, 100)),
])
def test_largest_gap_on_a_loop_of_1200(positions, expected):
    assert largest_gap(positions, 1200) == expected


def test_largest_gap_across_the_start():
    assert largest_gap([400, 500, 600], 1200) == (1000, 600)
    assert largest_gap([600, 500, 400], 1200) == (1000, 600)


def test_largest_gap_without_contacts():
    assert largest_gap([], 1200) == (1200, 0)


# ties through vias

PROBE = Ring("ptap", (2.0, 2.0, 8.21, 8.21), 0.29, 0.5, "VSS")


def tied_through(tmp_path, upper, leave_out=()):
    """The probe ring with a met1 stub out of its lower side, up to `upper` through vias
    away from the ring, and the VSS label on `upper` only.

    The via sits on the stub clear of every mcon, and via2 clear of all met1, so a wrong join
    of the cut layers (mcon to via, or met1 to via2) cannot reach the label.
    """
    canvas = Canvas("vias")
    draw_ring(canvas, PROBE)
    canvas.box("met1", 4000, 600, 4400, 1800)
    canvas.box("met2", 4000, -1500, 4400, 1000)
    if "via" not in leave_out:
        canvas.box("via", 4125, 700, 4275, 850)
    if upper == "met3":
        canvas.box("met3", 3900, -1500, 4500, -700)
        if "via2" not in leave_out:
            canvas.box("via2", 4100, -1200, 4300, -1000)
    canvas.cell.shapes(canvas.layer(f"{upper}_label")).insert(kdb.Text("VSS", kdb.Trans(4200, -1300)))
    path = tmp_path / "vias.gds"
    canvas.write(path)
    return path


@pytest.mark.parametrize("upper", ["met2", "met3"])
def test_tied_only_through_vias(tmp_path, upper):
    assert check(tied_through(tmp_path, upper), [PROBE]) == []


@pytest.mark.parametrize("upper, leave_out", [("met2", "via"), ("met3", "via"), ("met3", "via2")])
def test_tie_without_its_via(tmp_path, upper, leave_out):
    assert check(tied_through(tmp_path, upper, (leave_out,)), [PROBE]) == [
        "vias: ptap ring on VSS is not tied to a VSS label; its net carries no label"]


# poly over the tap, which blocks the implant

def with_poly(source, tmp_path, boxes):
    layout = kdb.Layout()
    layout.read(str(source))
    shapes = layout.top_cell().shapes(layout.layer(66, 20))
    for box in boxes:
        shapes.insert(box)
    path = tmp_path / source.name
    layout.write(str(path))
    return path


POLY_CASES = [("ring_ptap", 0), ("ring_ntap", 0), ("ring_dnw", 0), ("ring_dnw", 1)]


@pytest.mark.parametrize("name, index", POLY_CASES)
def test_poly_across_the_tap(built, tmp_path, name, index):
    tap = cells.CELLS[name].rings()[0].taps()[index]
    middle = (tap.inner[1] + tap.inner[3]) // 2
    path = with_poly(built / f"{name}.gds", tmp_path,
                     [kdb.Box(tap.inner[2] - 300, middle, tap.outer()[2] + 300, middle + 150)])
    assert check(path, cells.CELLS[name].rings()) == [
        f"{name}: {tap.tap} ring on {tap.net} has poly over its tap, which blocks the implant there, "
        f"0.290 x 0.150 um at ({tap.inner[2] / 1000:.3f}, {middle / 1000:.3f})-"
        f"({tap.outer()[2] / 1000:.3f}, {(middle + 150) / 1000:.3f})"]


@pytest.mark.parametrize("name, index", POLY_CASES)
def test_poly_a_grid_step_off_the_tap_or_onto_it(built, tmp_path, name, index):
    tap = cells.CELLS[name].rings()[0].taps()[index]
    middle = (tap.inner[1] + tap.inner[3]) // 2
    clear = [kdb.Box(tap.inner[2] - 300, middle, tap.inner[2] - 5, middle + 150),
             kdb.Box(tap.outer()[2] + 5, middle, tap.outer()[2] + 300, middle + 150)]
    assert check(with_poly(built / f"{name}.gds", tmp_path, clear), cells.CELLS[name].rings()) == []
    onto = [kdb.Box(tap.inner[2] - 300, middle, tap.inner[2] + 5, middle + 150)]
    problems = check(with_poly(built / f"{name}.gds", tmp_path, onto), cells.CELLS[name].rings())
    assert problems == [f"{name}: {tap.tap} ring on {tap.net} has poly over its tap, which blocks the implant "
                        f"there, 0.005 x 0.150 um at ({tap.inner[2] / 1000:.3f}, {middle / 1000:.3f})-"
                        f"({(tap.inner[2] + 5) / 1000:.3f}, {(middle + 150) / 1000:.3f})"]
