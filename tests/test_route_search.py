"""The router's search at the block's scale, and at the edge of its grid."""

import sys
import time
from pathlib import Path

import klayout.db as kdb
import pytest

from islib import route
from islib.draw import nm
from islib.route import Net, Terminal

sys.path.insert(0, str(Path(__file__).parent / "cases"))

from route_layouts import canvas, pads  # noqa: E402

# well under route.MAX_POINTS, which a search of the whole box between the terminals reached
# at 120 x 120 um before the tie-break on the estimate
LONG_NET_POINTS = 100_000


@pytest.mark.parametrize("dx, dy", [(120, 120), (200, 0), (0, 200)])
def test_long_net_routes_well_inside_the_point_limit(dx, dy):
    near, far = Terminal("met1", (0, 0, 1, 1)), Terminal("met1", (dx, dy, dx + 1, dy + 1))
    started = time.process_time()
    found = route.plan(canvas(*pads(near, far)), [Net("A", (near, far), 1.0)], max_points=LONG_NET_POINTS)
    assert found[0].points < LONG_NET_POINTS
    assert time.process_time() - started < 60


def test_long_net_just_past_a_small_limit_is_refused():
    """The limit is a count of points, and a search that needs more stops with an error."""
    near, far = Terminal("met1", (0, 0, 1, 1)), Terminal("met1", (120, 120, 121, 121))
    needed = route.plan(canvas(*pads(near, far)), [Net("A", (near, far), 1.0)])[0].points
    with pytest.raises(route.RoutingError, match=f"stopped after {needed // 2} points"):
        route.plan(canvas(*pads(near, far)), [Net("A", (near, far), 1.0)], max_points=needed // 2)


def test_long_net_round_a_wall():
    """A foreign wall on every layer across the straight line: the tie-break must still find the way round."""
    near, far = Terminal("met1", (0, 0, 1, 1)), Terminal("met1", (100, 100, 101, 101))
    walls = [(layer, (40, -10, 41, 90)) for layer in route.LAYERS]
    found = route.plan(canvas(*pads(near, far), *walls), [Net("A", (near, far), 1.0)], max_points=LONG_NET_POINTS)
    assert found[0].points < LONG_NET_POINTS
    wall = kdb.Box(*(nm(value) for value in (40, -10, 41, 90)))
    assert not any(box.overlaps(wall) for _, box in found[0].shapes())


def first_column_case():
    """Two met1 pads at the left edge, one above the other, and a met2 and met4 wall 0.3 um to
    their right. With a margin of 0.2 um the grid's first column lies at x = -0.2 um, and only
    there does a met2 run with its via pads keep its spacing to the wall."""
    near, far = Terminal("met1", (0, 0, 0.3, 1)), Terminal("met1", (0, 3, 0.3, 4))
    walls = [(layer, (0.3, -2, 1.3, 6)) for layer in ("met2", "met4")]
    return canvas(*pads(near, far), *walls), Net("A", (near, far), 0.1)


def test_route_through_the_first_grid_column():
    layout, net = first_column_case()
    found = route.plan(layout, [net], margin=0.2)
    assert {x for _, x, _ in found[0].vias} == {-200}
    assert any(layer == "met2" and box.left < -200 < box.right for layer, box in found[0].wires)


def test_first_grid_column_is_needed():
    """One grid step more of wall leaves no column for the met2 run."""
    near, far = Terminal("met1", (0, 0, 0.3, 1)), Terminal("met1", (0, 3, 0.3, 4))
    walls = [(layer, (0.25, -2, 1.25, 6)) for layer in ("met2", "met4")]
    with pytest.raises(route.RoutingError, match="no path"):
        route.plan(canvas(*pads(near, far), *walls), [Net("A", (near, far), 0.1)], margin=0.2)
