"""Checks of a drawn poly-resistor array, read from its shapes."""

from collections import Counter

import klayout.db as kdb

from geometry import region


class WiringError(AssertionError):
    pass


def segments(canvas, cell, name):
    """Poly box of every segment left to right, with its label in the row ("segment 4 (resistor 1)")."""
    poly = sorted((polygon.bbox() for polygon in region(canvas, "poly").each()), key=lambda box: box.left)
    if len(poly) != len(cell.order):
        raise WiringError(f"{name}: {len(poly)} segments drawn, the row {cell.order} has {len(cell.order)}")
    labels = [f"segment {place} ({'dummy' if label == 'D' else f'resistor {label}'})"
              for place, label in enumerate(cell.order)]
    return poly, labels


def heads(canvas, poly):
    """(end, licon slots) of both heads of a segment, the bottom one first."""
    slots = [polygon.bbox() for polygon in (region(canvas, "licon") & kdb.Region(poly)).each()]
    middle = poly.center().y
    return [("bottom", [slot for slot in slots if slot.center().y < middle]),
            ("top", [slot for slot in slots if slot.center().y > middle])]


def head_shape(canvas, poly, end, slots, where):
    """(li width, li length beyond the poly, mcon count, mcon row beyond the poly) of one head, in nm."""
    if not slots:
        raise WiringError(f"{where}: no contact slot")
    li = [polygon for polygon in region(canvas, "li").interacting(kdb.Region(slots[0])).each()]
    if len(li) != 1 or not li[0].is_box():
        raise WiringError(f"{where}: the li on the slots is {len(li)} shapes, not one rectangle")
    box = li[0].bbox()
    if not all(box.contains(slot.p1) and box.contains(slot.p2) for slot in slots):
        raise WiringError(f"{where}: the li does not cover every slot")
    mcon = [polygon.bbox() for polygon in (region(canvas, "mcon") & kdb.Region(box)).each()]
    if not mcon or len({cut.center().y for cut in mcon}) != 1:
        raise WiringError(f"{where}: {len(mcon)} mcon on the li, not one row")
    if end == "bottom":
        beyond, row = poly.bottom - box.bottom, poly.bottom - mcon[0].center().y
    else:
        beyond, row = box.top - poly.top, mcon[0].center().y - poly.top
    return box.width(), beyond, len(mcon), row


def describe(shape):
    width, beyond, count, row = shape
    return f"li {width} nm wide reaching {beyond} nm beyond the poly, {count} mcon in a row {row} nm beyond it"


def check_equal_heads(canvas, cell, name):
    """Every head of every segment, dummies included, has the same li stub and mcon row.

    Heads that differ from the most common shape are named. Where no shape is the most common,
    every head is named.
    """
    poly, labels = segments(canvas, cell, name)
    found = {}
    for box, label in zip(poly, labels):
        for end, slots in heads(canvas, box):
            where = f"{name}: {label}, {end} head"
            found[where] = head_shape(canvas, box, end, slots, where)

    counts = Counter(found.values()).most_common()
    if len(counts) == 1:
        return counts[0][0]
    common = counts[0][0] if counts[0][1] > counts[1][1] else None
    odd = [f"{where} has {describe(shape)}" for where, shape in found.items() if shape != common]
    against = f"; the other {counts[0][1]} heads have {describe(common)}" if common else ""
    raise WiringError("head wiring differs: " + "; ".join(odd) + against)


def metal_nets(canvas):
    """Merged met1 and met2 shapes as (metal, polygon) and the net number of each, joined through vias."""
    shapes = [(metal, polygon) for metal in ("met1", "met2") for polygon in region(canvas, metal).each()]
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for via in region(canvas, "via").each():
        cut = kdb.Region(via)
        joined = [index for index, (_, polygon) in enumerate(shapes) if not (kdb.Region(polygon) & cut).is_empty()]
        metals = sorted(shapes[index][0] for index in joined)
        if metals != ["met1", "met2"]:
            raise WiringError(f"via at {via.bbox()} lands on {metals}, not on one met1 and one met2 shape")
        parent[root(joined[0])] = root(joined[1])
    return shapes, [root(index) for index in range(len(shapes))]


def pin_net(canvas, shapes, nets, pin):
    if pin not in canvas.pins:
        raise WiringError(f"no {pin} pin")
    metal, box = canvas.pins[pin][0]
    under = {nets[index] for index, (shape_metal, polygon) in enumerate(shapes)
             if shape_metal == metal and kdb.Region(polygon).interacting(kdb.Region(box)).count()}
    if len(under) != 1:
        raise WiringError(f"the {pin} pin lies on {len(under)} metal nets")
    return under.pop()


def check_vss_clear(canvas, cell, name):
    """No met1 on VSS lies over the x extent of an active segment. Returns the VSS met1 shapes."""
    poly, labels = segments(canvas, cell, name)
    shapes, nets = metal_nets(canvas)
    vss = pin_net(canvas, shapes, nets, "VSS")
    metal = [polygon.bbox() for index, (kind, polygon) in enumerate(shapes) if kind == "met1" and nets[index] == vss]
    if not metal:
        raise WiringError(f"{name}: no met1 on the VSS net")
    for piece in metal:
        under = [label for box, label, kind in zip(poly, labels, cell.order)
                 if kind != "D" and piece.left < box.right and box.left < piece.right]
        if under:
            raise WiringError(f"{name}: VSS met1 from x = {piece.left} to {piece.right} nm lies over "
                              + ", ".join(under))
    return metal
