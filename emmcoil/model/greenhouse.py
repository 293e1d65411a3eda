# Greenhouse inductance of a drawn path

import dataclasses
import itertools
import math

from ..segments import check_path

MU0 = 4e-7 * math.pi  # H/m
METRE = 1e-6  # m in one um
KINDS = ("self", "positive", "negative")


class InductanceError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Term:
    """One self or mutual term of Greenhouse's sum over a pair of segments (by index)."""

    kind: str  # self, positive or negative
    first: int
    second: int
    turns_only: bool
    value: float  # H, self inductance or signed mutual inductance
    sides: tuple = ()  # (turn, side) of both segments where both are turn segments

    @property
    def contribution(self):
        return self.value if self.kind == "self" else 2 * self.value


def bar(length, width, thickness):
    """Self inductance in H of a straight bar of rectangular cross section, sizes in um (Grover)."""
    for name, size in (("length", length), ("width", width), ("thickness", thickness)):
        if not size > 0:
            raise InductanceError(f"a bar needs a positive {name}, not {size}")
    spread = width + thickness
    return MU0 / (2 * math.pi) * length * METRE * (math.log(2 * length / spread) + 0.50049 + spread / (3 * length))


def _primitive(offset, distance):
    return offset * math.asinh(offset / distance) - math.hypot(offset, distance)


def filaments(first, second, distance):
    """Mutual inductance in H of two parallel filaments at a distance, given their spans on a common axis, in um."""
    if not distance > 0:
        raise InductanceError(f"parallel filaments need a positive distance, not {distance}")
    (a1, a2), (b1, b2) = sorted(first), sorted(second)
    total = (_primitive(a2 - b1, distance) - _primitive(a2 - b2, distance)
             - _primitive(a1 - b1, distance) + _primitive(a1 - b2, distance))
    return MU0 / (4 * math.pi) * total * METRE


def aligned(length, distance):
    """Grover's mutual inductance in H of two equal filaments side by side, in um."""
    ratio = length / distance
    return MU0 / (2 * math.pi) * length * METRE * (
        math.log(ratio + math.sqrt(1 + ratio ** 2)) - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def greenhouse_gmd(distance, width):
    """Greenhouse's series for the GMD of two equal strips side by side, in um."""
    ratio = distance / width
    series = sum(1 / (factor * ratio ** (2 * power))
                 for power, factor in enumerate((12, 60, 168, 360, 660), 1))
    return distance * math.exp(-series)


def _quartic(x, y):
    if x == 0 and y == 0:
        return 0.0
    value = (-x ** 4 + 6 * x * x * y * y - y ** 4) / 48 * math.log(x * x + y * y) - 25 * x * x * y * y / 48
    if x != 0 and y != 0:
        value += (x ** 3 * y * math.atan(y / x) + x * y ** 3 * math.atan(x / y)) / 6
    return value


def rectangle_gmd(first, second, lateral, vertical):
    """Exact GMD in um of two rectangular cross sections whose centres are lateral and vertical apart."""
    # The quadruple integral of ln r over both rectangles folds into the 16 corner differences.
    across = [(lateral + second.width / 2 + first.width / 2, 1), (lateral - second.width / 2 - first.width / 2, 1),
              (lateral + second.width / 2 - first.width / 2, -1), (lateral - second.width / 2 + first.width / 2, -1)]
    up = [(vertical + second.thickness / 2 + first.thickness / 2, 1),
          (vertical - second.thickness / 2 - first.thickness / 2, 1),
          (vertical + second.thickness / 2 - first.thickness / 2, -1),
          (vertical - second.thickness / 2 + first.thickness / 2, -1)]
    total = sum(sx * sy * _quartic(x, y) for x, sx in across for y, sy in up)
    return math.exp(total / (first.width * first.thickness * second.width * second.thickness))


def gmd(first, second, lateral, vertical):
    """GMD in um of two layers' cross sections.

    Greenhouse's series is used for equal widths at least one width apart, with the centre distance
    taken across any height difference. Closer or unequal pairs, such as a strap under its own turn,
    take the exact value for rectangles, because the series does not converge there.
    """
    distance = math.hypot(lateral, vertical)
    if first.width == second.width and distance >= first.width:
        return greenhouse_gmd(distance, first.width)
    return rectangle_gmd(first, second, lateral, vertical)


def _centre(layer):
    return layer.height + layer.thickness / 2


def _axis(segment):
    return 0 if segment.horizontal else 1


def _span(segment):
    axis = _axis(segment)
    return segment.start[axis], segment.end[axis]


def self_inductance(segment):
    """Self inductance in H of one segment, its layers taken as parallel filaments sharing its current."""
    total = sum(layer.share ** 2 * bar(segment.length, layer.width, layer.thickness) for layer in segment.layers)
    span = _span(segment)
    for lower, upper in itertools.combinations(segment.layers, 2):
        distance = gmd(lower, upper, 0.0, _centre(upper) - _centre(lower))
        total += 2 * lower.share * upper.share * filaments(span, span, distance)
    return total


def parallel(first, second):
    return first.horizontal == second.horizontal


def mutual(first, second):
    """Signed mutual inductance in H of two segments; segments at right angles have none."""
    if not parallel(first, second):
        return 0.0
    axis = _axis(first)
    lateral = abs(first.start[1 - axis] - second.start[1 - axis])
    sign = 1 if first.direction[axis] * second.direction[axis] > 0 else -1
    total = 0.0
    for one, other in itertools.product(first.layers, second.layers):
        distance = gmd(one, other, lateral, _centre(other) - _centre(one))
        total += one.share * other.share * filaments(_span(first), _span(second), distance)
    return sign * total


def _check(segments):
    return check_path(segments, InductanceError)


def terms(segments):
    """Every nonzero term of the sum, one for each segment and each parallel pair."""
    segments = _check(segments)

    def side(segment):
        return (segment.turn, segment.side)

    # Add a self term for each segment
    found = [Term("self", index, index, segment.kind == "turn", self_inductance(segment),
                  (side(segment), side(segment)) if segment.kind == "turn" else ())
             for index, segment in enumerate(segments)]

    # Add a mutual term for each parallel pair
    for (first, one), (second, other) in itertools.combinations(enumerate(segments), 2):
        if not parallel(one, other):
            continue
        value = mutual(one, other)
        kind = "positive" if value > 0 else "negative"
        both = one.kind == "turn" and other.kind == "turn"
        found.append(Term(kind, first, second, both, value, (side(one), side(other)) if both else ()))
    return found


def inductance(segments):
    """Ls in H by Greenhouse's method, leads, underpass and stub included.

    This is the sum of section 3.1 of "Design Strategy of On-Chip Inductors for Highly Integrated RF
    Systems" (Yue and Wong): every self term plus twice every mutual term.
    """
    return sum(term.contribution for term in terms(segments))


def counts(found):
    """Number of self, positive and negative terms between turn sides.

    A side cut into pieces around the underpass is one conductor: the terms between its own pieces
    belong to its self term, and the terms between the pieces of two sides count once.
    """
    seen = {kind: set() for kind in KINDS}
    for term in found:
        if term.kind not in seen:
            raise InductanceError(f"a term of unknown kind {term.kind!r}")
        if not term.turns_only:
            continue
        if len(term.sides) != 2:
            raise InductanceError(f"a turn term between segments {term.first} and {term.second} names no sides")
        first, second = term.sides
        if first == second:
            seen["self"].add(first)
        elif term.kind != "self":
            seen[term.kind].add(frozenset((first, second)))
    return {kind: len(found) for kind, found in seen.items()}
