"""MOS finger array: the Mos dataclass and its klayout.db generator."""

from dataclasses import dataclass

from islib import tech
from islib.draw import Canvas, cut_positions, floor_grid, nm, rule
from islib.params import check_choice, check_int, check_length

STRAP_NM = 320


@dataclass(frozen=True)
class Mos:
    device: str
    w: float
    l: float
    fingers: int
    multiplier: int = 1
    dummies: int = 1
    kit: str = tech.KIT

    def __post_init__(self):
        check_choice(self, "device", tech.DEVICES)
        check_length(self, "w", *tech.MOS_W_RANGE)
        check_length(self, "l", *tech.MOS_L_RANGE)
        check_int(self, "fingers", 1, 200)
        check_int(self, "multiplier", 1, 64)
        check_int(self, "dummies", 1, 4)
        if not isinstance(self.kit, str):
            raise ValueError(f"kit: {self.kit!r} is not a kit name")
        tech.check_kit(self.kit)

    @property
    def model(self):
        return tech.DEVICES[self.device]

    @property
    def active(self):
        """Fingers that conduct; the multiplier repeats the finger set in the same row."""
        return self.fingers * self.multiplier

    @property
    def is_p(self):
        return self.device.startswith("pfet")


def _diffusion_plan(gates, gate_nm):
    """Gate left edges and contact column centres of one diffusion strip that starts at x = 0."""
    inner = 2 * rule("licon.11") + rule("licon.1")
    end = rule("licon.11") + rule("licon.1") + rule("licon.5c")
    pitch = gate_nm + inner
    gate_left = [end + index * pitch for index in range(gates)]
    columns = [end - rule("licon.11") - rule("licon.1") // 2]
    columns += [left + gate_nm + inner // 2 for left in gate_left[:-1]]
    columns.append(gate_left[-1] + gate_nm + rule("licon.11") + rule("licon.1") // 2)
    length = gate_left[-1] + gate_nm + end
    return gate_left, columns, length


def region_widths(mos: Mos):
    """Width in um of each source or drain region, left to right."""
    gate = nm(mos.l)
    gate_left, _, length = _diffusion_plan(mos.active, gate)
    edges = [0] + [x for left in gate_left for x in (left, left + gate)] + [length]
    return [(edges[2 * k + 1] - edges[2 * k]) / 1000 for k in range(len(gate_left) + 1)]


def source_drain_nets(regions):
    """Net of each diffusion region between and beside the fingers, left to right."""
    return ["S" if index % 2 == 0 else "D" for index in range(regions)]


def _poly_bar(canvas, centres, mid):
    """Horizontal poly bar joining finger tops, with a licon over each finger and li along it."""
    half = rule("licon.1") // 2
    bar_left = centres[0] - half - rule("licon.8")
    bar_right = centres[-1] + half + rule("licon.8")
    canvas.box("poly", bar_left, mid - half - rule("licon.8a"), bar_right, mid + half + rule("licon.8a"))
    for x in centres:
        canvas.box("licon", x - half, mid - half, x + half, mid + half)
    npc = rule("npc.encl")
    canvas.box("npc", centres[0] - half - npc, mid - half - npc, centres[-1] + half + npc, mid + half + npc)
    canvas.box("li", centres[0] - half - rule("li.5"), mid - half, centres[-1] + half + rule("li.5"), mid + half)
    return bar_left, bar_right


def draw(mos: Mos, name: str) -> Canvas:
    canvas = Canvas(name)
    width = nm(mos.w)
    gate = nm(mos.l)
    half_licon = rule("licon.1") // 2
    half_m1 = rule("mcon.1") // 2 + rule("met1.4")

    # Dummies sit on diffusion of their own, because every terminal of a dummy goes to
    # the body rail while the active strip ends on S or D.
    gate_left, columns, length = _diffusion_plan(mos.active, gate)
    dummy_left, dummy_columns, dummy_length = _diffusion_plan(mos.dummies, gate)
    left_edge = -rule("difftap.3") - dummy_length
    right_edge = length + rule("difftap.3") + dummy_length
    islands = []
    for start in (left_edge, length + rule("difftap.3")):
        canvas.box("diff", start, 0, start + dummy_length, width)
        islands.append(([x + start for x in dummy_left], [x + start for x in dummy_columns]))
    canvas.box("diff", 0, 0, length, width)

    # contact columns: licons along the width, li over them, mcons for the active ones
    licon_ys = cut_positions(rule("licon.5c"), width - rule("licon.5c"), rule("licon.1"), rule("licon.2"))
    if not licon_ys:
        raise ValueError(f"w: {mos.w} um holds no contact")
    li_bottom = licon_ys[0] - rule("li.5")
    li_top = licon_ys[-1] + rule("licon.1") + rule("li.5")
    mcon_ys = cut_positions(licon_ys[0], licon_ys[-1] + rule("licon.1"), rule("mcon.1"), rule("mcon.2"))
    m1_bottom = mcon_ys[0] - rule("met1.5")
    m1_top = mcon_ys[-1] + rule("mcon.1") + rule("met1.5")

    # horizontal straps: gate on top, drain below it, source under the strip, body rail last
    drain_bottom = m1_top + rule("met1.2")
    drain_top = drain_bottom + STRAP_NM
    gate_bottom = drain_top + rule("met1.2")
    gate_top = gate_bottom + STRAP_NM
    gate_mid = (gate_bottom + gate_top) // 2
    source_top = m1_bottom - rule("met1.2")
    source_bottom = source_top - STRAP_NM
    body_top = source_bottom - rule("met1.2")
    body_bottom = body_top - STRAP_NM

    nets = source_drain_nets(len(columns))
    for x, net in zip(columns, nets):
        for y in licon_ys:
            canvas.box("licon", x - half_licon, y, x + half_licon, y + rule("licon.1"))
        canvas.box("li", x - half_licon, li_bottom, x + half_licon, li_top)
        for y in mcon_ys:
            canvas.box("mcon", x - half_licon, y, x + half_licon, y + rule("mcon.1"))
        if net == "D":
            canvas.box("met1", x - half_m1, m1_bottom, x + half_m1, drain_top)
        else:
            canvas.box("met1", x - half_m1, source_bottom, x + half_m1, m1_top)

    # gate fingers up to a contacted poly bar under the gate strap
    for left in gate_left:
        canvas.box("poly", left, -rule("poly.8"), left + gate, gate_mid)
    bar_left, bar_right = _poly_bar(canvas, [left + gate // 2 for left in gate_left], gate_mid)
    for left in gate_left:
        x = left + gate // 2
        canvas.box("mcon", x - half_licon, gate_mid - half_licon, x + half_licon, gate_mid + half_licon)

    # dummies: fingers tied by a poly bar above the island, and li down to the body tap
    dummy_mid = width + rule("licon.9") + half_licon
    tap_mid = (body_bottom + body_top) // 2
    tap_half = half_licon + rule("licon.5c")
    for gates, centres in islands:
        for left in gates:
            canvas.box("poly", left, -rule("poly.8"), left + gate, dummy_mid)
        _poly_bar(canvas, [left + gate // 2 for left in gates], dummy_mid)
        canvas.box("li", centres[0] - half_licon, dummy_mid - half_licon,
                   centres[-1] + half_licon, dummy_mid + half_licon)
        for x in centres:
            for y in licon_ys:
                canvas.box("licon", x - half_licon, y, x + half_licon, y + rule("licon.1"))
            canvas.box("li", x - half_licon, tap_mid - half_licon, x + half_licon, dummy_mid + half_licon)

    # body tap strip under the body rail
    canvas.box("tap", left_edge, tap_mid - tap_half, right_edge, tap_mid + tap_half)
    tap_xs = cut_positions(left_edge + rule("licon.7"), right_edge - rule("licon.7"),
                           rule("licon.1"), rule("licon.2"))
    for x in tap_xs:
        canvas.box("licon", x, tap_mid - half_licon, x + rule("licon.1"), tap_mid + half_licon)
    canvas.box("li", tap_xs[0] - rule("li.5"), tap_mid - half_licon,
               tap_xs[-1] + rule("licon.1") + rule("li.5"), tap_mid + half_licon)
    mcon_xs = cut_positions(tap_xs[0], tap_xs[-1] + rule("licon.1"), rule("mcon.1"), rule("mcon.2"))
    for x in mcon_xs:
        canvas.box("mcon", x, tap_mid - half_licon, x + rule("mcon.1"), tap_mid + half_licon)

    # implants and well
    well_side = "psdm" if mos.is_p else "nsdm"
    tap_side = "nsdm" if mos.is_p else "psdm"
    implant = rule("nsd.5a")
    boundary = floor_grid((tap_mid + tap_half) // 2)
    canvas.box(well_side, left_edge - implant, boundary, right_edge + implant, width + implant)
    canvas.box(tap_side, left_edge - implant, tap_mid - tap_half - implant, right_edge + implant, boundary)
    if mos.is_p:
        enclosure = max(rule("difftap.8"), rule("difftap.10"))
        canvas.box("nwell", left_edge - enclosure, tap_mid - tap_half - enclosure,
                   right_edge + enclosure, width + enclosure)

    # ports on met1 straps
    drain_x = [x for x, net in zip(columns, nets) if net == "D"]
    source_x = [x for x, net in zip(columns, nets) if net == "S"]
    canvas.port("G", "met1", bar_left, gate_bottom, bar_right, gate_top)
    canvas.port("D", "met1", drain_x[0] - half_m1, drain_bottom, drain_x[-1] + half_m1, drain_top)
    canvas.port("S", "met1", source_x[0] - half_m1, source_bottom, source_x[-1] + half_m1, source_top)
    canvas.port("B", "met1", mcon_xs[0] - rule("met1.4"), body_bottom,
                mcon_xs[-1] + rule("mcon.1") + rule("met1.4"), body_top)

    canvas.move_to_origin()
    return canvas
