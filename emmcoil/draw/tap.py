# Substrate and well ties

import math
from collections import defaultdict

import klayout.db as db

from . import layers

DBU = 0.001  # um
KINDS = ("ptap1", "ntap1")
LABELS = {"ptap1": "sub!", "ntap1": "well"}


class SizeError(ValueError):
    pass


def snap(value):
    return round(round(value / layers.GRID) * layers.GRID, 6)


def snap_up(value):
    return round(math.ceil(value / layers.GRID - 1e-6) * layers.GRID, 6)


def snap_down(value):
    return round(math.floor(value / layers.GRID + 1e-6) * layers.GRID, 6)


def size(name, value, least=None):
    """A dimension in um: a positive number on the grid and no less than `least`."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{name} must be a number of um, not {value!r}")
    if value <= 0:
        raise SizeError(f"{name} must be positive, not {value:g} um")
    if abs(value / layers.GRID - round(value / layers.GRID)) > 1e-6:
        raise SizeError(f"{name} = {value:g} um is off the {layers.GRID * 1000:g} nm grid")
    if least is not None and value < least - 1e-9:
        raise SizeError(f"{name} must be at least {least:g} um, not {value:g} um")
    return snap(value)


def count(name, value, least=1):
    """A whole number of at least `least`."""
    if isinstance(value, bool) or not isinstance(value, int):
        if isinstance(value, float) and value.is_integer():
            value = int(value)
        else:
            raise SizeError(f"{name} must be a whole number, not {value!r}")
    if value < least:
        raise SizeError(f"{name} must be at least {least}, not {value}")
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


def least_side():
    return layers.rule("Cnt_a") + 2 * layers.rule("Cnt_c")


def tie(drawing, box, cuts=None):
    """p+ Activ under pSD with Metal1 over a box, and contacts in `cuts` (the whole box by default).

    Returns the Metal1 box. The metal covers the Activ, which encloses every contact by more than
    the Metal1 endcap.
    """
    enclosure = layers.rule("pSD_c")
    drawing.add("Activ", box)
    drawing.add("pSD", (box[0] - enclosure, box[1] - enclosure, box[2] + enclosure, box[3] + enclosure))
    contacts(drawing, box if cuts is None else cuts, layers.rule("Cnt_c"))
    return drawing.add("Metal1", box)


def draw(cell, kind="ptap1", width=1.0, length=1.0, origin=(0.0, 0.0)):
    """Draw a ptap1 (substrate) or ntap1 (NWell) tie whose Activ is width by length um.

    The device is marked for the kit's LVS deck: a ptap1 under Substrate with the label sub!, an ntap1 in
    NWell with the label well. Returns {"TIE": ("Metal1", box)}.
    """
    if kind not in KINDS:
        raise SizeError(f"kind must be one of {', '.join(KINDS)}, not {kind!r}")
    least = least_side()
    width = size("width", width, least)
    length = size("length", length, least)
    if width * length < layers.rule("Act_d") - 1e-9:
        raise SizeError(f"a {width:g} by {length:g} um tie is under the least Activ area of "
                        f"{layers.rule('Act_d'):g} um2")

    drawing = Drawing()
    box = (0.0, 0.0, width, length)
    middle = (snap(width / 2), snap(length / 2))
    if kind == "ptap1":
        metal = tie(drawing, box)
        drawing.add("Substrate", box)
    else:
        drawing.add("Activ", box)
        contacts(drawing, box, layers.rule("Cnt_c"))
        metal = drawing.add("Metal1", box)
        # Keep the well at least its least width around a small tie.
        margin = max(layers.rule("NW_e"), snap_up((layers.rule("NW_a") - min(width, length)) / 2))
        drawing.add("NWell", (-margin, -margin, width + margin, length + margin))
    drawing.label("TEXT", LABELS[kind], middle)
    return drawing.place(cell, origin, {"TIE": ("Metal1", metal)})
