# Underpass and oxide capacitances

import math

import klayout.db as db

from ..segments import Segment
from ..stack import EPSILON0, Stack, StackError

DBU = 0.001  # um
METRE = 1e-6  # m in one um
ATTO = 1e-18
SIDE_REACH = 2.0  # facing side walls count up to this many metal thicknesses apart


class CapacitanceError(ValueError):
    pass


def _check(segments, stack):
    if not isinstance(stack, Stack):
        raise CapacitanceError(f"no layer stack given ({type(stack).__name__})")
    if segments is None or isinstance(segments, (str, bytes)) or not hasattr(segments, "__iter__"):
        raise CapacitanceError(f"expected a list of segments, not {type(segments).__name__}")
    segments = list(segments)
    if not segments:
        raise CapacitanceError("the path has no segment")
    top = max((layer.bottom + layer.thickness for layer in stack.dielectrics), default=0.0)
    for index, segment in enumerate(segments):
        if not isinstance(segment, Segment) or not segment.layers:
            raise CapacitanceError(f"item {index} of the path is not a segment with layers")
        if segment.length <= 0 or (segment.start[0] != segment.end[0] and segment.start[1] != segment.end[1]):
            raise CapacitanceError(f"{segment.kind} segment {index} is not a straight piece along an axis")
        for layer in segment.layers:
            if not (layer.width > 0 and layer.thickness > 0 and layer.height > 0):
                raise CapacitanceError(f"{segment.kind} segment {index} has a bad {layer.name} layer: {layer}")
            if layer.height + layer.thickness > top:
                raise CapacitanceError(f"{segment.kind} segment {index} has {layer.name} above the stack's "
                                       f"dielectric, which ends at {top:g} um")
    return segments


def rectangle(segment, layer):
    """The metal of one layer of a segment: its centre line widened, and lengthened by half a width at each end."""
    return db.Box(*(round(value / DBU) for value in segment.outline(layer)))


def levels(segments):
    """Merged metal of the segments for each (height, thickness) of layer, lowest first."""
    found = {}
    for segment in segments:
        for layer in segment.layers:
            found.setdefault((layer.height, layer.thickness), db.Region()).insert(rectangle(segment, layer))
    return {level: found[level].merged() for level in sorted(found)}


def _area(region):
    return region.area() * DBU ** 2


def cs(segments, stack):
    """Cs in F: the underpass metal under the turn metal above it, over the oxide between the two.

    Where a strap shares the underpass's level, the side walls that face each other across the cut
    in the strap add a parallel-plate term, thickness times facing length over the distance.
    """
    segments = _check(segments, stack)
    crossings = levels([segment for segment in segments if segment.kind == "underpass"])
    if not crossings:
        raise CapacitanceError("the path has no underpass")
    turns = levels([segment for segment in segments if segment.kind == "turn"])

    total = 0.0
    for (low, low_thickness), under in crossings.items():
        for (high, _), over in turns.items():
            if high <= low + low_thickness:
                continue
            overlap = _area(under & over)
            if overlap > 0:
                total += overlap * stack.area_capacitance(low + low_thickness, high) * ATTO

    # Add the side walls facing a strap on the same level
    for (low, thickness), under in crossings.items():
        beside = turns.get((low, thickness))
        if beside is None:
            continue
        try:
            permittivity = stack.permittivity(low, low + thickness)
        except StackError as error:
            raise CapacitanceError(str(error)) from None
        pairs = under.separation_check(beside - under, round(SIDE_REACH * thickness / DBU), False,
                                       db.Metrics.Projection)
        for pair in pairs.each():
            length = min(pair.first.length(), pair.second.length()) * DBU
            total += EPSILON0 * permittivity * thickness * length / (pair.distance() * DBU) * METRE
    return total


def fringe(height, thickness):
    """Fringe capacitance of one edge of a line over a ground plane, per unit length over the permittivity.

    This is the edge part of the formula of Yuan and Trick, "A simple formula for the estimation of the
    capacitance of two-dimensional interconnects in VLSI circuits" (IEEE Electron Device Letters, 1982).
    Their C/eps = (w - t/2)/h + 2 pi / ln(1 + 2h/t + sqrt(2h/t (2h/t + 2))) is split here into the
    plate w/h and two edges of this value each.
    """
    ratio = 2 * height / thickness
    return math.pi / math.log(1 + ratio + math.sqrt(ratio * (ratio + 2))) - thickness / (4 * height)


def closed(found):
    """Each level of `levels` with the gaps no wider than its height above the substrate closed."""
    result = {}
    for (height, thickness), region in found.items():
        reach = round(height / 2 / DBU)
        result[height, thickness] = region.sized(reach).sized(-reach)
    return result


def footprint(segments, stack):
    """The spiral's metal seen from below: every level merged, with the gaps between turns closed as Cox closes them."""
    segments = _check(segments, stack)
    union = db.Region()
    for region in closed(levels(segments)).values():
        union += region
    return union.merged()


def cox(segments, stack, plane=None):
    """Cox in F: the whole spiral over the oxide down to its ground, area and fringe.

    The substrate is taken at height 0 of the stack, the bottom of the ITF's lowest dielectric (Trench),
    because an ITF puts its ground plane there. Metal sees the substrate only where no lower metal of the
    spiral lies under it, so each level counts the area not already covered below it.

    The fringe runs along the outline of the spiral, and each piece of outline belongs to the lowest
    metal whose edge it is. Gaps between turns no wider than their height above the substrate are closed
    first, because neighbouring turns of one conductor screen each other's edges from the substrate, and
    the field under so narrow a gap is nearly that under solid metal, so a closed gap counts as area too.

    With a shield, `plane` holds its closed plane and the top of its layer in um, as
    `emmcoil.model.substrate.plane` gives them. Metal over the plane sees a ground at that top, and so
    does the outline over it for the fringe. The rest still sees the substrate.
    """
    segments = _check(segments, stack)
    found = levels(segments)
    top = 0.0
    if plane is None:
        plane = db.Region()
    else:
        plane, top = plane
        low = min(height for height, _ in found)
        if low <= top:
            raise CapacitanceError(f"the spiral's metal at {low:g} um is not above the shield's top at {top:g} um")

    # Close narrow gaps and take the outline
    gapless = closed(found)
    outline = db.Region()
    for region in gapless.values():
        outline += region
    edges = outline.merged().edges()

    total = 0.0
    covered = db.Region()
    for (height, thickness), region in found.items():
        exposed = gapless[height, thickness] - covered
        covered = (covered + gapless[height, thickness]).merged()
        own = edges & gapless[height, thickness].edges()
        edges -= own

        # Add the area and the fringe over each ground
        if plane.is_empty():
            parts = [(0.0, exposed, own)]
        else:
            parts = [(top, exposed & plane, own.inside_part(plane)), (0.0, exposed - plane, own.outside_part(plane))]
        for ground, area, rim in parts:
            try:
                plate = stack.area_capacitance(ground, height) * ATTO
                permittivity = stack.permittivity(ground, height)
            except StackError as error:
                raise CapacitanceError(str(error)) from None
            total += _area(area) * plate
            total += (rim.length() * DBU * METRE * EPSILON0 * permittivity
                      * fringe(height - ground, thickness))
    return total
