"""Test layouts for the ring check: the LNA's groups as small cells, with rings round them or not."""

import klayout.db as kdb

from islib.draw import Canvas
from islib.ring import Ring, draw_ring, pin_box

CORE = ("M1", "M2", "M3", "R_F")
MIRROR = ("MB",)

# lower left corner of each member, in nm
PLACES = {"M1": (0, 0), "M2": (3000, 0), "M3": (0, 3000), "R_F": (3000, 3000), "MB": (9000, 0)}
MEMBER = 2000


def member(canvas, name):
    """A cell of one diffusion strip with a poly gate, placed as an instance."""
    cell = canvas.layout.create_cell(name)
    cell.shapes(canvas.layer("diff")).insert(kdb.Box(0, 500, MEMBER, 1500))
    cell.shapes(canvas.layer("poly")).insert(kdb.Box(900, 300, 1100, 1700))
    canvas.cell.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(*PLACES[name])))


def ring_round(names, net="VSS", pitch=0.5):
    """A ptap ring 1 um clear of the members' boxes."""
    left = min(PLACES[name][0] for name in names) - 1000
    bottom = min(PLACES[name][1] for name in names) - 1000
    right = max(PLACES[name][0] for name in names) + MEMBER + 1000
    top = max(PLACES[name][1] for name in names) + MEMBER + 1000
    return Ring("ptap", (left / 1000, bottom / 1000, right / 1000, top / 1000), 0.29, pitch, net)


def cut(canvas, box):
    """Take one box out of every layer drawn so far."""
    window = kdb.Region(box)
    for name in list(canvas._layers):
        shapes = canvas.cell.shapes(canvas.layer(name))
        kept = kdb.Region(shapes) - window
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        shapes.clear()
        shapes.insert(kept)
        for text in texts:
            shapes.insert(text)


def build(path, variant="closed"):
    """Write one variant and return the rings that it states.

    closed: both groups in tied rings. gap: the core ring cut over one contact pitch.
    untied: the core ring's VSS label on a met1 box of its own. no_mirror_ring and
    no_core_ring: that group's ring is not drawn.
    """
    canvas = Canvas("groups")
    for name in CORE + MIRROR:
        member(canvas, name)
    rings = []
    if variant != "no_core_ring":
        rings.append(ring_round(CORE))
    if variant != "no_mirror_ring":
        rings.append(ring_round(MIRROR))
    for number, ring in enumerate(rings):
        bands = draw_ring(canvas, ring)
        band = bands[ring.net]
        if variant == "untied" and number == 0:
            left, bottom = band[1][0], band[1][1]
            canvas.box("met1", left - 2000, bottom - 2000, left - 1000, bottom - 1000)
            canvas.port(ring.net, "met1", kdb.Box(left - 2000, bottom - 2000, left - 1000, bottom - 1000))
        else:
            canvas.port(ring.net, "met1", pin_box(band, 290))
    if variant == "gap":
        tap = rings[0].taps()[0]
        middle = (tap.inner[1] + tap.inner[3]) // 2
        cut(canvas, kdb.Box(tap.inner[2] - 200, middle, tap.outer()[2] + 200, middle + 500))
    canvas.write(path)
    return rings
