"""Deliberate test bugs: layout edits that tests/test_resistor.py applies to a freshly drawn
resistor array, each of which a layout check must refuse unless the test says otherwise."""

import klayout.db as kdb

from geometry import region


def _vss_met1(canvas):
    """Merged met1 shapes over the tap strips, left to right."""
    shapes = region(canvas, "met1").interacting(region(canvas, "tap"))
    return sorted((polygon.bbox() for polygon in shapes.each()), key=lambda box: box.left)


def _head(canvas, place, end):
    poly = sorted((polygon.bbox() for polygon in region(canvas, "poly").each()), key=lambda box: box.left)[place]
    slots = region(canvas, "licon") & kdb.Region(poly)
    middle = poly.center().y
    slot = [polygon.bbox() for polygon in slots.each() if (polygon.bbox().center().y > middle) == (end == "top")][0]
    return region(canvas, "li").interacting(kdb.Region(slot)).bbox()


def vss_bar_over_row(canvas):
    """A met1 bar 0.3 um beyond all other met1 at the top, from one tap column to the other,
    with both columns drawn up to it. It runs over every segment of the row."""
    columns = _vss_met1(canvas)
    bottom = region(canvas, "met1").bbox().top + 300
    for column in (columns[0], columns[-1]):
        canvas.box("met1", column.left, column.top - 10, column.left + 260, bottom + 290)
    canvas.box("met1", columns[0].left, bottom, columns[-1].right, bottom + 290)


def vss_reach(canvas, side, edge):
    """The VSS met1 over the lower heads of the dummies on `side` ("left" or "right") is drawn on
    along their mcon row until its inner edge lies at x = `edge`."""
    columns = _vss_met1(canvas)
    piece = columns[0] if side == "left" else columns[-1]
    poly = region(canvas, "poly").bbox()
    rows = [polygon.bbox() for polygon in (region(canvas, "mcon") & kdb.Region(piece)).each()
            if polygon.bbox().top < poly.bottom]
    if not rows:
        raise ValueError(f"no dummy head on the {side} side")
    bottom, top = min(box.bottom for box in rows), max(box.top for box in rows)
    if side == "left":
        canvas.box("met1", piece.left, bottom, edge, top)
    else:
        canvas.box("met1", edge, bottom, piece.right, top)


def longer_stub(canvas, place, end, extra):
    """The li of the `end` head of segment `place` (from the left) reaches `extra` nm further out."""
    li = _head(canvas, place, end)
    if end == "top":
        canvas.box("li", li.left, li.top - 10, li.right, li.top + extra)
    else:
        canvas.box("li", li.left, li.bottom - extra, li.right, li.bottom + 10)


def mcon_missing(canvas, place, end):
    """One mcon of the `end` head of segment `place` is left out."""
    li = _head(canvas, place, end)
    shapes = canvas.cell.shapes(canvas.layer("mcon"))
    inside = [shape for shape in shapes.each() if li.contains(shape.bbox().center())]
    shapes.erase(inside[0])


def li_missing(canvas, place, end):
    """The li of the `end` head of segment `place` is left out, and with it the head's mcon row."""
    li = _head(canvas, place, end)
    for layer in ("li", "mcon"):
        shapes = canvas.cell.shapes(canvas.layer(layer))
        for shape in [shape for shape in shapes.each() if shape.bbox().inside(li)]:
            shapes.erase(shape)


def vias_missing(canvas):
    """Every via is left out, so the VSS strap joins nothing."""
    canvas.cell.shapes(canvas.layer("via")).clear()


def stray_via(canvas):
    """A via on the tap's met1 column, where there is no met2 above it."""
    left = _vss_met1(canvas)[0].left
    middle = region(canvas, "poly").bbox().center().y // 5 * 5
    canvas.box("via", left + 55, middle - 75, left + 205, middle + 75)
