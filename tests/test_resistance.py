# Series resistance

import dataclasses
import math

import pytest

from emmcoil import stack
from emmcoil.draw import spiral
from emmcoil.model import resistance
from emmcoil.segments import Layer, Segment, Spiral, ViaArray

FREQ = 2.4e9


@pytest.fixture(scope="module")
def kit():
    return stack.load()


def _line(kit, name="TopMetal2", length=250.0, width=10.0):
    metal = kit.conductor(name)
    return Segment("lead", (0.0, 0.0), (length, 0.0), (Layer(name, width, metal.thickness, metal.bottom),))


def _by_hand(kit, name, spiral_corner, temperature, length, width):
    # Take the corner's sheet resistance from the specification's range and its TC1
    key = {"TopMetal2": "RSTM2", "TopMetal1": "RSTM1"}[name]
    spread = kit.ranges[key]
    sheet = {-1: spread.high, 0: spread.target, 1: spread.low}[spiral_corner]
    sheet *= 1 + kit.coefficients["TC1" + key] * (temperature - stack.TEMPERATURE0)
    thickness = kit.conductor(name).thickness * 1e-6

    # Apply equation (1)
    rho = sheet * thickness
    depth = math.sqrt(rho / (math.pi * FREQ * 4e-7 * math.pi))
    value = rho * length * 1e-6 / (width * 1e-6 * depth * (1 - math.exp(-thickness / depth)))
    print(f"{name} {length:g} x {width:g} um, spiral={spiral_corner}, {temperature} C: "
          f"{sheet * 1e3:.2f} mohm/sq, skin depth {depth * 1e6:.3f} um, {value:.4f} ohm")
    return value


def test_equation1_by_hand(kit):
    for corner, temperature in ((0, 27.0), (-1, 85.0)):
        expected = _by_hand(kit, "TopMetal2", corner, temperature, 250.0, 10.0)
        value = resistance.series([_line(kit)], kit, FREQ, corner, temperature).total
        assert value == pytest.approx(expected, rel=1e-9, abs=0)


def test_hot_slow_ratio_follows_the_skin(kit):
    typical = resistance.series([_line(kit)], kit, FREQ, 0, 27.0).total
    hot = resistance.series([_line(kit)], kit, FREQ, -1, 85.0).total
    linear = kit.sheet("TopMetal2", -1, 85.0) / kit.sheet("TopMetal2", 0, 27.0)
    print(f"ss_hot over typical: {hot / typical:.3f}, sheet ratio {linear:.3f}")
    assert hot / typical == pytest.approx(1.41, abs=0.02)
    assert hot / typical < linear - 0.1


def test_corner_order(kit):
    values = [resistance.series([_line(kit)], kit, FREQ, corner).total for corner in (-1, 0, 1)]
    print(f"spiral -1, 0, +1: {', '.join(f'{value:.4f}' for value in values)} ohm")
    assert values[0] > values[1] > values[2]


def test_skin_limits():
    rho = 3e-8
    depth = resistance.skin_depth(rho, FREQ)
    thin = resistance.equation1(rho, 1e-3, 10e-6, depth / 100, FREQ)
    thick = resistance.equation1(rho, 1e-3, 10e-6, depth * 100, FREQ)
    print(f"thin line {thin:.3f} ohm, thick line {thick:.4f} ohm, skin depth {depth * 1e6:.3f} um")
    assert thin == pytest.approx(rho * 1e-3 / (10e-6 * depth / 100), rel=0.01, abs=0)
    assert thick == pytest.approx(rho * 1e-3 / (10e-6 * depth), rel=1e-9, abs=0)


def test_spiral_breakdown(kit):
    segments, arrays, _, _ = spiral.path(kit, 4, 14, 3, 220)
    drawn = Spiral("t", 4, 14, 3, 220, FREQ, segments, arrays, {}, False)
    result = resistance.series(drawn, kit, FREQ)
    print(f"Rs {result.total:.4f} ohm: " + ", ".join(f"{name} {value:.4f}" for name, value in result.parts.items()))
    assert set(result.parts) == {"TopMetal2", "TopMetal1", "vias"}
    assert result.total == pytest.approx(sum(result.parts.values()), rel=1e-12, abs=0)
    cuts = kit.vias["TopVia2"].resistance
    assert result.parts["vias"] == pytest.approx(sum(cuts / array.cuts for array in arrays), rel=1e-12, abs=0)
    assert resistance.series(segments, kit, FREQ, vias=arrays) == result


def test_strapped_segment_in_parallel(kit):
    upper, lower = _line(kit, "TopMetal2").layers[0], _line(kit, "TopMetal1").layers[0]
    both = Segment("turn", (0.0, 0.0), (250.0, 0.0), (dataclasses.replace(upper, share=0.6),
                                                      dataclasses.replace(lower, share=0.4)), 0, "bottom")
    alone = [resistance.series([_line(kit, name)], kit, FREQ).total for name in ("TopMetal2", "TopMetal1")]
    result = resistance.series([both], kit, FREQ)
    print(f"TopMetal2 {alone[0]:.4f}, TopMetal1 {alone[1]:.4f}, strapped {result.total:.4f} ohm")
    assert result.total == pytest.approx(1 / (1 / alone[0] + 1 / alone[1]), rel=1e-12, abs=0)
    assert result.parts["TopMetal2"] / result.parts["TopMetal1"] == pytest.approx(alone[1] / alone[0], rel=1e-12, abs=0)


def test_bad_input(kit):
    line = [_line(kit)]
    with pytest.raises(resistance.ResistanceError, match="no layer stack"):
        resistance.series(line, None, FREQ)
    with pytest.raises(stack.StackError, match="nokit"):
        stack.load("nokit")
    for corner in (2, -2, 0.5, True, "0"):
        with pytest.raises(resistance.ResistanceError, match="spiral must be -1, 0 or 1"):
            resistance.series(line, kit, FREQ, corner)
    for freq in (0, -FREQ, math.nan, math.inf, None):
        with pytest.raises(resistance.ResistanceError, match="frequency must be a positive number"):
            resistance.series(line, kit, freq)
    with pytest.raises(resistance.ResistanceError, match="temperature"):
        resistance.series(line, kit, FREQ, 0, None)
    with pytest.raises(resistance.ResistanceError, match="Metal5"):
        resistance.series([Segment("lead", (0, 0), (10, 0), (Layer("Metal5", 10, 0.5, 5),))], kit, FREQ)
    with pytest.raises(resistance.ResistanceError, match="no via Via9"):
        resistance.series(line, kit, FREQ, vias=[ViaArray("Via9", (0, 0, 1, 1), 1, 1, 0.9, 1.9, "inner")])
    with pytest.raises(resistance.ResistanceError, match="0 cuts"):
        resistance.series(line, kit, FREQ, vias=[ViaArray("TopVia2", (0, 0, 1, 1), 0, 1, 0.9, 1.9, "inner")])
    with pytest.raises(resistance.ResistanceError, match="no segment"):
        resistance.series([], kit, FREQ)
    with pytest.raises(resistance.ResistanceError, match="not a segment"):
        resistance.series([(0, 0, 10, 0)], kit, FREQ)

    # A stack without the specification's ranges
    bare = dataclasses.replace(kit, ranges={})
    with pytest.raises(resistance.ResistanceError, match="RSTM2"):
        resistance.series(line, bare, FREQ)
    print("bad input rejected")
