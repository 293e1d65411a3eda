# Ground shield and guard ring check

import klayout.db as db

from ..draw import layers
from . import CheckError, Windings, extract_nets, read_layout, read_record
from . import main as main_of_checks

WIDEST_STRIP = 3.0  # um
RING_DISTANCE = 10.0  # um
# A ring may be cut at most this wide and still count as running round all four sides
WIDEST_CUT = 10.0  # um
RAY = 2  # dbu

# name: (layer, datatype); the kit's via and lower metal layers, which the drawing code does not use
GDS = {**{name: layers.LAYERS[name] for name in ("GatPoly", "Cont", "Activ", "pSD", "Metal1", "TopMetal1",
                                                  "TopVia2", "TopMetal2", "IND")},
       "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
       "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0)}
CUTS = {"Cont": ("GatPoly", "Activ", "Metal1"), "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
        "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1")}
STACK = ("GatPoly", "Activ", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1")
SIDES = ("bottom", "right", "top", "left")


def _drawn(layout, cell, name):
    index = layout.find_layer(*GDS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


class _Units:
    """Conversion of the record's um to the layout's database units."""

    def __init__(self, dbu):
        self.dbu = dbu

    def __call__(self, value):
        return round(value / self.dbu)

    def box(self, x1, y1, x2, y2):
        return db.Box(self(x1), self(y1), self(x2), self(y2))

    def um(self, value):
        return value * self.dbu

    def describe(self, box):
        return "({:.4g}, {:.4g}; {:.4g}, {:.4g}) um".format(*(self.um(value) for value in (
            box.left, box.bottom, box.right, box.top)))


def _outline(segment, units):
    region = db.Region()
    for layer in segment.layers:
        region.insert(units.box(*segment.outline(layer)))
    return region.merged()


def _solid(strips, units):
    """GatPoly pieces that hold a square wider than the widest strip."""
    cores = strips.sized(-units(WIDEST_STRIP / 2))
    return [f"solid shield: GatPoly piece {units.describe(piece.bbox())} holds a square wider than "
            f"{WIDEST_STRIP:g} um" for piece in strips.interacting(cores).each()]


def _parallel(strips, record, units):
    """GatPoly under the body of a turn side that runs along it for more than the widest strip.

    The body of a side is its pieces' outlines less the w by w squares at its two ends, where the strips
    of two quadrants meet under the corner.
    """
    faults, judged = [], 0
    order = {side: index for index, side in enumerate(SIDES)}
    for (turn, side), pieces in sorted(record.sides.items(), key=lambda item: (item[0][0], order[item[0][1]])):
        width = max(layer.width for piece in pieces for layer in piece.layers)
        body = db.Region()
        for piece in pieces:
            body += _outline(piece, units)
        for x, y in (pieces[0].start, pieces[-1].end):
            body -= db.Region(units.box(x - width / 2, y - width / 2, x + width / 2, y + width / 2))
        body.merge()
        for strip in strips.overlapping(body).each():
            judged += 1
            under = (db.Region(strip) & body).bbox()
            extent = units.um(under.width() if pieces[0].horizontal else under.height())
            if extent > WIDEST_STRIP + units.dbu / 2:
                faults.append(f"parallel strip: GatPoly piece {units.describe(strip.bbox())} runs parallel to "
                              f"the {side} side of turn {turn} for {extent:.3f} um, over {WIDEST_STRIP:g} um")
    return faults, judged


def _keepouts(gatpoly, top_metal2, marker, record, units):
    """GatPoly under the leads, the underpass and the return stub, and under their TopMetal2 beyond the marker."""
    beyond = top_metal2 - db.Region(marker)
    faults = []
    for segment in record.segments:
        if segment.kind == "turn":
            continue
        area = _outline(segment, units)
        area = (area + beyond.interacting(area)).merged()
        under = (gatpoly & area).merged()
        if not under.is_empty():
            start, end = ("({:g}, {:g})".format(*point) for point in (segment.start, segment.end))
            faults.append(f"GatPoly under the {segment.kind} from {start} to {end} um: "
                          f"{under.area() * units.dbu ** 2:.4g} um2 in {units.describe(under.bbox())}")
    return faults


class _Potentials(Windings):
    """Windings that keep every root whose nets close a loop."""

    def __init__(self):
        super().__init__()
        self.conflicts = set()

    def join(self, first, second, step):
        if not super().join(first, second, step):
            self.conflicts.add(self.root(first))

    def looped(self):
        return {self.root(net) for net in self.conflicts}


def _net(polygon):
    return tuple(polygon.properties()["net"])


def _nets_in(netted, region):
    """The nets of netted shapes that overlap a region; plain selections would drop the net properties."""
    return {_net(polygon) for polygon in netted.and_(region, db.Region.NoPropertyConstraint).each()}


def _wind(regions, ray, dbu):
    """Nets of the conductors cut along the ray, joined across it with their winding numbers.

    Returns the netted cut regions, the potentials and, per joined net, the layers that cross the ray.
    """
    cut = {name: region - ray for name, region in regions.items()}
    extractor = extract_nets("shield", dbu, cut, STACK, CUTS)
    netted = {name: cut[name].nets(extractor, "net") for name in STACK}

    # Join the two sides of every conductor that the ray crosses
    potentials = _Potentials()
    crossings = []
    for name in STACK:
        for crossing in (regions[name] & ray).merged().each():
            sides = []
            for shift in (-RAY, RAY):
                beside = db.Region(crossing.moved(shift, 0))
                sides.append(sorted(_nets_in(netted[name], beside)))
            left, right = sides
            for group in sides:
                for net in group[1:]:
                    potentials.join(group[0], net, 0)
            if left and right:
                potentials.join(left[0], right[0], 1)
                crossings.append((name, left[0]))
    crossed = {}
    for name, net in crossings:
        crossed.setdefault(potentials.root(net), set()).add(name)
    return netted, potentials, crossed


def _ray_origin(conductors, record, centre, units):
    """A point in the spiral's hole clear of every conductor, the centre itself when it is clear."""
    covered = db.Region()
    for region in conductors.values():
        covered += region
    x, y = centre
    if covered.interacting(db.Region(db.Box(x - 2 * RAY, y - 2 * RAY, x + 2 * RAY, y + 2 * RAY))).is_empty():
        return centre
    half = units(record.inner / 2)
    clear = (db.Region(db.Box(x - half, y - half, x + half, y + half)) - covered).sized(-2 * RAY)
    points = [point for polygon in clear.each() for point in polygon.each_point_hull()]
    if not points:
        return None
    best = min(points, key=lambda point: ((point.x - x) ** 2 + (point.y - y) ** 2, point.x, point.y))
    return best.x, best.y


def _loops(conductors, origin, units):
    """Conductor networks that close a loop round the origin, each with the layers that the loop runs through.

    A layer is named when the loop crosses the ray on it or when the loop opens without it.
    """
    x, y = origin
    extent = db.Region()
    for region in conductors.values():
        extent += region
    top = max(extent.bbox().top, y) + 1000
    ray = db.Region(db.Box(x - RAY // 2, y, x + RAY // 2, top))
    netted, potentials, crossed = _wind(conductors, ray, units.dbu)
    found = []
    for root in sorted(potentials.looped()):
        # Take the loop's own network apart one layer at a time
        own = {}
        for name in STACK:
            shapes = db.Region([polygon for polygon in netted[name].each()
                                if potentials.root(_net(polygon)) == root])
            own[name] = conductors[name].interacting(shapes) if not shapes.is_empty() else db.Region()
        present = [name for name in STACK if not own[name].is_empty()]
        needed = set(crossed.get(root, ()))
        for name in present:
            trial = {other: (db.Region() if other == name else region) for other, region in own.items()}
            if not _wind(trial, ray, units.dbu)[1].looped():
                needed.add(name)
        found.append(([name for name in STACK if name in needed], present))
    return found, netted, potentials


def _encloses(piece, marker, units):
    """Whether a piece of ring, its cut closed up to the widest cut, runs round the marker."""
    closed = db.Region(piece).sized(units(WIDEST_CUT / 2))
    for polygon in closed.each():
        hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
        if (db.Region(marker) - (hull - closed)).is_empty():
            return True
    return False


def _distance(piece, marker, units):
    region, box = db.Region(piece), db.Region(marker)
    if not (region & box).is_empty():
        return 0.0
    pairs = region.separation_check(box, units(RING_DISTANCE) + 1)
    distances = [pair.distance() for pair in pairs.each()]
    return units.um(min(distances)) if distances else RING_DISTANCE


def _ring(drawn, marker, units):
    """The p+ ring pieces that run round the marker: those at least the ring distance from it, and the rest."""
    p_plus = (drawn["Activ"] & drawn["pSD"] & drawn["Metal1"]).merged()
    near = db.Region(marker).sized(units(RING_DISTANCE) - 1)
    far, close = [], []
    for piece in p_plus.each():
        if not _encloses(piece, marker, units):
            continue
        if db.Region(piece).interacting(near).is_empty():
            far.append(piece)
        else:
            close.append(piece)
    return far, close


def _roots(netted, potentials, piece):
    return {potentials.root(net) for net in _nets_in(netted, db.Region(piece))}


def _lead(layout, top, drawn, label):
    """The TopMetal2 polygon that carries a port's text."""
    index = layout.find_layer(*layers.LAYERS["TopMetal2.text"])
    texts = [] if index is None else [shape.text for shape in top.shapes(index).each() if shape.is_text()]
    found = [text for text in texts if text.string == label]
    if len(found) != 1:
        raise CheckError(f"the cell labels {label} {len(found)} times on TopMetal2, not once")
    spot = db.Box(found[0].x - 1, found[0].y - 1, found[0].x + 1, found[0].y + 1)
    return drawn["TopMetal2"].interacting(db.Region(spot))


def _tied_to_lead(lead, drawn, netted, potentials, marker, reference):
    """Whether a TopVia2 cut outside the marker joins the lead to TopMetal1 on the frame's net."""
    cuts = (drawn["TopVia2"] & lead) - db.Region(marker)
    return reference in {potentials.root(net) for net in _nets_in(netted["TopMetal1"], cuts)}


def check(gds, cell, segments):
    """Faults of the ground shield and guard ring of the spiral in a cell, read with its segment file.

    A shield tied to LA (its record says so) must reach the LA lead through a via stack outside the
    marker and stay off the ring, which holds the substrate.
    """
    layout, top = read_layout(gds, cell)
    record = read_record(segments)
    tie = (record.shield or {}).get("tie", "ring")
    if tie not in ("ring", "LA"):
        raise CheckError(f"segment file {segments} ties the shield to {tie!r}, which the check does not know")
    units = _Units(layout.dbu)
    drawn = {name: _drawn(layout, top, name) for name in GDS}

    # Find the one marker
    index = layout.find_layer(*GDS["IND"])
    markers = [] if index is None else list(db.Region(top.begin_shapes_rec(index)).each())
    if len(markers) != 1:
        raise CheckError(f"{cell} holds {len(markers)} IND marker polygons; "
                         f"the check takes a cell with exactly one spiral")
    marker = markers[0].bbox()
    zone = db.Region(marker).sized(units(RING_DISTANCE))
    strips = drawn["GatPoly"].interacting(zone)
    faults = []
    if (drawn["GatPoly"] & db.Region(marker)).is_empty():
        faults.append("no shield: no GatPoly lies under the spiral")

    # Judge the strips' shapes
    faults += _solid(strips, units)
    parallel, judged = _parallel(strips, record, units)
    faults += parallel
    faults += _keepouts(drawn["GatPoly"], drawn["TopMetal2"], marker, record, units)
    print(f"  {strips.count()} GatPoly pieces in and round the marker, judged {judged} times under "
          f"{len(record.sides)} turn sides")

    # Find the loops round the spiral's centre
    conductors = {name: drawn[name] for name in STACK}
    conductors["TopMetal1"] = drawn["TopMetal1"] - db.Region(marker)
    outlines = db.Region()
    for segment in record.turn_segments:
        outlines += _outline(segment, units)
    centre = outlines.bbox().center()
    origin = _ray_origin(conductors, record, (centre.x, centre.y), units)
    clear = origin is not None
    if not clear:
        faults.append("closed loop: conductors cover the spiral's hole, so no loop round its centre can be judged")
        origin = (centre.x, centre.y)
    loops, netted, potentials = _loops(conductors, origin, units)
    for needed, present in loops if clear else []:
        faults.append(f"closed loop round the spiral's centre through {', '.join(needed)}; "
                      f"its net holds {', '.join(present)}")
    print(f"  ray from ({units.um(origin[0]):g}, {units.um(origin[1]):g}) um: {len(loops)} closed loops")

    # Tie the strips and the ring to one net
    far, close = _ring(drawn, marker, units)
    pieces = {}
    for polygon in netted["GatPoly"].and_(zone, db.Region.NoPropertyConstraint).each():
        pieces.setdefault(potentials.root(_net(polygon)), []).append(polygon)
    ring_nets = set()
    for piece in far:
        ring_nets |= _roots(netted["Metal1"], potentials, piece) | _roots(netted["Activ"], potentials, piece)
    reference = None
    if pieces:
        reference = max(pieces, key=lambda net: (len(pieces[net]), net in ring_nets,
                                                 -min(polygon.bbox().left for polygon in pieces[net]),
                                                 -min(polygon.bbox().bottom for polygon in pieces[net])))
    untied = sorted((polygon.bbox() for net, group in pieces.items() if net != reference for polygon in group),
                    key=lambda box: (box.left, box.bottom))
    if untied:
        listed = ", ".join(units.describe(box) for box in untied[:5])
        more = f" and {len(untied) - 5} more" if len(untied) > 5 else ""
        faults.append(f"strip not tied: {len(untied)} GatPoly pieces are not on the frame's net: {listed}{more}")
    if not far and close:
        nearest = min(_distance(piece, marker, units) for piece in close)
        faults.append(f"missing ring: the p+ ring lies {nearest:.3f} um from the marker, "
                      f"under {RING_DISTANCE:g} um")
    elif not far:
        faults.append(f"missing ring: no p+ Activ with Metal1 runs round the marker {RING_DISTANCE:g} um or more "
                      f"from it, cut at most once")
    elif tie == "ring" and reference is not None and not any(
            _roots(netted["Metal1"], potentials, piece) == {reference} and
            _roots(netted["Activ"], potentials, piece) == {reference} for piece in far):
        faults.append("missing ring: the ring's Activ and Metal1 are not on the net of the shield's frame")
    elif tie == "LA" and reference is not None and any(
            reference in _roots(netted["Metal1"], potentials, piece) | _roots(netted["Activ"], potentials, piece)
            for piece in far):
        faults.append("shield on the ring: the frame is tied to LA, so a tie to the ring shorts LA to the substrate")

    # Follow a shield tied to LA up to the lead
    if tie == "LA" and reference is not None:
        lead = _lead(layout, top, drawn, "LA")
        if not _tied_to_lead(lead, drawn, netted, potentials, marker, reference):
            faults.append("shield not tied to LA: no via stack joins the frame's net to the LA lead outside the marker")
    return faults


def main(argv=None):
    main_of_checks(argv, "shield", "Check the ground shields and guard rings of drawn spirals", check)


if __name__ == "__main__":
    main()
