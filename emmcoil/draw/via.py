# Via arrays

import math

from ..segments import ViaArray
from . import layers

# via: (cut rule, space rule, lower enclosure rule, upper enclosure rule)
VIAS = {"TopVia2": ("TV2_a", "TV2_b", "TV2_c", "TV2_d")}


def _rules(name):
    if name not in VIAS:
        raise ValueError(f"no via array is defined for {name}")
    return [layers.rule(key) for key in VIAS[name]]


def least_width(cuts, name="TopVia2"):
    """Narrowest metal that holds this many cuts in a row."""
    cut, space, lower, upper = _rules(name)
    return cuts * cut + (cuts - 1) * space + 2 * max(lower, upper)


def array(name, centre, width, joins, height=None):
    """The largest array of cuts that fits a width by height pad (square by default) with the kit's enclosure."""
    cut, space, lower, upper = _rules(name)
    height = width if height is None else height
    room = 2 * max(lower, upper)
    columns = math.floor((width - room + space) / (cut + space) + 1e-9)
    rows = math.floor((height - room + space) / (cut + space) + 1e-9)
    if columns < 1 or rows < 1:
        raise ValueError(f"a {width:g} by {height:g} um pad holds no {name} cut")
    span_x = columns * cut + (columns - 1) * space
    span_y = rows * cut + (rows - 1) * space
    # Snap the array's corner to the grid so that every cut lands on it.
    left = round((centre[0] - span_x / 2) / layers.GRID) * layers.GRID
    bottom = round((centre[1] - span_y / 2) / layers.GRID) * layers.GRID
    box = (round(left, 4), round(bottom, 4), round(left + span_x, 4), round(bottom + span_y, 4))
    return ViaArray(name, box, columns, rows, cut, cut + space, joins)


def cut_boxes(via):
    """Each cut of an array as (x1, y1, x2, y2) in um."""
    left, bottom = via.box[0], via.box[1]
    return [(left + column * via.pitch, bottom + row * via.pitch, left + column * via.pitch + via.cut,
             bottom + row * via.pitch + via.cut) for column in range(via.columns) for row in range(via.rows)]
