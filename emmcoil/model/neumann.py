# Neumann integral of a drawn path

import dataclasses
import itertools
import math
import numbers

import numpy as np

from ..segments import Layer, Segment, check_path

MU0 = 4e-7 * math.pi  # H/m
METRE = 1e-6  # m in one um
POINTS = 4  # Gauss-Legendre points a panel
GROWTH = 2.5  # largest ratio of one graded panel to the one before
NEAR = 3.0  # pairs closer than this many widths take the fine filament grid


class NeumannError(ValueError):
    pass


def _rule():
    nodes, weights = np.polynomial.legendre.leggauss(POINTS)
    return (nodes + 1) / 2, weights / 2


NODES, WEIGHTS = _rule()


def _graded(start, stop, scale, panels):
    """Nodes and weights on [start, stop] (arrays, one row each), with panels growing from start.

    The first panel is about `scale` long, and each next one at most GROWTH times the one before, so a
    kernel that varies on the length scale near start is resolved there and cheaply further out.
    """
    length = np.abs(stop - start)
    sense = np.where(stop < start, -1.0, 1.0)
    fraction = np.arange(panels + 1) / panels
    growth = scale[:, None] * ((1 + length[:, None] / scale[:, None]) ** fraction - 1)
    edges = start[:, None] + sense[:, None] * growth
    left, right = edges[:, :-1], edges[:, 1:]
    nodes = left[:, :, None] + (right - left)[:, :, None] * NODES
    weights = (right - left)[:, :, None] * WEIGHTS
    return nodes.reshape(len(start), -1), weights.reshape(len(start), -1)


def _panels(length, scale):
    return max(1, math.ceil(math.log(1 + length / scale) / math.log(GROWTH)))


def _outer(low, high, cuts, scale, panels):
    """Nodes and weights along the first segment, graded towards each end and each cut inside it."""
    points = sorted({low, high, *(cut for cut in cuts if low < cut < high)})
    starts, stops = [], []
    for left, right in zip(points, points[1:]):
        middle = (left + right) / 2
        starts += [left, right]
        stops += [middle, middle]
    nodes, weights = _graded(np.array(starts), np.array(stops), np.full(len(starts), scale), panels)
    # A half graded from its right end runs backwards, so its weights come out negative.
    return nodes.ravel(), np.abs(weights).ravel()


def _inner(focus, low, high, scale, panels):
    """Nodes and weights along the second segment for each outer node, graded towards its nearest point."""
    foot = np.clip(focus, low, high)
    reach = np.sqrt((focus - foot) ** 2 + scale ** 2)
    nodes, weights = [], []
    for end in (low, high):
        part_nodes, part_weights = _graded(foot, np.full_like(foot, end), reach, panels)
        nodes.append(part_nodes)
        weights.append(np.abs(part_weights))
    return np.hstack(nodes), np.hstack(weights)


def filaments(layer, lateral, count, depth):
    """Filament centres (lateral, vertical) in um and their current weights for one layer's cross section.

    The cross section is cut into count by depth equal cells, each a filament at its centre with an
    equal part of the layer's share of the current.
    """
    across = ((np.arange(count) + 0.5) / count - 0.5) * layer.width + lateral
    up = ((np.arange(depth) + 0.5) / depth) * layer.thickness + layer.height
    grid_across, grid_up = np.meshgrid(across, up)
    weight = np.full(grid_across.size, layer.share / grid_across.size)
    return grid_across.ravel(), grid_up.ravel(), weight


def _grid(layer, fine):
    if not fine:
        return 2, 1
    return max(2, min(8, math.ceil(layer.width / (1.5 * layer.thickness)))), 2


def _axis(segment):
    return 0 if segment.horizontal else 1


def mutual(first, second):
    """Partial mutual inductance in H of two segments (self inductance when both are the same segment).

    The double line integral of dl . dl' / r runs between every filament of the first segment and every
    filament of the second, weighted by the product of their current shares. Filaments of the second
    segment sit on a grid one finer each way than the first's, so no two of them meet, even within one
    segment. Segments at right angles have dl . dl' = 0 everywhere and give none.
    """
    check_path([first, second], NeumannError)
    axis = _axis(first)
    if _axis(second) != axis:
        return 0.0
    sign = 1.0 if first.direction[axis] * second.direction[axis] > 0 else -1.0
    width = max(layer.width for layer in (*first.layers, *second.layers))
    lateral = second.start[1 - axis] - first.start[1 - axis]
    fine = abs(lateral) < NEAR * width

    # Pair every filament of the first segment with every filament of the second
    squares, weights = [], []
    for one, other in itertools.product(first.layers, second.layers):
        count, depth = _grid(one, fine)
        across_1, up_1, weight_1 = filaments(one, 0.0, count, depth)
        across_2, up_2, weight_2 = filaments(other, lateral, count + 1, depth + 1)
        squares.append(((across_1[:, None] - across_2) ** 2 + (up_1[:, None] - up_2) ** 2).ravel())
        weights.append(np.outer(weight_1, weight_2).ravel())
    squares, weights = np.concatenate(squares), np.concatenate(weights)
    squares, where = np.unique(np.round(squares, 9), return_inverse=True)
    weights = np.bincount(where.ravel(), weights)

    # Integrate along both segments, graded at the closest filament distance
    low_1, high_1 = sorted((first.start[axis], first.end[axis]))
    low_2, high_2 = sorted((second.start[axis], second.end[axis]))
    scale = math.sqrt(squares[0]) / 2
    span = max(high_1, high_2) - min(low_1, low_2)
    panels = _panels(span, scale)
    outer_nodes, outer_weights = _outer(low_1, high_1, (low_2, high_2), scale, panels)
    inner_nodes, inner_weights = _inner(outer_nodes, low_2, high_2, scale, panels)
    along = (outer_nodes[:, None] - inner_nodes) ** 2
    total = 0.0
    for square, weight in zip(squares, weights):
        kernel = (inner_weights / np.sqrt(along + square)).sum(axis=1)
        total += weight * (outer_weights @ kernel)
    return sign * MU0 / (4 * math.pi) * total * METRE


def self_inductance(segment):
    return mutual(segment, segment)


def matrix(segments):
    """The partial inductance matrix in H of a list of segments."""
    segments = check_path(segments, NeumannError)
    size = len(segments)
    values = np.zeros((size, size))
    for first in range(size):
        for second in range(first, size):
            values[first, second] = mutual(segments[first], segments[second])
            values[second, first] = values[first, second]
    return values


def inductance(segments):
    """Ls in H of a path: the sum of every entry of its partial inductance matrix."""
    return float(matrix(segments).sum())


EPSILON0 = 8.8541878128e-12  # F/m
OXIDE = 4.1  # relative permittivity of SiO2
CLOSURE = 1e-6  # um, largest miss between one segment's end and the next one's start


def _positive(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value) and value > 0


@dataclasses.dataclass(frozen=True)
class Loop:
    """A closed conductor beside a spiral: its path, its series resistance in ohm, and the capacitance in F
    across its cut, or None for a loop that is not cut."""

    segments: tuple
    resistance: float
    capacitance: float = None

    def __post_init__(self):
        segments = tuple(check_path(self.segments, NeumannError))
        object.__setattr__(self, "segments", segments)

        # Check that the path joins up and closes
        for index, (before, after) in enumerate(zip(segments, segments[1:] + segments[:1])):
            if math.dist(before.end, after.start) > CLOSURE:
                where = "does not close" if index == len(segments) - 1 else f"is open after segment {index}"
                raise NeumannError(f"the loop {where}: {before.end} to {after.start}")
        corners = [segment.start for segment in segments]
        area = sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1])) / 2
        if abs(area) < CLOSURE:
            raise NeumannError("the loop encloses no area")

        # Check the lumped values
        if not _positive(self.resistance):
            raise NeumannError(f"a loop needs a positive resistance, not {self.resistance!r}")
        if self.capacitance is not None and not _positive(self.capacitance):
            raise NeumannError(f"a cut needs a positive capacitance or None, not {self.capacitance!r}")


def rectangle(box, width, layer, sheet, gap=None, permittivity=OXIDE):
    """The loop of a rectangular ring whose centre line is the box (x1, y1, x2, y2) in um, running
    anticlockwise, `width` um wide on a stack conductor `layer`, with `sheet` ohm/sq.

    A cut `gap` um wide in the top side is taken as the plate capacitance of the two line ends facing across
    it, and the path stays closed through the cut, since only the current around the loop matters here.
    """
    x1, y1, x2, y2 = box
    if not (x2 > x1 and y2 > y1):
        raise NeumannError(f"the box {box} has no area")
    if not all(_positive(value) for value in (width, sheet, permittivity)):
        raise NeumannError(f"bad ring: width {width} um, sheet {sheet} ohm/sq, permittivity {permittivity}")
    if gap is not None and not 0 < gap < x2 - x1:
        raise NeumannError(f"a cut of {gap} um does not fit in a side {x2 - x1:g} um long")
    line = (Layer(layer.name, width, layer.thickness, layer.bottom, 1.0),)
    corners = [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]
    segments = [Segment("loop", begin, end, line) for begin, end in zip(corners, corners[1:] + corners[:1])]
    length = 2 * ((x2 - x1) + (y2 - y1)) - (gap or 0.0)
    capacitance = None
    if gap is not None:
        capacitance = permittivity * EPSILON0 * layer.thickness * width / gap * METRE
    return Loop(tuple(segments), sheet * length / width, capacitance)


def _coupling(first, second):
    return sum(mutual(one, other) for one in first for other in second)


def reflected(segments, loops, freq):
    """The impedance in ohm that closed loops add in series with a spiral at freq in Hz.

    With M the spiral-to-loop mutual inductances and Z the loops' impedance matrix, the loop currents are
    -jwZ^-1 M times the spiral's own, and they add w^2 M^T Z^-1 M to its R + jwL.
    """
    segments = check_path(segments, NeumannError)
    if loops is None or isinstance(loops, (str, bytes, Loop)) or not hasattr(loops, "__iter__"):
        raise NeumannError(f"expected a list of loops, not {type(loops).__name__}")
    loops = list(loops)
    if not loops:
        raise NeumannError("there is no loop")
    for index, loop in enumerate(loops):
        if not isinstance(loop, Loop):
            raise NeumannError(f"item {index} of the loops is a {type(loop).__name__}, not a loop")
    if not _positive(freq):
        raise NeumannError(f"the frequency must be positive, not {freq!r}")
    omega = 2 * math.pi * freq

    # Couple the spiral to each loop
    coupling = np.array([_coupling(segments, loop.segments) for loop in loops])

    # Build the loops' impedance matrix
    size = len(loops)
    impedance = np.zeros((size, size), dtype=complex)
    for first in range(size):
        loop = loops[first]
        impedance[first, first] = loop.resistance + 1j * omega * inductance(loop.segments)
        if loop.capacitance is not None:
            impedance[first, first] += 1 / (1j * omega * loop.capacitance)
        for second in range(first + 1, size):
            # Average both orders, since mutual's filament grids differ a little either way round and the
            # result must not depend on the order of the loops
            other = loops[second].segments
            value = 0.5j * omega * (_coupling(loop.segments, other) + _coupling(other, loop.segments))
            impedance[first, second] = impedance[second, first] = value

    return complex(omega ** 2 * coupling @ np.linalg.solve(impedance, coupling))
