# Neumann check of Ls

import dataclasses
import math

import pytest

from emmcoil.draw import spiral
from emmcoil.model import greenhouse, neumann
from emmcoil.segments import Layer, Segment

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
    assert integrated == pytest.approx(summed, rel=0.03)


def test_straight_bar_against_hand_value(kit):
    # Rosa's bar: L = mu0 l / 2 pi (ln(2 l / (w + t)) + 1/2), for l much longer than w + t
    for length, width in ((250.0, 18.0), (1000.0, 6.0)):
        bar = _bar(kit, length, width)
        hand = MU0 / (2 * math.pi) * length * 1e-6 * (math.log(2 * length / (width + 3.0)) + 0.5)
        value = neumann.inductance([bar])
        print(f"{length:g} um bar, {width:g} um wide: Neumann {value * 1e12:.1f} pH, hand {hand * 1e12:.1f} pH")
        assert value == pytest.approx(hand, rel=0.03)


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
        assert value == pytest.approx(hand, rel=0.05)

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
    assert value == pytest.approx(hand, rel=0.01)


def test_signs(kit):
    bar = _bar(kit, 200.0, 10.0)
    beside = dataclasses.replace(bar, start=(0.0, 30.0), end=(200.0, 30.0))
    against = dataclasses.replace(bar, start=(200.0, 30.0), end=(0.0, 30.0))
    across = dataclasses.replace(bar, start=(100.0, 10.0), end=(100.0, 210.0), side="right")
    values = [neumann.mutual(bar, other) for other in (beside, against, across)]
    print(f"same way {values[0] * 1e12:.2f} pH, opposite {values[1] * 1e12:.2f} pH, at right angles {values[2]}")
    assert values[0] > 0 and values[1] == pytest.approx(-values[0], rel=1e-9) and values[2] == 0.0
    assert neumann.mutual(bar, beside) == pytest.approx(neumann.mutual(beside, bar), rel=1e-3)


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
