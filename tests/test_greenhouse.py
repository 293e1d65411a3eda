# Greenhouse inductance

import itertools
import math

import numpy as np
import pytest

from emmcoil import stack
from emmcoil.draw import spiral
from emmcoil.model import greenhouse
from emmcoil.segments import Layer, Segment

MU0 = 4e-7 * math.pi
OPPOSITE = {"bottom": "top", "top": "bottom", "left": "right", "right": "left"}


@pytest.fixture(scope="module")
def kit():
    return stack.load()


def _strapped(segments, kit):
    """The same path with a TopMetal1 layer under every turn, half the current in each."""
    lower = kit.conductor("TopMetal1")
    strapped = []
    for segment in segments:
        if segment.kind == "turn":
            upper = segment.layers[0]
            layers = (Layer(upper.name, upper.width, upper.thickness, upper.height, 0.5),
                      Layer("TopMetal1", upper.width, lower.thickness, lower.bottom, 0.5))
            segment = Segment(segment.kind, segment.start, segment.end, layers, segment.turn, segment.side)
        strapped.append(segment)
    return strapped


def test_turn_term_counts(kit):
    for turns in range(1, 6):
        segments, _, _, _ = spiral.path(kit, turns, 10, 3, 60)
        tally = greenhouse.counts(greenhouse.terms(segments))
        expected = {"self": 4 * turns, "positive": 2 * turns * (turns - 1), "negative": 2 * turns ** 2}
        print(f"N={turns}: {tally}")
        assert tally == expected, f"N={turns}: {tally} instead of {expected}"


def test_strapped_segment_is_one_conductor(kit):
    for turns in (1, 3):
        segments, _, _, _ = spiral.path(kit, turns, 10, 3, 60)
        tally = greenhouse.counts(greenhouse.terms(_strapped(segments, kit)))
        print(f"strapped N={turns}: {tally}")
        assert tally == {"self": 4 * turns, "positive": 2 * turns * (turns - 1), "negative": 2 * turns ** 2}


def test_turn_pair_signs(kit):
    segments, _, _, _ = spiral.path(kit, 3, 10, 3, 60)
    pairs = {(term.first, term.second): term for term in greenhouse.terms(segments) if term.kind != "self"}
    turns = [index for index, segment in enumerate(segments) if segment.kind == "turn"]
    for first, second in itertools.combinations(turns, 2):
        one, other = segments[first], segments[second]
        term = pairs.get((first, second))
        where = f"turn {one.turn} {one.side} and turn {other.turn} {other.side}"
        if one.side == other.side:
            assert term is not None and term.kind == "positive" and term.value > 0, where
        elif OPPOSITE[one.side] == other.side:
            assert term is not None and term.kind == "negative" and term.value < 0, where
        else:
            assert term is None, f"{where} are at right angles but have a term"
    print(f"signs checked on {len(turns) * (len(turns) - 1) // 2} turn pairs")


def test_other_terms_listed_apart(kit):
    segments, _, _, _ = spiral.path(kit, 3, 10, 3, 60)
    found = greenhouse.terms(segments)
    others = {index for index, segment in enumerate(segments) if segment.kind != "turn"}
    listed = {term.first for term in found if term.kind == "self" and not term.turns_only}
    assert listed == others, f"self terms of the lead, underpass and stub: {listed} instead of {others}"
    for term in found:
        touches = term.first in others or term.second in others
        assert term.turns_only != touches, f"term {term} is filed wrongly"

    turns = sum(term.contribution for term in found if term.turns_only)
    rest = sum(term.contribution for term in found if not term.turns_only)
    total = greenhouse.inductance(segments)
    print(f"turns {turns * 1e9:.4f} nH, leads, underpass and stub {rest * 1e9:.4f} nH, Ls {total * 1e9:.4f} nH")
    assert rest != 0
    assert total == pytest.approx(turns + rest, rel=1e-12, abs=0)


def test_bar_hand_value():
    # 250 x 10 x 3 um: ln(500/13) + 0.50049 + 13/750 = 3.64966 + 0.50049 + 0.01733 = 4.16748,
    # times 2e-7 H/m and 250e-6 m gives 0.20837 nH.
    value = greenhouse.bar(250, 10, 3)
    print(f"bar 250 x 10 x 3 um: {value * 1e9:.5f} nH")
    assert value == pytest.approx(0.20837e-9, rel=0.005, abs=0)


def test_aligned_filaments_match_grover():
    for length, distance in ((250, 13), (40, 13), (100, 0.5)):
        closed = greenhouse.filaments((0, length), (0, length), distance)
        grover = greenhouse.aligned(length, distance)
        print(f"l={length} d={distance}: {closed * 1e12:.4f} pH, Grover {grover * 1e12:.4f} pH")
        assert closed == pytest.approx(grover, rel=1e-9, abs=0)


def _neumann(first, second, distance, points=2000):
    """Midpoint double integral of 1/r over two parallel filaments."""
    x = first[0] + (np.arange(points) + 0.5) * (first[1] - first[0]) / points
    y = second[0] + (np.arange(points) + 0.5) * (second[1] - second[0]) / points
    step = (first[1] - first[0]) * (second[1] - second[0]) / points ** 2
    total = np.sum(1 / np.sqrt((x[:, None] - y[None, :]) ** 2 + distance ** 2)) * step
    return MU0 / (4 * math.pi) * total * 1e-6


def test_offset_filaments_match_integral():
    for first, second, distance in (((0, 100), (60, 200), 13), ((0, 80), (120, 250), 30)):
        closed = greenhouse.filaments(first, second, distance)
        numeric = _neumann(first, second, distance)
        print(f"{first} and {second} at {distance} um: {closed * 1e12:.4f} pH, integral {numeric * 1e12:.4f} pH")
        assert closed == pytest.approx(numeric, rel=0.005, abs=0)
        assert greenhouse.filaments(first[::-1], second[::-1], distance) == pytest.approx(closed, rel=1e-12, abs=0)


def test_gmd():
    # Exact rectangles: a square's own GMD is 0.44705 of its side.
    square = Layer("TopMetal2", 1.0, 1.0, 0.0)
    assert greenhouse.rectangle_gmd(square, square, 0, 0) == pytest.approx(0.44705, rel=1e-4, abs=0)

    # Greenhouse's series against thin rectangles side by side
    thin = Layer("TopMetal2", 10.0, 0.1, 0.0)
    for distance in (13.0, 20.0, 50.0):
        series = greenhouse.greenhouse_gmd(distance, 10.0)
        exact = greenhouse.rectangle_gmd(thin, thin, distance, 0)
        print(f"d={distance}: series {series:.5f} um, exact {exact:.5f} um")
        assert series == pytest.approx(exact, rel=1e-3, abs=0)

    # The series is used from one width apart
    bar = Layer("TopMetal2", 10.0, 3.0, 0.0)
    assert greenhouse.gmd(bar, bar, 10.0, 0) == greenhouse.greenhouse_gmd(10.0, 10.0)
    assert greenhouse.gmd(bar, bar, 9.99, 0) == greenhouse.rectangle_gmd(bar, bar, 9.99, 0)

    # Unequal sections give the same distance in both orders
    lower = Layer("TopMetal1", 8.0, 2.0, 0.0)
    forward = greenhouse.gmd(bar, lower, 1.0, -5.0)
    backward = greenhouse.gmd(lower, bar, 1.0, 5.0)
    print(f"unequal sections: {forward:.5f} um and {backward:.5f} um")
    assert forward == pytest.approx(backward, rel=1e-9, abs=0)


def test_strapped_self_term(kit):
    upper, lower = kit.conductor("TopMetal2"), kit.conductor("TopMetal1")
    layers = (Layer("TopMetal2", 10, upper.thickness, upper.bottom, 0.5),
              Layer("TopMetal1", 10, lower.thickness, lower.bottom, 0.5))
    segment = Segment("turn", (0, 0), (200, 0), layers, 0, "bottom")
    distance = greenhouse.rectangle_gmd(layers[0], layers[1], 0, (lower.bottom + lower.thickness / 2)
                                        - (upper.bottom + upper.thickness / 2))
    expected = (0.25 * greenhouse.bar(200, 10, upper.thickness) + 0.25 * greenhouse.bar(200, 10, lower.thickness)
                + 2 * 0.25 * greenhouse.filaments((0, 200), (0, 200), distance))
    value = greenhouse.self_inductance(segment)
    print(f"strapped 200 um segment: {value * 1e12:.3f} pH")
    assert value == pytest.approx(expected, rel=1e-12, abs=0)
    flipped = Segment("turn", (0, 0), (200, 0), layers[::-1], 0, "bottom")
    assert greenhouse.self_inductance(flipped) == pytest.approx(value, rel=1e-12, abs=0)


def test_spiral_against_wheeler(kit):
    # Modified Wheeler formula for a square spiral, from Mohan et al., "Simple Accurate Expressions
    # for Planar Spiral Inductances"
    turns, width, space, inner = 4, 14, 3, 220
    segments, _, _, _ = spiral.path(kit, turns, width, space, inner)
    outer = inner + 2 * turns * width + 2 * (turns - 1) * space
    average = (outer + inner) / 2
    fill = (outer - inner) / (outer + inner)
    wheeler = 2.34 * MU0 * turns ** 2 * average * 1e-6 / (1 + 2.75 * fill)
    value = greenhouse.inductance(segments)
    print(f"N={turns} w={width} s={space} din={inner}: Greenhouse {value * 1e9:.3f} nH, "
          f"modified Wheeler {wheeler * 1e9:.3f} nH")
    assert value == pytest.approx(wheeler, rel=0.10, abs=0)


def test_bad_input():
    layer = Layer("TopMetal2", 10, 3, 10)
    with pytest.raises(greenhouse.InductanceError, match="no segment"):
        greenhouse.terms([])
    with pytest.raises(greenhouse.InductanceError, match="not a segment"):
        greenhouse.terms([(0, 0, 10, 0)])
    with pytest.raises(greenhouse.InductanceError, match="not parallel to an axis"):
        greenhouse.terms([Segment("lead", (0, 0), (10, 10), (layer,))])
    with pytest.raises(greenhouse.InductanceError, match="add up to 0.5"):
        greenhouse.terms([Segment("lead", (0, 0), (10, 0), (Layer("TopMetal2", 10, 3, 10, 0.5),))])
    with pytest.raises(greenhouse.InductanceError, match="bad TopMetal2 layer"):
        greenhouse.terms([Segment("lead", (0, 0), (10, 0), (Layer("TopMetal2", 0, 3, 10),))])
    with pytest.raises(greenhouse.InductanceError, match="positive distance"):
        greenhouse.filaments((0, 10), (0, 10), 0)
    with pytest.raises(greenhouse.InductanceError, match="positive length"):
        greenhouse.bar(0, 10, 3)
    print("bad paths rejected")
