# Boxes on the drawing grid

import math
from collections import defaultdict

import klayout.db as db

from . import layers

DBU = 0.001  # um
# The library's own bounds where the kit's device table gives none that can be drawn (it allows a 1 mm wide rppd
# and a 10 m tie): no strip, bus or space wider than the kit's widest nmos finger, and no side longer than the
# kit's longest rppd body.
WIDEST = 10.0  # um, nmos_maxW
LONGEST = 1000.0  # um, rppd_maxL


class SizeError(ValueError):
    pass


def snap(value):
    return round(round(value / layers.GRID) * layers.GRID, 6)


def snap_up(value):
    return round(math.ceil(value / layers.GRID - 1e-6) * layers.GRID, 6)


def snap_down(value):
    return round(math.floor(value / layers.GRID + 1e-6) * layers.GRID, 6)


def size(name, value, least=None, greatest=None):
    """A dimension in um: a positive number on the grid, no less than `least` and no more than `greatest`."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{name} must be a number of um, not {value!r}")
    if value <= 0:
        raise SizeError(f"{name} must be positive, not {value:g} um")
    if abs(value / layers.GRID - round(value / layers.GRID)) > 1e-6:
        raise SizeError(f"{name} = {value:g} um is off the {layers.GRID * 1000:g} nm grid")
    if least is not None and value < least - 1e-9:
        raise SizeError(f"{name} must be at least {least:g} um, not {value:g} um")
    if greatest is not None and value > greatest + 1e-9:
        raise SizeError(f"{name} must be at most {greatest:g} um, not {value:g} um")
    return snap(value)


def count(name, value, least=1, greatest=None):
    """A whole number of at least `least` and at most `greatest`."""
    if isinstance(value, bool) or not isinstance(value, int):
        if isinstance(value, float) and value.is_integer():
            value = int(value)
        else:
            raise SizeError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise SizeError(f"{name} must be at least {least}, not {value}")
    if greatest is not None and value > greatest:
        raise SizeError(f"{name} must be at most {greatest}, not {value}")
    return value


def point(origin):
    """An origin (x, y) in um on the grid."""
    try:
        x, y = origin
    except (TypeError, ValueError):
        raise SizeError(f"origin must be a point (x, y) in um, not {origin!r}") from None
    for name, value in (("x", x), ("y", y)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizeError(f"origin {name} must be a number of um, not {value!r}")
        if abs(value / layers.GRID - round(value / layers.GRID)) > 1e-6:
            raise SizeError(f"origin {name} = {value:g} um is off the {layers.GRID * 1000:g} nm grid")
    return snap(x), snap(y)


class Drawing:
    """Boxes (x1, y1, x2, y2) in um by layer name, placed in a cell with their lower left corner at an origin."""

    def __init__(self):
        self.boxes = defaultdict(list)
        self.texts = []

    def add(self, layer, box):
        if layer not in layers.LAYERS:
            raise KeyError(f"no layer {layer} in LAYERS")
        x1, y1, x2, y2 = (snap(value) for value in box)
        if x2 <= x1 or y2 <= y1:
            raise SizeError(f"an empty {layer} box {box}")
        self.boxes[layer].append((x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, layer, text, position):
        self.texts.append((layer, text, (snap(position[0]), snap(position[1]))))

    def extent(self):
        every = [box for boxes in self.boxes.values() for box in boxes]
        return (min(box[0] for box in every), min(box[1] for box in every),
                max(box[2] for box in every), max(box[3] for box in every))

    def place(self, cell, origin, ports):
        """Draw every box into the cell with the extent's lower left corner at origin; returns the ports moved alike."""
        x0, y0 = point(origin)
        left, bottom = self.extent()[:2]
        dx, dy = snap(x0 - left), snap(y0 - bottom)
        layout = cell.layout()
        for name, boxes in self.boxes.items():
            region = db.Region()
            for x1, y1, x2, y2 in boxes:
                region.insert(db.Box(*(round((value + shift) / DBU) for value, shift in
                                       ((x1, dx), (y1, dy), (x2, dx), (y2, dy)))))
            cell.shapes(layout.layer(*layers.LAYERS[name])).insert(region.merged())
        for name, text, (x, y) in self.texts:
            cell.shapes(layout.layer(*layers.LAYERS[name])).insert(db.Text(text, round((x + dx) / DBU),
                                                                           round((y + dy) / DBU)))
        return {port: (layer, (snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy)))
                for port, (layer, box) in ports.items()}


def spread(low, high, cut, space, inset):
    """Starts of the most cuts of size `cut` that fit between low and high with `inset` at each end, centred."""
    room = high - low - 2 * inset
    number = math.floor((room + space) / (cut + space) + 1e-9)
    if number < 1:
        return []
    span = number * cut + (number - 1) * space
    start = snap_down(low + (high - low - span) / 2)
    return [snap(start + index * (cut + space)) for index in range(number)]


def contacts(drawing, box, enclosure):
    """Fill a box with Cont cuts at the given enclosure; returns the cuts' extent."""
    cut, space = layers.rule("Cnt_a"), layers.rule("Cnt_b")
    x1, y1, x2, y2 = box
    columns = spread(x1, x2, cut, space, enclosure)
    rows = spread(y1, y2, cut, space, enclosure)
    if len(columns) > layers.rule("Cnt_b1_nr") and len(rows) > layers.rule("Cnt_b1_nr"):
        # Arrays over four by four need the wider space in one direction.
        columns = spread(x1, x2, cut, layers.rule("Cnt_b1"), enclosure)
    if not columns or not rows:
        raise SizeError(f"a {x2 - x1:g} by {y2 - y1:g} um box holds no contact")
    for x in columns:
        for y in rows:
            drawing.add("Cont", (x, y, x + cut, y + cut))
    return (columns[0], rows[0], columns[-1] + cut, rows[-1] + cut)
