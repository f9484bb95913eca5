"""Geometry that a rule sets in the ring and resistor generators, measured on the drawn layout."""

import klayout.db as kdb
import pytest

from islib import cells, ring as ring_module, tech
from islib.draw import NM_GRID

# Rule values in nm as this module first reads them. A test that changes a rule for the
# generator still measures against these.
RULES = {name: round(value / tech.DBU) for name, value in tech.RULES.items()}

# farthest an enclosure is looked for, in nm
REACH = 3000

RING_CELLS = ("ring_ptap", "ring_ntap", "ring_dnw")
RESISTOR_CELLS = ("res_ratio", "res_bias")


# measuring

def merged(canvas, layer):
    region = canvas.region(layer)
    region.merge()
    return region


def boxes(region):
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def margins(outer, inner):
    """How far `outer` reaches beyond `inner` on the left, bottom, right and top."""
    return (inner.left - outer.left, inner.bottom - outer.bottom, outer.right - inner.right, outer.top - inner.top)


def band(tap):
    return kdb.Region(kdb.Box(*tap.outer())) - kdb.Region(kdb.Box(*tap.inner))


def outline(region, tap):
    """Outer box and hole box of the one polygon of `region` over the band of `tap`."""
    pieces = [polygon for polygon in region.interacting(band(tap)).each()]
    assert len(pieces) == 1 and pieces[0].holes() == 1, f"{len(pieces)} pieces over the {tap.tap} ring"
    hole = kdb.Polygon(list(pieces[0].each_point_hole(0)))
    return pieces[0].bbox(), hole.bbox()


def reach(box, region):
    """How far `region` covers the whole of each edge of `box` outwards: left, bottom, right, top."""
    strips = (kdb.Box(box.left - REACH, box.bottom, box.left, box.top),
              kdb.Box(box.left, box.bottom - REACH, box.right, box.bottom),
              kdb.Box(box.right, box.bottom, box.right + REACH, box.top),
              kdb.Box(box.left, box.top, box.right, box.top + REACH))
    found = []
    for side, strip in enumerate(strips):
        outside = boxes(kdb.Region(strip) - region)
        if not outside:
            found.append(REACH)
        elif side == 0:
            found.append(box.left - max(piece.right for piece in outside))
        elif side == 1:
            found.append(box.bottom - max(piece.top for piece in outside))
        elif side == 2:
            found.append(min(piece.left for piece in outside) - box.right)
        else:
            found.append(min(piece.bottom for piece in outside) - box.top)
    return found


def least_gap(found):
    """Least edge to edge distance between any two of the boxes, measured square."""
    return min(max(other.left - one.right, one.left - other.right, other.bottom - one.top, one.bottom - other.top)
               for index, one in enumerate(found) for other in found[index + 1:])


def sizes(found):
    return [box.width() for box in found] + [box.height() for box in found]


class Findings:
    """Measured values against the rule that sets them, exactly or as a least value."""

    def __init__(self):
        self.rows = []

    def exact(self, rule, what, values, expected=None):
        for value in values:
            self.rows.append((rule, what, value, RULES[rule] if expected is None else expected, "exactly"))

    def least(self, rule, what, values, expected=None):
        for value in values:
            self.rows.append((rule, what, value, RULES[rule] if expected is None else expected, "at least"))

    def misses(self):
        found = []
        for rule, what, value, expected, relation in self.rows:
            held = value == expected if relation == "exactly" else value >= expected
            if not held:
                found.append(f"{rule}: {what} is {value} nm, where the rule gives {relation} {expected} nm")
        return list(dict.fromkeys(found))

    def rules(self):
        return {rule for rule, *_ in self.rows}


def missed_rules(findings):
    return {miss.split(":")[0] for miss in findings.misses()}


# rings

def well_enclosure(width):
    """The least n-well on the grid beyond each side of an ntap ring that makes nwell.1,
    and never under difftap.10."""
    short = RULES["nwell.1"] - width
    return max(RULES["difftap.10"], -(-short // (2 * NM_GRID)) * NM_GRID)


def ring_geometry(name, canvas=None):
    canvas = canvas or cells.draw(name)
    ring = cells.CELLS[name].rings()[0]
    found = Findings()
    tap_region = merged(canvas, "tap")
    for tap in ring.taps():
        inner, outer = kdb.Box(*tap.inner), kdb.Box(*tap.outer())
        area = band(tap)
        what = f"{tap.tap} ring"

        implant = "psdm" if tap.tap == "ptap" else "nsdm"
        implant_outer, implant_hole = outline(merged(canvas, implant), tap)
        found.exact("n/psd.5b", f"{implant} beyond the {what}",
                    margins(implant_outer, outer) + margins(inner, implant_hole))

        # contacts, with the corner ones set by licon.7 along the side and ct.2 to the next side
        ring_tap = tap_region & area
        licons = boxes(merged(canvas, "licon").inside(area))
        mcons = boxes(merged(canvas, "mcon").inside(area))
        found.exact("licon.1", f"licon on the {what}", sizes(licons))
        found.exact("ct.1", f"mcon on the {what}", sizes(mcons))
        enclosures = []
        for box in licons:
            left, bottom, right, top = reach(box, ring_tap)
            enclosures.append((min(left, right), min(bottom, top)))
        found.exact("licon.5c", f"tap of the {what} across its licons", [min(min(pair) for pair in enclosures)])
        found.exact("licon.7", f"tap of the {what} along its corner licons", [min(max(pair) for pair in enclosures)])
        found.exact("ct.2", f"mcons of the {what}, measured square", [least_gap(mcons)])

    # array implants clear of the ring's implant
    innermost = ring.taps()[0]
    implant = "psdm" if innermost.tap == "ptap" else "nsdm"
    _, implant_hole = outline(merged(canvas, implant), innermost)
    array = (merged(canvas, "psdm") + merged(canvas, "nsdm")) & kdb.Region(implant_hole)
    spacing = min(margins(implant_hole, array.bbox()))
    if ring.kind == "ntap":
        # the pfet's n-well, not its implant, is the array's outermost layer here
        found.least("n/psd.1", "array implant to the ring's implant", [spacing])
    else:
        found.exact("n/psd.1", "array implant to the ring's implant", [spacing])

    nwell = merged(canvas, "nwell")
    if ring.kind == "ntap":
        tap = ring.taps()[0]
        well_outer = nwell.interacting(band(tap)).bbox()
        found.exact("nwell.1", "n-well beyond the ntap ring", margins(well_outer, kdb.Box(*tap.outer())),
                    well_enclosure(tap.width))
    if ring.kind == "dnw":
        ptap, ntap = ring.taps()
        well_outer, well_hole = outline(nwell, ntap)
        deep = merged(canvas, "dnwell").bbox()
        found.exact("difftap.11", "n-well hole beyond the ptap ring", margins(well_hole, kdb.Box(*ptap.outer())))
        found.exact("nwell.6", "deep n-well beyond the n-well hole", margins(deep, well_hole))
        found.exact("nwell.5a", "n-well beyond the deep n-well", margins(well_outer, deep))
        found.least("difftap.10", "n-well beyond the ntap ring",
                    margins(well_outer, kdb.Box(*ntap.outer())) + margins(kdb.Box(*ntap.inner), well_hole))
    return found


@pytest.mark.parametrize("name", RING_CELLS)
def test_ring_geometry_holds_the_rules(name):
    found = ring_geometry(name)
    assert found.misses() == []
    assert {"n/psd.5b", "licon.7", "ct.2", "n/psd.1"} <= found.rules()


def test_dnw_edges_are_measured_on_every_side():
    rows = [row for row in ring_geometry("ring_dnw").rows if row[0] in ("difftap.11", "nwell.6", "nwell.5a")]
    assert sorted((rule, value) for rule, _, value, _, _ in rows) == sorted(
        (rule, RULES[rule]) for rule in ("difftap.11", "nwell.6", "nwell.5a") for _ in range(4))


# resistors

def resistor_geometry(name, canvas=None):
    canvas = canvas or cells.draw(name)
    found = Findings()
    taps = boxes(merged(canvas, "tap"))
    segments = boxes(merged(canvas, "poly"))
    poly = merged(canvas, "poly").bbox()
    assert len(taps) == 2 and len(segments) == len(cells.CELLS[name].order)

    # implants and markers round the row
    psdm = merged(canvas, "psdm").bbox()
    left, bottom, right, top = margins(psdm, taps[0] + taps[1])
    found.exact("n/psd.5b", "psdm beyond the taps, sideways", [left, right])
    found.exact("n/psd.5b", "psdm beyond the taps, lengthways", [bottom, top], max(RULES["n/psd.5b"], RULES["rpm.4"]))
    found.least("rpm.4", "psdm beyond the poly, lengthways", margins(psdm, poly)[1::2])
    found.exact("poly.9", "tap to poly", [segments[0].left - taps[0].right, taps[1].left - segments[-1].right])
    found.exact("poly.2", "poly to poly", [after.left - before.right for before, after in zip(segments, segments[1:])])
    found.exact("rpm.5", "npc beyond the poly", margins(merged(canvas, "npc").bbox(), poly))
    marker = merged(canvas, cells.CELLS[name].implant).bbox()
    found.exact("rpm.3", f"{cells.CELLS[name].implant} beyond the poly", margins(marker, poly))
    found.least("rpm.1a", f"{cells.CELLS[name].implant} width", [marker.width(), marker.height()])

    # contact slots in the heads, and li over them
    licon = merged(canvas, "licon")
    slots = boxes(licon.interacting(merged(canvas, "poly")))
    found.exact("licon.1b", "slot width", [box.width() for box in slots])
    found.exact("licon.1c", "slot length", [box.height() for box in slots])
    li = merged(canvas, "li")
    for segment in segments:
        for upper in (False, True):
            head = [box for box in slots if box.left >= segment.left and box.right <= segment.right
                    and (box.bottom > segment.center().y) == upper]
            end = segment.top - head[0].top if upper else head[0].bottom - segment.bottom
            found.exact("licon.8a", "poly beyond the slot end", [end])
            found.exact("licon.2c", "slot to slot", [after.left - before.right for before, after in zip(head, head[1:])])
            cover = boxes(li.interacting(kdb.Region(head[0])))[0]
            found.exact("li.5", "li beyond the slots", [head[0].left - cover.left, cover.right - head[-1].right])

    # tap strips and their contacts
    tap_cuts = boxes(licon.inside(merged(canvas, "tap")))
    found.exact("licon.1", "tap licon", sizes(tap_cuts))
    for tap in taps:
        cuts = [box for box in tap_cuts if tap.contains(box.p1)]
        found.exact("licon.5c", "tap beyond its licons, sideways", [box.left - tap.left for box in cuts]
                    + [tap.right - box.right for box in cuts])
        found.least("licon.7", "tap beyond its licons, lengthways", [cuts[0].bottom - tap.bottom, tap.top - cuts[-1].top])

    # mcons, vias and the metal round them
    met1, met2 = merged(canvas, "met1"), merged(canvas, "met2")
    mcons = boxes(merged(canvas, "mcon"))
    found.exact("ct.1", "mcon", sizes(mcons))
    heads = [box for box in mcons if not any(tap.left <= box.left and box.right <= tap.right for tap in taps)]
    found.exact("m1.5", "head met1 beyond its mcon row, towards the poly",
                [min(reach(box, met1)[1::2]) for box in heads])
    vias = boxes(merged(canvas, "via"))
    found.exact("via.1a", "via", sizes(vias))
    found.exact("m2.4", "met2 track beyond its vias", [value for box in vias for value in reach(box, met2)[1::2]])
    found.least("m2.5", "met2 beyond its vias, along the track", [min(reach(box, met2)[0::2]) for box in vias])
    strap = [box for box in vias if any(tap.left <= box.left and box.right <= tap.right for tap in taps)]
    assert len(strap) == 2
    found.exact("via.4a", "tap met1 column beyond the strap via", [min(reach(box, met1)[0::2]) for box in strap])
    found.exact("m2.2", "met2 to met2", [least_gap(boxes(met2))])
    return found


@pytest.mark.parametrize("name", RESISTOR_CELLS)
def test_resistor_geometry_holds_the_rules(name):
    found = resistor_geometry(name)
    assert found.misses() == []
    assert {"n/psd.5b", "poly.9", "rpm.3", "m2.2"} <= found.rules()


# one grid step either way in the rule the generator reads

# A cut size a step off is refused by the generators themselves (a half size off the grid, or
# no cut that fits), so the cut sizes are shown instead on a layout with one cut grown.

STEPS = (-NM_GRID, NM_GRID)

RING_CHANGES = [("ring_dnw", rule) for rule in ("difftap.11", "nwell.6", "nwell.5a", "n/psd.5b")]
RING_CHANGES += [("ring_ptap", rule) for rule in ("n/psd.5b", "licon.7", "ct.2")]
RING_CHANGES += [("ring_ntap", "n/psd.5b")]

RESISTOR_CHANGES = [("res_bias", "n/psd.5b")] + [("res_ratio", rule) for rule in (
    "n/psd.5b", "poly.9", "poly.2", "rpm.5", "rpm.3", "licon.1c", "licon.8a", "licon.2c", "li.5",
    "licon.5c", "m1.5", "m2.4", "via.4a", "m2.2")]


def changed(monkeypatch, rule, step):
    monkeypatch.setitem(tech.RULES, rule, round(tech.RULES[rule] + step * tech.DBU, 4))


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("name, rule", RING_CHANGES)
def test_ring_rule_changed_by_one_step(monkeypatch, name, rule, step):
    changed(monkeypatch, rule, step)
    assert rule in missed_rules(ring_geometry(name))


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("name, rule", RESISTOR_CHANGES)
def test_resistor_rule_changed_by_one_step(monkeypatch, name, rule, step):
    changed(monkeypatch, rule, step)
    assert rule in missed_rules(resistor_geometry(name))


@pytest.mark.parametrize("step, missed", [(NM_GRID, True), (-NM_GRID, False)])
def test_ntap_well_with_nwell_1_changed_by_one_step(monkeypatch, step, missed):
    """A step more widens the well. A step less leaves it as drawn, because half the
    shortfall rounds up to the grid, and the drawn well is still the least that makes the rule."""
    changed(monkeypatch, "nwell.1", step)
    assert ("nwell.1" in missed_rules(ring_geometry("ring_ntap"))) == missed


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("name", ["ring_ptap", "ring_dnw"])
def test_ring_clearance_changed_by_one_step(monkeypatch, name, step):
    monkeypatch.setattr(ring_module, "CLEARANCE", round(ring_module.CLEARANCE + step * tech.DBU, 4))
    assert "n/psd.1" in missed_rules(ring_geometry(name))


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("name, cut, rule", [("ring_ptap", "licon", "licon.1"), ("ring_ptap", "mcon", "ct.1"),
                                             ("res_ratio", "via", "via.1a"), ("res_ratio", "mcon", "ct.1")])
def test_one_cut_changed_by_one_step(name, cut, rule, step):
    canvas = cells.draw(name)
    shapes = canvas.cell.shapes(canvas.layer(cut))
    if name in RING_CELLS:
        area = band(cells.CELLS[name].rings()[0].taps()[0])
        shape = next(shape for shape in shapes.each() if area.interacting(kdb.Region(shape.box)).count())
        geometry = ring_geometry
    else:
        shape = next(iter(shapes.each()))
        geometry = resistor_geometry
    box = shape.box
    shapes.replace(shape, kdb.Box(box.left, box.bottom, box.right + step, box.top))
    assert rule in missed_rules(geometry(name, canvas))
