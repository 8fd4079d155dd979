# Drawing helpers

from dataclasses import dataclass

import klayout.db as db


class LayoutError(ValueError):
    pass


def nm(value):
    """um to whole nm, the database unit."""
    return int(round(value * 1000))


class Rules:
    """The kit's rules in nm (areas in nm2), read from its layout module."""

    def __init__(self, kit):
        self.kit = kit
        for name in dir(kit):
            value = getattr(kit, name)
            if name.isupper() and isinstance(value, float):
                setattr(self, name, int(round(value * 1e6)) if name.endswith("_AREA") else nm(value))
        self.LAYERS, self.LABELS, self.PINS = kit.LAYERS, kit.LABELS, kit.PINS

    def snap(self, value):
        """Round down to the manufacturing grid."""
        return value - value % self.GRID

    def snap_up(self, value):
        return -self.snap(-value)


@dataclass
class Pin:
    """A terminal brought up on metal 2: a stub of width STUB at x, from y upward."""
    net: str
    x: int
    y: int


class Sheet:
    """One cell, drawn in nm on the kit's named layers."""

    def __init__(self, layout, name, rules):
        self.layout, self.rules = layout, rules
        self.cell = layout.create_cell(name)
        self._indexes = {}

    def index(self, name, table=None):
        key = (name, id(table))
        if key not in self._indexes:
            self._indexes[key] = self.layout.layer(*(table or self.rules.LAYERS)[name])
        return self._indexes[key]

    def box(self, layer, x0, y0, x1, y1):
        if x1 < x0:
            x0, x1 = x1, x0
        if y1 < y0:
            y0, y1 = y1, y0
        self.cell.shapes(self.index(layer)).insert(db.Box(x0, y0, x1, y1))

    def centred(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)

    def region(self, layer, region):
        self.cell.shapes(self.index(layer)).insert(region)

    def text(self, metal, text, x, y):
        self.cell.shapes(self.index(metal, self.rules.LABELS)).insert(db.Text(text, db.Trans(x, y)))

    def label(self, metal, text, x, y, pin_box):
        """A port: its pin shape and its name."""
        self.cell.shapes(self.index(metal, self.rules.PINS)).insert(db.Box(*pin_box))
        self.text(metal, text, x, y)

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(x, y)))


def spread(start, stop, size, pitch):
    """Lower edges of as many squares of size as fit in [start, stop] at pitch, centred on the grid of 5 nm."""
    if stop - start < size:
        return []
    count = (stop - start - size) // pitch + 1
    used = (count - 1) * pitch + size
    first = start + (stop - start - used) // 2
    first -= first % 5
    return [first + index * pitch for index in range(count)]
