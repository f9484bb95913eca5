"""CMOS inverter pair: an nfet and a pfet array with a shared drain, gates joined or split."""

from dataclasses import dataclass

import klayout.db as kdb

from islib.draw import Canvas, floor_grid, rule
from islib.mos import STRAP_NM, Mos, Plan, draw_plan, region_nets, strip, via_in_strap
from islib.params import check_choice


GATES = ("joined", "split")


@dataclass(frozen=True)
class InverterPair:
    """Joined gates share one input, IN. Split gates give each half its own, INN and INP,
    so that each can be coupled and biased on its own."""

    n: Mos
    p: Mos
    gates: str = "joined"

    def __post_init__(self):
        for field, want in (("n", "nfet"), ("p", "pfet")):
            value = getattr(self, field)
            if not isinstance(value, Mos) or not value.device.startswith(want):
                raise ValueError(f"{field}: {value!r} is not a {want} Mos")
            if value.gate_ends != 1:
                raise ValueError(f"{field}: gate_ends is {value.gate_ends}, but an inverter's sources run "
                                 f"down to its rail, so its gate is strapped at one end only")
        if self.n.kit != self.p.kit:
            raise ValueError(f"p: kit {self.p.kit!r} differs from the nfet's {self.n.kit!r}")
        check_choice("gates", self.gates, GATES)

    @property
    def inputs(self):
        """Gate net of each half."""
        if self.gates == "joined":
            return {"n": "IN", "p": "IN"}
        return {"n": "INN", "p": "INP"}

    @property
    def ports(self):
        return sorted(set(self.inputs.values())) + ["OUT", "VDD", "VSS"]

    def plans(self):
        return (self.plan("n"), self.plan("p"))

    def plan(self, half):
        """One half's strip: sources and dummies on its rail, drains on OUT, gates on its input."""
        check_choice("half", half, ("n", "p"))
        mos = self.n if half == "n" else self.p
        rail = "VSS" if half == "n" else "VDD"
        regions = tuple({"S": rail, "B": rail, "D": "OUT"}[net] for net in region_nets(mos))
        gates = tuple(rail if mos.is_dummy(index) else self.inputs[half] for index in range(mos.gates))
        labels = tuple(half.upper() + ("D" if net == rail else "") for net in gates)
        return Plan(mos.device, mos.w, mos.l, regions, gates, labels,
                    body=rail, source=rail, straps=(("OUT", "met1"),))


def _gate_gap(gates):
    """Centre to centre distance of the two gate straps.

    Joined straps only keep their cuts and li apart. Split ones also keep their poly bars,
    met1 and npc apart, and the npc is spaced rather than merged to keep the gap simple.
    """
    gap = rule("licon.1") + max(rule("licon.2"), rule("ct.2"), rule("li.3"))
    if gates == "joined":
        return gap
    bar = rule("licon.1") + 2 * rule("licon.8a")
    npc = rule("licon.1") + 2 * rule("licon.15")
    return max(gap, bar + rule("poly.2"), STRAP_NM + rule("m1.2"), npc + rule("npc.2"))


def draw(pair: InverterPair, name: str) -> Canvas:
    """The nfet at the bottom, the pfet mirrored above it, gate straps face to face between.

    Met2 columns join the two drain straps across the gate straps.
    """
    inputs = pair.inputs
    plans = {half: pair.plan(half) for half in ("n", "p")}
    strips = {half: strip(plan.w, plan.l, len(plan.gates)) for half, plan in plans.items()}
    halves, terminals = {}, {}
    for half, plan in plans.items():
        halves[half] = Canvas(f"{name}_{half}")
        terminals[half] = draw_plan(halves[half], plan)

    # centre the shorter strip under the longer one
    longest = max(item.length for item in strips.values())
    shift = {half: floor_grid((longest - item.length) // 2) for half, item in strips.items()}
    gate_n = terminals["n"][inputs["n"]][1].center().y
    gate_p = terminals["p"][inputs["p"]][1].center().y
    moves = {"n": kdb.Trans(shift["n"], 0),
             "p": kdb.Trans(kdb.Trans.M0, kdb.Vector(shift["p"], gate_n + _gate_gap(pair.gates) + gate_p))}

    canvas = Canvas(name)
    placed = {}
    for half in plans:
        canvas.place(halves[half], moves[half])
        placed[half] = {net: (metal, box.transformed(moves[half])) for net, (metal, box) in terminals[half].items()}

    # Joined gate straps and poly bars over the span they share. The bars are closer than
    # poly.2, so they must be one shape.
    gate_boxes = [placed[half][inputs[half]][1] for half in plans]
    if pair.gates == "joined":
        left = max(box.left for box in gate_boxes)
        right = min(box.right for box in gate_boxes)
        canvas.box("met1", left, gate_boxes[0].bottom, right, gate_boxes[1].top)
        canvas.box("poly", left, gate_boxes[0].center().y, right, gate_boxes[1].center().y)

    # Met2 columns at the drain columns of the half that has fewer, each with a via in both
    # drain straps. A strap is lengthened wherever a via lands near or beyond its end, which
    # is safe because nothing else on met1 shares its row.
    drains = {half: [x + shift[half] for index, x in enumerate(strips[half].columns)
                     if plans[half].regions[index] == "OUT"] for half in plans}
    xs = min(drains.values(), key=len)
    straps = [placed[half]["OUT"][1] for half in plans]
    half_column = STRAP_NM // 2
    columns = []
    for x in xs:
        column = kdb.Box(x - half_column, straps[0].bottom, x + half_column, straps[1].top)
        canvas.box("met2", column.left, column.bottom, column.right, column.top)
        columns.append(column)
        for strap in straps:
            canvas.box("met1", min(x, strap.left), strap.bottom, max(x, strap.right), strap.top)
            via_in_strap(canvas, x, (strap.bottom, strap.top))

    for half in plans:
        if inputs[half] not in canvas.pins:
            canvas.port(inputs[half], *placed[half][inputs[half]])
    canvas.port("OUT", "met2", columns[len(columns) // 2])
    canvas.port("VDD", *placed["p"]["VDD"])
    canvas.port("VSS", *placed["n"]["VSS"])
    canvas.move_to_origin()
    return canvas
