"""Small canvases for the router's tests: terminal pads and foreign metal, all in um."""

from islib.draw import Canvas, nm
from islib.route import Net, Terminal

LEFT = (0, 0, 1, 1)
RIGHT = (10, 0, 11, 1)


def canvas(*shapes):
    """A canvas holding (layer, box) shapes."""
    found = Canvas("route_case")
    for layer, box in shapes:
        found.box(layer, *(nm(value) for value in box))
    return found


def pads(*terminals):
    return [(terminal.layer, terminal.box) for terminal in terminals]


def straight(current):
    """One net between two met1 pads on one row."""
    terminals = (Terminal("met1", LEFT), Terminal("met1", RIGHT))
    return canvas(*pads(*terminals)), Net("A", terminals, current)


def stack(current):
    """One net from a met1 pad to a met4 pad, so that it takes every via layer."""
    terminals = (Terminal("met1", (0, 0, 3, 3)), Terminal("met4", (10, 10, 13, 13)))
    return canvas(*pads(*terminals)), Net("A", terminals, current)


GAP_WALLS = [("met1", (5, -3, 5.5, 0)), ("met1", (5, 2, 5.5, 7))] + [
    (layer, (5, -3, 5.5, 7)) for layer in ("met2", "met3", "met4")]


def gap(current_a, current_b):
    """Nets A and B, each with a pad on either side of a foreign wall that has a 2 um gap on met1 only.

    A's pads face each other through the gap and B's sit 3 um above them. The gap holds
    a wire of either net but not one of each, so the net routed second must go round an
    end of the wall.
    """
    a = (Terminal("met1", (0, 0.5, 1, 1.5)), Terminal("met1", (10, 0.5, 11, 1.5)))
    b = (Terminal("met1", (0, 3.5, 1, 4.5)), Terminal("met1", (10, 3.5, 11, 4.5)))
    return canvas(*pads(*a, *b), *GAP_WALLS), Net("A", a, current_a), Net("B", b, current_b)


def jog(current):
    """Net A's pads beside the wall, 0.5 um above the top of its met1 gap."""
    terminals = (Terminal("met1", (0, 2.5, 1, 3.5)), Terminal("met1", (10, 2.5, 11, 3.5)))
    return canvas(*pads(*terminals), *GAP_WALLS), Net("A", terminals, current)


WALL = (4, -3, 4.5, 4)
WIDE_WALL = (4, -3, 7.5, 4)


def walled(layers, wall=WALL, current=1.0):
    """Two met1 pads 3.5 um clear of a foreign wall between them, which is drawn on the given layers."""
    terminals = (Terminal("met1", (wall[0] - 4.5, 0, wall[0] - 3.5, 1)),
                 Terminal("met1", (wall[2] + 3.5, 0, wall[2] + 4.5, 1)))
    return canvas(*pads(*terminals), *((layer, wall) for layer in layers)), Net("A", terminals, current)


INSIDE = (0, 0, 1, 1)
OUTSIDE = (8, 0, 9, 1)


def boxed():
    """A met1 pad in a closed foreign met1 ring 2 um clear of it, under foreign met2 to met4 sheets.

    The pad has room to land a wire inside the ring, but no way out.
    """
    ring = [(-3, -3, 4, -2.5), (-3, 3.5, 4, 4), (-3, -3, -2.5, 4), (3.5, -3, 4, 4)]
    sheets = [(layer, (-3, -3, 4, 4)) for layer in ("met2", "met3", "met4")]
    return canvas(("met1", INSIDE), ("met1", OUTSIDE), *(("met1", box) for box in ring), *sheets)


def sealed():
    """A met1 pad with foreign met1 0.14 um off every side and met2 to met4 over it.

    A wire wider than 0.14 um cannot land on the pad at all.
    """
    ring = [(-0.5, -0.5, 1.5, -0.14), (-0.5, 1.14, 1.5, 1.5),
            (-0.5, -0.5, -0.14, 1.5), (1.14, -0.5, 1.5, 1.5)]
    sheets = [(layer, (-0.5, -0.5, 1.5, 1.5)) for layer in ("met2", "met3", "met4")]
    return canvas(("met1", INSIDE), ("met1", OUTSIDE), *(("met1", box) for box in ring), *sheets)


def beside(target):
    """A free net C at 1 mA on a row above the boxed pad, drawn into the canvas `target`."""
    terminals = (Terminal("met1", (0, 8, 1, 9)), Terminal("met1", (10, 8, 11, 9)))
    for terminal in terminals:
        target.box(terminal.layer, *(nm(value) for value in terminal.box))
    return Net("C", terminals, 1.0)


def stepped_strips(offset, current=0.0, width=0.14, length=2, rise=3):
    """Net A between two met2 strips, the upper one `offset` um right of the lower and `rise` um higher,
    on a foreign met1 floor.

    The floor keeps the net off met1, so the short way from one strip to the other is a
    hop along met3 between two via2 arrays about `offset` um apart.
    """
    half = width / 2
    lower = (-half, 0, half, length)
    upper = (round(offset - half, 3), rise, round(offset + half, 3), rise + length)
    terminals = (Terminal("met2", lower), Terminal("met2", upper))
    floor = ("met1", (-4 - half, -3, round(offset + half + 4, 3), rise + length + 3))
    return canvas(*pads(*terminals), floor), Net("A", terminals, current)
