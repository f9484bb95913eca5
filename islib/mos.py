"""MOS finger array: the Mos dataclass and its klayout.db generator."""

from dataclasses import dataclass

from islib import tech
from islib.draw import Canvas, cut_positions, floor_grid, nm, rule
from islib.params import check_choice, check_int, snapped_length

# Straps and the body rail are one width of met1 until the router sizes them by current.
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
        check_choice("device", self.device, tech.DEVICES)
        object.__setattr__(self, "w", snapped_length("w", self.w, *tech.MOS_W_RANGE))
        object.__setattr__(self, "l", snapped_length("l", self.l, *tech.MOS_L_RANGE))
        check_int("fingers", self.fingers, 1, 200)
        check_int("multiplier", self.multiplier, 1, 64)
        check_int("dummies", self.dummies, 1, 4)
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
    def gates(self):
        """Every poly finger on the strip, dummies included."""
        return self.active + 2 * self.dummies

    @property
    def is_p(self):
        return self.device.startswith("pfet")

    def is_dummy(self, index):
        return index < self.dummies or index >= self.dummies + self.active


def region_nets(mos: Mos):
    """Net of each diffusion region, left to right: S, D or B.

    S and D alternate under the active fingers. Each end dummy shares its inner region
    with the outer active finger, and every region further out is on the body. A dummy
    with both sides on one signal net would be wrong after extraction, because Magic then
    gives that dummy the whole net's diffusion on top of every other device's share.
    """
    active = ["S" if index % 2 == 0 else "D" for index in range(mos.active + 1)]
    return ["B"] * mos.dummies + active + ["B"] * mos.dummies


@dataclass(frozen=True)
class Strip:
    """One diffusion strip in nm, x from its left end and y from its lower edge.

    Every gate, dummy or active, sits at one pitch, with a contact column in each
    region between and beside the gates.
    """

    width: int
    gate: int
    gate_left: tuple
    columns: tuple
    length: int

    def centre(self, index):
        return self.gate_left[index] + floor_grid(self.gate // 2)

    def region_widths(self):
        edges = [0] + [x for left in self.gate_left for x in (left, left + self.gate)] + [self.length]
        return [edges[2 * k + 1] - edges[2 * k] for k in range(len(self.gate_left) + 1)]


def strip(mos: Mos) -> Strip:
    gate = nm(mos.l)
    inner = 2 * rule("licon.11") + rule("licon.1")
    end = rule("licon.11") + rule("licon.1") + rule("licon.5c")
    pitch = gate + inner
    gate_left = [end + index * pitch for index in range(mos.gates)]
    columns = [end - rule("licon.11") - rule("licon.1") // 2]
    columns += [left + gate + inner // 2 for left in gate_left[:-1]]
    columns.append(gate_left[-1] + gate + rule("licon.11") + rule("licon.1") // 2)
    length = gate_left[-1] + gate + end
    return Strip(nm(mos.w), gate, tuple(gate_left), tuple(columns), length)


@dataclass(frozen=True)
class Rows:
    """Heights in nm of everything drawn beside the strip, as (bottom, top) or a centre line."""

    contacts: tuple     # licon run of every contact column
    metal: tuple        # met1 over the mcons of a column
    drain: tuple
    gate: tuple
    source: tuple
    dummy_contact: tuple
    implant: int        # where the diffusion's implant meets the tap's
    tap: tuple
    body: tuple


def rows(mos: Mos, strip: Strip) -> Rows:
    licon, mcon = rule("licon.1"), rule("ct.1")
    strap, space = STRAP_NM, rule("met1.2")

    # one column's cuts; every column has the same
    licons = cut_positions(rule("licon.5c"), strip.width - rule("licon.5c"), licon, rule("licon.2"))
    if not licons:
        raise ValueError(f"w: {mos.w} um holds no contact")
    contacts = (licons[0], licons[-1] + licon)
    mcons = cut_positions(*contacts, mcon, rule("ct.2"))
    metal = (mcons[0] - rule("met1.5"), mcons[-1] + mcon + rule("met1.5"))

    # straps: drain and gate above the strip, source below it
    drain = (metal[1] + space, metal[1] + space + strap)
    gate = (drain[1] + space, drain[1] + space + strap)
    source = (metal[0] - space - strap, metal[0] - space)

    # Dummy gates are contacted under the strip. On a pfet the contact also keeps
    # licon.9 from the diffusion's psdm, whose edge lies implant_gap below the strip.
    implant_gap = max(rule("n/psd.5a"), rule("n/psd.7"))
    clearance = max(rule("licon.14"), rule("npc.4") + rule("licon.15"))
    if mos.is_p:
        clearance = max(clearance, implant_gap + rule("licon.9"))
    dummy_contact = (-clearance - licon, -clearance)
    if mos.is_p:
        implant = -implant_gap
    else:
        implant = min(-implant_gap, dummy_contact[0] - rule("licon.9"))

    # Body tap under the body rail, as high as the rail, the implants and the dummy
    # contacts allow. Across the row the tap encloses its licons as a diffusion would.
    tap_half = licon // 2 + rule("licon.5c")
    tap_top = min(source[0] - space - strap // 2 + tap_half,
                  implant - max(rule("n/psd.5b"), rule("n/psd.7")),
                  dummy_contact[0] - rule("licon.14"))
    tap_middle = tap_top - tap_half
    return Rows(contacts, metal, drain, gate, source, dummy_contact, implant,
                (tap_middle - tap_half, tap_top), (tap_middle - strap // 2, tap_middle + strap // 2))


def _poly_bar(canvas, centres, bottom, top):
    """Horizontal poly bar through contacts centred on `centres`, with npc and li over them."""
    half = rule("licon.1") // 2
    bar = (centres[0] - half - rule("licon.8"), bottom - rule("licon.8a"),
           centres[-1] + half + rule("licon.8"), top + rule("licon.8a"))
    canvas.box("poly", *bar)
    for x in centres:
        canvas.cuts("licon", x - half, bottom, x + half, top)
    npc = rule("licon.15")
    canvas.box("npc", centres[0] - half - npc, bottom - npc, centres[-1] + half + npc, top + npc)
    canvas.box("li", centres[0] - half - rule("li.5"), bottom, centres[-1] + half + rule("li.5"), top)
    return bar


def _contact_columns(canvas, mos, strip, rows):
    """A licon and li column in every region, joined to its strap or to the body tap.

    S and D columns carry mcons and met1 down to the source strap or up to the drain strap.
    Body columns run on li down to the tap, under the source strap.
    """
    half = rule("licon.1") // 2
    half_metal = rule("ct.1") // 2 + rule("met1.4")
    tap_li = (rows.tap[0] + rows.tap[1]) // 2 - half
    for x, net in zip(strip.columns, region_nets(mos)):
        canvas.cuts("licon", x - half, rows.contacts[0], x + half, rows.contacts[1])
        li_bottom = tap_li if net == "B" else rows.contacts[0] - rule("li.5")
        canvas.box("li", x - half, li_bottom, x + half, rows.contacts[1] + rule("li.5"))
        if net == "B":
            continue
        canvas.cuts("mcon", x - half, rows.contacts[0], x + half, rows.contacts[1])
        if net == "D":
            canvas.box("met1", x - half_metal, rows.metal[0], x + half_metal, rows.drain[1])
        else:
            canvas.box("met1", x - half_metal, rows.source[0], x + half_metal, rows.metal[1])


def _gate_strap(canvas, mos, strip, rows):
    """Active fingers up to a contacted poly bar under the gate strap."""
    indices = [index for index in range(mos.gates) if not mos.is_dummy(index)]
    middle = (rows.gate[0] + rows.gate[1]) // 2
    half = rule("licon.1") // 2
    for index in indices:
        left = strip.gate_left[index]
        canvas.box("poly", left, -rule("poly.8"), left + strip.gate, middle)
    centres = [strip.centre(index) for index in indices]
    bar = _poly_bar(canvas, centres, middle - half, middle + half)
    for x in centres:
        canvas.cuts("mcon", x - half, middle - half, x + half, middle + half)
    return bar


def _dummy_gates(canvas, mos, strip, rows):
    """Each end's dummies joined by a poly bar under the strip, with li out to the outer body column."""
    half = rule("licon.1") // 2
    ends = (range(mos.dummies), range(mos.gates - mos.dummies, mos.gates))
    for indices, column in zip(ends, (strip.columns[0], strip.columns[-1])):
        for index in indices:
            left = strip.gate_left[index]
            canvas.box("poly", left, rows.dummy_contact[0], left + strip.gate, strip.width + rule("poly.8"))
        bar = _poly_bar(canvas, [strip.centre(index) for index in indices], *rows.dummy_contact)
        canvas.box("li", min(column - half, bar[0]), rows.dummy_contact[0],
                   max(column + half, bar[2]), rows.dummy_contact[1])


def _body_tap(canvas, strip, rows):
    """Tap along the whole strip, contacted up to the body rail; returns the rail.

    The tap's li reaches the outer contact columns, which come down to it on li.
    """
    canvas.box("tap", 0, rows.tap[0], strip.length, rows.tap[1])
    half = rule("licon.1") // 2
    middle = (rows.tap[0] + rows.tap[1]) // 2
    xs, _ = canvas.cuts("licon", rule("licon.7"), middle - half, strip.length - rule("licon.7"), middle + half)
    first, last = xs[0], xs[-1] + rule("licon.1")
    canvas.box("li", min(first - rule("li.5"), strip.columns[0] - half), middle - half,
               max(last + rule("li.5"), strip.columns[-1] + half), middle + half)
    xs, _ = canvas.cuts("mcon", first, middle - half, last, middle + half)
    return (xs[0] - rule("met1.4"), rows.body[0], xs[-1] + rule("ct.1") + rule("met1.4"), rows.body[1])


def _implants(canvas, mos, strip, rows):
    diffusion_side, tap_side = ("psdm", "nsdm") if mos.is_p else ("nsdm", "psdm")
    diffusion = rule("n/psd.5a")
    tap = rule("n/psd.5b")
    canvas.box(diffusion_side, -diffusion, rows.implant, strip.length + diffusion, strip.width + diffusion)
    canvas.box(tap_side, -tap, rows.tap[0] - tap, strip.length + tap, rows.implant)
    if mos.is_p:
        well = max(rule("difftap.8"), rule("difftap.10"))
        canvas.box("nwell", -well, rows.tap[0] - well, strip.length + well, strip.width + well)


def _ports(canvas, mos, strip, rows, gate_bar, body_rail):
    half_metal = rule("ct.1") // 2 + rule("met1.4")
    nets = region_nets(mos)
    drains = [x for x, net in zip(strip.columns, nets) if net == "D"]
    sources = [x for x, net in zip(strip.columns, nets) if net == "S"]
    canvas.port("G", "met1", gate_bar[0], rows.gate[0], gate_bar[2], rows.gate[1])
    canvas.port("D", "met1", drains[0] - half_metal, rows.drain[0], drains[-1] + half_metal, rows.drain[1])
    canvas.port("S", "met1", sources[0] - half_metal, rows.source[0], sources[-1] + half_metal, rows.source[1])
    canvas.port("B", "met1", *body_rail)


def draw(mos: Mos, name: str) -> Canvas:
    canvas = Canvas(name)
    plan = strip(mos)
    heights = rows(mos, plan)

    canvas.box("diff", 0, 0, plan.length, plan.width)
    _contact_columns(canvas, mos, plan, heights)
    gate_bar = _gate_strap(canvas, mos, plan, heights)
    _dummy_gates(canvas, mos, plan, heights)
    body_rail = _body_tap(canvas, plan, heights)
    _implants(canvas, mos, plan, heights)
    _ports(canvas, mos, plan, heights, gate_bar, body_rail)

    canvas.move_to_origin()
    return canvas
