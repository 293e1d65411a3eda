# Via arrays

import math

from ..segments import ViaArray
from . import layers
from .drawing import LONGEST, WIDEST, Drawing, SizeError, size, snap_up

# via: (cut rule, space rule, lower enclosure rule, upper enclosure rule)
VIAS = {"TopVia2": ("TV2_a", "TV2_b", "TV2_c", "TV2_d")}
# Metal1 to TopMetal2, one rung a cut layer: (lower metal, cut, upper metal, cut, space, lower and upper enclosure).
# Every rung takes the space of large arrays and the wider of the two enclosures on all four sides.
LADDER = (("Metal1", "Via1", "Metal2", "V1_a", "V1_b1", "V1_c1", "Vn_c1"),
          ("Metal2", "Via2", "Metal3", "Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"),
          ("Metal3", "Via3", "Metal4", "Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"),
          ("Metal4", "Via4", "Metal5", "Vn_a", "Vn_b1", "Vn_c1", "Vn_c1"),
          ("Metal5", "TopVia1", "TopMetal1", "TV1_a", "TV1_b", "TV1_c", "TV1_d"),
          ("TopMetal1", "TopVia2", "TopMetal2", "TV2_a", "TV2_b", "TV2_c", "TV2_d"))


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


def _spread(low, high, cut, space, inset):
    room = high - low - 2 * inset
    number = math.floor((room + space) / (cut + space) + 1e-9)
    span = number * cut + (number - 1) * space
    start = math.floor((low + (high - low - span) / 2) / layers.GRID + 1e-9) * layers.GRID
    return [round(start + index * (cut + space), 4) for index in range(max(number, 0))]


def ladder(box, lowest="Metal1", highest="TopMetal2", margin=0.0):
    """Boxes by layer of a via stack that joins `lowest` to `highest` over one box (x1, y1, x2, y2) in um.

    Each metal between covers the whole box, and each cut layer fills it at its own rules, kept `margin`
    um further in, so that stacks on touching boxes keep their cuts apart. The end metals are included,
    so a caller that already draws one of them may leave it out.
    """
    names = [rung[0] for rung in LADDER] + [LADDER[-1][2]]
    if lowest not in names or highest not in names or names.index(lowest) >= names.index(highest):
        raise ValueError(f"no via stack runs from {lowest} up to {highest}")
    x1, y1, x2, y2 = box
    shapes = {}
    for lower, name, upper, cut, space, below, above in LADDER[names.index(lowest):names.index(highest)]:
        cut, space = layers.rule(cut), layers.rule(space)
        inset = max(layers.rule(below), layers.rule(above)) + margin
        columns, rows = _spread(x1, x2, cut, space, inset), _spread(y1, y2, cut, space, inset)
        if not columns or not rows:
            raise ValueError(f"a {x2 - x1:g} by {y2 - y1:g} um box holds no {name} cut")
        for metal in (lower, upper):
            least = layers.rule({"TopMetal1": "TM1_a", "TopMetal2": "TM2_a", "Metal1": "M1_a"}.get(metal, "Mn_a"))
            if min(x2 - x1, y2 - y1) < least:
                raise ValueError(f"a {x2 - x1:g} by {y2 - y1:g} um box is narrower than {metal}'s {least:g} um")
            shapes[metal] = [box]
        shapes[name] = [(x, y, round(x + cut, 4), round(y + cut, 4)) for x in columns for y in rows]
    return shapes


def _least_width(metal):
    return layers.rule({"TopMetal1": "TM1_a", "TopMetal2": "TM2_a", "Metal1": "M1_a"}.get(metal, "Mn_a"))


def least_side(lowest="Metal1", highest="TopMetal2"):
    """Narrowest side of a stack from `lowest` to `highest` that holds a cut of every rung and meets each metal's
    least width, in um."""
    names = [rung[0] for rung in LADDER] + [LADDER[-1][2]]
    if lowest not in names or highest not in names or names.index(lowest) >= names.index(highest):
        raise SizeError(f"no via stack runs from {lowest!r} up to {highest!r}")
    rungs = LADDER[names.index(lowest):names.index(highest)]
    cuts = [layers.rule(cut) + 2 * max(layers.rule(below), layers.rule(above))
            for _, _, _, cut, _, below, above in rungs]
    metals = [_least_width(metal) for metal in names[names.index(lowest):names.index(highest) + 1]]
    return snap_up(max(cuts + metals))


def draw(cell, width=5.0, length=5.0, lowest="Metal1", highest="TopMetal2", origin=(0.0, 0.0)):
    """Draw a via stack from `lowest` up to `highest` over a width by length um box, with its lower left corner at
    origin.

    Every metal between covers the box and every cut layer fills it at its own rules (see ladder). The box is a
    strip at most WIDEST um across and LONGEST um along. Returns {"BOTTOM": (lowest, box), "TOP": (highest,
    box)} in um.
    """
    least = least_side(lowest, highest)
    width = size("width", width, least, LONGEST)
    length = size("length", length, least, LONGEST)
    if min(width, length) > WIDEST + 1e-9:
        raise SizeError(f"a {width:g} by {length:g} um via stack is wider than {WIDEST:g} um both ways; "
                        f"draw a strip")
    box = (0.0, 0.0, width, length)
    drawing = Drawing()
    for name, boxes in ladder(box, lowest, highest).items():
        for shape in boxes:
            drawing.add(name, shape)
    return drawing.place(cell, origin, {"BOTTOM": (lowest, box), "TOP": (highest, box)})
