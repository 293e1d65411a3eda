# Square spiral on TopMetal2

import math

from ..segments import Layer, Segment, Spiral
from . import layers, via

DEFAULT_FREQ = 2.4e9


class GeometryError(ValueError):
    pass


def _metal(stack, name, width):
    conductor = stack.conductor(name)
    return Layer(name, width, conductor.thickness, conductor.bottom, 1.0)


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
        raise GeometryError(f"inner diameter {inner} um leaves no room for the inner lead; use at least {least_inner:g} um")


def path(stack, turns, width, space, inner, lead=10.0):
    """The current path from LA to LB, as segment centre lines in um, with the spiral's centre at the origin.

    The outer lead comes up through the bottom edge just right of the middle. The innermost turn ends in a
    short inner lead to just left of the middle, where the TopMetal1 underpass runs straight down under the
    bottom sides of the inner turns to a return stub, which leaves through the bottom edge beside the outer
    lead.
    """
    check_geometry(turns, width, space, inner, lead)
    pitch = width + space
    halves = half_sides(turns, width, space, inner)
    outer = halves[0] + width / 2
    lead_x, stub_x = pitch / 2, -pitch / 2
    edge = -outer - lead
    top2 = _metal(stack, "TopMetal2", width)
    top1 = _metal(stack, "TopMetal1", width)

    segments = [Segment("lead", (lead_x, edge), (lead_x, -halves[0]), (top2,))]
    for turn, half in enumerate(halves):
        start = lead_x if turn == 0 else -halves[turn - 1]
        below = halves[turn + 1] if turn + 1 < turns else half - pitch
        corners = [(start, -half), (half, -half), (half, half), (-half, half), (-half, -below)]
        for side, (begin, end) in zip(("bottom", "right", "top", "left"), zip(corners, corners[1:])):
            segments.append(Segment("turn", begin, end, (top2,), turn, side))
    inner_y = -(halves[-1] - pitch)
    segments.append(Segment("lead", (-halves[-1], inner_y), (stub_x, inner_y), (top2,)))
    segments.append(Segment("underpass", (stub_x, inner_y), (stub_x, -halves[0]), (top1,)))
    segments.append(Segment("stub", (stub_x, -halves[0]), (stub_x, edge), (top2,)))

    arrays = [via.array("TopVia2", (stub_x, inner_y), width, "inner"),
              via.array("TopVia2", (stub_x, -halves[0]), width, "outer")]
    return segments, arrays, outer, edge
