# Substrate guard ring

import math

import klayout.db as db

from . import layers

DBU = 0.001
CONTACT = {"size": "Cnt_a", "space": "Cnt_b", "enclosure": "Cnt_c"}
DISTANCE = 10.0  # um from the spiral's marker


def _dbu(value):
    return int(round(value / DBU))


def _grid(value):
    return round(value / layers.GRID) * layers.GRID


def ring_boxes(box, distance, width, gap):
    """The four sides of a ring `distance` um outside a box (x1, y1, x2, y2), less a gap in the top side."""
    x1, y1, x2, y2 = box[0] - distance, box[1] - distance, box[2] + distance, box[3] + distance
    middle = _grid((x1 + x2) / 2)
    return [(x1 - width, y1 - width, x2 + width, y1),                      # bottom
            (x2, y1 - width, x2 + width, y2 + width),                      # right
            (middle + gap / 2, y2, x2 + width, y2 + width),                # top, right of the cut
            (x1 - width, y2, middle - gap / 2, y2 + width),                # top, left of the cut
            (x1 - width, y1 - width, x1, y2 + width)]                      # left


def _contacts(side, size, pitch, inset):
    """A row of contacts down the middle of one side of the ring."""
    x1, y1, x2, y2 = side
    along_x = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if along_x else (y2 - y1)
    count = max(0, math.floor((length - 2 * inset - size) / pitch) + 1)
    start = _grid((length - (count - 1) * pitch - size) / 2)
    middle = _grid(((y1 + y2) if along_x else (x1 + x2)) / 2 - size / 2)
    for index in range(count):
        offset = start + index * pitch
        if along_x:
            yield (x1 + offset, middle, x1 + offset + size, middle + size)
        else:
            yield (middle, y1 + offset, middle + size, y1 + offset + size)


def inner_box(box, distance=DISTANCE):
    """The inner edge of a ring `distance` um outside a box (x1, y1, x2, y2)."""
    return (box[0] - distance, box[1] - distance, box[2] + distance, box[3] + distance)


def draw(cell, box, distance=DISTANCE, width=1.0, gap=2.0, net="VSS"):
    """Draw a p+ substrate ring (Activ, pSD, Cont, Metal1) around a box in um, cut once at the top middle.

    A closed ring would be a shorted turn around the spiral, so the cut runs through every layer.
    Returns the ring's outer box and the point where the net is labelled.
    """
    size = layers.rule(CONTACT["size"])
    space = max(layers.rule(CONTACT["space"]), layers.rule("Cnt_b1"))
    enclosure = layers.rule(CONTACT["enclosure"])
    implant = max(layers.rule("pSD_c"), layers.rule("pSD_d"))
    if width < size + 2 * enclosure:
        raise ValueError(f"a ring {width} um wide cannot hold a contact")
    if distance < DISTANCE:
        raise ValueError(f"the ring must lie at least {DISTANCE:g} um from the spiral's marker, not {distance} um")
    least_gap = max(layers.rule("Act_b"), layers.rule("M1_b"), 2 * implant + layers.rule("pSD_b"))
    if gap < least_gap:
        raise ValueError(f"the ring's cut must be at least {least_gap:g} um wide")

    layout = cell.layout()
    sides = ring_boxes(box, distance, width, gap)
    regions = {name: db.Region() for name in ("Activ", "pSD", "Metal1", "Cont")}
    for side in sides:
        shape = db.Box(*(_dbu(value) for value in side))
        regions["Activ"].insert(shape)
        regions["Metal1"].insert(shape)
        for contact in _contacts(side, size, size + space, width):
            regions["Cont"].insert(db.Box(*(_dbu(value) for value in contact)))
    regions["pSD"] = regions["Activ"].merged().sized(_dbu(implant))
    for name, region in regions.items():
        cell.shapes(layout.layer(*layers.LAYERS[name])).insert(region.merged())

    bottom = sides[0]
    label = ((bottom[0] + bottom[2]) / 2, (bottom[1] + bottom[3]) / 2)
    cell.shapes(layout.layer(*layers.LAYERS["Metal1.text"])).insert(db.Text(net, _dbu(label[0]), _dbu(label[1])))
    outer = (sides[4][0], sides[0][1], sides[1][2], sides[1][3])
    return outer, label
