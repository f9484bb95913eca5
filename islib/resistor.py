"""Interdigitated precision poly-resistor array: the ResistorArray dataclass and its klayout.db generator."""

from dataclasses import dataclass
from fractions import Fraction

from islib import tech
from islib.draw import Canvas, cut_positions, floor_grid, nm, rule
from islib.params import check_choice, check_int, snapped_length
from islib.placement import spread

MAX_RESISTORS = 4
MAX_SEGMENTS = 16
MAX_DUMMIES = 4

# Magic reads a head as the poly outside the 66/13 marker, grown 0.08 um back into it,
# and extracts l as the marker's length. The slots start 0.08 um outside the marker to
# keep licon off it (x.10), and the head Magic reads is then 2.24 um, over its 2.16 um.
SLOT_OFFSET_NM = 80


def check_segments(segments):
    if not isinstance(segments, tuple) or not 1 <= len(segments) <= MAX_RESISTORS:
        raise ValueError(f"segments: {segments!r} is not a tuple of 1 to {MAX_RESISTORS} segment counts "
                         f"such as (1, 2, 4)")
    for count in segments:
        if isinstance(count, bool) or not isinstance(count, int):
            raise ValueError(f"segments: {segments!r} holds {count!r}, not a whole number "
                             f"(limit 1 to {MAX_SEGMENTS})")
        if not 1 <= count <= MAX_SEGMENTS:
            raise ValueError(f"segments: {segments!r} holds {count}, outside the limit 1 to {MAX_SEGMENTS}")


def arrange(segments, dummies):
    """Segment row for `segments`, left to right: resistor numbers from 1, and D for a dummy.

    The left half spreads each resistor's half count, the fewest first, over the places
    still free. The right half mirrors it, and a resistor with an odd count takes the centre.
    """
    odd = [number for number, count in enumerate(segments, 1) if count % 2]
    if len(odd) > 1:
        doubled = tuple(2 * count for count in segments)
        hint = f"use {doubled} at half the length"
        if max(doubled) > MAX_SEGMENTS:
            hint = f"{doubled} would be needed, over the limit of {MAX_SEGMENTS}"
        raise ValueError(f"segments: {segments} has {len(odd)} odd counts, but only one resistor can "
                         f"take the centre; {hint}")

    halves = {number: count // 2 for number, count in enumerate(segments, 1)}
    free = list(range(sum(halves.values())))
    left = [None] * len(free)
    for number in sorted((number for number in halves if halves[number]), key=lambda n: (halves[n], n)):
        chosen = [free[index] for index in spread(len(free), halves[number])]
        for place in chosen:
            left[place] = number
        free = [place for place in free if place not in chosen]
    row = left + odd + left[::-1]
    return ("D",) * dummies + tuple(row) + ("D",) * dummies


def check_order(order, segments, dummies):
    """Hold a segment row to the array's rule and return the segment count of each resistor.

    The row carries `dummies` D at each end and none inside, each resistor's number as
    often as its count, and every resistor's centroid on the centre of the row.
    """
    check_segments(segments)
    check_int("dummies", dummies, 0, MAX_DUMMIES)
    numbers = range(1, len(segments) + 1)
    if not isinstance(order, (tuple, list)) or any(
            label != "D" and (isinstance(label, bool) or label not in numbers) for label in order):
        raise ValueError(f"order: {order!r} is not a row of resistor numbers 1 to {len(segments)} and D")
    ends = list(order[:dummies]) + list(order[len(order) - dummies:])
    inner = order[dummies:len(order) - dummies]
    if len(order) <= 2 * dummies or ends != ["D"] * 2 * dummies or "D" in inner:
        raise ValueError(f"order: {' '.join(map(str, order))} does not have exactly {dummies} "
                         f"dummies at each end and none inside")

    counts = tuple(list(inner).count(number) for number in numbers)
    if counts != tuple(segments):
        raise ValueError(f"order: {' '.join(map(str, order))} places {counts} segments for {segments}")

    centre = Fraction(len(order) - 1, 2)
    for number in numbers:
        places = [index for index, label in enumerate(order) if label == number]
        centroid = Fraction(sum(places), len(places))
        if centroid != centre:
            raise ValueError(f"order: {' '.join(map(str, order))} puts the centroid of resistor {number} "
                             f"at place {float(centroid)}, not the centre {float(centre)}")
    return counts


@dataclass(frozen=True)
class ResistorArray:
    """Series resistors of one width and segment length, interdigitated in one row."""

    device: str
    w: float
    l: float
    segments: tuple
    dummies: int = 1
    kit: str = tech.KIT

    def __post_init__(self):
        check_choice("device", self.device, tech.RESISTORS)
        if isinstance(self.w, bool) or not isinstance(self.w, (int, float)) or tech.snap(self.w) not in tech.RES_WIDTHS:
            widths = ", ".join(str(width) for width in tech.RES_WIDTHS)
            raise ValueError(f"w: {self.w!r} um is not one of the kit's widths {widths} um")
        object.__setattr__(self, "w", tech.snap(self.w))
        object.__setattr__(self, "l", snapped_length("l", self.l, *tech.RES_L_RANGE))
        if not isinstance(self.kit, str):
            raise ValueError(f"kit: {self.kit!r} is not a kit name")
        tech.check_kit(self.kit)
        check_segments(self.segments)
        check_int("dummies", self.dummies, 0, MAX_DUMMIES)
        check_order(self.order, self.segments, self.dummies)

    @property
    def order(self):
        return arrange(self.segments, self.dummies)

    @property
    def model(self):
        """The kit's subcircuit for this width, which is the one Magic extracts."""
        base, _ = tech.RESISTORS[self.device]
        return f"{base}_{self.w:.2f}".replace(".", "p")

    @property
    def implant(self):
        return tech.RESISTORS[self.device][1]

    def terminals(self, number):
        if len(self.segments) == 1:
            return "A", "B"
        return f"A{number}", f"B{number}"

    @property
    def ports(self):
        return [name for number in range(1, len(self.segments) + 1) for name in self.terminals(number)] + ["VSS"]

    def nets(self):
        """(r0, r1) of every segment in drawing order; both are VSS on a dummy."""
        seen = {}
        pairs = []
        for label in self.order:
            if label == "D":
                pairs.append(("VSS", "VSS"))
                continue
            index = seen.get(label, 0) + 1
            seen[label] = index
            first, last = self.terminals(label)
            r0 = first if index == 1 else f"R{label}_{index - 1}"
            r1 = last if index == self.segments[label - 1] else f"R{label}_{index}"
            pairs.append((r0, r1))
        return pairs

    def instances(self):
        """One kit resistor per drawn segment, dummies included, in drawing order."""
        lines = []
        counts = {}
        for label, (r0, r1) in zip(self.order, self.nets()):
            stem = "D" if label == "D" else f"R{label}_"
            counts[stem] = counts.get(stem, 0) + 1
            lines.append(f"X{stem}{counts[stem]} {r0} {r1} VSS {self.model} l={self.l:g}")
        return lines


@dataclass(frozen=True)
class Frame:
    """Sizes in nm of one segment and the row. x runs from the first segment's left edge, y
    from the lower end of the markers."""

    width: int
    length: int
    head: int
    pitch: int
    segments: int
    slots: tuple        # left edges of the slots in a head, from the segment's left edge
    pad: int            # height of the mcon row beyond every head
    track: int          # height of a met2 track
    tap: int

    def left(self, place):
        return place * self.pitch

    @property
    def right(self):
        return self.left(self.segments - 1) + self.width

    def contact(self, place):
        """x extent of the li and met1 over a head: the slots with li.5 either side."""
        x = self.left(place)
        return x + self.slots[0] - rule("li.5"), x + self.slots[-1] + rule("licon.1b") + rule("li.5")

    def tap_columns(self):
        """Left edges of the two tap strips."""
        space = rule("poly.9")
        return -space - self.tap, self.right + space

    def pad_span(self, end):
        """(bottom, top) of the mcon row just beyond the poly at the "top" or "bottom" end."""
        if end == "top":
            bottom = self.length + self.head
            return bottom, bottom + self.pad
        return -self.head - self.pad, -self.head

    def track_span(self, end, index):
        """(bottom, top) of met2 track `index` counted outwards from the mcon row."""
        step = self.track + rule("m2.2")
        if end == "top":
            bottom = self.length + self.head + self.pad + index * step
            return bottom, bottom + self.track
        top = -self.head - self.pad - index * step
        return top - self.track, top


def frame(array: ResistorArray) -> Frame:
    width = nm(array.w)
    border = rule("licon.8a")
    slots = cut_positions(border, width - border, rule("licon.1b"), rule("licon.2c"))
    if len(slots) != tech.RES_WIDTHS[array.w]:
        raise ValueError(f"w: {array.w} um holds {len(slots)} slots, not the kit's {tech.RES_WIDTHS[array.w]}")
    head = SLOT_OFFSET_NM + rule("licon.1c") + border
    return Frame(width, nm(array.l), head, width + rule("poly.2"), len(array.order), tuple(slots),
                 rule("ct.1") + 2 * rule("m1.5"), rule("via.1a") + 2 * rule("m2.4"),
                 rule("licon.1") + 2 * rule("licon.5c"))


@dataclass(frozen=True)
class Piece:
    """One met2 shape on a track: a series link or a terminal pad."""

    net: str
    end: str
    places: tuple       # segments whose head at this end lands on the piece
    left: int
    right: int


def pieces(array: ResistorArray, frame: Frame):
    """Every met2 piece at both ends.

    A resistor starts at the lower head of its leftmost segment and runs left to right,
    so its links alternate top and bottom.
    """
    found = []

    def add(net, end, places):
        extents = [frame.contact(place) for place in places]
        found.append(Piece(net, end, tuple(places), min(e[0] for e in extents), max(e[1] for e in extents)))

    order = array.order
    for number in range(1, len(array.segments) + 1):
        places = [index for index, label in enumerate(order) if label == number]
        first, last = array.terminals(number)
        add(first, "bottom", places[:1])
        for link, (this, that) in enumerate(zip(places, places[1:]), 1):
            add(f"R{number}_{link}", "top" if link % 2 else "bottom", [this, that])
        add(last, "top" if len(places) % 2 else "bottom", places[-1:])
    return found


def assign_tracks(found):
    """Track of every piece, by greedy interval colouring at each end: pieces are taken by
    their left edge and each goes on the innermost track where it keeps m2.2 from the last one."""
    tracks = {}
    for end in ("bottom", "top"):
        last = []
        for piece in sorted((p for p in found if p.end == end), key=lambda p: (p.left, p.right)):
            for index, right in enumerate(last):
                if right + rule("m2.2") <= piece.left:
                    break
            else:
                index = len(last)
                last.append(None)
            last[index] = piece.right
            tracks[piece] = index
    return tracks


def tap_metal_x(frame, tap_left):
    middle = tap_left + frame.tap // 2
    half = max(rule("ct.1") // 2 + rule("m1.4"), rule("via.1a") // 2 + rule("via.4a"))
    return middle - half, middle + half


def _segment(canvas, frame, place):
    left = frame.left(place)
    right = left + frame.width
    canvas.box("poly", left, -frame.head, right, frame.length + frame.head)
    canvas.box("poly_res", left, 0, right, frame.length)
    slot, long = rule("licon.1b"), rule("licon.1c")
    for bottom in (-SLOT_OFFSET_NM - long, frame.length + SLOT_OFFSET_NM):
        for x in frame.slots:
            canvas.box("licon", left + x, bottom, left + x + slot, bottom + long)


def _head(canvas, frame, place, end, depth):
    """li from a head to its mcon row, and met1 from the row out to the outermost of `depth` tracks."""
    left, right = frame.contact(place)
    bottom, top = frame.pad_span(end)
    outer = frame.track_span(end, depth - 1)
    if end == "top":
        canvas.box("li", left, frame.length, right, top)
        canvas.box("met1", left, bottom, right, outer[1])
    else:
        canvas.box("li", left, bottom, right, 0)
        canvas.box("met1", left, outer[0], right, top)
    middle = (bottom + top) // 2
    half = rule("ct.1") // 2
    canvas.cuts("mcon", left + rule("m1.4"), middle - half, right - rule("m1.4"), middle + half)


def _vias(canvas, left, right, track):
    """One row of vias across `left`..`right` in the middle of a met2 track."""
    inset = max(rule("via.5a"), rule("m2.5"))
    canvas.cuts("via", left + inset, track[0] + rule("m2.4"), right - inset, track[1] - rule("m2.4"))


def _tap(canvas, frame, tap_left, reach):
    """p+ tap strip beside the row over the height of the poly, with its met1 column
    stretched over every y in `reach`."""
    bottom, top = -frame.head, frame.length + frame.head
    canvas.box("tap", tap_left, bottom, tap_left + frame.tap, top)
    _, ys = canvas.cuts("licon", tap_left + rule("licon.5c"), bottom + rule("licon.7"),
                        tap_left + frame.tap - rule("licon.5c"), top - rule("licon.7"))
    x = tap_left + rule("licon.5c")
    first, last = ys[0], ys[-1] + rule("licon.1")
    canvas.box("li", x, first - rule("li.5"), x + rule("licon.1"), last + rule("li.5"))
    _, ys = canvas.cuts("mcon", x, first, x + rule("licon.1"), last)
    metal_left, metal_right = tap_metal_x(frame, tap_left)
    canvas.box("met1", metal_left, min(*reach, ys[0] - rule("m1.5")),
               metal_right, max(*reach, ys[-1] + rule("ct.1") + rule("m1.5")))


def _implants(canvas, frame, implant, taps):
    poly = (0, -frame.head, frame.right, frame.length + frame.head)
    around = rule("rpm.5")
    canvas.box("npc", poly[0] - around, poly[1] - around, poly[2] + around, poly[3] + around)

    # rpm or urpm at rpm.3 round the poly, widened about its centre to rpm.1a
    box = [poly[0] - rule("rpm.3"), poly[1] - rule("rpm.3"), poly[2] + rule("rpm.3"), poly[3] + rule("rpm.3")]
    for low, high in ((0, 2), (1, 3)):
        short = rule("rpm.1a") - (box[high] - box[low])
        if short > 0:
            box[low] -= floor_grid(short // 2)
            box[high] = box[low] + rule("rpm.1a")
    canvas.box(implant, *box)

    # One psdm over the resistors and both taps: separate ones would sit closer than n/psd.2.
    tap = rule("n/psd.5b")
    canvas.box("psdm", taps[0] - tap, poly[1] - max(tap, rule("rpm.4")),
               taps[1] + frame.tap + tap, poly[3] + max(tap, rule("rpm.4")))


def draw(array: ResistorArray, name: str) -> Canvas:
    canvas = Canvas(name)
    layout = frame(array)
    for place in range(layout.segments):
        _segment(canvas, layout, place)

    # Every head, dummies too, gets the same li stub, mcon row and met1 out to the outermost
    # track at either end. li is about 100 times met1's sheet resistance, so a head whose li
    # ran out to a deeper track would carry several ohms more than its neighbours.
    found = pieces(array, layout)
    tracks = assign_tracks(found)
    depth = max(tracks.values()) + 1
    for place in range(layout.segments):
        for end in ("bottom", "top"):
            _head(canvas, layout, place, end, depth)

    # links and terminals on met2
    boxes = {}
    for piece in found:
        track = layout.track_span(piece.end, tracks[piece])
        boxes[piece] = canvas.box("met2", piece.left, track[0], piece.right, track[1])
        for place in piece.places:
            _vias(canvas, *layout.contact(place), track)

    # VSS: met1 from each tap over its own dummies only, and a met2 strap from tap to tap
    # beyond the outermost bottom track, so no VSS met1 passes over an active head.
    taps = layout.tap_columns()
    strap_track = layout.track_span("bottom", depth)
    columns = [tap_metal_x(layout, tap) for tap in taps]
    half = rule("via.1a") // 2
    middles = [(left + right) // 2 for left, right in columns]
    strap = canvas.box("met2", middles[0] - half - rule("m2.5"), strap_track[0],
                       middles[1] + half + rule("m2.5"), strap_track[1])
    dummies = [place for place, label in enumerate(array.order) if label == "D"]
    sides = (dummies[:array.dummies], dummies[array.dummies:])
    for tap_left, (metal_left, metal_right), middle, side in zip(taps, columns, middles, sides):
        _vias(canvas, middle - half - rule("via.5a"), middle + half + rule("via.5a"), strap_track)
        reach = [strap_track[0] + rule("m2.4") - rule("via.5a")]
        for end in ("bottom", "top") if side else ():
            bottom, top = layout.pad_span(end)
            extents = [layout.contact(place) for place in side] + [(metal_left, metal_right)]
            canvas.box("met1", min(e[0] for e in extents), bottom, max(e[1] for e in extents), top)
            reach += [bottom, top]
        _tap(canvas, layout, tap_left, reach)
    _implants(canvas, layout, array.implant, taps)

    for piece in found:
        if piece.net in array.ports:
            canvas.port(piece.net, "met2", boxes[piece])
    canvas.port("VSS", "met2", strap)
    canvas.move_to_origin()
    return canvas
