# MIM capacitor

import math
from dataclasses import dataclass

from .draw import LayoutError, Sheet, nm, spread


@dataclass
class Pieces:
    """Equal capm rectangles, in nm, that add up to the capacitor."""
    width: int
    length: int
    count: int


@dataclass
class DrawnMim:
    sheet: Sheet
    plate: tuple     # metal 3 bottom plate, x0 y0 x1 y1
    capm: tuple      # bounding box of the capm pieces
    pieces: Pieces


def pieces(width, length, rules):
    """Split a width by length um capacitor into pieces no larger than the kit allows a side."""
    across = math.ceil(nm(width) / rules.CAPM_MAX_SIDE)
    along = math.ceil(nm(length) / rules.CAPM_MAX_SIDE)
    piece_width = _on_grid(nm(width) / across, rules)
    piece_length = _on_grid(nm(length) / along, rules)
    if min(piece_width, piece_length) < rules.CAPM_WIDTH:
        raise LayoutError(f"a MIM of {width:g} x {length:g} um is narrower than {rules.CAPM_WIDTH / 1000:g} um")
    return Pieces(piece_width, piece_length, across * along)


def _on_grid(value, rules):
    return int(round(value / rules.GRID)) * rules.GRID


def extent(parts, columns, rules):
    """Width and length of the bottom plate for pieces in rows of columns, and the end of the first row's metal 4."""
    columns = min(columns, parts.count)
    rows = math.ceil(parts.count / columns)
    edge = rules.CAPM_MET3_ENCLOSURE
    width = columns * (parts.width + rules.CAPM_SPACE) - rules.CAPM_SPACE + 2 * edge
    length = rows * (parts.length + rules.CAPM_SPACE) - rules.CAPM_SPACE + 2 * edge
    return width, length, width - edge


def draw_mim(layout, name, parts, columns, rules):
    """Pieces in rows of columns on one bottom plate, top plates joined on metal 4 through via 3."""
    sheet = Sheet(layout, name, rules)
    rows = math.ceil(parts.count / columns)
    step_x, step_y = parts.width + rules.CAPM_SPACE, parts.length + rules.CAPM_SPACE
    edge = rules.CAPM_MET3_ENCLOSURE

    # draw each piece and its via 3 array
    for index in range(parts.count):
        x0 = edge + (index % columns) * step_x
        y0 = edge + (index // columns) * step_y
        x1, y1 = x0 + parts.width, y0 + parts.length
        sheet.box("capm", x0, y0, x1, y1)
        inset = rules.CAPM_VIA3_ENCLOSURE
        for x in spread(x0 + inset, x1 - inset, rules.VIA3, rules.VIA3 + rules.VIA3_SPACE):
            for y in spread(y0 + inset, y1 - inset, rules.VIA3, rules.VIA3 + rules.VIA3_SPACE):
                sheet.box("via3", x, y, x + rules.VIA3, y + rules.VIA3)
        sheet.box("met4", x0, y0, x1, y1)

    # join the top plates and lay the bottom plate under all
    width = min(columns, parts.count) * step_x - rules.CAPM_SPACE
    length = rows * step_y - rules.CAPM_SPACE
    capm = (edge, edge, edge + width, edge + length)
    for row in range(rows):
        in_row = min(columns, parts.count - row * columns)
        y0 = edge + row * step_y
        sheet.box("met4", edge, y0, edge + in_row * step_x - rules.CAPM_SPACE, y0 + parts.length)
    if rows > 1:
        sheet.box("met4", edge, edge, edge + parts.width, edge + length)
    plate = (0, 0, width + 2 * edge, length + 2 * edge)
    sheet.box("met3", *plate)
    return DrawnMim(sheet, plate, capm, parts)
