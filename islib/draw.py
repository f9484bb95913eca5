"""Drawing helpers on klayout.db, in integer nanometres."""

import klayout.db as kdb

from islib.tech import DBU, GRID, LAYERS, RULES

NM_GRID = round(GRID / DBU)

# size and spacing rule of each cut layer
CUTS = {"licon": ("licon.1", "licon.2"), "mcon": ("ct.1", "ct.2"), "via": ("via.1a", "via.2"),
        "via2": ("via2.1a", "via2.2"), "via3": ("via3.1", "via3.2")}


def nm(value_um):
    """A length in um as whole nanometres on the manufacturing grid."""
    value = round(value_um / DBU)
    if value % NM_GRID:
        raise ValueError(f"{value_um} um is off the {GRID} um grid")
    return value


def rule(name):
    return nm(RULES[name])


def floor_grid(value):
    return value - value % NM_GRID


def cut_positions(start, stop, size, space):
    """Lower edges of the most cuts of `size` at `space` that fit in [start, stop], centred."""
    count = (stop - start + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    first = start + floor_grid((stop - start - span) // 2)
    return [first + index * (size + space) for index in range(count)]


class Canvas:
    """One klayout.db cell with layer lookup, boxes, cut arrays and port labels."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.pins = {}
        self._layers = {}

    def layer(self, name):
        if name not in self._layers:
            layer, datatype = LAYERS[name]
            self._layers[name] = self.layout.layer(layer, datatype)
        return self._layers[name]

    def box(self, layer, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty {layer} box {left},{bottom},{right},{top}")
        for value in (left, bottom, right, top):
            if value % NM_GRID:
                raise ValueError(f"{layer} box edge {value} nm is off grid")
        shape = kdb.Box(left, bottom, right, top)
        self.cell.shapes(self.layer(layer)).insert(shape)
        return shape

    def cuts(self, cut, left, bottom, right, top):
        """The most cuts of one layer that fit in a box at the kit's size and spacing, centred.

        Returns the lower edges of the columns and of the rows. A box that holds no cut is refused.
        """
        size, space = (rule(name) for name in CUTS[cut])
        xs = cut_positions(left, right, size, space)
        ys = cut_positions(bottom, top, size, space)
        if not xs or not ys:
            raise ValueError(f"no {cut} fits in {left},{bottom},{right},{top}")
        for x in xs:
            for y in ys:
                self.box(cut, x, y, x + size, y + size)
        return xs, ys

    def port(self, name, metal, box):
        """Pin shape and text label over metal that is already drawn, in the top cell."""
        if (self.region(metal) & kdb.Region(box)).area() != box.area():
            raise ValueError(f"pin {name}: {box} is not covered by {metal}")
        self.box(f"{metal}_pin", box.left, box.bottom, box.right, box.top)
        self.cell.shapes(self.layer(f"{metal}_label")).insert(kdb.Text(name, kdb.Trans(box.center())))
        self.pins.setdefault(name, []).append((metal, kdb.Box(box)))

    def place(self, other, trans):
        """Copy every shape of another canvas, moved by `trans`, but none of its pins."""
        for name, index in other._layers.items():
            target = self.cell.shapes(self.layer(name))
            for shape in other.cell.shapes(index).each():
                target.insert(shape, trans)

    def instance(self, other, trans):
        """Place another canvas's cell as a child instance, moved by `trans`, and return its pins there.

        The child keeps its own cell name and labels, and one copy serves every instance of it.
        """
        name = other.cell.name
        child = self.layout.cell(name)
        if child is None:
            child = self.layout.create_cell(name)
            child.copy_tree(other.cell)
        self.cell.insert(kdb.CellInstArray(child.cell_index(), trans))
        return {pin: [(metal, box.transformed(trans)) for metal, box in shapes]
                for pin, shapes in other.pins.items()}

    def region(self, layer):
        return kdb.Region(self.cell.begin_shapes_rec(self.layer(layer)))

    def bbox(self):
        return self.cell.bbox()

    def move_to_origin(self):
        """Shift every shape and pin so that the bounding box starts at 0,0."""
        box = self.cell.bbox()
        shift = kdb.Trans(-box.left, -box.bottom)
        self.cell.transform(shift)
        for name, shapes in self.pins.items():
            self.pins[name] = [(metal, shape.transformed(shift)) for metal, shape in shapes]

    def write(self, path):
        self.layout.write(str(path))
