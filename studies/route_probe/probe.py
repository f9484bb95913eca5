"""Adversarial router probe: small layouts and nets routed with islib.route, written as GDS and netlists.

Usage: build/venv/bin/python studies/route_probe/probe.py OUTDIR [CASE ...] (make route-probe runs every case)
Writes OUTDIR/gds/NAME.gds, OUTDIR/spice/NAME.spice, OUTDIR/probe_drc.toml (bare canvases, DRC only),
OUTDIR/probe_lvs.toml (assemblies, DRC and LVS) and OUTDIR/results.json.
"""

import json
import sys
import time
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from islib import route  # noqa: E402
from islib.assembly import Assembly, Link, Part, place_and_route  # noqa: E402
from islib.cells import CELLS, draw_cell  # noqa: E402
from islib.draw import Canvas, nm  # noqa: E402
from islib.route import Net, RoutingError, Terminal  # noqa: E402
from islib.spice import netlist  # noqa: E402
from test_route import Metal  # noqa: E402
from test_route_rules import spacing_errors  # noqa: E402

CANVAS, ASSEMBLY = {}, {}


def canvas_case(expect="route", why=""):
    def wrap(builder):
        CANVAS[builder.__name__] = (builder, expect, why)
        return builder
    return wrap


def assembly_case(name, expect="route", why=""):
    def wrap(builder):
        ASSEMBLY[name] = (builder, expect, why)
        return builder
    return wrap


def layout(*shapes):
    found = Canvas("probe")
    for layer, box in shapes:
        found.box(layer, *(nm(value) for value in box))
    return found


def net(name, current, *terminals):
    return Net(name, tuple(Terminal(layer, box) for layer, box in terminals), current)


def drawn(*nets, extra=()):
    """The terminal boxes of the nets and the extra shapes, as a canvas."""
    shapes = [(terminal.layer, terminal.box) for item in nets for terminal in item.terminals]
    return layout(*shapes, *extra)


# Foreign metal near terminals, every layer

@canvas_case()
def f_met1_beside_pad():
    a = net("A", 0.4, ("met1", (0, 0, 1, 1)), ("met1", (10, 0, 11, 1)))
    walls = [("met1", (-1, 1.14, 2, 1.6)), ("met1", (-1, -0.6, 2, -0.14)), ("met1", (9, 1.14, 12, 1.6))]
    return drawn(a, extra=walls), [a]


@canvas_case()
def f_met2_sheet_over_pads():
    a = net("A", 0.4, ("met1", (0, 0, 1, 1)), ("met1", (10, 0, 11, 1)))
    return drawn(a, extra=[("met2", (-2, -2, 13, 3)), ("met1", (4, -0.5, 4.5, 3))]), [a]


@canvas_case()
def f_met3_terminal_hemmed():
    a = net("A", 1.0, ("met3", (0, 0, 1, 1)), ("met3", (10, 0, 11, 1)))
    walls = [("met3", (-2, 1.3, 3, 2)), ("met3", (-2, -1, 3, -0.3)), ("met3", (-2, -1, -0.3, 2))]
    return drawn(a, extra=walls), [a]


@canvas_case(expect="refuse", why="walls 0.3 um above and below leave 1.8 um, where a 2 mA via3 pad (1.53 um) "
                                   "needs 2.13 um, and met4 leaves only vertically")
def f_met4_terminal_hemmed_2ma():
    a = net("A", 2.0, ("met4", (0, 0, 1.2, 1.2)), ("met4", (10, 0, 11.2, 1.2)))
    walls = [("met4", (-2, 1.5, 3, 2.2)), ("met4", (-2, -1, 3, -0.3)), ("met4", (5, -4, 5.5, 5))]
    return drawn(a, extra=walls), [a]


@canvas_case()
def f_comb_all_layers():
    a = net("A", 0.3, ("met1", (0, 0, 1, 1)), ("met1", (12, 0, 13, 1)))
    comb = []
    for index, layer in enumerate(("met1", "met2", "met3", "met4")):
        x = 3 + 2 * index
        comb += [(layer, (x, -4, x + 0.3, 0.2)), (layer, (x, 0.9, x + 0.3, 5))]
    return drawn(a, extra=comb), [a]


@canvas_case()
def f_pins_at_spacing_met1():
    a = net("A", 0.2, ("met1", (0, 0, 1, 1)), ("met1", (10, 0, 11, 1)))
    b = net("B", 0.2, ("met1", (0, 1.14, 1, 2.14)), ("met1", (10, 1.14, 11, 2.14)))
    return drawn(a, b), [a, b]


@canvas_case(expect="refuse", why="a met2 pin hemmed at the spacing on its own layer, where met2 runs only vertically and no via pad fits")
def f_pins_at_spacing_met2():
    a = net("A", 0.1, ("met2", (0, 0, 1.05, 0.26)), ("met1", (0, 6, 1, 7)))
    b = net("B", 0.1, ("met2", (0, 0.4, 1.05, 0.66)), ("met1", (3, 6, 4, 7)))
    c = net("C", 0.1, ("met2", (0, 0.8, 1.05, 1.06)), ("met1", (6, 6, 7, 7)))
    return drawn(a, b, c), [a, b, c]


@canvas_case()
def f_pins_at_spacing_met3():
    a = net("A", 0.5, ("met3", (0, 0, 1, 0.5)), ("met3", (10, 0, 11, 0.5)))
    b = net("B", 0.5, ("met3", (0, 0.8, 1, 1.3)), ("met3", (10, 0.8, 11, 1.3)))
    return drawn(a, b), [a, b]


@canvas_case()
def f_pins_at_spacing_wide():
    # the 3.5 mA net's wire is over 3 um wide, so the 0.1 mA net's pins must keep 0.28 um from it
    a = net("A", 3.5, ("met1", (0, 0, 4, 4)), ("met1", (12, 0, 16, 4)))
    b = net("B", 0.1, ("met1", (0, 4.28, 4, 4.6)), ("met1", (12, 4.28, 16, 4.6)))
    return drawn(a, b), [a, b]


# Own metal: thin straps, slivers, columns

@canvas_case(expect="refuse", why="a 1.11 um wire cannot sit on a 0.14 um strap with foreign metal 0.14 um away, whose flush centre is off the grid")
def o_thin_strap_1ma():
    a = net("A", 1.0, ("met1", (0, 0, 6, 0.14)), ("met1", (10, 3, 11, 4)))
    return drawn(a, extra=[("met1", (0, 0.28, 6, 0.5))]), [a]


@canvas_case()
def o_strap_with_own_columns_2ma():
    a = net("A", 2.0, ("met1", (0, 0, 8, 0.32)), ("met1", (14, 0, 16, 2)))
    columns = [("met1", (0.5 + 1.0 * index, 0.32, 0.8 + 1.0 * index, 3)) for index in range(7)]
    return drawn(a, extra=columns), [a]


@canvas_case()
def o_sliver_terminal():
    a = net("A", 0.4, ("met1", (0.005, 0.005, 1.005, 1.005)), ("met1", (10.005, 0.045, 11.005, 1.045)))
    walls = [("met1", (-1, 1.145, 2, 1.5)), ("met1", (9, -0.5, 12, -0.095))]
    return drawn(a, extra=walls), [a]


@canvas_case()
def o_l_shaped_terminal():
    a = net("A", 0.5, ("met1", (0, 0, 3, 0.3)), ("met1", (10, 2, 11, 3)))
    return drawn(a, extra=[("met1", (0, 0, 0.3, 3)), ("met1", (0.58, 0.58, 3, 3))]), [a]


@canvas_case()
def o_merged_wide_rail_2p5ma():
    # a 2.77 um wire on a 1.8 um own rail merges to over 3 um; own columns stand 0.2 um off the rail's ends
    a = net("A", 2.5, ("met1", (0, 0, 10, 1.8)), ("met1", (20, 0, 23, 3)))
    columns = [("met1", (0, 1.8, 0.3, 5)), ("met1", (9.7, 1.8, 10, 5)), ("met1", (3, 1.8, 3.3, 5))]
    return drawn(a, extra=columns), [a]


@canvas_case()
def o_rail_columns_3p5ma():
    # mirror-like: source columns of the own net rise from the rail, drain columns of another net between them
    a = net("A", 3.5, ("met1", (0, 0, 12, 0.32)), ("met1", (20, 0, 24, 4)))
    own = [("met1", (0.5 + 2.0 * index, 0.32, 0.8 + 2.0 * index, 4)) for index in range(6)]
    foreign = [("met1", (1.5 + 2.0 * index, 0.6, 1.8 + 2.0 * index, 4)) for index in range(5)]
    return drawn(a, extra=own + foreign), [a]


@canvas_case()
def o_sliver_wide_terminal_3p5ma():
    # a 3.88 um wire lands on a 3.9 um pad 5 nm off the grid, with own columns on the pad's left and top
    a = net("A", 3.5, ("met1", (0.005, 0.005, 3.905, 3.905)), ("met1", (16, 0, 20, 4)))
    columns = [("met1", (-0.295, 0.005, 0.005, 6)), ("met1", (1.505, 3.905, 1.805, 7))]
    return drawn(a, extra=columns), [a]


@canvas_case()
def o_offset_landing_2p95():
    # a 2.95 um wire may land 0.1 um off a 2.95 um rail, which merges to 3.05 um; own columns stand on the rail
    a = net("A", 2.664, ("met1", (0, 0, 10, 2.95)), ("met1", (20, 0.5, 23, 3.45)))
    columns = [("met1", (6.8 + 0.5 * index, 2.95, 7.0 + 0.5 * index, 6)) for index in range(3)]
    return drawn(a, extra=columns), [a]


@canvas_case()
def o_parallel_branch_2ma():
    # the third terminal sits just above the first branch, so the second branch runs along it
    a = net("A", 2.0, ("met1", (0, 0, 2.5, 2.5)), ("met1", (20, 0, 22.5, 2.5)), ("met1", (10, 2.2, 12.5, 4.7)))
    return drawn(a, extra=[("met1", (5, 4.1, 8, 4.5)), ("met1", (14, -1.9, 17, -1.5))]), [a]


@canvas_case()
def o_own_met2_over_terminal():
    a = net("A", 0.4, ("met1", (0, 0, 1, 1)), ("met1", (10, 0, 11, 1)))
    found = drawn(a, extra=[("met2", (0, 0, 1, 1)), ("met2", (1.2, -1, 1.5, 3))])
    found.cuts("via", 200, 200, 800, 800)
    return found, [a]


@canvas_case()
def o_own_via_stack_terminal():
    a = net("A", 0.4, ("met1", (0, 0, 1, 1)), ("met1", (10, 0, 11, 1)))
    found = drawn(a, extra=[("met2", (0, 0, 1, 3))])
    found.cuts("via", 200, 200, 800, 800)
    return found, [a]


@canvas_case()
def o_wide_own_plate_narrow_net():
    # a narrow net lands on its own 5 um plate beside a foreign strap 0.3 um off the plate
    a = net("A", 0.1, ("met1", (0, 0, 5, 5)), ("met1", (12, 0, 13, 1)))
    return drawn(a, extra=[("met1", (5.3, 1.5, 9, 1.8)), ("met1", (-1, 5.3, 6, 5.6))]), [a]


# Wide nets

@canvas_case()
def w_3ma_straight():
    a = net("A", 3.0, ("met1", (0, 0, 4, 4)), ("met1", (12, 0, 16, 4)))
    return drawn(a), [a]


@canvas_case()
def w_3p5ma_stack():
    a = net("A", 3.5, ("met1", (0, 0, 4, 4)), ("met4", (12, 8, 16, 12)))
    return drawn(a), [a]


@canvas_case()
def w_5ma_met1_to_met2_walls():
    a = net("A", 5.0, ("met1", (0, 0, 6, 6)), ("met2", (20, 10, 26, 16)))
    walls = [("met1", (10, -4, 10.3, 8)), ("met2", (14, 2, 14.3, 20))]
    return drawn(a, extra=walls), [a]


@canvas_case()
def w_6ma_past_narrow_wall():
    a = net("A", 6.0, ("met1", (0, 0, 7, 7)), ("met1", (20, 0, 27, 7)))
    return drawn(a, extra=[("met1", (10, 7.3, 17, 7.6)), ("met2", (10, -3, 10.3, 12))]), [a]


@canvas_case()
def w_4ma_jog():
    a = net("A", 4.0, ("met1", (0, 0, 5, 5)), ("met1", (15, 8, 20, 13)))
    return drawn(a, extra=[("met1", (8, -2, 12, 6.5)), ("met2", (3, 6.6, 6, 7))]), [a]


@canvas_case()
def w_3p5ma_crossing_narrow():
    a = net("A", 3.5, ("met1", (0, 0, 4, 4)), ("met1", (16, 0, 20, 4)))
    b = net("B", 0.1, ("met2", (9, -6, 9.5, -5)), ("met2", (9, 9, 9.5, 10)))
    return drawn(a, b), [a, b]


@canvas_case()
def w_5ma_met3_beside_foreign_met3():
    a = net("A", 5.0, ("met3", (0, 0, 3, 3)), ("met3", (15, 0, 18, 3)))
    return drawn(a, extra=[("met3", (5, 3.2, 12, 3.6)), ("met3", (5, -0.6, 12, -0.2))]), [a]


# Nets of three to five terminals

@canvas_case()
def m_three_triangle():
    a = net("A", 1.0, ("met1", (0, 0, 1, 1)), ("met1", (10, 0, 11, 1)), ("met1", (5, 8, 6, 9)))
    return drawn(a, extra=[("met1", (4, 2, 7, 2.3))]), [a]


@canvas_case()
def m_four_every_layer():
    a = net("A", 0.4, ("met1", (0, 0, 1, 1)), ("met2", (10, 0, 11, 1)), ("met3", (0, 8, 1, 9)),
            ("met4", (10, 8, 11, 9)))
    return drawn(a), [a]


@canvas_case()
def m_five_row_walls():
    a = net("A", 0.2, *[("met1", (4 * index, 0, 4 * index + 1, 1)) for index in range(5)])
    walls = [("met1", (4 * index + 2, -2, 4 * index + 2.3, 3)) for index in range(4)]
    return drawn(a, extra=walls), [a]


@canvas_case()
def m_five_interleaved():
    a = net("A", 0.3, *[("met1", (4 * index, 0, 4 * index + 1, 1)) for index in (0, 2, 4)])
    b = net("B", 0.3, *[("met1", (4 * index, 0, 4 * index + 1, 1)) for index in (1, 3)])
    return drawn(a, b), [a, b]


@canvas_case()
def m_three_wide():
    a = net("A", 3.5, ("met1", (0, 0, 4, 4)), ("met1", (14, 0, 18, 4)), ("met2", (7, 12, 11, 16)))
    return drawn(a), [a]


# met3 and met4 terminals

@canvas_case()
def t_met3_over_sheets():
    a = net("A", 0.4, ("met3", (0, 0, 1, 1)), ("met3", (10, 0, 11, 1)))
    return drawn(a, extra=[("met1", (-2, -2, 13, 3)), ("met2", (-2, -2, 13, 3))]), [a]


@canvas_case()
def t_met4_to_met1():
    a = net("A", 1.0, ("met4", (0, 0, 1.5, 1.5)), ("met1", (0, 8, 1.5, 9.5)))
    return drawn(a), [a]


@canvas_case()
def t_met3_wall_between():
    a = net("A", 0.4, ("met3", (0, 0, 1, 1)), ("met3", (10, 0, 11, 1)))
    return drawn(a, extra=[("met3", (5, -6, 5.3, 7)), ("met2", (-2, -2, 13, 3))]), [a]


@canvas_case()
def t_met4_wall_5ma():
    a = net("A", 5.0, ("met4", (0, 0, 3, 3)), ("met4", (0, 14, 3, 17)))
    return drawn(a, extra=[("met4", (-3, 8, 6, 8.3))]), [a]


# MiM plates

def mim(box, top_margin=0.14):
    """A foreign MiM: met3 plate, capm inside it and met4 top plate, with a via3 on the capm."""
    left, bottom, right, top = box
    inner = (left + 0.14, bottom + 0.14, right - 0.14, top - 0.14)
    found = [("met3", box), ("capm", inner), ("met4", inner)]
    return found


@canvas_case()
def c_met3_route_past_capm():
    a = net("A", 0.4, ("met3", (0, 0, 1, 1)), ("met3", (16, 0, 17, 1)))
    found = drawn(a, extra=mim((6, 1.5, 11, 6)))
    found.cuts("via3", nm(7), nm(2.5), nm(10), nm(5))
    return found, [a]


@canvas_case()
def c_met3_route_below_capm_wide():
    a = net("A", 3.5, ("met3", (0, 0, 3, 3)), ("met3", (16, 0, 19, 3)))
    found = drawn(a, extra=mim((6, 4, 13, 10)))
    found.cuts("via3", nm(7), nm(5), nm(12), nm(9))
    return found, [a]


@canvas_case()
def c_route_to_own_plate():
    # net A is the MiM's bottom plate; its terminal is the plate's met3 corner
    a = net("A", 0.4, ("met3", (6, 1.5, 7, 2.5)), ("met1", (0, 0, 1, 1)))
    found = drawn(a, extra=mim((6, 1.5, 11, 6)))
    found.cuts("via3", nm(7), nm(2.5), nm(10), nm(5))
    return found, [a]


@canvas_case()
def c_via2_near_capm():
    # the met3 terminal sits 1.44 um above the capm, clear of capm.11
    a = net("A", 0.4, ("met2", (0, 0, 1, 1)), ("met3", (5, 8.3, 6, 9.3)))
    found = drawn(a, extra=mim((2, 2, 9, 7)))
    found.cuts("via3", nm(3), nm(3), nm(8), nm(6))
    return found, [a]


@canvas_case()
def c_met3_to_top_plate():
    # from met3 left of a foreign MiM up to a top plate of net A: the via3 must keep clear of the capm
    a = net("A", 0.4, ("met3", (0, 3, 1, 4)), ("met4", (4.14, 0.14, 9.86, 6.86)))
    found = drawn(a, extra=[("met3", (4, 0, 10, 7)), ("capm", (4.14, 0.14, 9.86, 6.86))])
    found.cuts("via3", nm(5), nm(1), nm(9), nm(6))
    return found, [a]


@canvas_case()
def c_met4_over_capm():
    a = net("A", 0.4, ("met4", (0, 3, 1, 4)), ("met4", (14, 3, 15, 4)))
    found = drawn(a, extra=mim((4, 0, 10, 7)))
    found.cuts("via3", nm(5), nm(1), nm(9), nm(6))
    return found, [a]


# Vias of cells under the routes

def stack(found, x, y, vias):
    """A foreign via stack at (x, y) um through the given via layers, with its metal pads."""
    layers = {"via": ("met1", "met2"), "via2": ("met2", "met3"), "via3": ("met3", "met4")}
    for via in vias:
        for layer in layers[via]:
            found.box(layer, nm(x - 0.25), nm(y - 0.25), nm(x + 0.25), nm(y + 0.25))
        found.cuts(via, nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1))


@canvas_case()
def v_via_stacks_on_the_line():
    a = net("A", 0.4, ("met1", (0, 0, 1, 1)), ("met1", (14, 0, 15, 1)))
    found = drawn(a)
    for index, vias in enumerate((("via",), ("via", "via2"), ("via", "via2", "via3"))):
        stack(found, 4 + 3 * index, 0.5, vias)
    return found, [a]


@canvas_case()
def v_via2_cuts_beside_hop():
    a = net("A", 0.4, ("met2", (0, 0, 0.5, 1)), ("met2", (3, 6, 3.5, 7)))
    found = drawn(a, extra=[("met1", (-3, -3, 7, 10))])
    for x, y in ((1.5, 2.5), (2.0, 4.0), (1.0, 5.0)):
        stack(found, x, y, ("via2",))
    return found, [a]


@canvas_case()
def v_via3_array_field():
    a = net("A", 1.0, ("met3", (0, 0, 1, 1)), ("met3", (12, 0, 13, 1)))
    found = drawn(a, extra=[("met2", (-2, -2, 15, 3))])
    for index in range(5):
        stack(found, 3 + 1.5 * index, 0.5 + (index % 2) * 1.2, ("via3",))
    return found, [a]


# Short hops, where the via pads of one layer sit a few steps apart

@canvas_case()
def h_met3_hop_0p6():
    from route_layouts import stepped_strips
    found, a = stepped_strips(0.6)
    return found, [a]


@canvas_case()
def h_met2_hop_0p4():
    # two met1 strips, the upper one 0.4 um higher; a foreign met3 sheet leaves the hop to met2
    a = net("A", 0.0, ("met1", (0, -0.07, 2, 0.07)), ("met1", (3, 0.33, 5, 0.47)))
    return drawn(a, extra=[("met3", (-3, -3, 8, 3))]), [a]


@canvas_case()
def h_met4_hop_0p6():
    a = net("A", 0.0, ("met3", (0, -0.15, 2, 0.15)), ("met3", (3, 0.45, 5, 0.75)))
    return drawn(a, extra=[("met2", (-3, -3, 8, 3))]), [a]


@canvas_case()
def h_far_pads_2ma():
    from route_layouts import stepped_strips
    found, a = stepped_strips(2.5, 2.0, 2.4, 3, 6)
    return found, [a]


@canvas_case()
def h_far_pads_3ma():
    from route_layouts import stepped_strips
    found, a = stepped_strips(3.6, 3.0, 3.4, 4, 8)
    return found, [a]


@canvas_case()
def h_met3_hop_1ma():
    a = net("A", 1.0, ("met2", (-0.3, 0, 0.3, 2)), ("met2", (1.0, 3, 1.6, 5)))
    return drawn(a, extra=[("met1", (-4, -3, 5, 8))]), [a]


# Other

@canvas_case()
def x_five_nets_small_area():
    nets = [net(name, current, ("met1", (0, 2 * index, 1, 2 * index + 1)), ("met1", (12, 8 - 2 * index, 13, 9 - 2 * index)))
            for index, (name, current) in enumerate((("A", 1.0), ("B", 0.5), ("C", 0.3), ("D", 0.1), ("E", 0.0)))]
    return drawn(*nets), nets


@canvas_case()
def x_u_wall_0ma():
    a = net("A", 0.0, ("met1", (0, 0, 1, 1)), ("met1", (10, 0, 11, 1)))
    walls = [(layer, box) for layer in ("met1", "met2", "met3", "met4")
             for box in ((4, -5, 4.5, 5), (4, 5, 14, 5.5), (4, -5.5, 14, -5))]
    return drawn(a, extra=walls), [a]


@canvas_case()
def x_thin_met2_strip_2ma():
    a = net("A", 2.0, ("met2", (0, 0, 0.14, 4)), ("met1", (8, 0, 10, 2)))
    return drawn(a), [a]


@canvas_case()
def x_merged_wide_beside_foreign():
    # A's 2.95 um wire lands 0.075 um below its 2.95 um rail, which merges to 3.025 um; B then runs under it
    a = net("A", 2.664, ("met1", (0, 0, 10, 2.95)), ("met1", (20, -0.1, 23, 2.85)))
    b = net("B", 0.1, ("met1", (8, -0.55, 9, -0.3)), ("met1", (15, -0.55, 16, -0.3)))
    return drawn(a, b), [a, b]


@canvas_case()
def x_small_hole_closed():
    # a slot 0.3 um wide in the net's own metal; the terminal is the top of its left arm, so the wire
    # leaves across the slot's mouth and can close it into a hole
    a = net("A", 0.4, ("met1", (0, 0.7, 0.5, 1.2)), ("met1", (12, 0.5, 13, 1.5)))
    return drawn(a, extra=[("met1", (0, 0, 1.3, 0.5)), ("met1", (0, 0.5, 0.5, 1.2)), ("met1", (0.8, 0.5, 1.3, 1.2))]), [a]


@canvas_case()
def x_slot_terminal_wide():
    # the same slot under a 2 mA wire, which must cover the terminal
    a = net("A", 2.0, ("met1", (0, 0, 3, 0.5)), ("met1", (14, 0, 16.5, 2.5)))
    return drawn(a, extra=[("met1", (0, 0.5, 1.3, 0.9)), ("met1", (1.6, 0.5, 3, 0.9))]), [a]


@canvas_case(expect="refuse", why="a 0.14 um strap whose centre line falls between grid points has no landing for a 0.14 um wire")
def r_strap_end_hemmed_0p1ma():
    # a 0.14 um strap with foreign met1 0.14 um above and below, reached along its own line
    a = net("A", 0.1, ("met1", (0, 0, 4, 0.14)), ("met1", (12, 0, 13, 1)))
    return drawn(a, extra=[("met1", (-1, 0.28, 4, 0.6)), ("met1", (-1, -0.46, 4, -0.14))]), [a]


@canvas_case()
def r_small_met3_pin_5ma():
    a = net("A", 5.0, ("met3", (0, 0, 0.5, 0.5)), ("met1", (12, 0, 18, 6)))
    return drawn(a), [a]


@canvas_case()
def r_small_met4_pin_3p5ma():
    a = net("A", 3.5, ("met4", (0, 0, 0.4, 0.4)), ("met1", (12, 0, 16, 4)))
    return drawn(a), [a]


@canvas_case(expect="refuse", why="a 0.14 um pin whose centre falls between grid points has no landing for a 0.14 um wire")
def r_least_pin_off_grid():
    a = net("A", 0.0, ("met1", (0.035, 0.035, 0.175, 0.175)), ("met2", (6.015, 3.035, 6.155, 3.335)))
    return drawn(a), [a]


@canvas_case(expect="refuse", why="pads 0.14 apart leave no room for a via on either side")
def x_pins_sealed():
    a = net("A", 0.1, ("met1", (0, 0, 1, 1)), ("met1", (10, 0, 11, 1)))
    walls = [("met1", (-0.5, 1.14, 1.5, 1.5)), ("met1", (-0.5, -0.5, 1.5, -0.14)), ("met1", (-0.5, -0.5, -0.14, 1.5)),
             ("met1", (1.14, -0.5, 1.5, 1.5))] + [(layer, (-0.5, -0.5, 1.5, 1.5)) for layer in ("met2", "met3", "met4")]
    return drawn(a, extra=walls), [a]


# Long nets

@canvas_case()
def l_diagonal_250():
    # two pads 250 um apart in x and in y, so the search crosses a square of 250 um
    a = net("A", 1.0, ("met1", (0, 0, 2, 2)), ("met1", (250, 250, 252, 252)))
    return drawn(a), [a]


# Assemblies of library cells

MIRROR, MIRROR_P, RATIO, BIAS, MIM = (CELLS[name] for name in ("mirror_n", "mirror_p", "res_ratio", "res_bias",
                                                                  "mim_array"))
INVERTER, MOS_N, MOS_L = CELLS["inverter"], CELLS["mos_n"], CELLS["mos_n_l030"]


@assembly_case("a_pair_4ma")
def a_pair_4ma():
    return Assembly(parts=(Part("MA", "mirror_n", MIRROR, (0, 0)), Part("MB", "mirror_n", MIRROR, (17.9, 0))),
                    links=(Link("VSS", (("MA", "VSS"), ("MB", "VSS")), 4.0),),
                    port_pins=(("INA", "MA", "IN"), ("OUTA", "MA", "OUT"), ("INB", "MB", "IN"), ("OUTB", "MB", "OUT")))


@assembly_case("a_pair_6ma_stacked")
def a_pair_6ma_stacked():
    return Assembly(parts=(Part("MA", "mirror_n", MIRROR, (0, 0)), Part("MB", "mirror_n", MIRROR, (0, 12))),
                    links=(Link("VSS", (("MA", "VSS"), ("MB", "VSS")), 6.0),),
                    port_pins=(("INA", "MA", "IN"), ("OUTA", "MA", "OUT"), ("INB", "MB", "IN"), ("OUTB", "MB", "OUT")))


@assembly_case("a_inverter_chain")
def a_inverter_chain():
    parts = tuple(Part(f"X{index}", "inverter", INVERTER, (6 * index, 0)) for index in range(3))
    return Assembly(parts=parts,
                    links=(Link("VDD", tuple((f"X{index}", "VDD") for index in range(3)), 1.0),
                           Link("VSS", tuple((f"X{index}", "VSS") for index in range(3)), 1.0),
                           Link("N1", (("X0", "OUT"), ("X1", "IN")), 0.1),
                           Link("N2", (("X1", "OUT"), ("X2", "IN")), 0.1)),
                    port_pins=(("IN", "X0", "IN"), ("OUT", "X2", "OUT"), ("VDD", "X0", "VDD"), ("VSS", "X0", "VSS")))


@assembly_case("a_mirrors_np_bias")
def a_mirrors_np_bias():
    return Assembly(parts=(Part("MN", "mirror_n", MIRROR, (0, 0)), Part("MP", "mirror_p", MIRROR_P, (0, 7))),
                    links=(Link("BIAS", (("MN", "OUT"), ("MP", "IN")), 0.3),),
                    port_pins=(("IN", "MN", "IN"), ("VSS", "MN", "VSS"), ("OUT", "MP", "OUT"), ("VDD", "MP", "VDD")))


@assembly_case("a_five_terminal_vss")
def a_five_terminal_vss():
    return Assembly(parts=(Part("M1", "mos_n", MOS_N, (0, 0)), Part("M2", "mos_n", MOS_N, (8, 0)),
                           Part("MN", "mirror_n", MIRROR, (0, 8))),
                    links=(Link("VSS", (("M1", "S"), ("M1", "B"), ("M2", "S"), ("M2", "B"), ("MN", "VSS")), 0.5),),
                    port_pins=(("D1", "M1", "D"), ("G1", "M1", "G"), ("D2", "M2", "D"), ("G2", "M2", "G"),
                               ("IN", "MN", "IN"), ("OUT", "MN", "OUT"), ("VSS", "MN", "VSS")))


@assembly_case("a_res_bias_close")
def a_res_bias_close():
    return Assembly(parts=(Part("RB", "res_bias", BIAS, (0, 0)), Part("MN", "mirror_n", MIRROR, (7, 0))),
                    links=(Link("REF", (("RB", "B"), ("MN", "IN")), 0.1),
                           Link("VSS", (("RB", "VSS"), ("MN", "VSS")), 0.5)),
                    port_pins=(("A", "RB", "A"), ("OUT", "MN", "OUT"), ("VSS", "MN", "VSS")))


@assembly_case("a_mim_plates_to_mirror")
def a_mim_plates_to_mirror():
    return Assembly(parts=(Part("MN", "mirror_n", MIRROR, (76, 20)), Part("CAP", "mim_array", MIM, (0, 0))),
                    links=(Link("TOPA", (("CAP", "TOPA"), ("MN", "OUT")), 0.1),
                           Link("BOTA", (("CAP", "BOTA"), ("MN", "IN")), 0.1)),
                    port_pins=(("VSS", "MN", "VSS"), ("TOPB", "CAP", "TOPB"), ("BOTB", "CAP", "BOTB"),
                               ("VSSC", "CAP", "VSS")))


@assembly_case("a_mim_ring_wide")
def a_mim_ring_wide():
    return Assembly(parts=(Part("MN", "mirror_n", MIRROR, (0, -8)), Part("CAP", "mim_array", MIM, (20, 0))),
                    links=(Link("VSS", (("MN", "VSS"), ("CAP", "VSS")), 3.5),),
                    port_pins=(("IN", "MN", "IN"), ("OUT", "MN", "OUT"), ("TOPA", "CAP", "TOPA"),
                               ("BOTA", "CAP", "BOTA"), ("TOPB", "CAP", "TOPB"), ("BOTB", "CAP", "BOTB")))


@assembly_case("a_l030_drains_2ma", expect="refuse",
               why="the 0.32 um drain strap sits 0.14 um under the gate strap, so a 2.22 um wire cannot land on it")
def a_l030_drains_2ma():
    return Assembly(parts=(Part("M1", "mos_n_l030", MOS_L, (0, 0)), Part("M2", "mos_n_l030", MOS_L, (6, 0))),
                    links=(Link("D", (("M1", "D"), ("M2", "D")), 2.0),
                           Link("G", (("M1", "G"), ("M2", "G")), 0.0),
                           Link("S", (("M1", "S"), ("M2", "S")), 2.0)),
                    port_pins=(("D", "M1", "D"), ("G", "M1", "G"), ("S", "M1", "S"), ("B1", "M1", "B"),
                               ("B2", "M2", "B")))


@assembly_case("a_ring_to_mirror")
def a_ring_to_mirror():
    return Assembly(parts=(Part("RG", "ring_ptap", CELLS["ring_ptap"], (0, 0)), Part("MN", "mirror_n", MIRROR, (8, 0))),
                    links=(Link("VSS", (("RG", "VSS"), ("MN", "VSS")), 1.0),),
                    port_pins=(("D", "RG", "D"), ("G", "RG", "G"), ("S", "RG", "S"), ("IN", "MN", "IN"),
                               ("OUT", "MN", "OUT")))


@assembly_case("a_over_mirror_3ma")
def a_over_mirror_3ma():
    return Assembly(parts=(Part("M1", "mirror_n", MIRROR, (0, 0)), Part("M2", "mirror_p", MIRROR_P, (16.9, 0)),
                           Part("M3", "mirror_n", MIRROR, (28.8, 0))),
                    links=(Link("VSS", (("M1", "VSS"), ("M3", "VSS")), 3.0),
                           Link("BIAS", (("M1", "OUT"), ("M2", "IN"), ("M3", "IN")), 0.2)),
                    port_pins=(("IN", "M1", "IN"), ("VDD", "M2", "VDD"), ("OUT2", "M2", "OUT"), ("OUT3", "M3", "OUT"),
                               ("VSS", "M1", "VSS")))


@assembly_case("a_block_scale")
def a_block_scale():
    # The LNA's span, with its 230 um capacitor and three met4 pads of 10 um (lower left
    # corners given). The parts' own straps cannot carry these currents, so this tests the
    # router alone.
    cell = Assembly(parts=(Part("C", "mim_dcblock", CELLS["mim_dcblock"], (0, 0)),
                           Part("X", "inverter_m1", CELLS["inverter_m1"], (240, 63)),
                           Part("R", "res_ratio", RATIO, (241.5, 82)), Part("MN", "mirror_n", MIRROR, (241.5, 50))),
                    links=(Link("VSS", (("X", "VSS"), ("MN", "VSS"), ("R", "VSS")), 3.8),
                           Link("OUTF", (("X", "OUT"), ("R", "B3")), 3.8),
                           Link("FBN", (("R", "A3"), ("X", "INN")), 1.0),
                           Link("CIN", (("X", "INP"), ("C", "TOP")), 0.1)),
                    port_pins=(("VDD", "X", "VDD"), ("RFIN", "C", "BOT"), ("BIAS", "MN", "OUT"), ("VSS", "MN", "VSS"),
                               ("IN", "MN", "IN"), ("A1", "R", "A1"), ("B1", "R", "B1"), ("A2", "R", "A2"),
                               ("B2", "R", "B2")))
    pads = (("VDD", (268, 78, 278, 88), 3.8), ("RFIN", (-20, 64, -10, 74), 1.0), ("BIAS", (268, 40, 278, 50), 1.0))
    return cell, pads


# Running

def describe(error):
    return str(error).splitlines()[0]


def points(routes):
    return {item.net.name: getattr(item, "points", None) for item in routes}


def run_canvas(name, builder, folder):
    found, nets = builder()
    start = time.perf_counter()
    try:
        routes = route.route(found, nets, margin=3.0)
    except RoutingError as error:
        return {"status": "refused", "seconds": round(time.perf_counter() - start, 2), "message": describe(error)}
    seconds = round(time.perf_counter() - start, 2)
    found.cell.name = name
    found.write(folder / "gds" / f"{name}.gds")
    (folder / "spice" / f"{name}.spice").write_text(f"* written by studies/route_probe/probe.py, an empty placeholder, because the probe runs DRC alone on a bare canvas\n.subckt {name}\n.ends\n")
    result = {"status": "routed", "seconds": seconds, "points": points(routes),
              "vias": {item.net.name: sorted({via for via, _, _ in item.vias}) for item in routes},
              "spacing": [(layer, str(box)) for layer, box in spacing_errors(found)]}
    result["connected"] = connected(found, nets)
    result["holes"] = holes(found)
    return result


def holes(found):
    """Holes in any merged metal under 0.14 um2 (m1.7, m2.7), as (layer, box)."""
    small = []
    for layer in ("met1", "met2", "met3", "met4"):
        for polygon in found.region(layer).merged().each():
            for index in range(polygon.holes()):
                hole = kdb.Polygon(list(polygon.each_point_hole(index)))
                if hole.area() < 140000:
                    small.append((layer, str(hole.bbox())))
    return small


def connected(found, nets):
    metal = Metal(found)
    pieces = {}
    for item in nets:
        pieces[item.name] = {metal.piece(terminal.layer, terminal.nm_box()) for terminal in item.terminals}
    split = [name for name, found_pieces in pieces.items() if len(found_pieces) > 1]
    roots = [next(iter(found_pieces)) for found_pieces in pieces.values()]
    return {"split": split, "shorted": len(set(roots)) < len(roots), "loose_cuts": len(metal.loose)}


def run_assembly(name, builder, folder):
    cell, pads = builder(), ()
    if isinstance(cell, tuple):
        cell, pads = cell
    start = time.perf_counter()
    try:
        found, routes = place_and_route(cell, name, draw_cell, pads)
    except RoutingError as error:
        return {"status": "refused", "seconds": round(time.perf_counter() - start, 2), "message": describe(error)}
    seconds = round(time.perf_counter() - start, 2)
    found.write(folder / "gds" / f"{name}.gds")
    (folder / "spice" / f"{name}.spice").write_text(netlist(name, cell))
    return {"status": "routed", "seconds": seconds, "points": points(routes),
            "spacing": [(layer, str(box)) for layer, box in spacing_errors(found)]}


def config(names, folder):
    cells = ", ".join(f'"{name}"' for name in names)
    return (f'kind = "analog"\nkit = "sky130"\n\n[library]\ncells = [{cells}]\n'
            f'layout = "{folder}/gds/{{cell}}.gds"\nschematic = "{folder}/spice/{{cell}}.spice"\n')


def main(out, names=()):
    unknown = sorted(set(names) - set(CANVAS) - set(ASSEMBLY))
    if unknown:
        print(f"no case {', '.join(unknown)}", file=sys.stderr)
        return 2
    folder = Path(out)
    for sub in ("gds", "spice"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    results = {}
    for name, (builder, expect, why) in CANVAS.items():
        if names and name not in names:
            continue
        results[name] = {"kind": "canvas", "expect": expect, "why": why, **run_canvas(name, builder, folder)}
        print(name, results[name]["status"], results[name]["seconds"], results[name].get("message", ""), flush=True)
    for name, (builder, expect, why) in ASSEMBLY.items():
        if names and name not in names:
            continue
        results[name] = {"kind": "assembly", "expect": expect, "why": why, **run_assembly(name, builder, folder)}
        print(name, results[name]["status"], results[name]["seconds"], results[name].get("message", ""), flush=True)
    relative = folder.resolve().relative_to(ROOT)
    drc = [name for name, result in results.items() if result["kind"] == "canvas" and result["status"] == "routed"]
    lvs = [name for name, result in results.items() if result["kind"] == "assembly" and result["status"] == "routed"]
    (folder / "probe_drc.toml").write_text(config(drc, relative))
    (folder / "probe_lvs.toml").write_text(config(lvs, relative))
    (folder / "results.json").write_text(json.dumps(results, indent=1))
    print(f"{len(results)} cases, {len(drc) + len(lvs)} routed")
    for name, result in results.items():
        if (result["status"] == "refused") != (result["expect"] == "refuse"):
            print(f"unexpected: {name} {result['status']} {result.get('message', '')}")
    slowest = max(results, key=lambda name: results[name]["seconds"])
    print(f"slowest: {slowest} {results[slowest]['seconds']} s")
    faulty = [name for name, result in results.items() if result["status"] == "routed"
              and (result.get("spacing") or result.get("holes") or result.get("connected", {}).get("split")
                   or result.get("connected", {}).get("shorted") or result.get("connected", {}).get("loose_cuts"))]
    for name in faulty:
        print(f"faulty: {name} connected={results[name].get('connected')} spacing={results[name]['spacing']} "
              f"holes={results[name].get('holes')}")
    unexpected = any((result["status"] == "refused") != (result["expect"] == "refuse") for result in results.values())
    return 1 if unexpected or faulty else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2:]))
