# Closed loop check round placed spirals

from bisect import bisect_right

import klayout.db as db

from ..draw import layers
from . import CheckError, Windings, extract_nets, read_layout
from . import main as main_of_checks

SLIT = 2  # dbu
# Rays closer than this share no extraction, so that no slit eats the side pieces of another
RAY_SPACE = 4 * SLIT

# Top first, so that a loop through the block's wiring is named on its own layer rather than on a turn
CONDUCTORS = ("TopMetal2", "TopMetal1", "MIM", "Metal5", "Metal4", "Metal3", "Metal2", "Metal1", "GatPoly",
              "Activ")
CUTS = {"Cont": ("Activ", "GatPoly", "Metal1"), "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
        "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"),
        "TopVia2": ("TopMetal1", "TopMetal2"), "Vmim": ("MIM", "TopMetal1")}


def _um(value, dbu):
    return round(value * dbu, 4)


def _box(box, dbu):
    return [_um(value, dbu) for value in (box.left, box.bottom, box.right, box.top)]


def _describe(box, dbu):
    return "({:.10g}, {:.10g}; {:.10g}, {:.10g}) um".format(*_box(box, dbu))


def _point(x, y, dbu):
    return f"({_um(x, dbu):.10g}, {_um(y, dbu):.10g}) um"


def _read(layout, cell, name):
    index = layout.find_layer(*layers.LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def _conductors(layout, cell):
    """Conductor and cut regions of the flattened cell, keyed by layer name."""
    drawn = {name: _read(layout, cell, name) for name in (*CONDUCTORS, *CUTS, "SalBlock", "PolyRes")}
    regions = {name: drawn[name] for name in (*CONDUCTORS, *CUTS)}

    # Drop MOS channels and resistor bodies
    regions["Activ"] = drawn["Activ"] - drawn["GatPoly"]
    regions["GatPoly"] = drawn["GatPoly"] - (drawn["SalBlock"] + drawn["PolyRes"])
    return regions


def _covered(layout, cell, box):
    """Every drawn conductor and cut shape that touches a box, channels and resistor bodies included."""
    covered = db.Region()
    for name in (*CONDUCTORS, *CUTS):
        index = layout.find_layer(*layers.LAYERS[name])
        if index is not None:
            covered.insert(cell.begin_shapes_rec_touching(index, box))
    return covered


def _origin(footprint, covered):
    """A point in the footprint clear of every conductor, the nearest to its box's centre; None if there is none."""
    centre = footprint.bbox().center()
    near = db.Box(centre.x - 2 * SLIT, centre.y - 2 * SLIT, centre.x + 2 * SLIT, centre.y + 2 * SLIT)
    if footprint.inside(centre) and covered.interacting(db.Region(near)).is_empty():
        return centre.x, centre.y
    clear = (db.Region(footprint) - covered).sized(-2 * SLIT)
    points = [point for polygon in clear.each() for point in polygon.each_point_hull()]
    if not points:
        return None
    best = min(points, key=lambda point: ((point.x - centre.x) ** 2 + (point.y - centre.y) ** 2, point.x, point.y))
    return best.x, best.y


def _batches(rays):
    """Groups of ray indices whose rays lie at least RAY_SPACE apart, in order."""
    batches = []
    for index, ray in enumerate(rays):
        grown = db.Region(ray).sized(RAY_SPACE)
        for batch in batches:
            if all(grown.interacting(db.Region(rays[other])).is_empty() for other in batch):
                batch.append(index)
                break
        else:
            batches.append([index])
    return batches


def _net(polygon):
    return tuple(polygon.properties()["net"])


def _sides(netted, crossings, shift):
    """The nets beside each crossing, shift dbu across the ray, as one sorted list per crossing.

    The crossings are those of one ray and layer, sorted along the ray, and they do not overlap along it.
    """
    bottoms = [polygon.bbox().bottom for polygon in crossings]
    beside = db.Region([polygon.moved(shift, 0) for polygon in crossings])
    nets = [set() for _ in crossings]
    for piece in netted.and_(beside, db.Region.NoPropertyConstraint).each():
        number = bisect_right(bottoms, piece.bbox().center().y) - 1
        nets[number].add(_net(piece))
    return [sorted(found) for found in nets]


def _crossings(regions, cut, rays, dbu):
    """Every conductor piece that a ray crosses, as (ray, layer, polygon, left nets, right nets).

    The nets are those of the slit layout, extracted once for every ray together.
    """
    extractor = extract_nets("loops", dbu, cut, (*CONDUCTORS, *CUTS), CUTS)

    found = []
    for name in CONDUCTORS:
        crossed = regions[name].interacting(db.Region(rays))
        if crossed.is_empty():
            continue
        netted = cut[name].nets(extractor, "net")
        for number, ray in enumerate(rays):
            crossings = sorted((crossed & db.Region(ray)).each(), key=lambda polygon: polygon.bbox().bottom)
            if not crossings:
                continue
            left, right = _sides(netted, crossings, -SLIT), _sides(netted, crossings, SLIT)
            found += [(number, name, polygon, left[index], right[index]) for index, polygon in enumerate(crossings)]
    return found


def _loops(crossings, number):
    """Crossings of one ray that close a loop round its origin, each as (layer, box)."""
    windings = Windings()

    # Join across the other rays first, so that every loop is closed on this ray
    ordered = sorted(crossings, key=lambda crossing: crossing[0] == number)
    loops = []
    for ray, name, polygon, left, right in ordered:
        for group in (left, right):
            for net in group[1:]:
                windings.join(group[0], net, 0)
        if not (left and right):
            continue
        if not windings.join(left[0], right[0], 1 if ray == number else 0):
            loops.append((name, polygon.bbox()))
    return loops


def _places(loops):
    """Loops that cross the ray at one place, such as a strapped turn, as (layers, box) along the ray."""
    places = []
    for name, box in sorted(loops, key=lambda loop: (loop[1].bottom, loop[1].top)):
        if places and box.bottom <= places[-1][1].top:
            places[-1][0].add(name)
            places[-1][1] = places[-1][1] + box
        else:
            places.append([{name}, db.Box(box)])
    return [([name for name in CONDUCTORS if name in names], box) for names, box in places]


def check(gds, cell, segments=None):
    """Closed loops round the footprints of the spirals placed in a cell; segments is not read.

    Each merged IND shape is one footprint. A ray from a clear point in it is slit through every
    conductor, and a loop is a chain of the slit layout's nets that crosses the ray a net number of
    times other than zero.
    """
    layout, top = read_layout(gds, cell)
    dbu = layout.dbu
    footprints = list(_read(layout, top, "IND").merged().each())
    if not footprints:
        raise CheckError(f"{cell} holds no IND marker, so it places no spiral to check")
    footprints.sort(key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    regions = _conductors(layout, top)
    print(f"  {len(footprints)} footprints; {sum(region.count() for region in regions.values())} conductor "
          f"and cut shapes")

    # Place one ray per footprint
    top_edge = max(top.bbox().top, *(polygon.bbox().top for polygon in footprints)) + 1000
    faults, reports, origins, rays = [], [], [], []
    for footprint in footprints:
        origin = _origin(footprint, _covered(layout, top, footprint.bbox()))
        report = {"box": _box(footprint.bbox(), dbu), "origin": None, "loops": None}
        reports.append(report)
        if origin is None:
            faults.append(f"closed loop: conductors cover the whole footprint {_describe(footprint.bbox(), dbu)}, "
                          f"so no loop round it can be judged")
            print(f"  footprint {_describe(footprint.bbox(), dbu)}: no clear point for a ray")
            continue
        report["origin"] = [_um(value, dbu) for value in origin]
        origins.append((len(reports) - 1, origin))
        x, y = origin
        rays.append(db.Box(x - SLIT // 2, y, x + SLIT // 2, top_edge))

    # Slit and extract once for each batch of rays
    batches = _batches(rays)
    if len(batches) > 1:
        print(f"  rays in line with each other: {len(batches)} extractions")
    for batch in batches:
        slit = db.Region([rays[index] for index in batch])
        cut = {}
        for name, region in regions.items():
            crossed, clear = region.split_interacting(slit)
            cut[name] = clear + (crossed - slit)
        crossings = _crossings(regions, cut, [rays[index] for index in batch], dbu)
        for number, index in enumerate(batch):
            place, (x, y) = origins[index]
            box = _describe(footprints[place].bbox(), dbu)
            places = _places(_loops(crossings, number))
            reports[place]["loops"] = len(places)
            crossed = sum(1 for crossing in crossings if crossing[0] == number)
            print(f"  footprint {box}: ray from {_point(x, y, dbu)} crosses {crossed} conductor pieces, "
                  f"closes a loop at {len(places)} places")
            for names, crossing in places:
                centre = crossing.center()
                verb = "crosses" if len(names) == 1 else "cross"
                faults.append(f"closed loop round the footprint {box}: {' and '.join(names)} {verb} the ray from "
                              f"{_point(x, y, dbu)} at {_point(centre.x, centre.y, dbu)}")
    return {"footprints": reports, "faults": faults}


def main(argv=None):
    main_of_checks(argv, "loops", "Check that no conductor closes a loop round a placed spiral", check,
                   segmented=False)


if __name__ == "__main__":
    main()
