# Neumann check of Ls

import dataclasses
import math
import time

import pytest

from emmcoil.draw import guard, spiral
from emmcoil.model import greenhouse, neumann
from emmcoil.segments import Layer, Segment

import layout as lg

MU0 = 4e-7 * math.pi

# turns: (width, space, inner) in um, a spread of narrow, wide, tight and open spirals
GEOMETRIES = {
    1: [(10, 3, 60), (24, 5, 160), (6, 2, 40)],
    2: [(10, 3, 60), (18, 3, 200), (8, 6, 120)],
    3: [(30, 5, 150), (12, 3, 100), (5, 2, 50)],
    4: [(18, 3, 210), (8, 2, 80), (14, 10, 160)],
    5: [(12, 3, 142), (8, 2, 100), (20, 4, 120)],
}
CASES = [(turns, *sizes) for turns, spread in GEOMETRIES.items() for sizes in spread]


def _metal(kit, name, width, share=1.0):
    conductor = kit.conductor(name)
    return Layer(name, width, conductor.thickness, conductor.bottom, share)


def _bar(kit, length=250.0, width=18.0, strap=False):
    if not strap:
        return Segment("turn", (0.0, 0.0), (length, 0.0), (_metal(kit, "TopMetal2", width),), 0, "bottom")
    upper, lower = spiral.strap_shares(kit, width, spiral.DEFAULT_FREQ)
    layers = (_metal(kit, "TopMetal2", width, upper), _metal(kit, "TopMetal1", width, lower))
    return Segment("turn", (0.0, 0.0), (length, 0.0), layers, 0, "bottom")


@pytest.mark.parametrize("strap", [False, True], ids=["plain", "strapped"])
@pytest.mark.parametrize("turns, width, space, inner", CASES)
def test_neumann_agrees_with_greenhouse(kit, turns, width, space, inner, strap):
    segments = spiral.path(kit, turns, width, space, inner, strap=strap)[0]
    summed = greenhouse.inductance(segments)
    integrated = neumann.inductance(segments)
    print(f"{turns} turns, {width}/{space}/{inner} um, {'strapped' if strap else 'plain'}: Greenhouse "
          f"{summed * 1e9:.4f} nH, Neumann {integrated * 1e9:.4f} nH, {(integrated / summed - 1) * 100:+.2f} %")
    assert integrated == pytest.approx(summed, rel=0.03, abs=0)


def test_straight_bar_against_hand_value(kit):
    # Rosa's bar: L = mu0 l / 2 pi (ln(2 l / (w + t)) + 1/2), for l much longer than w + t
    for length, width in ((250.0, 18.0), (1000.0, 6.0)):
        bar = _bar(kit, length, width)
        hand = MU0 / (2 * math.pi) * length * 1e-6 * (math.log(2 * length / (width + 3.0)) + 0.5)
        value = neumann.inductance([bar])
        print(f"{length:g} um bar, {width:g} um wide: Neumann {value * 1e12:.1f} pH, hand {hand * 1e12:.1f} pH")
        assert value == pytest.approx(hand, rel=0.03, abs=0)


def test_strapped_bar_is_one_conductor(kit):
    # A strap 2.8 um under its turn is about one bar of the two metals' whole height.
    bar = _bar(kit, strap=True)
    top = bar.layers[0].height + bar.layers[0].thickness
    height = top - bar.layers[1].height
    hand = MU0 / (2 * math.pi) * 250e-6 * (math.log(2 * 250 / (18 + height)) + 0.5)
    both = [neumann.inductance([bar]), greenhouse.inductance([bar])]
    print(f"strapped 250 um bar: Neumann {both[0] * 1e9:.4f} nH, Greenhouse {both[1] * 1e9:.4f} nH, "
          f"hand {hand * 1e9:.4f} nH")
    for value in both:
        assert 0.15e-9 < value < 0.25e-9
        assert value == pytest.approx(hand, rel=0.05, abs=0)

    # Listed as two segments that each carry the whole current, the strap reads as two bars in series.
    apart = [dataclasses.replace(bar, layers=(dataclasses.replace(layer, share=1.0),)) for layer in bar.layers]
    wrong = neumann.inductance(apart)
    print(f"the same metal as two segments in series: {wrong * 1e9:.3f} nH, {wrong / both[0]:.1f} times")
    assert wrong > 3 * both[0]


def test_far_filaments_against_hand_value(kit):
    # Two thin lines 200 um apart: M = mu0 l / 2 pi (ln(2 l / d) - 1 + d / l) for l much longer than d
    length, distance = 2000.0, 200.0
    first = _bar(kit, length, 2.0)
    second = dataclasses.replace(first, start=(0.0, distance), end=(length, distance))
    hand = MU0 / (2 * math.pi) * length * 1e-6 * (math.log(2 * length / distance) - 1 + distance / length)
    value = neumann.mutual(first, second)
    print(f"lines {distance:g} um apart: Neumann {value * 1e12:.2f} pH, hand {hand * 1e12:.2f} pH")
    assert value == pytest.approx(hand, rel=0.01, abs=0)


def test_signs(kit):
    bar = _bar(kit, 200.0, 10.0)
    beside = dataclasses.replace(bar, start=(0.0, 30.0), end=(200.0, 30.0))
    against = dataclasses.replace(bar, start=(200.0, 30.0), end=(0.0, 30.0))
    across = dataclasses.replace(bar, start=(100.0, 10.0), end=(100.0, 210.0), side="right")
    values = [neumann.mutual(bar, other) for other in (beside, against, across)]
    print(f"same way {values[0] * 1e12:.2f} pH, opposite {values[1] * 1e12:.2f} pH, at right angles {values[2]}")
    assert values[0] > 0 and values[1] == pytest.approx(-values[0], rel=1e-9, abs=0) and values[2] == 0.0
    assert neumann.mutual(bar, beside) == pytest.approx(neumann.mutual(beside, bar), rel=1e-3, abs=0)


def test_bad_input(kit):
    bar = _bar(kit)
    for bad, message in ((None, "list of segments"), ("path", "list of segments"), ([], "no segment"),
                         ([bar, (0, 0, 1, 0)], "not a segment"),
                         ([dataclasses.replace(bar, end=bar.start)], "no length"),
                         ([dataclasses.replace(bar, end=(250.0, 40.0))], "parallel to an axis"),
                         ([dataclasses.replace(bar, layers=())], "no layer"),
                         ([dataclasses.replace(bar, layers=(dataclasses.replace(bar.layers[0], share=0.5),))],
                          "add up to 0.5"),
                         ([dataclasses.replace(bar, layers=(dataclasses.replace(bar.layers[0], width=0.0),))],
                          "bad TopMetal2")):
        with pytest.raises(neumann.NeumannError, match=message):
            neumann.inductance(bad)
    print("bad paths rejected")


FREQ = 2.4e9


@pytest.fixture(scope="module")
def clock():
    times = {}
    yield times
    name = max(times, key=times.get)
    print(f"\nslowest loop test: {name}, {times[name]:.2f} s")


@pytest.fixture
def timed(clock, request):
    start = time.perf_counter()
    yield
    clock[request.node.name] = time.perf_counter() - start
    print(f"{request.node.name} took {clock[request.node.name]:.2f} s")


@pytest.fixture(scope="module")
def lg_spiral(kit):
    segments, _, outer, edge = spiral.path(kit, lg.TURNS, lg.WIDTH, lg.SPACE, lg.INNER, strap=lg.STRAP)
    return segments, (-outer, edge, outer, outer)


def _ring_sheet(kit):
    return 1 / (1 / kit.conductor("Metal1").sheet + 1 / kit.conductor("Activ").sheet)


def _ring(kit, marker, distance=10.0, gap=None):
    # Take the centre line of the guard ring's sides as drawn
    sides = guard.ring_boxes(marker, distance, 1.0, 2.0)
    box = ((sides[4][0] + sides[4][2]) / 2, (sides[0][1] + sides[0][3]) / 2,
           (sides[1][0] + sides[1][2]) / 2, (sides[2][1] + sides[2][3]) / 2)
    return neumann.rectangle(box, 1.0, kit.conductor("Metal1"), _ring_sheet(kit), gap)


def _reverse(loop):
    segments = [dataclasses.replace(segment, start=segment.end, end=segment.start)
                for segment in reversed(loop.segments)]
    return dataclasses.replace(loop, segments=tuple(segments))


def test_guard_ring_around_lg(kit, lg_spiral, timed):
    segments, marker = lg_spiral
    omega = 2 * math.pi * FREQ
    closed = _ring(kit, marker)
    cut = _ring(kit, marker, gap=2.0)
    results = {}
    for name, loop in (("closed", closed), ("cut", cut)):
        added = neumann.reflected(segments, [loop], FREQ)
        results[name] = added
        across = "closed" if loop.capacitance is None else f"{loop.capacitance * 1e18:.2f} aF across the cut"
        print(f"{name} ring on lg, {loop.resistance:.1f} ohm, {across}: adds {added.real:.4g} ohm to Rs "
              f"and {added.imag / omega * 1e12:+.4g} pH to Ls at {FREQ / 1e9:g} GHz")
    assert results["closed"].real > 1.0
    assert results["closed"].imag < 0
    assert 0 <= results["cut"].real < 1e-3


def test_one_loop_against_hand_value(kit, lg_spiral, timed):
    segments, (x1, y1, x2, y2) = lg_spiral
    box = (x2 + 20.0, -100.0, x2 + 120.0, 100.0)
    ring = neumann.rectangle(box, 2.0, kit.conductor("Metal1"), 0.11)
    loop = neumann.Loop(ring.segments, 5.0)
    omega = 2 * math.pi * FREQ
    coupling = 0.0
    for one in segments:
        for other in loop.segments:
            coupling += neumann.mutual(one, other)
    own = neumann.inductance(loop.segments)
    hand = (omega * coupling) ** 2 / (loop.resistance + 1j * omega * own)
    added = neumann.reflected(segments, [loop], FREQ)
    print(f"loop beside lg: M {coupling * 1e12:.2f} pH, L {own * 1e12:.1f} pH, adds {added:.5g} ohm, "
          f"hand {hand:.5g} ohm")
    assert coupling != 0
    assert added.real == pytest.approx(hand.real, rel=1e-9, abs=0)
    assert added.imag == pytest.approx(hand.imag, rel=1e-9, abs=0)


def test_loops_far_apart_add_up(kit, lg_spiral, timed):
    segments, (x1, y1, x2, y2) = lg_spiral
    metal = kit.conductor("Metal1")
    right = neumann.rectangle((x2 + 20.0, -100.0, x2 + 120.0, 100.0), 2.0, metal, 0.11)
    left = neumann.rectangle((x1 - 150.0, -80.0, x1 - 30.0, 80.0), 2.0, metal, 0.11)
    alone = [neumann.reflected(segments, [loop], FREQ) for loop in (right, left)]
    both = neumann.reflected(segments, [right, left], FREQ)
    print(f"right alone {alone[0]:.5g} ohm, left alone {alone[1]:.5g} ohm, both {both:.5g} ohm")
    assert both.real == pytest.approx(sum(alone).real, rel=0.01, abs=0)
    assert both.imag == pytest.approx(sum(alone).imag, rel=0.01, abs=0)


def test_loop_direction_does_not_matter(kit, lg_spiral, timed):
    segments, marker = lg_spiral
    near, far = _ring(kit, marker), _ring(kit, marker, distance=40.0)
    forward = neumann.reflected(segments, [near, far], FREQ)
    backward = neumann.reflected(segments, [_reverse(near), far], FREQ)
    coupling = neumann._coupling(segments, near.segments)
    flipped = neumann._coupling(segments, _reverse(near).segments)
    print(f"M to the near ring {coupling * 1e12:.2f} pH, reversed {flipped * 1e12:.2f} pH; both rings add "
          f"{forward:.6g} ohm, with the near one reversed {backward:.6g} ohm")
    assert flipped == pytest.approx(-coupling, rel=1e-9, abs=0)
    assert backward.real == pytest.approx(forward.real, rel=1e-9, abs=0)
    assert backward.imag == pytest.approx(forward.imag, rel=1e-9, abs=0)


def test_nearer_loop_adds_more(kit, lg_spiral, timed):
    segments, marker = lg_spiral
    rings = {"near": _ring(kit, marker, 10.0), "far": _ring(kit, marker, 40.0)}
    pairs = []
    for order in (("near", "far"), ("far", "near")):
        alone = {name: neumann.reflected(segments, [rings[name]], FREQ) for name in order}
        pairs.append(neumann.reflected(segments, [rings[name] for name in order], FREQ))
        print(f"{' then '.join(order)}: near adds {alone['near'].real:.4f} ohm, far {alone['far'].real:.4f} ohm, "
              f"both {pairs[-1].real:.4f} ohm")
        assert alone["near"].real > alone["far"].real > 0
    assert pairs[1].real == pytest.approx(pairs[0].real, rel=1e-9, abs=0)
    assert pairs[1].imag == pytest.approx(pairs[0].imag, rel=1e-9, abs=0)


def test_bad_loops(kit, lg_spiral, timed):
    segments = lg_spiral[0]
    metal = kit.conductor("Metal1")
    good = neumann.rectangle((0.0, 0.0, 100.0, 50.0), 1.0, metal, 0.1)
    sides = list(good.segments)
    short = sides[:3] + [dataclasses.replace(sides[3], end=(0.0, 0.001))]
    open_ = [sides[0], dataclasses.replace(sides[1], start=(100.0, 1.0))] + sides[2:]
    back = [Segment("loop", (0.0, 0.0), (100.0, 0.0), sides[0].layers),
            Segment("loop", (100.0, 0.0), (0.0, 0.0), sides[0].layers)]
    for bad, message in (((short, 1.0), "does not close"), ((open_, 1.0), "open after segment 0"),
                         ((back, 1.0), "no area"), ((sides, 0.0), "positive resistance"),
                         ((sides, -1.0), "positive resistance"), ((sides, math.nan), "positive resistance"),
                         ((sides, True), "positive resistance"), ((sides, 1.0, 0.0), "positive capacitance"),
                         (([], 1.0), "no segment"), ((None, 1.0), "list of segments"),
                         ((sides[:3] + [(0.0, 50.0, 0.0, 0.0)], 1.0), "not a segment")):
        with pytest.raises(neumann.NeumannError, match=message):
            neumann.Loop(*bad)
    for bad, message in ((((0.0, 0.0, 0.0, 50.0), 1.0, metal, 0.1), "no area"),
                         (((0.0, 0.0, 100.0, 50.0), 0.0, metal, 0.1), "bad ring"),
                         (((0.0, 0.0, 100.0, 50.0), 1.0, metal, 0.1, 100.0), "does not fit")):
        with pytest.raises(neumann.NeumannError, match=message):
            neumann.rectangle(*bad)
    for loops, freq, message in (([good], 0.0, "frequency"), ([good], -FREQ, "frequency"),
                                 ([good], None, "frequency"), ([], FREQ, "no loop"),
                                 (None, FREQ, "list of loops"), (good, FREQ, "list of loops"),
                                 ([good, sides], FREQ, "not a loop")):
        with pytest.raises(neumann.NeumannError, match=message):
            neumann.reflected(segments, loops, freq)

    # Check the limits just inside: a miss within the closure tolerance and a cut just shorter than its side
    nearly = sides[:3] + [dataclasses.replace(sides[3], end=(0.0, 1e-7))]
    assert neumann.Loop(nearly, 1.0).resistance == 1.0
    assert neumann.rectangle((0.0, 0.0, 100.0, 50.0), 1.0, metal, 0.1, 99.0).capacitance > 0
    print("bad loops rejected")


def _around(box, cut, start, end):
    """The corners of a box's outline from `start` to `end` um along it, clockwise from the right end of a
    cut (x1, x2) in its top side."""
    x1, y1, x2, y2 = box
    legs = [((cut[1], y2), (x2, y2)), ((x2, y2), (x2, y1)), ((x2, y1), (x1, y1)), ((x1, y1), (x1, y2)),
            ((x1, y2), (cut[0], y2))]
    points, walked = [], 0.0
    for first, second in legs:
        length = math.dist(first, second)
        for distance in (start, end):
            if walked - 1e-9 <= distance <= walked + length + 1e-9:
                share = (distance - walked) / length
                points.append((distance, (first[0] + share * (second[0] - first[0]),
                                          first[1] + share * (second[1] - first[1]))))
        if start < walked + length < end:
            points.append((walked + length, second))
        walked += length
    return [point for _, point in sorted(set(points))]


def _along(box, cut, point):
    x1, y1, x2, y2 = box
    x, y = point
    start, width, height = x2 - cut[1], x2 - x1, y2 - y1
    if abs(y - y2) < 1e-6 and x >= cut[1]:
        return x - cut[1]
    if abs(x - x2) < 1e-6:
        return start + (y2 - y)
    if abs(y - y1) < 1e-6:
        return start + height + (x2 - x)
    if abs(x - x1) < 1e-6:
        return start + height + width + (y - y1)
    return start + 2 * height + width + (x - x1)


def test_loops_between_the_shield_ties_add_little(lg_build, kit):
    # Each pair of neighbouring ties closes a loop through frame and ring that does not go round the spiral
    from emmcoil import segments as segmentfile
    from emmcoil.draw import guard
    record = segmentfile.load(lg_build / "spirals" / "lg.json")
    frame = record.shield["frame"]
    metal1, activ = kit.conductor("Metal1"), kit.conductor("Activ")
    line = tuple(frame["line"])
    # Take the ring's centre line round the marker
    outer = _outer(record)
    inside = guard.inner_box((-outer, _bottom(record), outer, outer), lg.RING["distance"])
    half = lg.RING["width"] / 2
    marker = (inside[0] - half, inside[1] - half, inside[2] + half, inside[3] + half)
    ring_cut = (-lg.RING["gap"] / 2, lg.RING["gap"] / 2)
    ring_sheet = 1 / (1 / metal1.sheet + 1 / activ.sheet)
    layer = Layer("Metal1", 1.0, metal1.thickness, metal1.bottom, 1.0)

    def outward(point):
        x, y = point
        return (marker[2] if x >= line[2] - 1e-6 else marker[0] if x <= line[0] + 1e-6 else x,
                marker[3] if y >= line[3] - 1e-6 else marker[1] if y <= line[1] + 1e-6 else y)

    ties = sorted((tuple(point) for point in frame["ties"]), key=lambda point: _along(line, frame["cut"], point))
    loops = []
    for first, second in zip(ties, ties[1:]):
        inner = _around(line, frame["cut"], _along(line, frame["cut"], first), _along(line, frame["cut"], second))
        outer = _around(marker, ring_cut, _along(marker, ring_cut, outward(first)),
                        _along(marker, ring_cut, outward(second)))
        corners = inner + outer[::-1]
        path = [corners[0]]
        for point in corners[1:] + corners[:1]:
            if path[-1][0] != point[0] and path[-1][1] != point[1]:
                path.append((point[0], path[-1][1]))
            path.append(point)
        segments = [Segment("loop", begin, end, (layer,)) for begin, end in zip(path, path[1:]) if begin != end]
        resistance = (sum(math.dist(a, b) for a, b in zip(inner, inner[1:])) * metal1.sheet / frame["width"]
                      + sum(math.dist(a, b) for a, b in zip(outer, outer[1:])) * ring_sheet / lg.RING["width"])
        loops.append(neumann.Loop(tuple(segments), resistance))
    added = neumann.reflected(record.segments, loops, 2.4e9)
    rs = resistance_of(record, kit)
    print(f"{len(loops)} loops between the {len(ties)} ties of lg's frame add {added.real * 1000:.1f} milliohm "
          f"to Rs ({added.real / rs:.2%} of {rs:.2f} ohm) and {added.imag / (2 * math.pi * 2.4e9) * 1e12:.2f} pH to Ls")
    assert len(loops) == len(ties) - 1
    assert 0 < added.real < 0.01 * rs


def _outer(record):
    return max(segment.outline(layer)[2] for segment in record.turn_segments for layer in segment.layers)


def _bottom(record):
    return min(point[1] for segment in record.segments if segment.kind in ("lead", "stub")
               for point in (segment.start, segment.end))


def resistance_of(record, kit):
    from emmcoil.model import resistance
    return resistance.series(record, kit, 2.4e9).total
