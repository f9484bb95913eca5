"""Guard-ring check on a built GDS: each ring closed, contacted at its pitch and tied to its net,
and the instance groups that must sit inside a ring.

Only labels in the checked cell itself name a net, as a tie or as a short, so a placed part's
own pin labels name nothing. Tap under poly counts as missing, because poly blocks the implant.

python -m islib.checks.rings FOLDER checks every library cell that has rings, from FOLDER/CELL.gds.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from islib.draw import rule
from islib.ring import sides
from islib.tech import DBU, LAYERS

# Instances that must sit inside a guard ring, by the name of their cell in the layout
GROUPS = {
    "lna": {
        "core": ("M1", "M2", "M3", "R_F"),
        "bias mirror": ("MB",),
    },
}

# Metal joined from li up to met4, and the text layers of each metal. The tap is left out,
# so that a ring counts as tied only through metal, and a ptap never joins a butted ntap.
STACK = ("li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
LABELS = {"li": [LAYERS["li_label"], (67, 16)]}
LABELS.update({metal: [LAYERS[f"{metal}_label"], LAYERS[f"{metal}_pin"]] for metal in ("met1", "met2", "met3", "met4")})
GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


def _um(value):
    return f"{value / 1000:.3f}"


def _where(box):
    return f"({_um(box.left)}, {_um(box.bottom)})-({_um(box.right)}, {_um(box.top)})"


def read(path):
    """The layout and its one top cell; a file that is not a readable GDS is refused."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    # KLayout reads any format it recognises, whatever the options say
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a readable GDS (no GDS header at its start)")
    layout = kdb.Layout()
    try:
        options = kdb.LoadLayoutOptions()
        options.set_format_from_filename = False
        options.format = "GDS2"
        layout.read(str(path), options)
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    if abs(layout.dbu - DBU) > 1e-9:
        raise LayoutError(f"{path}: database unit of {layout.dbu * 1000:g} nm, where {DBU * 1000:g} nm is needed")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, where one is needed")
    return layout, tops[0]


def own_labels(layout, cell):
    """(text, metal, point) of every label placed in `cell` itself, none from its children."""
    labels = []
    for metal, text_layers in LABELS.items():
        for layer, datatype in text_layers:
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                labels.append((shape.text.string, metal, shape.text.trans.disp))
    return labels


class Shapes:
    """The flattened layers of one top cell, with the nets from the tap up to met4.

    `labels` are those that name nets, as own_labels gives them; by default the top cell's
    own, which must be read before the top cell is flattened.
    """

    def __init__(self, layout, top, labels=None):
        self.layout = layout
        self.top = top
        self.labels = own_labels(layout, top) if labels is None else list(labels)
        self.region = {}
        for name in STACK + ("tap", "poly", "licon", "psdm", "nsdm", "nwell", "dnwell"):
            index = layout.find_layer(*LAYERS[name])
            self.region[name] = kdb.Region(top.begin_shapes_rec(index)) if index is not None else kdb.Region()
            self.region[name].merge()
        self.nets = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        layers = {}
        for name in STACK:
            layers[name] = self.nets.make_layer(layout.layer(*LAYERS[name]), name)
            self.nets.connect(layers[name])
        for lower, cut, upper in zip(STACK[::2], STACK[1::2], STACK[2::2]):
            self.nets.connect(layers[lower], layers[cut])
            self.nets.connect(layers[cut], layers[upper])
        self.layers = layers
        self.nets.extract_netlist()

    def net_at(self, layer, point):
        net = self.nets.probe_net(self.layers[layer], kdb.Point(point.x, point.y))
        return None if net is None else (net.circuit().name, net.cluster_id)

    def label_nets(self):
        """Each label text with the net it lands on, or None where it lands on no metal."""
        return [(text, self.net_at(metal, point)) for text, metal, point in self.labels]


def band(inner, outer):
    return kdb.Region(kdb.Box(*outer)) - kdb.Region(kdb.Box(*inner))


def loop_position(ring, point):
    """Distance along the ring's centre line, anticlockwise from its lower left corner, of
    the point on the line nearest `point`."""
    travelled = 0
    best = None
    for (x0, y0), (x1, y1) in sides(ring):
        length = abs(x1 - x0) + abs(y1 - y0)
        if x0 == x1:
            along = min(max((point.y - y0) * (1 if y1 > y0 else -1), 0), length)
            distance = abs(point.x - x0)
        else:
            along = min(max((point.x - x0) * (1 if x1 > x0 else -1), 0), length)
            distance = abs(point.y - y0)
        if best is None or distance < best[0]:
            best = (distance, travelled + along)
        travelled += length
    return best[1]


def largest_gap(positions, perimeter):
    """Largest distance between neighbours on a closed loop of `perimeter`, and where it starts."""
    if not positions:
        return perimeter, 0
    ordered = sorted(positions)
    gaps = [(b - a, a) for a, b in zip(ordered, ordered[1:])]
    gaps.append((ordered[0] + perimeter - ordered[-1], ordered[-1]))
    return max(gaps)


def perimeter(ring):
    left, bottom = ring.centre_line()[0]
    right, top = ring.centre_line()[2]
    return 2 * (right - left + top - bottom)


def point_on_loop(ring, position):
    for (x0, y0), (x1, y1) in sides(ring):
        length = abs(x1 - x0) + abs(y1 - y0)
        if position <= length:
            dx, dy = (x1 > x0) - (x1 < x0), (y1 > y0) - (y1 < y0)
            return x0 + dx * position, y0 + dy * position
        position -= length
    return ring.centre_line()[0]


def check_tap_ring(shapes, ring, pitch, name):
    """Problems with one tap ring (a TapRing in nm) against its stated pitch in nm."""
    problems = []
    area = band(ring.inner, ring.outer())
    label = f"{name}: {ring.tap} ring on {ring.net}"

    # one closed tap shape with a hole, and no poly over it
    missing = area - shapes.region["tap"]
    for polygon in missing.each():
        box = polygon.bbox()
        problems.append(f"{label} has a gap in its tap, {_um(box.width())} x {_um(box.height())} um "
                        f"at {_where(box)}")
    covered = area & shapes.region["tap"] & shapes.region["poly"]
    for polygon in covered.each():
        box = polygon.bbox()
        problems.append(f"{label} has poly over its tap, which blocks the implant there, "
                        f"{_um(box.width())} x {_um(box.height())} um at {_where(box)}")
    touching = shapes.region["tap"].interacting(area)
    if problems:
        return problems
    if touching.count() != 1 or next(touching.each()).holes() == 0:
        problems.append(f"{label}: its tap is not one shape with a hole")
        return problems

    # implant and well under the tap
    implant = "psdm" if ring.tap == "ptap" else "nsdm"
    if not (area - shapes.region[implant]).is_empty():
        problems.append(f"{label}: part of the tap is not under {implant}")
    other = "nsdm" if ring.tap == "ptap" else "psdm"
    if not (area & shapes.region[other]).is_empty():
        problems.append(f"{label}: part of the tap is also under {other}")
    if ring.tap == "ntap" and not (area - shapes.region["nwell"]).is_empty():
        problems.append(f"{label}: part of the tap is not in nwell")
    if ring.tap == "ptap" and not (area & shapes.region["nwell"]).is_empty():
        problems.append(f"{label}: part of the tap is in nwell")

    # contacts along the whole length, each with the layers that carry it to met1
    loop = perimeter(ring)
    licons = shapes.region["licon"].inside(shapes.region["tap"] & area).inside(shapes.region["li"])
    mcons = shapes.region["mcon"].inside(area).inside(shapes.region["li"]).inside(shapes.region["met1"])
    for cut, cuts in (("licon", licons), ("mcon", mcons)):
        positions = [loop_position(ring, polygon.bbox().center()) for polygon in cuts.each()]
        gap, start = largest_gap(positions, loop)
        if gap > pitch:
            x, y = point_on_loop(ring, start)
            problems.append(f"{label}: {cut}s {_um(gap)} um apart from ({_um(x)}, {_um(y)}), "
                            f"over the stated pitch of {_um(pitch)} um")

    # every contact on one piece of metal, which carries its own label and no other
    nets = {shapes.net_at("li", polygon.bbox().center()) for polygon in licons.each()}
    nets |= {shapes.net_at("met1", polygon.bbox().center()) for polygon in mcons.each()}
    if len(nets) > 1:
        problems.append(f"{label}: its contacts land on {len(nets)} pieces of metal that metal does not join")
    names = sorted({text for text, on in shapes.label_nets() if on in nets and on is not None})
    if ring.net not in names:
        found = f"its net carries {', '.join(names)}" if names else "its net carries no label"
        problems.append(f"{label} is not tied to a {ring.net} label; {found}")
    elif names != [ring.net]:
        others = ", ".join(text for text in names if text != ring.net)
        problems.append(f"{label} is shorted to {others}")
    return problems


def _hull(polygon):
    return kdb.Polygon(list(polygon.each_point_hull()))


def check_dnw(shapes, ring, name):
    """The deep n-well under the isolated p-well, and its n-well ring closed round it."""
    ptap, ntap = ring.taps()
    problems = []
    well = kdb.Region(kdb.Box(*ntap.inner))
    if not (well - shapes.region["dnwell"]).is_empty():
        problems.append(f"{name}: dnw ring on {ring.net}: the deep n-well does not cover {_where(kdb.Box(*ntap.inner))}")
    nwell = shapes.region["nwell"].interacting(band(ntap.inner, ntap.outer()))
    hole = kdb.Region(kdb.Box(*ptap.outer()))
    closed = any(polygon.holes() and (hole - kdb.Region(_hull(polygon))).is_empty()
                 and (hole & kdb.Region(polygon)).is_empty() for polygon in nwell.each())
    if not closed:
        problems.append(f"{name}: dnw ring on {ring.net}: the n-well is not a closed ring round the p-well")
    if problems:
        return problems

    # the n-well ring straddles the deep n-well's edge
    deep = shapes.region["dnwell"].interacting(well)
    if not ((deep.sized(rule("nwell.5a")) - deep) - shapes.region["nwell"]).is_empty():
        problems.append(f"{name}: dnw ring on {ring.net}: the n-well does not reach nwell.5a beyond the deep n-well")
    opening = (kdb.Region(kdb.Box(*ntap.outer())) - shapes.region["nwell"]).interacting(hole)
    if not (opening.sized(rule("nwell.6")) - shapes.region["dnwell"]).is_empty():
        problems.append(f"{name}: dnw ring on {ring.net}: the deep n-well does not reach nwell.6 beyond the n-well's hole")
    return problems


def group_boxes(layout, top):
    """The box of every instance at any depth below the top cell, by its cell's name."""
    boxes = {}
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        cell = iterator.inst_cell()
        box = cell.bbox().transformed(iterator.trans() * iterator.inst_trans())
        boxes.setdefault(cell.name, []).append(box)
        iterator.next()
    return boxes


def check_groups(boxes, holes, groups, name):
    """Every member of every group present and inside the hole of a ring that passed.

    `holes` holds the inner box of every stated ring with whether the ring passed.
    """
    problems = []
    for group, members in groups.items():
        if isinstance(members, str) or not all(isinstance(member, str) for member in members):
            problems.append(f"{name}: {group} group: {members!r} is not a tuple of cell names")
            continue
        for member in dict.fromkeys(members):
            if member not in boxes:
                problems.append(f"{name}: {group} group: {member} is not in the layout")
                continue
            for box in boxes[member]:
                if box.empty():
                    problems.append(f"{name}: {group} group: {member} has no shapes, so where it sits is unknown")
                    continue
                around = [passed for hole, passed, tap in holes if kdb.Box(*hole).contains(box.p1)
                          and kdb.Box(*hole).contains(box.p2) and (tap & kdb.Region(box)).is_empty()]
                if not around:
                    problems.append(f"{name}: {group} group: {member} at {_where(box)} is not inside a guard ring")
                elif not any(around):
                    problems.append(f"{name}: {group} group: {member} at {_where(box)} is inside a ring "
                                    f"that fails the check")
    return problems


def check(path, rings, groups=None, name=None):
    """Every problem found in the GDS at `path` with the stated rings (islib.ring.Ring) and groups."""
    name = name or Path(path).stem
    try:
        layout, top = read(path)
    except LayoutError as error:
        return [f"{name}: {error}"]
    if not rings and not groups:
        return [f"{name}: no ring or group is stated, so there is nothing to check"]
    boxes = group_boxes(layout, top)
    labels = own_labels(layout, top)
    top.flatten(True)
    shapes = Shapes(layout, top, labels)
    problems = []
    holes = []
    for ring in rings:
        found = []
        for tap in ring.taps():
            found += check_tap_ring(shapes, tap, round(ring.pitch * 1000), name)
        if ring.kind == "dnw":
            found += check_dnw(shapes, ring, name)
        inner = ring.taps()[0]
        holes.append((inner.inner, not found, shapes.region["tap"].interacting(band(inner.inner, inner.outer()))))
        problems += found
    if groups:
        problems += check_groups(boxes, holes, groups, name)
    return problems


def main(argv=None):
    from islib import cells

    parser = argparse.ArgumentParser(prog="python -m islib.checks.rings")
    parser.add_argument("folder", type=Path, help="folder of built GDS, one CELL.gds per cell")
    args = parser.parse_args(argv)
    failed = False
    checked = 0
    for name, cell in cells.CELLS.items():
        if not hasattr(cell, "rings") and name not in GROUPS:
            continue
        rings = cell.rings() if hasattr(cell, "rings") else []
        problems = check(args.folder / f"{name}.gds", rings, GROUPS.get(name), name)
        checked += 1
        for problem in problems:
            print(f"FAIL {problem}")
        if not problems:
            taps = sum(len(ring.taps()) for ring in rings)
            print(f"PASS {name}: tap rings closed, contacted and tied: {taps}; "
                  f"groups inside rings: {len(GROUPS.get(name, {}))}")
        failed = failed or bool(problems)
    for name in GROUPS:
        if name not in cells.CELLS:
            print(f"OPEN {name}: not built yet, so its groups are checked only on the test layout of tests/test_rings.py")
    if not checked:
        print("FAIL no cell states a ring")
        failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
