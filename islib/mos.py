"""MOS finger array: the Mos dataclass and its klayout.db generator."""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as kdb

from islib import tech
from islib.draw import Canvas, cut_positions, floor_grid, nm, rule
from islib.params import check_choice, check_int, snapped_length

# Straps and the body rail are one width of met1 until the router sizes them by current.
STRAP_NM = 320

# The met1 bars that join a two-ended gate's straps at the array's ends. At 0.5 um each
# bar of mos_n_w4 is 11.9 squares (1.49 ohm), and the pair 0.74 ohm in series with the
# bottom end only, against 12.5 ohm for the fingers by hand.
END_BAR_NM = 500


def check_device(cell):
    """Device, kit, and W and L snapped to the grid, for every dataclass built on MOS fingers."""
    check_choice("device", cell.device, tech.DEVICES)
    object.__setattr__(cell, "w", snapped_length("w", cell.w, *tech.MOS_W_RANGE))
    object.__setattr__(cell, "l", snapped_length("l", cell.l, *tech.MOS_L_RANGE))
    if not isinstance(cell.kit, str):
        raise ValueError(f"kit: {cell.kit!r} is not a kit name")
    tech.check_kit(cell.kit)


@dataclass(frozen=True)
class Mos:
    device: str
    w: float
    l: float
    fingers: int
    multiplier: int = 1
    dummies: int = 1
    kit: str = tech.KIT
    gate_ends: int = 1

    def __post_init__(self):
        check_device(self)
        check_int("fingers", self.fingers, 1, 200)
        check_int("multiplier", self.multiplier, 1, 64)
        check_int("dummies", self.dummies, 1, 4)
        check_int("gate_ends", self.gate_ends, 1, 2)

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

    @property
    def ports(self):
        return ["D", "G", "S", "B"]

    def plans(self):
        return (self.plan(),)

    def plan(self):
        gates = ["B" if self.is_dummy(index) else "G" for index in range(self.gates)]
        labels = ["MD" if net == "B" else "M" for net in gates]
        return Plan(self.device, self.w, self.l, tuple(region_nets(self)), tuple(gates), tuple(labels),
                    body="B", source="S", straps=(("D", "met1"),), gate_ends=self.gate_ends)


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
class Plan:
    """What one diffusion strip carries, left to right, and the straps above it.

    A finger whose gate is on the body net is a dummy. A body region with no active finger
    beside it runs down on li to the tap. Regions on the source net run down on met1, to
    their own strap or, when the source is the body, to the body rail. Every other region
    runs up on met1 to its net's strap, or into the gate strap when its net is the gate's.
    With two gate ends the active fingers also run down to a bar under a second gate strap
    below the source strap, which met1 bars at both ends of the array join to the top one.
    """

    device: str
    w: float
    l: float
    regions: tuple
    gates: tuple
    labels: tuple       # instance name stem of each finger
    body: str
    source: str
    straps: tuple       # (net, metal) of each strap above the strip, upwards
    gate_ends: int = 1

    def __post_init__(self):
        check_int("gate_ends", self.gate_ends, 1, 2)
        if self.gate_ends == 2 and self.source == self.body:
            raise ValueError(f"gate_ends: 2 needs a source strap, but the source {self.source} is the "
                             f"body here and its columns run down to the body rail, through the "
                             f"bottom gate strap's row")

    @property
    def model(self):
        return tech.DEVICES[self.device]

    @property
    def is_p(self):
        return self.device.startswith("pfet")

    @property
    def active(self):
        return [index for index, net in enumerate(self.gates) if net != self.body]

    @property
    def gate(self):
        nets = {self.gates[index] for index in self.active}
        if len(nets) != 1:
            raise ValueError(f"gates: active fingers on {sorted(nets)}; one gate net is drawn")
        return nets.pop()

    def route(self, index):
        """Where region `index` is wired: tap, source, gate or the strap's number."""
        net = self.regions[index]
        beside_active = any(0 <= gate < len(self.gates) and self.gates[gate] != self.body
                            for gate in (index - 1, index))
        if net == self.body and not beside_active:
            return "tap"
        if net == self.source:
            return "source"
        if net == self.gate:
            return "gate"
        for number, (strap, _) in enumerate(self.straps):
            if strap == net:
                return number
        raise ValueError(f"regions: {net} at region {index} has no strap")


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


def strip(w, l, gates) -> Strip:
    gate = nm(l)
    inner = 2 * rule("licon.11") + rule("licon.1")
    end = rule("licon.11") + rule("licon.1") + rule("licon.5c")
    pitch = gate + inner
    gate_left = [end + index * pitch for index in range(gates)]
    columns = [end - rule("licon.11") - rule("licon.1") // 2]
    columns += [left + gate + inner // 2 for left in gate_left[:-1]]
    columns.append(gate_left[-1] + gate + rule("licon.11") + rule("licon.1") // 2)
    length = gate_left[-1] + gate + end
    return Strip(nm(w), gate, tuple(gate_left), tuple(columns), length)


@dataclass(frozen=True)
class Rows:
    """Heights in nm of everything drawn beside the strip, as (bottom, top) or a centre line."""

    contacts: tuple     # licon run of every contact column
    metal: tuple        # met1 over the mcons of a column
    straps: tuple       # one (bottom, top) per strap above the strip
    gate: tuple
    source: tuple       # None when the source runs to the body rail
    bottom_gate: tuple  # None with one gate end
    dummy_contact: tuple
    implant: int        # where the diffusion's implant meets the tap's
    tap: tuple
    body: tuple


def rows(plan: Plan, strip: Strip) -> Rows:
    licon, mcon = rule("licon.1"), rule("ct.1")
    strap, space = STRAP_NM, rule("m1.2")

    # One column's cuts; every column has the same. Across the strip the diffusion meets
    # licon.5c beside every column, so along it licon.5a is enough. The mcons use the whole
    # li, which reaches li.5 past the licons at both ends.
    licons = cut_positions(rule("licon.5a"), strip.width - rule("licon.5a"), licon, rule("licon.2"))
    if not licons:
        raise ValueError(f"w: {plan.w} um holds no contact")
    contacts = (licons[0], licons[-1] + licon)
    mcons = cut_positions(contacts[0] - rule("li.5"), contacts[1] + rule("li.5"), mcon, rule("ct.2"))
    metal = (mcons[0] - rule("m1.5"), mcons[-1] + mcon + rule("m1.5"))

    # straps above the strip, then the gate; the source strap below it
    straps = []
    bottom = metal[1] + space
    for _ in plan.straps:
        straps.append((bottom, bottom + strap))
        bottom += strap + space
    gate = (bottom, bottom + strap)
    source = None
    if plan.source != plan.body:
        source = (metal[0] - space - strap, metal[0] - space)

    # Dummy gates are contacted under the strip. On a pfet the contact also keeps
    # licon.9 from the diffusion's psdm, whose edge lies implant_gap below the strip.
    implant_gap = max(rule("n/psd.5a"), rule("n/psd.7"))
    clearance = max(rule("licon.14"), rule("npc.4") + rule("licon.15"),
                    rule("li.3") + rule("li.5") - contacts[0])
    if plan.is_p:
        clearance = max(clearance, implant_gap + rule("licon.9"))
    dummy_contact = (-clearance - licon, -clearance)

    # Bottom gate strap under the source strap. Its bar keeps its npc npc.2 clear of the
    # dummy contacts' npc, which lies beside the active fingers and cannot merge with it.
    bottom_gate = None
    poly_licons = [dummy_contact]
    if plan.gate_ends == 2:
        highest_licon = min(dummy_contact[0] - 2 * rule("licon.15") - rule("npc.2"),
                            dummy_contact[0] - 2 * rule("licon.8a") - rule("poly.2"),
                            dummy_contact[0] - rule("li.3"))
        if plan.is_p:
            highest_licon = min(highest_licon, -implant_gap - rule("licon.9"))
        top = min(source[0] - space, highest_licon - licon // 2 + strap // 2)
        bottom_gate = (top - strap, top)
        poly_licons.append(bar_contact(bottom_gate))
    lowest_poly_licon = min(bottom for bottom, _ in poly_licons)

    if plan.is_p:
        implant = -implant_gap
    else:
        implant = min(-implant_gap, lowest_poly_licon - rule("licon.9"))

    # Body tap under the body rail, as high as the rail, the implants and the poly
    # contacts allow. Across the row the tap encloses its licons as a diffusion would.
    tap_half = licon // 2 + rule("licon.5c")
    lowest_metal = next(row[0] for row in (bottom_gate, source, metal) if row)
    tap_top = min(lowest_metal - space - strap // 2 + tap_half,
                  implant - max(rule("n/psd.5b"), rule("n/psd.7")),
                  lowest_poly_licon - rule("licon.14"))
    tap_middle = tap_top - tap_half
    return Rows(contacts, metal, tuple(straps), gate, source, bottom_gate, dummy_contact, implant,
                (tap_middle - tap_half, tap_top), (tap_middle - strap // 2, tap_middle + strap // 2))


def bar_contact(strap):
    """Bottom and top of the poly contacts in the middle of a gate strap row."""
    middle = (strap[0] + strap[1]) // 2
    return (middle - rule("licon.1") // 2, middle + rule("licon.1") // 2)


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


def strap_reach():
    """Half width of a strap's end beyond its outer column, enough for a via there."""
    return max(rule("ct.1") // 2 + rule("m1.4"), rule("via.1a") // 2 + rule("via.4a"))


def via_in_strap(canvas, x, strap):
    """One via centred on column `x` in the middle of a strap row, on a met1 pad that encloses it."""
    half = rule("via.1a") // 2
    middle = (strap[0] + strap[1]) // 2
    canvas.box("met1", x - strap_reach(), strap[0], x + strap_reach(), strap[1])
    canvas.cuts("via", x - half, middle - half, x + half, middle + half)


def _contact_columns(canvas, plan, strip, rows):
    """A licon and li column in every region, wired as the plan routes it.

    Columns running up may pass only met2 straps on their way, so that met1 meets met1 of
    its own net alone.
    """
    half = rule("licon.1") // 2
    half_metal = rule("ct.1") // 2 + rule("m1.4")
    tap_li = (rows.tap[0] + rows.tap[1]) // 2 - half
    for index, x in enumerate(strip.columns):
        route = plan.route(index)
        canvas.cuts("licon", x - half, rows.contacts[0], x + half, rows.contacts[1])
        li_bottom = tap_li if route == "tap" else rows.contacts[0] - rule("li.5")
        canvas.box("li", x - half, li_bottom, x + half, rows.contacts[1] + rule("li.5"))
        if route == "tap":
            continue
        canvas.cuts("mcon", x - half, rows.contacts[0] - rule("li.5"), x + half, rows.contacts[1] + rule("li.5"))
        if route == "source":
            bottom = rows.source[0] if rows.source else rows.body[0]
            canvas.box("met1", x - half_metal, bottom, x + half_metal, rows.metal[1])
            continue
        number = len(plan.straps) if route == "gate" else route
        passed = [metal for _, metal in plan.straps[:number]]
        if "met1" in passed:
            raise ValueError(f"regions: {plan.regions[index]} would cross a met1 strap")
        top = rows.gate[1] if route == "gate" else rows.straps[number][1]
        canvas.box("met1", x - half_metal, rows.metal[0], x + half_metal, top)
        if route != "gate" and plan.straps[number][1] == "met2":
            via_in_strap(canvas, x, rows.straps[number])


def _straps(canvas, plan, strip, rows):
    """Each strap across its net's columns; returns the strap boxes by net."""
    half_metal = strap_reach()
    boxes = {}
    for number, (net, metal) in enumerate(plan.straps):
        xs = [x for index, x in enumerate(strip.columns) if plan.route(index) == number]
        if not xs:
            raise ValueError(f"straps: {net} has no region")
        box = kdb.Box(xs[0] - half_metal, rows.straps[number][0], xs[-1] + half_metal, rows.straps[number][1])
        canvas.box(metal, box.left, box.bottom, box.right, box.top)
        boxes[net] = (metal, box)
    if rows.source:
        xs = [x for index, x in enumerate(strip.columns) if plan.route(index) == "source"]
        box = kdb.Box(xs[0] - half_metal, rows.source[0], xs[-1] + half_metal, rows.source[1])
        canvas.box("met1", box.left, box.bottom, box.right, box.top)
        boxes[plan.source] = ("met1", box)
    return boxes


def end_bars(plan, strip, rows):
    """The met1 bars that join the two gate straps, outside every other met1 shape, as boxes."""
    wired = [x for index, x in enumerate(strip.columns) if plan.route(index) != "tap"]
    gap = strap_reach() + rule("m1.2")
    left, right = wired[0] - gap, wired[-1] + gap
    return (kdb.Box(left - END_BAR_NM, rows.bottom_gate[0], left, rows.gate[1]),
            kdb.Box(right, rows.bottom_gate[0], right + END_BAR_NM, rows.gate[1]))


def _gate_strap(canvas, plan, strip, rows):
    """Active fingers up to a contacted poly bar under the gate strap; returns the strap.

    With two gate ends the fingers run on down to a second bar under the bottom strap, and
    both straps reach out to the end bars.
    """
    ends = [rows.gate] + ([rows.bottom_gate] if rows.bottom_gate else [])
    half = rule("licon.1") // 2
    middles = [(row[0] + row[1]) // 2 for row in ends]
    bottom = middles[1] if rows.bottom_gate else -rule("poly.8")
    for index in plan.active:
        left = strip.gate_left[index]
        canvas.box("poly", left, bottom, left + strip.gate, middles[0])
    centres = [strip.centre(index) for index in plan.active]
    straps = []
    for row, middle in zip(ends, middles):
        bar = _poly_bar(canvas, centres, middle - half, middle + half)
        for x in centres:
            canvas.cuts("mcon", x - half, middle - half, x + half, middle + half)
        canvas.box("met1", bar[0], row[0], bar[2], row[1])
        straps.append(kdb.Box(bar[0], row[0], bar[2], row[1]))
    if rows.bottom_gate:
        bars = end_bars(plan, strip, rows)
        for row in ends:
            canvas.box("met1", bars[0].left, row[0], bars[1].right, row[1])
        for box in bars:
            canvas.box("met1", box.left, box.bottom, box.right, box.top)
    return straps[0]


def _dummy_gates(canvas, plan, strip, rows):
    """Each end's dummies joined by a poly bar under the strip, with li out to the outer body column."""
    half = rule("licon.1") // 2
    active = plan.active
    ends = (range(active[0]), range(active[-1] + 1, len(plan.gates)))
    for indices, column in zip(ends, (strip.columns[0], strip.columns[-1])):
        if not indices:
            continue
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
    rail = kdb.Box(xs[0] - rule("m1.4"), rows.body[0], xs[-1] + rule("ct.1") + rule("m1.4"), rows.body[1])
    canvas.box("met1", rail.left, rail.bottom, rail.right, rail.top)
    return rail


def _implants(canvas, plan, strip, rows):
    diffusion_side, tap_side = ("psdm", "nsdm") if plan.is_p else ("nsdm", "psdm")
    diffusion = rule("n/psd.5a")
    tap = rule("n/psd.5b")
    canvas.box(diffusion_side, -diffusion, rows.implant, strip.length + diffusion, strip.width + diffusion)
    canvas.box(tap_side, -tap, rows.tap[0] - tap, strip.length + tap, rows.implant)
    if plan.is_p:
        well = max(rule("difftap.8"), rule("difftap.10"))
        canvas.box("nwell", -well, rows.tap[0] - well, strip.length + well, strip.width + well)


def draw_plan(canvas, plan: Plan):
    """Draw one strip with its straps, gate, dummies and tap; returns (metal, box) of every net's strap.

    The strip's lower left corner is at the origin.
    """
    layout = strip(plan.w, plan.l, len(plan.gates))
    heights = rows(plan, layout)
    canvas.box("diff", 0, 0, layout.length, layout.width)
    _contact_columns(canvas, plan, layout, heights)
    terminals = _straps(canvas, plan, layout, heights)
    terminals[plan.gate] = ("met1", _gate_strap(canvas, plan, layout, heights))
    _dummy_gates(canvas, plan, layout, heights)
    terminals[plan.body] = ("met1", _body_tap(canvas, layout, heights))
    _implants(canvas, plan, layout, heights)
    return terminals


def draw(mos: Mos, name: str) -> Canvas:
    canvas = Canvas(name)
    terminals = draw_plan(canvas, mos.plan())
    for net in ("G", "D", "S", "B"):
        canvas.port(net, *terminals[net])
    canvas.move_to_origin()
    return canvas


# Poly figures in the extract section of Magic's tech file, in milliohms per square and per
# contact. The section gives each corner variant its own block, and the nominal figures are
# those of the default variant, ().
POLY_SHEET = re.compile(r"^\s*resist\s+\(allpolynonres\)/active\s+(\S+)\s*$", re.MULTILINE)
POLY_CONTACT = re.compile(r"^\s*contact\s+pc,xpc\s+(\S+)\s*$", re.MULTILINE)
EXTRACT_SECTION = re.compile(r"^extract\s*$(.*?)^end\s*$", re.MULTILINE | re.DOTALL)
VARIANTS = re.compile(r"^\s*variants\s+(.*?)\s*$", re.MULTILINE)


def magic_tech(kit=tech.KIT):
    return tech.pdk_root() / kit / "libs.tech" / "magic" / f"{kit}.tech"


def poly_figures(path):
    """Poly sheet resistance (ohm/sq) and one licon on poly (ohm), from Magic's tech file."""
    section = EXTRACT_SECTION.search(Path(path).read_text())
    if not section:
        raise ValueError(f"{path}: no extract section")
    parts = VARIANTS.split(section.group(1))
    nominal = "\n".join([parts[0]] + [block for names, block in zip(parts[1::2], parts[2::2])
                                      if names == "*" or "()" in names.split(",")])
    figures = []
    for name, pattern in (("poly sheet resistance", POLY_SHEET), ("poly contact resistance", POLY_CONTACT)):
        found = set(pattern.findall(nominal))
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} values of the {name} in the default variant, not 1")
        value = found.pop()
        if not value.isdigit() or int(value) == 0:
            raise ValueError(f"{path}: {name} {value!r} is not a whole number of milliohms")
        figures.append(int(value) / 1000)
    return tuple(figures)


@dataclass(frozen=True)
class GateFinger:
    """One active finger's poly in um: its W and L, and the run from the diffusion's edge to
    the near edge of the bar's contact at the top and at the bottom."""

    w: float
    l: float
    top: float
    bottom: float


def gate_finger(mos: Mos) -> GateFinger:
    """The finger as the generator draws it with two gate ends; the top end is the same with one."""
    if not isinstance(mos, Mos):
        raise ValueError(f"mos: {mos!r} is not a Mos")
    plan = replace(mos.plan(), gate_ends=2)
    layout = strip(plan.w, plan.l, len(plan.gates))
    heights = rows(plan, layout)
    top = bar_contact(heights.gate)[0] - layout.width
    bottom = -bar_contact(heights.bottom_gate)[1]
    return GateFinger(layout.width / 1000, layout.gate / 1000, top / 1000, bottom / 1000)


@dataclass(frozen=True)
class GateResistance:
    """Gate resistance of an array in ohm, and the part of it that the fingers' own channel
    width gives, with the gate contacted at the top end and at both ends."""

    one_end: float
    two_ends: float
    distributed_one_end: float
    distributed_two_ends: float


def two_end_finger(top, bottom, line):
    """One finger fed at both ends, through `top` and `bottom` ohm, along a line of `line` ohm.

    The gate current is drawn evenly along the line. The top feeds the share
    f = (bottom + line/2) / (top + bottom + line), and the mean drop along the line, per ampere,
    is f top + f line/2 - line/6. With equal ends R that is (R + line/6)/2.
    """
    share = (bottom + line / 2) / (top + bottom + line)
    return share * top + share * line / 2 - line / 6


def _check_ohms(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: {value!r} is not a resistance above 0 ohm")


def gate_resistance(mos: Mos, sheet, contact) -> GateResistance:
    """Gate resistance of the array by hand, from the poly's sheet resistance (ohm/sq) and one
    licon on poly (ohm).

    Each finger is a line of R_w = sheet W/L, reached through its poly's run to the bar (R_e,
    L wide) and one licon (R_c). From the top alone a finger gives R_c + R_e + R_w/3, and the
    fingers are in parallel. The two-end figure is that of the same array drawn with two ends,
    whatever `mos.gate_ends` is. The straps, mcons and the bars' own poly are left out.
    """
    _check_ohms("sheet", sheet)
    _check_ohms("contact", contact)
    finger = gate_finger(mos)
    line = sheet * finger.w / finger.l
    top = contact + sheet * finger.top / finger.l
    bottom = contact + sheet * finger.bottom / finger.l
    return GateResistance((top + line / 3) / mos.active, two_end_finger(top, bottom, line) / mos.active,
                          line / 3 / mos.active, two_end_finger(0, 0, line) / mos.active)
