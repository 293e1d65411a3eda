# Square spiral on TopMetal2

import math

import klayout.db as db

from ..segments import Layer, Segment, Spiral
from . import layers, via

DEFAULT_FREQ = 2.4e9
DBU = 0.001  # um
LARGEST_SIDE = 2000.0  # um


class GeometryError(ValueError):
    pass


def _metal(stack, name, width, share=1.0):
    conductor = stack.conductor(name)
    return Layer(name, width, conductor.thickness, conductor.bottom, share)


def strap_shares(stack, width, freq):
    """TopMetal2's and TopMetal1's shares of a strapped turn's current, from their equation (1) conductances."""
    from ..model import resistance
    conductances = []
    for name in ("TopMetal2", "TopMetal1"):
        rho = resistance.resistivity(stack, name)
        thickness = stack.conductor(name).thickness
        conductances.append(1 / resistance.equation1(rho, 1e-6, width * 1e-6, thickness * 1e-6, freq))
    total = sum(conductances)
    return conductances[0] / total, conductances[1] / total


def _pieces(segment, gap, plain):
    """Cut a strapped side where the underpass crosses: TopMetal2 alone over the gap (low, high) on its axis.

    Each piece's metal runs half a width past its centre-line ends, so the TopMetal2-only piece takes a
    half width more on each side than the gap in the strap.
    """
    low, high = gap
    (x1, y), (x2, _) = segment.start, segment.end
    if not min(x1, x2) < low < high < max(x1, x2):
        return [segment]
    width = segment.layers[0].width
    cuts = [low - width / 2, high + width / 2]
    if x2 < x1:
        cuts.reverse()
    points = [x1, *cuts, x2]
    layers_of = [segment.layers, plain, segment.layers]
    return [Segment("turn", (begin, y), (end, y), layers, segment.turn, segment.side)
            for begin, end, layers in zip(points, points[1:], layers_of)]


def _strap_vias(segment, layer):
    """A row of TopVia2 cuts along the body of a strapped piece, clear of its corner squares and ends.

    A piece too short for one cut gets no row. Its TopMetal1 still joins the strap of the next side
    through their shared corner square.
    """
    space = layers.rule("TV2_b")
    x1, y1, x2, y2 = segment.outline(layer)
    inset = layer.width + space / 2
    if segment.horizontal:
        length, centre = x2 - x1 - 2 * inset, ((x1 + x2) / 2, (y1 + y2) / 2)
        sizes = (length, layer.width)
    else:
        length, centre = y2 - y1 - 2 * inset, ((x1 + x2) / 2, (y1 + y2) / 2)
        sizes = (layer.width, length)
    try:
        return [via.array("TopVia2", centre, sizes[0], "strap", sizes[1])]
    except ValueError:
        return []


def half_sides(turns, width, space, inner):
    """Centre-line half side of each turn, outermost first."""
    outer = inner + 2 * turns * width + 2 * (turns - 1) * space
    return [outer / 2 - width / 2 - turn * (width + space) for turn in range(turns)]


def check_geometry(turns, width, space, inner, lead):
    if not isinstance(turns, int) or isinstance(turns, bool) or turns < 1:
        raise GeometryError(f"turns must be a whole number of at least 1, not {turns}")
    for name, value in (("width", width), ("space", space), ("inner", inner), ("lead", lead)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise GeometryError(f"{name} must be a positive length in um, not {value}")
        # Keep every half width and half pitch on the grid too.
        if abs(value / (2 * layers.GRID) - round(value / (2 * layers.GRID))) > 1e-6:
            raise GeometryError(f"{name} {value} um is not a multiple of {2 * layers.GRID * 1000:g} nm")
    least_width = max(layers.rule("TM2_a"), layers.rule("TM1_a"), via.least_width(1))
    if width < least_width:
        raise GeometryError(f"width {width} um is under {least_width:g} um, the least that takes TopMetal2, "
                            f"the TopMetal1 underpass and a TopVia2 cut")
    least_space = max(layers.rule("TM2_b"), layers.rule("TM1_b"))
    if space < least_space:
        raise GeometryError(f"space {space} um is under {least_space:g} um, the TopMetal2 and TopMetal1 minimum space")
    pitch = width + space
    # The hole holds the inner lead and its via pad beside the outer lead's column.
    least_inner = 2 * pitch + width
    if inner < least_inner:
        raise GeometryError(f"inner diameter {inner} um leaves no room for the inner lead; "
                            f"use at least {least_inner:.3f} um")
    side = inner + 2 * turns * width + 2 * (turns - 1) * space
    if side > LARGEST_SIDE:
        raise GeometryError(f"the turns do not fit: the outer side would be {side:.3f} um, "
                            f"over the {LARGEST_SIDE:g} um that the library draws")


def path(stack, turns, width, space, inner, lead=10.0, strap=False, freq=DEFAULT_FREQ):
    """The current path from LA to LB, as segment centre lines in um, with the spiral's centre at the origin.

    The outer lead comes up through the bottom edge just right of the middle. The innermost turn ends in a
    short inner lead to just left of the middle, where the TopMetal1 underpass runs straight down under the
    bottom sides of the inner turns to a return stub, which leaves through the bottom edge beside the outer
    lead. A strap puts TopMetal1 under every turn, cut where the underpass crosses a bottom side.
    """
    check_geometry(turns, width, space, inner, lead)
    pitch = width + space
    halves = half_sides(turns, width, space, inner)
    outer = halves[0] + width / 2
    lead_x, stub_x = pitch / 2, -pitch / 2
    edge = -outer - lead
    top2 = _metal(stack, "TopMetal2", width)
    top1 = _metal(stack, "TopMetal1", width)
    body = (top2,)
    if strap:
        upper, lower = strap_shares(stack, width, freq)
        body = (_metal(stack, "TopMetal2", width, upper), _metal(stack, "TopMetal1", width, lower))
    clear = width / 2 + layers.rule("TM1_b")
    gap = (stub_x - clear, stub_x + clear)

    segments = [Segment("lead", (lead_x, edge), (lead_x, -halves[0]), (top2,))]
    for turn, half in enumerate(halves):
        start = lead_x if turn == 0 else -halves[turn - 1]
        below = halves[turn + 1] if turn + 1 < turns else half - pitch
        corners = [(start, -half), (half, -half), (half, half), (-half, half), (-half, -below)]
        for side, (begin, end) in zip(("bottom", "right", "top", "left"), zip(corners, corners[1:])):
            segment = Segment("turn", begin, end, body, turn, side)
            segments.extend(_pieces(segment, gap, (top2,)) if strap and side == "bottom" else [segment])
    inner_y = -(halves[-1] - pitch)
    segments.append(Segment("lead", (-halves[-1], inner_y), (stub_x, inner_y), (top2,)))
    segments.append(Segment("underpass", (stub_x, inner_y), (stub_x, -halves[0]), (top1,)))
    segments.append(Segment("stub", (stub_x, -halves[0]), (stub_x, edge), (top2,)))

    arrays = [via.array("TopVia2", (stub_x, inner_y), width, "inner"),
              via.array("TopVia2", (stub_x, -halves[0]), width, "outer")]
    for segment in segments:
        if len(segment.layers) > 1:
            arrays.extend(_strap_vias(segment, segment.lowest))
    return segments, arrays, outer, edge


def _box(region, x1, y1, x2, y2):
    region.insert(db.Box(_dbu(x1), _dbu(y1), _dbu(x2), _dbu(y2)))


def _dbu(value):
    return int(round(value / DBU))


def regions(segments, arrays):
    """{layer name: merged Region} of the metal and cuts of a path."""
    drawn = {}
    for segment in segments:
        for layer in segment.layers:
            _box(drawn.setdefault(layer.name, db.Region()), *segment.outline(layer))
    for array in arrays:
        for cut in via.cut_boxes(array):
            _box(drawn.setdefault(array.layer, db.Region()), *cut)
    return {name: region.merged() for name, region in drawn.items()}


def _shapes(cell, name, region):
    layout = cell.layout()
    cell.shapes(layout.layer(*layers.LAYERS[name])).insert(region)


def _text(cell, name, text, x, y):
    layout = cell.layout()
    cell.shapes(layout.layer(*layers.LAYERS[name])).insert(db.Text(text, _dbu(x), _dbu(y)))


def draw(cell, stack, name, turns, width, space, inner, lead=10.0, outside=None, freq=DEFAULT_FREQ, strap=False):
    """Draw the spiral into a cell, centred on the origin, and return its record and its port points.

    The leads run `lead` um from the outer turn to the bottom edge of the IND marker and `outside` um on
    beyond it, where the ports LA (outer end) and LB (inner end, through the underpass) are labelled.
    """
    outside = width if outside is None else outside
    if outside < width / 2:
        raise GeometryError(f"the leads must run at least half a width ({width / 2:g} um) beyond the marker")
    segments, arrays, outer, edge = path(stack, turns, width, space, inner, lead, strap, freq)
    drawn = regions(segments, arrays)
    ports = {}
    for label, segment in (("LA", segments[0]), ("LB", segments[-1])):
        x = segment.start[0] if label == "LA" else segment.end[0]
        _box(drawn["TopMetal2"], x - width / 2, edge - outside, x + width / 2, edge)
        ports[label] = (x, edge - outside / 2)
    drawn["TopMetal2"].merge()
    for layer, region in drawn.items():
        _shapes(cell, layer, region)

    # Mark the device as the kit's inductor2
    marker = db.Region()
    _box(marker, -outer, edge, outer, outer)
    _shapes(cell, "IND", marker)
    for label, (x, _) in ports.items():
        pin = db.Region()
        _box(pin, x - width / 2, edge, x + width / 2, edge + min(width, lead) / 2)
        _shapes(cell, "IND.pin", pin)
        _text(cell, "IND.text", label, x, edge + min(width, lead) / 4)
    _text(cell, "TEXT", "inductor2", 0, 0)
    for layer in [*layers.NOFILL, "NoRCX"]:
        _shapes(cell, layer, marker)

    readings = deck_readings(drawn["TopMetal2"], marker)
    spiral = Spiral(name, turns, width, space, inner, freq, segments, arrays, readings, strap)
    return spiral, ports, marker.bbox()


def _least(pairs):
    distances = [pair.distance() for pair in pairs.each()]
    if not distances:
        raise GeometryError("the spiral's TopMetal2 gives no width or space to read")
    return min(distances)


def deck_readings(top_metal2, marker):
    """w, s, d and nr_r as the kit's LVS deck reads a spiral from its outline, in um.

    The deck takes the narrowest TopMetal2 width, the smallest TopMetal2 space, the number of TopMetal2
    pieces inside the marker, and the outer side less 2 (nr_r - 1) s + 2 nr_r w.
    """
    inside = (top_metal2 & marker).merged()
    pieces = inside.count()
    box = inside.bbox()
    side = box.width() * DBU
    width = _least(inside.width_check(_dbu(side), False, db.Metrics.Projection)) * DBU
    space = _least(inside.space_check(_dbu(side), False, db.Metrics.Projection)) * DBU
    diameter = max(0.0, side - 2 * (pieces - 1) * space - 2 * pieces * width)
    return {"w": round(width, 4), "s": round(space, 4), "d": round(diameter, 4), "nr_r": pieces}
