# Underpass and oxide capacitances

import math

import pytest

from emmcoil import stack
from emmcoil.draw import layers, spiral
from emmcoil.model import capacitance, substrate
from emmcoil.segments import Layer, Segment


@pytest.fixture(scope="module")
def kit():
    return stack.load()


def _metal(kit, name, width, share=1.0):
    conductor = kit.conductor(name)
    return Layer(name, width, conductor.thickness, conductor.bottom, share)


def _permittivity(kit, low, high):
    """Series permittivity between two heights; tests/test_stack.py holds it to a hand value."""
    return kit.permittivity(low, high)


def _bar(kit, height, thickness, length, width):
    """Cox of a lone bar in F: the plate plus Yuan and Trick's fringe on every edge."""
    permittivity = stack.EPSILON0 * _permittivity(kit, 0.0, height)
    ratio = 2 * height / thickness
    edge = math.pi / math.log(1 + ratio + math.sqrt(ratio * (ratio + 2))) - thickness / (4 * height)
    area = (length + width) * width
    perimeter = 2 * (length + 2 * width)
    return permittivity * (area * 1e-12 / (height * 1e-6) + perimeter * 1e-6 * edge)


def test_underpass_crossings(kit):
    lower, upper = kit.conductor("TopMetal1"), kit.conductor("TopMetal2")
    per_area = stack.EPSILON0 * _permittivity(kit, lower.top, upper.bottom) / ((upper.bottom - lower.top) * 1e-6)
    for turns, width in ((1, 10), (2, 10), (4, 14), (5, 6)):
        segments, _, _, _ = spiral.path(kit, turns, width, 3, 2 * (width + 3) + width + 40)
        crossings = turns - 1
        expected = crossings * width * width * 1e-12 * per_area
        value = capacitance.cs(segments, kit)
        print(f"N={turns} w={width}: {crossings} crossings, Cs {value * 1e15:.3f} fF, by hand {expected * 1e15:.3f} fF")
        assert value == pytest.approx(expected, rel=0.01, abs=1e-20)


@pytest.mark.parametrize("space", [5.0, 3.0])
def test_strap_side_walls_across_the_underpass(kit, space):
    lower, upper = kit.conductor("TopMetal1"), kit.conductor("TopMetal2")
    per_area = stack.EPSILON0 * _permittivity(kit, lower.top, upper.bottom) / ((upper.bottom - lower.top) * 1e-6)
    beside = stack.EPSILON0 * _permittivity(kit, lower.bottom, lower.top) * lower.thickness
    turns, width, cut = 3, 10.0, layers.rule("TM1_b")
    segments, _, _, _ = spiral.path(kit, turns, width, space, 100.0, strap=True)
    plain = spiral.path(kit, turns, width, space, 100.0)[0]

    # Two walls of one width across each cut, and the start of the outer turn beside the stub's via pad
    walls = 2 * (turns - 1) * width / cut
    if space < capacitance.SIDE_REACH * lower.thickness:
        walls += width / space
    expected = (turns - 1) * width ** 2 * 1e-12 * per_area + beside * walls * 1e-6
    value = capacitance.cs(segments, kit)
    print(f"strapped, space {space:g} um: Cs {value * 1e15:.3f} fF, by hand {expected * 1e15:.3f} fF, "
          f"unstrapped {capacitance.cs(plain, kit) * 1e15:.3f} fF")
    assert value == pytest.approx(expected, rel=0.01, abs=0)


def test_lone_bar(kit):
    metal = kit.conductor("TopMetal2")
    bar = Segment("lead", (0.0, 0.0), (250.0, 0.0), (_metal(kit, "TopMetal2", 10.0),))
    expected = _bar(kit, metal.bottom, metal.thickness, 250.0, 10.0)
    value = capacitance.cox([bar], kit)
    print(f"TopMetal2 bar 250 x 10 um: Cox {value * 1e15:.3f} fF, by hand {expected * 1e15:.3f} fF")
    assert value == pytest.approx(expected, rel=0.001, abs=0)


def test_corner_counted_once(kit):
    metal = kit.conductor("TopMetal2")
    layer = _metal(kit, "TopMetal2", 10.0)
    corner = [Segment("turn", (0.0, 0.0), (100.0, 0.0), (layer,), 0, "bottom"),
              Segment("turn", (100.0, 0.0), (100.0, 100.0), (layer,), 0, "right")]
    permittivity = stack.EPSILON0 * _permittivity(kit, 0.0, metal.bottom)
    ratio = 2 * metal.bottom / metal.thickness
    edge = math.pi / math.log(1 + ratio + math.sqrt(ratio * (ratio + 2))) - metal.thickness / (4 * metal.bottom)
    # An L of two 110 x 10 um bars that share a 10 x 10 um corner: 2100 um2 and 440 um of outline
    expected = permittivity * (2100e-12 / (metal.bottom * 1e-6) + 440e-6 * edge)
    value = capacitance.cox(corner, kit)
    print(f"L-shaped pair: Cox {value * 1e15:.3f} fF, by hand {expected * 1e15:.3f} fF")
    assert value == pytest.approx(expected, rel=0.001, abs=0)


def test_lower_metal_sets_the_oxide(kit):
    upper, lower = _metal(kit, "TopMetal2", 10.0, 0.5), _metal(kit, "TopMetal1", 10.0, 0.5)
    alone = capacitance.cox([Segment("lead", (0.0, 0.0), (250.0, 0.0), (_metal(kit, "TopMetal2", 10.0),))], kit)
    values = [capacitance.cox([Segment("lead", (0.0, 0.0), (250.0, 0.0), layers)], kit)
              for layers in ((upper, lower), (lower, upper))]
    metal = kit.conductor("TopMetal1")
    expected = _bar(kit, metal.bottom, metal.thickness, 250.0, 10.0)
    print(f"TopMetal2 alone {alone * 1e15:.3f} fF, strapped {values[0] * 1e15:.3f} and "
          f"{values[1] * 1e15:.3f} fF, TopMetal1 bar by hand {expected * 1e15:.3f} fF")
    assert values[0] > alone
    assert values[0] == pytest.approx(values[1], rel=1e-12, abs=0)
    assert values[0] == pytest.approx(expected, rel=0.001, abs=0)


def test_gap_closing_limit(kit):
    metal = kit.conductor("TopMetal2")
    layer = _metal(kit, "TopMetal2", 10.0)
    permittivity = stack.EPSILON0 * _permittivity(kit, 0.0, metal.bottom)
    ratio = 2 * metal.bottom / metal.thickness
    edge = math.pi / math.log(1 + ratio + math.sqrt(ratio * (ratio + 2))) - metal.thickness / (4 * metal.bottom)
    for gap in (metal.bottom - 0.01, metal.bottom + 0.01):
        pitch = 10.0 + gap
        pair = [Segment("lead", (0.0, 0.0), (250.0, 0.0), (layer,)),
                Segment("lead", (0.0, pitch), (250.0, pitch), (layer,))]
        # Two 260 x 10 um bars: a closed gap counts as plate and leaves one outline of 520 um plus both
        # ends across the gap.
        closed = gap <= metal.bottom
        area = 2 * 2600 + (260 * gap if closed else 0)
        outline = 2 * 260 + 2 * (20 + gap) if closed else 4 * 270
        expected = permittivity * area * 1e-12 / (metal.bottom * 1e-6) + permittivity * outline * 1e-6 * edge
        value = capacitance.cox(pair, kit)
        print(f"gap {gap:.2f} um: Cox {value * 1e15:.3f} fF, by hand {expected * 1e15:.3f} fF")
        assert value == pytest.approx(expected, rel=0.001, abs=0)


def test_spiral_figures(kit):
    segments, _, _, _ = spiral.path(kit, 4, 14, 3, 220)
    underpass, oxide = capacitance.cs(segments, kit), capacitance.cox(segments, kit)
    print(f"N=4 w=14 s=3 din=220: Cs {underpass * 1e15:.3f} fF, Cox {oxide * 1e15:.3f} fF")
    assert 0 < underpass < oxide


def test_bad_input(kit):
    bar = [Segment("lead", (0.0, 0.0), (250.0, 0.0), (_metal(kit, "TopMetal2", 10.0),))]
    with pytest.raises(capacitance.CapacitanceError, match="no layer stack"):
        capacitance.cox(bar, None)
    with pytest.raises(capacitance.CapacitanceError, match="no layer stack"):
        capacitance.cs(bar, None)
    with pytest.raises(capacitance.CapacitanceError, match="no underpass"):
        capacitance.cs(bar, kit)
    with pytest.raises(capacitance.CapacitanceError, match="no segment"):
        capacitance.cox([], kit)
    with pytest.raises(capacitance.CapacitanceError, match="not a segment"):
        capacitance.cox([None], kit)
    with pytest.raises(capacitance.CapacitanceError, match="along an axis"):
        capacitance.cox([Segment("lead", (0.0, 0.0), (10.0, 10.0), bar[0].layers)], kit)
    with pytest.raises(capacitance.CapacitanceError, match="bad TopMetal2 layer"):
        capacitance.cox([Segment("lead", (0.0, 0.0), (10.0, 0.0), (Layer("TopMetal2", 10.0, 3.0, 0.0),))], kit)
    with pytest.raises(capacitance.CapacitanceError, match="above the stack"):
        capacitance.cox([Segment("lead", (0.0, 0.0), (10.0, 0.0), (Layer("TopMetal2", 10.0, 3.0, 90.0),))], kit)
    print("bad input rejected")


def _shield(strips_from=-20.0, strips_to=20.0):
    """GatPoly strips of 1.5 um at a 2 um pitch under x < 0, tied to a frame on the left at x = -100 um."""
    strips = []
    low = strips_from
    while low + 1.5 <= strips_to:
        strips.append([-101.2, low, 0.0, low + 1.5, "left"])
        low += 2.0
    return {"layer": "GatPoly", "strip": 1.5, "slot": 0.5, "strips": strips, "contacts_per_strip": 12,
            "box": [-100.0, -50.0, 100.0, 50.0]}


def _grounds(kit, height, thickness, ground):
    """Plate per um2 and fringe per um of one edge, in F, over a ground plane at a height."""
    permittivity = stack.EPSILON0 * _permittivity(kit, ground, height)
    gap = height - ground
    ratio = 2 * gap / thickness
    edge = math.pi / math.log(1 + ratio + math.sqrt(ratio * (ratio + 2))) - thickness / (4 * gap)
    return permittivity * 1e-12 / (gap * 1e-6), permittivity * 1e-6 * edge


def test_bar_over_a_shield(kit):
    metal, gat = kit.conductor("TopMetal2"), kit.conductor("GatPoly")
    bar = [Segment("lead", (-40.0, 0.0), (40.0, 0.0), (_metal(kit, "TopMetal2", 10.0),))]

    # Put the whole bar over the shield, then only its left half
    whole = dict(_shield(), strips=[[-101.2, low, 50.0, low + 1.5, "left"] for low in range(-20, 20, 2)])
    plate, edge = _grounds(kit, metal.bottom, metal.thickness, gat.top)
    expected = 900 * plate + 200 * edge
    value = capacitance.cox(bar, kit, substrate.plane(whole, kit))
    print(f"90 x 10 um bar over GatPoly (top {gat.top:g} um): Cox {value * 1e15:.3f} fF, by hand "
          f"{expected * 1e15:.3f} fF, over the substrate {capacitance.cox(bar, kit) * 1e15:.3f} fF")
    assert value == pytest.approx(expected, rel=1e-3, abs=0)

    substrate_plate, substrate_edge = _grounds(kit, metal.bottom, metal.thickness, 0.0)
    # Half: 450 um2 and 100 um of outline over each ground
    expected = 450 * (plate + substrate_plate) + 100 * (edge + substrate_edge)
    value = capacitance.cox(bar, kit, substrate.plane(_shield(), kit))
    print(f"left half over GatPoly: Cox {value * 1e15:.3f} fF, by hand {expected * 1e15:.3f} fF")
    assert value == pytest.approx(expected, rel=1e-3, abs=0)


def test_shield_above_the_metal_fails(kit):
    low = [Segment("lead", (-40.0, 0.0), (40.0, 0.0), (Layer("TopMetal2", 10.0, 0.1, 0.9),))]
    with pytest.raises(capacitance.CapacitanceError, match="not above the shield's top"):
        capacitance.cox(low, kit, substrate.plane(_shield(), kit))
    print("metal under the shield's top rejected")
