# Substrate branch

import dataclasses
import math
from numbers import Real

import klayout.db as db
import numpy as np

from ..stack import EPSILON0, Stack, StackError
from . import capacitance, finite_difference

DBU = capacitance.DBU
METRE = 1e-6  # m in one um
SIDES = ("bottom", "right", "top", "left")
KEYS = ("layer", "strip", "slot", "strips", "contacts_per_strip", "box")
FRAME_KEYS = ("layer", "width", "line", "cut", "ties")
ON_LINE = 1e-6  # um, how far a point may lie off the frame's centre line


class SubstrateError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Branch:
    """The substrate branch of the whole spiral: RSi in ohm, CSi in F and the share of RSi in the bulk.

    `area` is the footprint in um2, and `cover` the share of the footprint that lies over a shield.
    """

    rsi: float
    csi: float
    bulk: float
    area: float
    cover: float = 0.0
    frame: float = 0.0  # the part of RSi in the shield's frame, ohm


@dataclasses.dataclass(frozen=True)
class Strip:
    """One shield strip: its box in um, the frame side it is tied to, its width and its length in from the frame."""

    box: tuple
    side: str
    across: float
    length: float


def _inward(side, low, high, edge):
    """How far two coordinates along a strip lie in from the frame's edge on its side (um), nearest first."""
    sign = 1 if side in ("bottom", "left") else -1
    return tuple(sorted((sign * (low - edge), sign * (high - edge))))


def _number(value, what, above=None):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise SubstrateError(f"{what} must be a number, not {value!r}")
    if above is not None and not value > above:
        raise SubstrateError(f"{what} must be above {above:g}, not {value!r}")
    return float(value)


def _box(value, what):
    if not isinstance(value, (list, tuple)) or len(value) != 4:
        raise SubstrateError(f"{what} must be four coordinates, not {value!r}")
    x1, y1, x2, y2 = (_number(item, what) for item in value)
    if not (x1 < x2 and y1 < y2):
        raise SubstrateError(f"{what} is empty or turned over: {value!r}")
    return x1, y1, x2, y2


def _edge(box, side):
    return {"bottom": box[1], "right": box[2], "top": box[3], "left": box[0]}[side]


def read_shield(shield, stack):
    """The strips of a shield record, checked, with the frame's inner box, the layer and the contacts."""
    if not isinstance(shield, dict):
        raise SubstrateError(f"a shield must be a record, not {type(shield).__name__}")
    missing = [key for key in KEYS if key not in shield]
    if missing:
        raise SubstrateError(f"the shield record lacks {', '.join(missing)}")
    if not isinstance(stack, Stack):
        raise SubstrateError(f"no layer stack given ({type(stack).__name__})")
    try:
        layer = stack.conductor(shield["layer"])
    except (StackError, TypeError):
        raise SubstrateError(f"the shield's layer {shield['layer']!r} is not a conductor of the stack") from None
    _number(shield["strip"], "the shield's strip width", above=0)
    _number(shield["slot"], "the shield's slot", above=0)
    count = shield["contacts_per_strip"]
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise SubstrateError(f"each strip needs at least one contact, not {count!r}")
    frame = _box(shield["box"], "the shield's frame box")
    if not isinstance(shield["strips"], (list, tuple)) or not shield["strips"]:
        raise SubstrateError("the shield has no strip")

    strips = []
    for index, item in enumerate(shield["strips"]):
        if not isinstance(item, (list, tuple)) or len(item) != 5:
            raise SubstrateError(f"shield strip {index} must be x1, y1, x2, y2 and a side, not {item!r}")
        box, side = _box(item[:4], f"shield strip {index}"), item[4]
        if side not in SIDES:
            raise SubstrateError(f"shield strip {index} is tied to {side!r}, not one of {', '.join(SIDES)}")
        along = 1 if side in ("bottom", "top") else 0
        near, far = _inward(side, box[along], box[along + 2], _edge(frame, side))
        if near > 0:
            raise SubstrateError(f"shield strip {index} stops {near:g} um short of the frame on the {side}")
        if far <= 0:
            raise SubstrateError(f"shield strip {index} does not reach in from the frame on the {side}")
        across = box[2] - box[0] if along == 1 else box[3] - box[1]
        strips.append(Strip(box, side, across, far))

    # Take the contacts that join the layer to the frame
    contacts = [via for via in stack.vias.values() if via.lower == layer.name and via.upper == "Metal1"]
    if len(contacts) != 1 or not contacts[0].resistance > 0:
        raise SubstrateError(f"the stack gives no single contact from {layer.name} to Metal1")
    return strips, frame, layer, contacts[0].resistance / count


def plane(shield, stack):
    """The shield seen from above as one plane, with its slots closed, and the top of its layer in um.

    The slots are closed because they are far narrower than the oxide over them, so the field of the
    metal above ends on the strip edges.
    """
    strips, _, layer, _ = read_shield(shield, stack)
    region = db.Region()
    for strip in strips:
        region.insert(db.Box(*(round(value / DBU) for value in strip.box)))
    reach = round(_number(shield["slot"], "the shield's slot", above=0) / DBU)
    return region.merged().sized(reach).sized(-reach), layer.top


def strip_resistance(pieces, length, per_length, contact):
    """Charge and resistance to the frame of one strip.

    `pieces` holds (near, far, charge) for each stretch of uniform charge, in um from the frame's edge,
    and the strip runs `length` um in from the edge. The current of a charge flows out along the strip,
    so R = r * integral of (Q beyond x / Q)^2 dx plus the contacts, with Q beyond x the charge between x and
    the free end. Charge under the frame (negative distances) reaches the contacts directly.
    Returns (Q, R), and R is 0 for a strip with no charge.
    """
    charge = sum(piece[2] for piece in pieces)
    if charge <= 0:
        return 0.0, 0.0

    def beyond(x):
        total = 0.0
        for near, far, amount in pieces:
            if far <= x:
                continue
            total += amount if near >= x else amount * (far - x) / (far - near)
        return total / charge

    # Integrate the square of a piecewise linear function exactly
    points = sorted({0.0, length, *(value for piece in pieces for value in piece[:2] if 0 < value < length)})
    integral = 0.0
    for start, end in zip(points, points[1:]):
        first, last = beyond(start), beyond(end)
        integral += (end - start) * (first * first + first * last + last * last) / 3
    return charge, per_length * integral + contact


def shield_resistance(strips):
    """R_eff = sum of (Q_k / Q)^2 R_k over (Q_k, R_k) of the strips: each strip carries its share of the current."""
    total = sum(charge for charge, _ in strips)
    if total <= 0:
        raise SubstrateError("no part of the spiral lies over a shield strip")
    return sum((charge / total) ** 2 * resistance for charge, resistance in strips)


def _pieces(metal, strip, frame):
    """(near, far, charge in um2) of the metal over one strip, from the frame's edge."""
    along = 1 if strip.side in ("bottom", "top") else 0
    edge = _edge(frame, strip.side)
    over = metal & db.Region(db.Box(*(round(value / DBU) for value in strip.box)))
    pieces = []
    for polygon in over.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            span = (box.left, box.right) if along == 0 else (box.bottom, box.top)
            width = (box.height() if along == 0 else box.width()) * DBU
            near, far = _inward(strip.side, span[0] * DBU, span[1] * DBU, edge)
            if far > near:
                pieces.append((near, far, width * (far - near)))
    return pieces


def read_ring(ring):
    """The ring's tap boxes (x1, y1, x2, y2) in um, checked."""
    if ring is None:
        raise SubstrateError("the spiral has no guard ring, and the substrate returns to its ring")
    if not isinstance(ring, (list, tuple)) or not ring:
        raise SubstrateError(f"the ring must be a list of boxes, not {ring!r}")
    return [_box(box, f"ring box {index}") for index, box in enumerate(ring)]


def returned(electrode, ring, stack, margin=None):
    """The branch through the epitaxial layer and the bulk from a surface electrode (a region in database
    units) to the ring's taps, by the finite-difference solve.

    RSi is the solve's resistance at the layers' resistivities, CSi silicon's permittivity times its
    conductance at unit conductivity, and `bulk` the share of the loss in the bulk, which is also the
    share of RSi that moves with the bulk's resistivity. `margin` is the solve's, its default where None.
    """
    boxes = read_ring(ring)
    if not isinstance(stack, Stack):
        raise SubstrateError(f"no layer stack given ({type(stack).__name__})")
    try:
        permittivities = {layer[2] for layer in finite_difference.layers_of(stack)}
        solution = finite_difference.conductance(electrode, boxes, stack, margin=margin)
    except finite_difference.SolveError as error:
        raise SubstrateError(str(error)) from None

    # Take C from the same geometry, which holds only for one permittivity throughout
    if len(permittivities) != 1:
        raise SubstrateError("the epitaxial layer and the bulk differ in permittivity, which the solve's "
                             "capacitance does not take")
    return Branch(rsi=solution.resistance, csi=solution.capacitance(permittivities.pop()), bulk=solution.bulk,
                  area=electrode.area() * DBU ** 2)


def unshielded(segments, stack, ring):
    """RSi and CSi of the spiral straight over the epitaxial layer and the bulk, returned to its ring.

    The electrode is the spiral's footprint on the silicon surface, as Cox takes it.
    """
    return returned(capacitance.footprint(segments, stack), ring, stack)


@dataclasses.dataclass(frozen=True)
class Plate:
    """A shield tied to a lead seen from the substrate: the oxide under it, then the substrate to the ring."""

    c: float  # F, strips and frame over the oxide
    substrate: Branch


def plate(shield, stack, ring):
    """The branch from a shield tied to a lead down to the substrate.

    The oxide capacitance takes the shield as one plane with its slots closed, as `plane` does, over
    height 0 of the stack, where the ITF puts the substrate, with the fringe along its outline, and the
    frame as a line of its stacked metals with a fringe along both edges. The substrate under the shield
    and its frame returns to the ring's taps, as `returned` solves it.
    """
    region, top = plane(shield, stack)
    _, _, layer, _ = read_shield(shield, stack)
    line = read_frame(shield, stack)
    frame = shield["frame"]
    width = _number(frame["width"], "the frame's width", above=0)
    metals = [stack.conductor(name) for name in frame.get("layers", [frame["layer"]])]
    low, high = min(metal.bottom for metal in metals), max(metal.top for metal in metals)
    try:
        c = 0.0
        for area, edge, bottom, thickness in ((region.area() * DBU ** 2, region.edges().length() * DBU,
                                               layer.bottom, top - layer.bottom),
                                              (line.length * width, 2 * line.length, low, high - low)):
            c += area * stack.area_capacitance(0.0, bottom) * 1e-18
            c += edge * METRE * EPSILON0 * stack.permittivity(0.0, bottom) * capacitance.fringe(bottom, thickness)
    except StackError as error:
        raise SubstrateError(str(error)) from None
    return Plate(c=c, substrate=returned(region + frame_region(line, width), ring, stack))


def frame_region(line, width):
    """The frame's metal as drawn: a band round its centre line, less its cut."""
    x1, y1, x2, y2 = line.line
    half = width / 2

    def box(*values):
        return db.Region(db.Box(*(round(value / DBU) for value in values)))

    band = box(x1 - half, y1 - half, x2 + half, y2 + half) - box(x1 + half, y1 + half, x2 - half, y2 - half)
    return band - box(line.cut[0], y2 - half, line.cut[1], y2 + half)


def shielded(segments, stack, shield):
    """RSi of the spiral over a shield: the strips' resistance to the frame and the frame's own to its
    ties, with CSi and the bulk share 0.

    The displacement current enters a strip where the footprint lies over it, at an even charge per
    area (the whole spiral at one potential), and flows along the strip to its tied end. The part of the
    footprint beside the shield is counted with the rest, and its loss in the substrate is left out.
    """
    metal = capacitance.footprint(segments, stack)
    strips, frame, layer, contact = read_shield(shield, stack)
    if not layer.sheet > 0:
        raise SubstrateError(f"the shield's layer {layer.name} has no sheet resistance")
    covered, _ = plane(shield, stack)

    # Sum each strip's share
    found = []
    for strip in strips:
        pieces = _pieces(metal, strip, frame)
        found.append(strip_resistance(pieces, strip.length, layer.sheet / strip.across, contact))
    area = metal.area() * DBU ** 2

    # Carry the strips' currents along the frame to its ties
    line = read_frame(shield, stack)
    total = sum(charge for charge, _ in found)
    entries = [(line.position(_entry(strip, line.line), f"the end of shield strip {index}"), charge / total)
               for index, (strip, (charge, _)) in enumerate(zip(strips, found)) if charge > 0]
    framed = frame_resistance(line, entries)
    return Branch(rsi=shield_resistance(found) + framed, csi=0.0, bulk=0.0, area=area,
                  cover=(metal & covered).area() * DBU ** 2 / area, frame=framed)


@dataclasses.dataclass(frozen=True)
class Frame:
    """The shield's Metal1 frame as one line round its centre line, cut once in the top side and tied
    to the ring at points along it. Positions are in um along the line from the cut's right end, clockwise."""

    line: tuple
    cut: tuple
    per_length: float  # ohm/um
    ties: tuple

    @property
    def length(self):
        x1, y1, x2, y2 = self.line
        return 2 * ((x2 - x1) + (y2 - y1)) - (self.cut[1] - self.cut[0])

    def position(self, point, what):
        """How far along the line a point on it lies."""
        x1, y1, x2, y2 = self.line
        x, y = point
        width, height = x2 - x1, y2 - y1
        start = x2 - self.cut[1]
        if abs(y - y2) <= ON_LINE and self.cut[1] - ON_LINE <= x <= x2 + ON_LINE:
            return x - self.cut[1]
        if abs(x - x2) <= ON_LINE and y1 - ON_LINE <= y <= y2 + ON_LINE:
            return start + (y2 - y)
        if abs(y - y1) <= ON_LINE and x1 - ON_LINE <= x <= x2 + ON_LINE:
            return start + height + (x2 - x)
        if abs(x - x1) <= ON_LINE and y1 - ON_LINE <= y <= y2 + ON_LINE:
            return start + height + width + (y - y1)
        if abs(y - y2) <= ON_LINE and x1 - ON_LINE <= x <= self.cut[0] + ON_LINE:
            return start + 2 * height + width + (x - x1)
        raise SubstrateError(f"{what} at {point} does not lie on the shield's frame")


def read_frame(shield, stack):
    """The frame of a shield record, checked."""
    if "frame" not in shield:
        raise SubstrateError("the shield record lacks frame")
    frame = shield["frame"]
    if not isinstance(frame, dict):
        raise SubstrateError(f"the shield's frame must be a record, not {type(frame).__name__}")
    missing = [key for key in FRAME_KEYS if key not in frame]
    if missing:
        raise SubstrateError(f"the shield's frame lacks {', '.join(missing)}")
    try:
        stack.conductor(frame["layer"])
    except (StackError, TypeError):
        raise SubstrateError(f"the frame's layer {frame['layer']!r} is not a conductor of the stack") from None
    width = _number(frame["width"], "the frame's width", above=0)
    line = _box(frame["line"], "the frame's centre line")
    cut = frame["cut"]
    if not isinstance(cut, (list, tuple)) or len(cut) != 2:
        raise SubstrateError(f"the frame's cut must be two coordinates, not {cut!r}")
    cut = tuple(_number(value, "the frame's cut") for value in cut)
    if not line[0] < cut[0] < cut[1] < line[2]:
        raise SubstrateError(f"the frame's cut {cut} does not lie in its top side")
    if not isinstance(frame["ties"], (list, tuple)) or not frame["ties"]:
        raise SubstrateError("the shield's frame is not tied to the ring")

    # Take the stacked metals in parallel
    names = frame.get("layers", [frame["layer"]])
    if not isinstance(names, (list, tuple)) or not names or frame["layer"] not in names:
        raise SubstrateError(f"the frame's layers {names!r} must be a list that holds its layer {frame['layer']}")
    conductance = 0.0
    for name in names:
        try:
            sheet = stack.conductor(name).sheet
        except (StackError, TypeError):
            raise SubstrateError(f"the frame's layer {name!r} is not a conductor of the stack") from None
        if not sheet > 0:
            raise SubstrateError(f"the frame's layer {name} has no sheet resistance")
        conductance += width / sheet
    result = Frame(line, cut, 1 / conductance, ())
    ties = []
    for index, point in enumerate(frame["ties"]):
        if not isinstance(point, (list, tuple)) or len(point) != 2:
            raise SubstrateError(f"tie {index} of the frame must be a point, not {point!r}")
        ties.append(result.position(tuple(_number(value, f"tie {index}") for value in point), f"tie {index}"))
    return dataclasses.replace(result, ties=tuple(ties))


def _entry(strip, line):
    """Where a strip's current enters the frame's centre line."""
    x1, y1, x2, y2 = strip.box
    middle = ((x1 + x2) / 2, (y1 + y2) / 2)
    return {"bottom": (middle[0], line[1]), "top": (middle[0], line[3]),
            "right": (line[2], middle[1]), "left": (line[0], middle[1])}[strip.side]


def frame_resistance(frame, entries):
    """The frame's share of RSi: the currents (position, share of the whole) flow along the frame's line to
    the nearest ties, and the loss is the sum of share times node voltage for a whole current of 1 A."""
    positions = sorted({0.0, frame.length, *frame.ties, *(position for position, _ in entries)})
    index = {position: number for number, position in enumerate(positions)}
    count = len(positions)
    conductance = np.zeros((count, count))
    for number, (start, end) in enumerate(zip(positions, positions[1:])):
        if end - start <= 0:
            continue
        value = 1 / (frame.per_length * (end - start))
        conductance[number, number] += value
        conductance[number + 1, number + 1] += value
        conductance[number, number + 1] -= value
        conductance[number + 1, number] -= value
    current = np.zeros(count)
    for position, share in entries:
        current[index[position]] += share

    # Hold the ties at 0 V and solve for the rest
    free = [number for number in range(count) if positions[number] not in frame.ties]
    voltage = np.zeros(count)
    if free:
        voltage[free] = np.linalg.solve(conductance[np.ix_(free, free)], current[free])
    return float(current @ voltage)


def branch(segments, stack, shield=None, ring=None):
    """The substrate branch of a spiral, over its shield when it has one, or else returned to its ring."""
    if shield is None:
        return unshielded(segments, stack, ring)
    return shielded(segments, stack, shield)


def placed_electrode(shield, stack, trans):
    """The shield plane and frame that `plate` returns to the substrate, moved by a placement (a DTrans in um)."""
    region, _ = plane(shield, stack)
    line = read_frame(shield, stack)
    width = _number(shield["frame"]["width"], "the frame's width", above=0)
    return (region + frame_region(line, width)).transformed(trans.to_itype(DBU))


def block_margin(electrode, taps, stack):
    """The solve's margin round a block: the layers' depth, as for a cell, or 0.6 times the block's span.

    A margin under half the span leaves finite_difference.graded no room for its first step at the domain's
    sides, which is an eighth of the domain wide, so it lays no graded lines between a side and the outermost
    shape, and a distant tap then raises the resistance instead of lowering it.
    """
    try:
        depth = sum(layer[0] for layer in finite_difference.layers_of(stack))
        box = (finite_difference.region_of(electrode, "the electrode")
               + finite_difference.region_of(taps, "the block's taps")).bbox()
    except finite_difference.SolveError as error:
        raise SubstrateError(str(error)) from None
    return max(depth, 0.6 * max(box.width(), box.height()) * DBU)


def block_plate(shield, stack, trans, taps):
    """The substrate under a placed shield tied to LA, returned to every substrate tap of its block.

    `trans` places the spiral cell in the block, and `taps` are the block's tap boxes in um, its rings and
    ties as drawn. The branch is solved as `returned` solves a cell's, with a margin from `block_margin`,
    which equals the cell's own for a block no wider than about 1.25 mm. A solve that fails raises.
    """
    if not isinstance(taps, (list, tuple)) or not taps:
        raise SubstrateError("the block has no substrate tap, so the substrate under its shields has no return")
    boxes = [_box(box, f"tap {index}") for index, box in enumerate(taps)]
    if not isinstance(stack, Stack):
        raise SubstrateError(f"no layer stack given ({type(stack).__name__})")
    electrode = placed_electrode(shield, stack, trans)
    return returned(electrode, boxes, stack, margin=block_margin(electrode, boxes, stack))
