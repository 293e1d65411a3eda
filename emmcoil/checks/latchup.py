# Latch-up reach: every part of N+Activ in PWell lies within the kit's LU.b distance of a substrate tie

import argparse
import math
import sys

import klayout.db as db

from ..draw import layers
from . import CheckError, read_layout

# Layers that the kit's deck reads for LU.b beside those of emmcoil.draw.layers: the nSD block, which keeps
# Activ from being N+ as pSD does
NSD_BLOCK = (7, 21)
SIDES = 256  # of the polygon that stands for a circle of radius LU.b; it lies inside the circle


def _region(cell, spec):
    layout = cell.layout()
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius, dbu):
    """A polygon of SIDES corners on a circle of `radius` um, in database units. Each corner is rounded toward
    the centre, so the polygon lies wholly inside the circle and a reach drawn with it never exceeds the radius."""
    steps = radius / dbu
    return db.Polygon([db.Point(math.trunc(steps * math.cos(2 * math.pi * k / SIDES)),
                                math.trunc(steps * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)])


def far_from_ties(cell, reach=None):
    """Boxes (x1, y1, x2, y2) in um of the parts of N+Activ in PWell that lie further than `reach` um (the kit's
    LU.b by default) from every substrate tie, largest first.

    N+Activ is Activ under neither pSD nor the nSD block, and PWell is where neither NWell nor the PWell block
    lies, as in the kit's deck. A substrate tie is P+Activ (Activ under pSD) in PWell that holds a contact; the
    kit's deck also counts P+Activ without one. Each part is measured on its own, where the kit's deck passes a
    whole region of N+Activ once any part of it is within reach.
    """
    reach = layers.rule("LU_b") if reach is None else reach
    if not reach > 0:
        raise CheckError(f"the reach must be a positive distance, not {reach!r} um")
    layout = cell.layout()
    activ = _region(cell, layers.LAYERS["Activ"])
    implant = _region(cell, layers.LAYERS["pSD"])
    outside = _region(cell, layers.LAYERS["NWell"]) + _region(cell, layers.LAYERS["PWell.block"])
    nplus = (activ - implant - _region(cell, NSD_BLOCK) - outside).merged()
    ties = ((activ & implant) - outside).merged().interacting(_region(cell, layers.LAYERS["Cont"]))
    if nplus.is_empty():
        return []
    if ties.is_empty():
        far = nplus
    else:
        far = nplus - ties.minkowski_sum(circle(reach, layout.dbu))
    boxes = [polygon.bbox() for polygon in far.merged().each()]
    boxes.sort(key=lambda box: box.area(), reverse=True)
    return [tuple(round(value * layout.dbu, 6) for value in (box.left, box.bottom, box.right, box.top))
            for box in boxes]


def check(gds, cell_name, reach=None):
    """far_from_ties of one cell of a GDS file; a missing or unreadable file or cell is a CheckError."""
    _, cell = read_layout(gds, cell_name)
    return far_from_ties(cell, reach)


def main(argv=None):
    parser = argparse.ArgumentParser(description="List the parts of N+Activ in PWell that lie further than the "
                                     "kit's LU.b distance from every substrate tie")
    parser.add_argument("gds")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    failed = []
    for name in arguments.cells:
        try:
            far = check(arguments.gds, name)
        except CheckError as error:
            print(f"{name}: cannot be checked: {error}")
            failed.append(f"{name} cannot be checked")
            continue
        for box in far:
            print(f"{name}: N+Activ at {box} lies further than {layers.rule('LU_b'):g} um from every substrate tie")
        print(f"{name}: latch-up reach {'failed' if far else 'passed'}")
        if far:
            failed.append(f"{name} has {len(far)} parts out of reach")
    if failed:
        sys.exit(f"emmcoil.checks.latchup: {'; '.join(failed)}")


if __name__ == "__main__":
    main()
