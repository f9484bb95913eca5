"""Cells built from library cells placed as child instances and joined by the router."""

from dataclasses import dataclass

import klayout.db as kdb

from islib import route
from islib.current import check_current
from islib.draw import Canvas, nm
from islib.ring import check_net


@dataclass(frozen=True)
class Part:
    """One child instance: its name, the library cell's name and dataclass, and its lower-left corner in um."""

    name: str
    cell_name: str
    cell: object
    at: tuple

    def __post_init__(self):
        check_net("part", self.name)
        if not isinstance(self.at, tuple) or len(self.at) != 2:
            raise ValueError(f"part {self.name}: at {self.at!r} is not (x, y)")
        for value in self.at:
            nm(value)


@dataclass(frozen=True)
class Link:
    """A routed net: the part pins it joins and its DC current in mA at the worst corner."""

    name: str
    pins: tuple
    current: float

    def __post_init__(self):
        check_net("link", self.name)
        if not isinstance(self.pins, tuple) or len(self.pins) < 2:
            raise ValueError(f"link {self.name}: needs a tuple of two or more (part, pin) pairs")
        for pin in self.pins:
            if not isinstance(pin, tuple) or len(pin) != 2:
                raise ValueError(f"link {self.name}: {pin!r} is not a (part, pin) pair")
        check_current(self.current)


@dataclass(frozen=True)
class Assembly:
    """Parts, the links that the router draws, and the part pins that become ports.

    A port is (name, part, pin). Its name may be a link's, which puts the port on that net.
    Every pin of every part must be on a link or a port.
    """

    parts: tuple
    links: tuple
    port_pins: tuple

    def __post_init__(self):
        names = [part.name for part in self.parts]
        if len(set(names)) != len(names):
            raise ValueError(f"parts: a name is given twice in {names}")
        for part in self.parts:
            for other in self.parts:
                if part.cell_name == other.cell_name and part.cell != other.cell:
                    raise ValueError(f"parts {part.name} and {other.name} give cell {part.cell_name} "
                                     f"two different dataclasses")
        links = {link.name: link for link in self.links}
        if len(links) != len(self.links):
            raise ValueError("links: a name is given twice")
        for name, part_name, pin in self.port_pins:
            if name in links and (part_name, pin) not in links[name].pins:
                raise ValueError(f"port {name} is on {part_name}.{pin}, which link {name} does not join")
            count = sum(1 for other, _, _ in self.port_pins if other == name)
            if count > 1 and name not in links:
                raise ValueError(f"port {name} is on {count} pins that no link joins")
        self.pin_nets()

    def part(self, name):
        for part in self.parts:
            if part.name == name:
                return part
        raise ValueError(f"no part {name!r} (parts: {', '.join(part.name for part in self.parts)})")

    def pin_nets(self):
        """The net of every part pin, from the links and the ports."""
        nets = {}

        def join(net, part_name, pin):
            part = self.part(part_name)
            if pin not in part.cell.ports:
                raise ValueError(f"part {part_name} ({part.cell_name}) has no pin {pin!r}")
            if nets.get((part_name, pin), net) != net:
                raise ValueError(f"pin {part_name}.{pin} is on both {nets[part_name, pin]} and {net}")
            nets[part_name, pin] = net

        for link in self.links:
            for part_name, pin in link.pins:
                join(link.name, part_name, pin)
        for name, part_name, pin in self.port_pins:
            join(name, part_name, pin)
        for part in self.parts:
            loose = [pin for pin in part.cell.ports if (part.name, pin) not in nets]
            if loose:
                raise ValueError(f"part {part.name}: pin {', '.join(loose)} is on no link or port")
        return nets

    @property
    def ports(self):
        found = []
        for name, _, _ in self.port_pins:
            if name not in found:
                found.append(name)
        return found


def draw(assembly: Assembly, name: str, draw_cell, pads=()) -> Canvas:
    return place_and_route(assembly, name, draw_cell, pads)[0]


def place_and_route(assembly: Assembly, name: str, draw_cell, pads=()):
    """The drawn assembly and the routes of its nets.

    A pad is (net, box in um, current in mA), a met4 square in the top cell. It joins the link
    of its name at the link's current, or else the part pin that carries the port of its name
    at the pad's current, and that port goes on the pad.
    """
    canvas = Canvas(name)
    pins = {}
    for part in assembly.parts:
        child = draw_cell(part.cell_name, part.cell)
        pins[part.name] = canvas.instance(child, kdb.Trans(nm(part.at[0]), nm(part.at[1])))

    def terminal(part_name, pin):
        metal, box = pins[part_name][pin][0]
        return route.Terminal(metal, tuple(value / 1000 for value in (box.left, box.bottom, box.right, box.top)))

    nets = {link.name: (link.current, [terminal(*pin) for pin in link.pins]) for link in assembly.links}
    padded = {}
    for net, box, current in pads:
        if net in padded:
            raise ValueError(f"pad {net}: the net has a pad already")
        if net not in nets:
            pin = next(((part_name, pin) for port, part_name, pin in assembly.port_pins if port == net), None)
            if pin is None:
                raise ValueError(f"pad {net}: no link or port of that name")
            nets[net] = (current, [terminal(*pin)])
        canvas.box("met4", *(nm(value) for value in box))
        nets[net][1].append(route.Terminal("met4", box))
        padded[net] = box
    routes = route.route(canvas, [route.Net(net, tuple(terminals), current)
                                  for net, (current, terminals) in nets.items()])
    for port, part_name, pin in assembly.port_pins:
        if port in canvas.pins:
            continue
        if port in padded:
            canvas.port(port, "met4", kdb.Box(*(nm(value) for value in padded[port])))
        else:
            metal, box = pins[part_name][pin][0]
            canvas.port(port, metal, box)
    canvas.move_to_origin()
    return canvas, routes


def netlist(assembly: Assembly, name: str, body) -> str:
    """Every distinct part cell's subcircuit, then the assembly's, which instantiates them."""
    nets = assembly.pin_nets()
    blocks, seen = [], set()
    for part in assembly.parts:
        if part.cell_name not in seen:
            seen.add(part.cell_name)
            blocks.append(body(part.cell_name, part.cell))
    lines = [f"X{part.name} {' '.join(nets[part.name, pin] for pin in part.cell.ports)} {part.cell_name}"
             for part in assembly.parts]
    blocks.append(body(name, None, ports=assembly.ports, lines=lines))
    return "\n".join(blocks)
