"""Probe layouts for the ring check: broken rings that must fail and good ones that must pass."""

import klayout.db as kdb
import pytest

from islib.checks.rings import check, point_on_loop
from islib.draw import Canvas
from islib.ring import Ring, contact_centres, draw_ring, pin_box

# probe rings: the ptap's hole is 6.21 um square, so its centre line is 26 um round
PROBE_PTAP = Ring("ptap", (2, 2, 8.21, 8.21), 0.29, 0.5, "VSS")
PROBE_NTAP = Ring("ntap", (2, 2, 8.21, 8.21), 0.29, 0.5, "VDD")
PROBE_DNW = Ring("dnw", (4, 4, 10.21, 10.21), 0.29, 0.5, "VDD", body="S")
PROBE_CORE = {"core": ("M1",)}

# the ptap ring's right side, in nm: band from x 8.21 to 8.5 um, centre line at 8.355 um
RIGHT_SIDE = (8100, 1700, 9000, 8100)


def probe_ring(ring=PROBE_PTAP, labels=True, name="probe"):
    canvas = Canvas(name)
    bands = draw_ring(canvas, ring)
    if labels:
        for net, band in bands.items():
            canvas.port(net, "met1", pin_box(band, 290))
    return canvas


def take_out(canvas, layer, box):
    shapes = canvas.cell.shapes(canvas.layer(layer))
    kept = kdb.Region(shapes) - kdb.Region(kdb.Box(*box))
    shapes.clear()
    shapes.insert(kept)


def move_cuts(canvas, box, dx):
    for layer in ("licon", "mcon"):
        shapes = canvas.cell.shapes(canvas.layer(layer))
        cuts = kdb.Region(shapes)
        moved = cuts & kdb.Region(kdb.Box(*box))
        shapes.clear()
        shapes.insert((cuts - moved) + moved.moved(dx, 0))


def add_text(canvas, string, layer, x, y):
    canvas.cell.shapes(canvas.layer(layer)).insert(kdb.Text(string, kdb.Trans(x, y)))


def place(canvas, name, trans, parent=None, shapes=True):
    cell = canvas.layout.cell(name) or canvas.layout.create_cell(name)
    if shapes and cell.is_empty():
        cell.shapes(canvas.layer("diff")).insert(kdb.Box(0, 0, 3000, 1000))
    (parent or canvas.cell).insert(kdb.CellInstArray(cell.cell_index(), trans))
    return cell


def write(canvas, tmp_path, name="probe"):
    path = tmp_path / f"{name}.gds"
    canvas.write(path)
    return path


def contacted_at(gaps):
    """The probe ptap ring with one licon and one mcon at each of the given gaps along its centre line."""
    canvas = probe_ring()
    for layer in ("licon", "mcon"):
        canvas.cell.shapes(canvas.layer(layer)).clear()
    position = 0
    for gap in gaps:
        x, y = point_on_loop(PROBE_PTAP.taps()[0], position)
        for layer in ("licon", "mcon"):
            canvas.cell.shapes(canvas.layer(layer)).insert(kdb.Box(x - 85, y - 85, x + 85, y + 85))
        position += gap
    return canvas


def between_right_contacts():
    ys = sorted(y for x, y in contact_centres(PROBE_PTAP.taps()[0], 500) if x == 8355)
    return (ys[len(ys) // 2] + ys[len(ys) // 2 + 1]) // 2


# pitch, tap and contacts

def test_contacts_at_the_pitch(tmp_path):
    assert check(write(contacted_at([500] * 52), tmp_path), [PROBE_PTAP]) == []


def test_one_gap_a_nanometre_over_the_pitch(tmp_path):
    path = write(contacted_at([500] * 19 + [501] + [500] * 31 + [499]), tmp_path)
    assert check(path, [PROBE_PTAP]) == [
        "probe: ptap ring on VSS: licons 0.501 um apart from (8.355, 4.855), over the stated pitch of 0.500 um",
        "probe: ptap ring on VSS: mcons 0.501 um apart from (8.355, 4.855), over the stated pitch of 0.500 um"]


def test_tap_gap_under_the_grid(tmp_path):
    canvas = probe_ring()
    take_out(canvas, "tap", (8100, 5100, 8600, 5101))
    assert check(write(canvas, tmp_path), [PROBE_PTAP]) == [
        "probe: ptap ring on VSS has a gap in its tap, 0.290 x 0.001 um at (8.210, 5.100)-(8.500, 5.101)"]


def test_no_mcons_on_one_side(tmp_path):
    canvas = probe_ring()
    take_out(canvas, "mcon", RIGHT_SIDE)
    problems = check(write(canvas, tmp_path), [PROBE_PTAP])
    assert problems == ["probe: ptap ring on VSS: mcons 6.920 um apart from (7.995, 1.855), "
                        "over the stated pitch of 0.500 um"]


def test_contacts_in_the_hole(tmp_path):
    canvas = probe_ring()
    move_cuts(canvas, RIGHT_SIDE, -500)
    canvas.box("li", 7700, 1800, 8210, 8100)
    canvas.box("met1", 7700, 1800, 8210, 8100)
    problems = check(write(canvas, tmp_path), [PROBE_PTAP])
    assert len(problems) == 2 and all("6.990 um apart" in problem for problem in problems)


def test_contacts_off_the_centre_line_within_the_band(tmp_path):
    canvas = contacted_at([500] * 52)
    move_cuts(canvas, (8200, 2200, 9000, 8000), -60)
    assert check(write(canvas, tmp_path), [PROBE_PTAP]) == []


# metal along the ring

def test_met1_cut_once(tmp_path):
    canvas = probe_ring()
    y = between_right_contacts()
    take_out(canvas, "met1", (8100, y - 50, 8600, y + 50))
    assert check(write(canvas, tmp_path), [PROBE_PTAP]) == []


def test_metal_island_tied_only_through_the_tap(tmp_path):
    canvas = probe_ring()
    for layer in ("li", "met1"):
        take_out(canvas, layer, (8100, 2100, 8600, 2150))
        take_out(canvas, layer, (8100, 7700, 8600, 7750))
    problems = check(write(canvas, tmp_path), [PROBE_PTAP])
    assert len(problems) == 1 and "pieces of metal" in problems[0]


# labels

def test_label_on_met2_through_a_via(tmp_path):
    canvas = probe_ring(labels=False)
    canvas.box("met2", 4000, 1710, 4290, 2000)
    canvas.box("via", 4070, 1780, 4220, 1930)
    add_text(canvas, "VSS", "met2_label", 4145, 1855)
    assert check(write(canvas, tmp_path), [PROBE_PTAP]) == []


def test_label_on_met2_without_a_via(tmp_path):
    canvas = probe_ring(labels=False)
    canvas.box("met2", 4000, 1710, 4290, 2000)
    add_text(canvas, "VSS", "met2_label", 4145, 1855)
    assert check(write(canvas, tmp_path), [PROBE_PTAP]) == [
        "probe: ptap ring on VSS is not tied to a VSS label; its net carries no label"]


def test_label_beside_the_metal(tmp_path):
    canvas = probe_ring(labels=False)
    add_text(canvas, "VSS", "met1_label", 4145, 1700)
    assert check(write(canvas, tmp_path), [PROBE_PTAP]) == [
        "probe: ptap ring on VSS is not tied to a VSS label; its net carries no label"]


def test_two_labels_on_one_ring(tmp_path):
    canvas = probe_ring()
    add_text(canvas, "VDD", "met1_label", 4145, 8355)
    problems = check(write(canvas, tmp_path), [PROBE_PTAP])
    assert len(problems) == 1 and "VDD" in problems[0]


def test_route_of_another_net_across_the_ring(tmp_path):
    canvas = probe_ring()
    canvas.box("met1", 7000, 5000, 12000, 5300)
    add_text(canvas, "VDD", "met1_label", 11500, 5150)
    problems = check(write(canvas, tmp_path), [PROBE_PTAP])
    assert len(problems) == 1 and "VDD" in problems[0]


def test_label_on_the_pin_purpose(tmp_path):
    canvas = probe_ring(labels=False)
    add_text(canvas, "VSS", "met1_pin", 4145, 1855)
    assert check(write(canvas, tmp_path), [PROBE_PTAP]) == []


# taps of both types

def butt_ntap_ring(canvas):
    ntap = Ring("ntap", (8.79, 2, 15, 8.21), 0.29, 0.5, "VDD")
    canvas.port("VDD", "met1", pin_box(draw_ring(canvas, ntap)["VDD"], 290))
    take_out(canvas, "psdm", (8500, 0, 20000, 20000))
    take_out(canvas, "nsdm", (0, 0, 8500, 20000))
    take_out(canvas, "nwell", (0, 0, 8500, 20000))
    take_out(canvas, "li", (8445, 0, 8555, 20000))
    take_out(canvas, "met1", (8445, 0, 8555, 20000))
    return ntap


def test_butted_ptap_and_ntap_rings(tmp_path):
    canvas = probe_ring()
    ntap = butt_ntap_ring(canvas)
    assert check(write(canvas, tmp_path), [PROBE_PTAP, ntap]) == []


def test_ptap_tied_only_through_a_butted_ntap(tmp_path):
    canvas = probe_ring(labels=False)
    canvas.box("tap", 8500, 4000, 9300, 4500)
    canvas.box("nsdm", 8500, 3875, 9425, 4625)
    take_out(canvas, "psdm", (8500, 3875, 9425, 4625))
    for layer in ("li", "met1"):
        canvas.box(layer, 8800, 4000, 9300, 4500)
    for layer in ("licon", "mcon"):
        canvas.box(layer, 8965, 4165, 9135, 4335)
    add_text(canvas, "VSS", "met1_label", 9050, 4250)
    assert check(write(canvas, tmp_path), [PROBE_PTAP]) == [
        "probe: ptap ring on VSS is not tied to a VSS label; its net carries no label"]


@pytest.mark.parametrize("ring, implant", [(PROBE_PTAP, "nsdm"), (PROBE_NTAP, "psdm")])
def test_tap_under_both_implants(tmp_path, ring, implant):
    canvas = probe_ring(ring)
    canvas.box(implant, 1585, 1585, 8625, 8625)
    problems = check(write(canvas, tmp_path), [ring])
    assert len(problems) == 1 and implant in problems[0]


def test_ptap_ring_in_nwell(tmp_path):
    canvas = probe_ring()
    canvas.box("nwell", 1000, 1000, 9210, 9210)
    problems = check(write(canvas, tmp_path), [PROBE_PTAP])
    assert len(problems) == 1 and "nwell" in problems[0]


def test_tap_strip_across_the_hole(tmp_path):
    canvas = probe_ring()
    canvas.box("tap", 2000, 5000, 8210, 5300)
    canvas.box("psdm", 2000, 4875, 8210, 5425)
    assert check(write(canvas, tmp_path), [PROBE_PTAP]) == []


def test_member_on_tap_that_fills_the_hole(tmp_path):
    canvas = probe_ring()
    canvas.box("tap", 2000, 2000, 8210, 7000)
    canvas.box("tap", 2000, 7000, 7500, 8210)
    canvas.box("psdm", 2000, 2000, 8210, 8210)
    place(canvas, "M1", kdb.Trans(3000, 3000))
    problems = check(write(canvas, tmp_path), [PROBE_PTAP], PROBE_CORE)
    assert len(problems) == 1 and "M1" in problems[0]


# hierarchy and group members

def test_ring_in_a_mirrored_child_cell(tmp_path):
    canvas = probe_ring(name="guard")
    top = canvas.layout.create_cell("top")
    trans = kdb.Trans(kdb.Trans.M45, 1000, 3000)
    top.insert(kdb.CellInstArray(canvas.cell.cell_index(), trans))
    pin = pin_box((PROBE_PTAP.taps()[0].inner, PROBE_PTAP.taps()[0].outer()), 290).transformed(trans)
    top.shapes(canvas.layer("met1_label")).insert(kdb.Text("VSS", kdb.Trans(pin.center().to_v())))
    inner = kdb.Box(2000, 2000, 8210, 8210).transformed(trans)
    ring = Ring("ptap", tuple(value / 1000 for value in (inner.left, inner.bottom, inner.right, inner.top)),
                0.29, 0.5, "VSS")
    assert check(write(canvas, tmp_path), [ring]) == []


@pytest.mark.parametrize("trans", [kdb.Trans(kdb.Trans.R90, 5000, 3000), kdb.Trans(kdb.Trans.M0, 3000, 6000)])
def test_member_rotated_or_mirrored(tmp_path, trans):
    canvas = probe_ring()
    place(canvas, "M1", trans)
    assert check(write(canvas, tmp_path), [PROBE_PTAP], PROBE_CORE) == []


def test_member_across_the_ring(tmp_path):
    canvas = probe_ring()
    place(canvas, "M1", kdb.Trans(7000, 4000))
    assert check(write(canvas, tmp_path), [PROBE_PTAP], PROBE_CORE) == [
        "probe: core group: M1 at (7.000, 4.000)-(10.000, 5.000) is not inside a guard ring"]


def test_second_instance_outside(tmp_path):
    canvas = probe_ring()
    place(canvas, "M1", kdb.Trans(3000, 3000))
    place(canvas, "M1", kdb.Trans(12000, 3000))
    assert check(write(canvas, tmp_path), [PROBE_PTAP], PROBE_CORE) == [
        "probe: core group: M1 at (12.000, 3.000)-(15.000, 4.000) is not inside a guard ring"]


def test_member_one_level_down(tmp_path):
    canvas = probe_ring()
    core = canvas.layout.create_cell("core")
    place(canvas, "M1", kdb.Trans(), parent=core)
    canvas.cell.insert(kdb.CellInstArray(core.cell_index(), kdb.Trans(3000, 3000)))
    assert check(write(canvas, tmp_path), [PROBE_PTAP], PROBE_CORE) == []


@pytest.mark.parametrize("ghost", [False, True])
def test_member_without_shapes(tmp_path, ghost):
    ring = Ring("ptap", (-3, -3, 3, 3), 0.29, 0.5, "VSS")
    canvas = probe_ring(ring)
    place(canvas, "M1", kdb.Trans(20000, 20000), shapes=False).ghost_cell = ghost
    problems = check(write(canvas, tmp_path), [ring], PROBE_CORE)
    assert len(problems) == 1 and "M1" in problems[0]


# deep n-well

def test_dnw_nwell_cut_open(tmp_path):
    canvas = probe_ring(PROBE_DNW)
    take_out(canvas, "nwell", (9000, 6000, 14000, 6300))
    assert check(write(canvas, tmp_path), [PROBE_DNW]) == [
        "probe: ntap ring on VDD: part of the tap is not in nwell",
        "probe: dnw ring on VDD: the n-well is not a closed ring round the p-well"]


def test_dnw_rings_shorted(tmp_path):
    canvas = probe_ring(PROBE_DNW)
    canvas.box("met1", 6000, PROBE_DNW.taps()[1].outer()[1], 6300, 4000)
    problems = check(write(canvas, tmp_path), [PROBE_DNW])
    assert len(problems) == 2 and all("VDD" in problem and "S" in problem for problem in problems)


def test_dnw_nwell_beside_the_deep_well(tmp_path):
    canvas = probe_ring(PROBE_DNW)
    ntap = PROBE_DNW.taps()[1]
    for layer in ("dnwell", "nwell"):
        canvas.cell.shapes(canvas.layer(layer)).clear()
    canvas.box("dnwell", *ntap.inner)
    left, bottom, right, top = ntap.outer()
    canvas.cell.shapes(canvas.layer("nwell")).insert(
        kdb.Region(kdb.Box(left - 400, bottom - 400, right + 400, top + 400)) - kdb.Region(kdb.Box(*ntap.inner)))
    problems = check(write(canvas, tmp_path), [PROBE_DNW])
    assert len(problems) == 1 and "deep n-well" in problems[0]


def test_dnw_body_ring_in_nwell(tmp_path):
    canvas = probe_ring(PROBE_DNW)
    canvas.box("nwell", 5000, 3650, 8000, 4800)
    problems = check(write(canvas, tmp_path), [PROBE_DNW])
    assert len(problems) == 1 and "nwell" in problems[0]


# files

def test_gds_without_cells(tmp_path):
    path = tmp_path / "empty.gds"
    kdb.Layout().write(str(path))
    assert check(path, [PROBE_PTAP]) == [f"empty: {path}: 0 top cells, where one is needed"]


def test_gds_cut_before_its_end(tmp_path):
    path = write(probe_ring(), tmp_path)
    path.write_bytes(path.read_bytes()[:-4])
    problems = check(path, [PROBE_PTAP])
    assert len(problems) == 1 and "not a readable GDS" in problems[0]


def test_oasis_named_gds(tmp_path):
    oasis = tmp_path / "probe.oas"
    probe_ring().layout.write(str(oasis))
    path = tmp_path / "probe.gds"
    path.write_bytes(oasis.read_bytes())
    problems = check(path, [PROBE_PTAP])
    assert len(problems) == 1 and "not a readable GDS" in problems[0]


def test_database_unit_of_half_a_nanometre(tmp_path):
    canvas = probe_ring()
    canvas.layout.dbu = 0.0005
    canvas.layout.transform(kdb.ICplxTrans(2.0))
    problems = check(write(canvas, tmp_path), [PROBE_PTAP])
    assert len(problems) == 1 and "database unit" in problems[0]
