"""Current mirror on one MOS strip, placed by islib.placement."""

from dataclasses import dataclass

from islib import tech
from islib.draw import Canvas
from islib.mos import Plan, check_device, draw_plan
from islib.params import check_choice, check_int
from islib.placement import PATTERNS, place


@dataclass(frozen=True)
class Mirror:
    """A diode-connected input (A units) and an output (B units) on one strip.

    Every unit has an even number of fingers, so that it starts and ends on the source and
    its drain regions are its own. Sources, body and dummies all sit on one rail.
    """

    device: str
    w: float
    l: float
    fingers: int
    ratio: tuple
    pattern: str
    dummies: int = 1
    kit: str = tech.KIT

    def __post_init__(self):
        check_device(self)
        check_int("fingers", self.fingers, 2, 32)
        if self.fingers % 2:
            raise ValueError(f"fingers: {self.fingers} per unit is odd; a unit needs an even count "
                             f"to keep its drain to itself")
        check_choice("pattern", self.pattern, PATTERNS)
        check_int("dummies", self.dummies, 1, 4)
        place(self.ratio, self.pattern, self.dummies)

    @property
    def row(self):
        return place(self.ratio, self.pattern, self.dummies)[0]

    @property
    def is_p(self):
        return self.device.startswith("pfet")

    @property
    def rail(self):
        return "VDD" if self.is_p else "VSS"

    @property
    def ports(self):
        return ["IN", "OUT", self.rail]

    def plans(self):
        return (self.plan(),)

    def plan(self):
        rail = self.rail
        regions, gates, labels = [rail], [], []
        for label in self.row:
            if label == "D":
                regions.append(rail)
                gates.append(rail)
                labels.append("D")
                continue
            drain = "IN" if label == "A" else "OUT"
            for finger in range(self.fingers):
                regions.append(drain if finger % 2 == 0 else rail)
                gates.append("IN")
                labels.append(label)
        return Plan(self.device, self.w, self.l, tuple(regions), tuple(gates), tuple(labels),
                    body=rail, source=rail, straps=(("OUT", "met2"),))


def draw(mirror: Mirror, name: str) -> Canvas:
    canvas = Canvas(name)
    terminals = draw_plan(canvas, mirror.plan())
    for net in mirror.ports:
        canvas.port(net, *terminals[net])
    canvas.move_to_origin()
    return canvas
