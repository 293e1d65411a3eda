# Substrate branch

import dataclasses
import math

import numpy as np
import pytest

from emmcoil import segments as segmentfile
from emmcoil import stack
from emmcoil.stack import EPSILON0
from emmcoil.draw import inductor
from emmcoil.model import capacitance, finite_difference, substrate
from emmcoil.segments import Layer, Segment

# Each side is a quarter turn anticlockwise on from the one before
TURNING = ("left", "bottom", "right", "top")
FRAME = (-45.0, -60.0, 60.0, 60.0)
STRIP_A = (-46.2, -2.0, 20.0, -0.5, "left")  # 65 um in from the frame, under the bar all the way
STRIP_B = (-46.2, 1.0, 30.0, 2.5, "left")  # 75 um
OFF_BAR = (-46.2, 20.0, 30.0, 21.5, "left")


def _metal(kit, name, width):
    conductor = kit.conductor(name)
    return Layer(name, width, conductor.thickness, conductor.bottom)


def _turn(point, turns):
    x, y = point
    for _ in range(turns):
        x, y = -y, x
    return x, y


def _turn_box(box, turns):
    (x1, y1), (x2, y2) = _turn(box[:2], turns), _turn(box[2:4], turns)
    return [min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)]


def bar(kit, turns=0):
    """A 90 x 10 um TopMetal2 bar from x = -45 to 45 um, turned by quarter turns."""
    return [Segment("lead", _turn((-40.0, 0.0), turns), _turn((40.0, 0.0), turns), (_metal(kit, "TopMetal2", 10.0),))]


def _frame(box, strips):
    """A 3 um Metal1 frame round the box, tied where every strip meets it, so that it adds nothing."""
    line = [box[0] - 1.5, box[1] - 1.5, box[2] + 1.5, box[3] + 1.5]
    middle = (line[0] + line[2]) / 2
    ties = []
    for x1, y1, x2, y2, side in strips:
        ties.append({"bottom": [(x1 + x2) / 2, line[1]], "top": [(x1 + x2) / 2, line[3]],
                     "right": [line[2], (y1 + y2) / 2], "left": [line[0], (y1 + y2) / 2]}[side])
    return {"layer": "Metal1", "width": 3.0, "line": line, "cut": [middle - 0.25, middle + 0.25], "ties": ties}


def shield(pieces, turns=0, **changes):
    strips = [[*_turn_box(item[:4], turns), TURNING[(TURNING.index(item[4]) + turns) % 4]] for item in pieces]
    box = _turn_box(FRAME, turns)
    return {"layer": "GatPoly", "strip": 1.5, "slot": 0.5, "strips": strips, "contacts_per_strip": 12,
            "box": box, "frame": _frame(box, strips), **changes}


def loop(kit, half=50.0, width=10.0):
    """One square turn of TopMetal2 whose centre line is 2 half um on a side."""
    layer = _metal(kit, "TopMetal2", width)
    corners = [(-half, -half), (half, -half), (half, half), (-half, half)]
    return [Segment("turn", corners[index], corners[(index + 1) % 4], (layer,), 0, side)
            for index, side in enumerate(("bottom", "right", "top", "left"))]


def test_one_turn_by_hand(kit):
    half, width = 50.0, 10.0
    metal = kit.conductor("TopMetal2")

    # Work the footprint: a 110 um square less its 90 um hole, and both outlines for the fringe
    area = (2 * half + width) ** 2 - (2 * half - width) ** 2
    outline = 4 * (2 * half + width) + 4 * (2 * half - width)
    print(f"footprint {area:g} um2, outline {outline:g} um (hole {2 * half - width:g} um, wider than "
          f"the {metal.bottom:g} um height, so it stays open)")

    # Work Cox: plate and Yuan and Trick's edge term over the oxide to height 0
    permittivity = kit.permittivity(0.0, metal.bottom)
    ratio = 2 * metal.bottom / metal.thickness
    edge = math.pi / math.log(1 + ratio + math.sqrt(ratio * (ratio + 2))) - metal.thickness / (4 * metal.bottom)
    plate = stack.EPSILON0 * permittivity * area * 1e-12 / (metal.bottom * 1e-6)
    fringe = stack.EPSILON0 * permittivity * outline * 1e-6 * edge
    cox = plate + fringe
    print(f"Cox: eps_r {permittivity:.4f} over {metal.bottom:g} um, plate {plate * 1e15:.3f} fF, edge term "
          f"{edge:.4f}, fringe {fringe * 1e15:.3f} fF, total {cox * 1e15:.3f} fF")

    segments = loop(kit, half, width)
    found = capacitance.cox(segments, kit)
    print(f"model: Cox {found * 1e15:.3f} fF")
    assert found == pytest.approx(cox, rel=1e-3, abs=0)


def ring_round(half):
    """The guard ring that a spiral cell draws round a square marker of half side `half`."""
    return inductor.ring_taps((-half, -half, half, half))


def test_unshielded_branch_is_the_solve_to_its_ring(kit):
    segments = loop(kit)
    ring = ring_round(55.0)
    branch = substrate.branch(segments, kit, ring=ring)
    solved = finite_difference.conductance(capacitance.footprint(segments, kit), ring, kit)
    print(f"one turn to its ring: RSi {branch.rsi:.1f} ohm, CSi {branch.csi * 1e15:.3f} fF, bulk share "
          f"{branch.bulk:.3f}; solve {solved.resistance:.1f} ohm on {solved.cells} cells")
    assert branch.rsi == solved.resistance
    assert branch.csi == pytest.approx(EPSILON0 * kit.epi["permittivity"] * solved.unit, rel=1e-12, abs=0)
    assert branch.bulk == solved.bulk and 0 < branch.bulk < 1
    assert branch.area == pytest.approx(110.0 ** 2 - 90.0 ** 2, rel=1e-9, abs=0)
    assert branch.cover == 0


def test_missing_or_garbled_ring_fails(kit):
    segments = loop(kit)
    for ring, message in ((None, "no guard ring"), ([], "list of boxes"), ("ring", "list of boxes"),
                          ([[60.0, -61.0, 61.0]], "ring box 0 must be four"),
                          ([[-50.0, -50.0, 50.0, -40.0]], "overlaps its ring")):
        with pytest.raises(substrate.SubstrateError, match=message):
            substrate.branch(segments, kit, ring=ring)
    record = shield([STRIP_A])
    with pytest.raises(substrate.SubstrateError, match="no guard ring"):
        substrate.plate(record, kit, None)
    print("a missing, empty, garbled and overlapping ring rejected")


def test_one_strip_by_hand():
    per_length, contact = 7 / 1.5, 15 / 12
    charge, resistance = substrate.strip_resistance([(0.0, 65.0, 97.5)], 65.0, per_length, contact)
    print(f"uniform over 65 um: R = {per_length:.4f} x 65 / 3 + {contact:g} = {resistance:.3f} ohm")
    assert charge == 97.5
    assert resistance == pytest.approx(per_length * 65 / 3 + contact, rel=1e-12, abs=0)

    # Charge from 10 to 40 um: the whole current to 10 um, then a linear fall
    _, resistance = substrate.strip_resistance([(10.0, 40.0, 45.0)], 50.0, per_length, contact)
    assert resistance == pytest.approx(per_length * (10 + 30 / 3) + contact, rel=1e-12, abs=0)

    # Charge under the frame meets the contacts directly
    _, resistance = substrate.strip_resistance([(-1.2, 0.0, 1.8)], 50.0, per_length, contact)
    assert resistance == pytest.approx(contact, rel=1e-12, abs=0)
    assert substrate.strip_resistance([], 50.0, per_length, contact) == (0.0, 0.0)


@pytest.mark.parametrize("turns", range(4))
def test_shield_strips_by_hand(kit, turns):
    gat = kit.conductor("GatPoly")
    per_length = gat.sheet / 1.5
    contact = kit.vias["Cont"].resistance / 12
    first = per_length * 65 / 3 + contact
    second = per_length * 75 / 3 + contact
    both = (65 / 140) ** 2 * first + (75 / 140) ** 2 * second
    print(f"{TURNING[turns]}: r = {gat.sheet:g}/1.5 = {per_length:.4f} ohm/um, contacts {contact:g} ohm; one strip "
          f"{first:.3f} ohm, two strips (65/140)^2 {first:.3f} + (75/140)^2 {second:.3f} = {both:.3f} ohm")

    one = substrate.branch(bar(kit, turns), kit, shield([STRIP_A], turns))
    pair = substrate.branch(bar(kit, turns), kit, shield([STRIP_A, STRIP_B], turns))
    swapped = substrate.branch(bar(kit, turns), kit, shield([STRIP_B, STRIP_A], turns))
    print(f"  model: one strip {one.rsi:.3f} ohm, cover {one.cover:.4f}; two strips {pair.rsi:.3f} ohm, "
          f"in the other order {swapped.rsi:.3f} ohm, cover {pair.cover:.4f}")
    assert one.rsi == pytest.approx(first, rel=1e-9, abs=0)
    assert pair.rsi == pytest.approx(both, rel=1e-9, abs=0)
    assert swapped.rsi == pytest.approx(both, rel=1e-9, abs=0)
    assert (one.csi, one.bulk, pair.csi, pair.bulk) == (0, 0, 0, 0)
    assert one.cover == pytest.approx(65 * 1.5 / 900, rel=1e-9, abs=0)
    assert pair.cover == pytest.approx(140 * 1.5 / 900, rel=1e-9, abs=0)


def raster_resistance(metal, record, kit, step=0.1):
    """R_eff of a shield by a raster of the footprint and a Riemann sum along each strip: a second method."""
    box = metal.bbox()
    left, bottom = math.floor(box.left * 0.001 / step) * step, math.floor(box.bottom * 0.001 / step) * step
    columns = math.ceil((box.right * 0.001 - left) / step) + 1
    rows = math.ceil((box.top * 0.001 - bottom) / step) + 1
    grid = np.zeros((rows, columns), bool)

    def span(low, high, origin, count):
        return (min(max(math.ceil((low - origin) / step - 0.5), 0), count),
                min(max(math.ceil((high - origin) / step - 0.5), 0), count))

    for polygon in metal.each():
        for piece in polygon.decompose_trapezoids():
            x1, y1, x2, y2 = (value * 0.001 for value in (piece.bbox().left, piece.bbox().bottom,
                                                          piece.bbox().right, piece.bbox().top))
            (i1, i2), (j1, j2) = span(x1, x2, left, columns), span(y1, y2, bottom, rows)
            grid[j1:j2, i1:i2] = True

    sheet = kit.conductor(record["layer"]).sheet
    contact = kit.vias["Cont"].resistance / record["contacts_per_strip"]
    frame = record["box"]
    found = []
    for x1, y1, x2, y2, side in record["strips"]:
        (i1, i2), (j1, j2) = span(x1, x2, left, columns), span(y1, y2, bottom, rows)
        cells = grid[j1:j2, i1:i2]
        if side in ("bottom", "top"):
            charge = cells.sum(axis=1) * step * step
            centres = bottom + (np.arange(j1, j2) + 0.5) * step
            across = x2 - x1
        else:
            charge = cells.sum(axis=0) * step * step
            centres = left + (np.arange(i1, i2) + 0.5) * step
            across = y2 - y1
        distance = {"bottom": centres - frame[1], "top": frame[3] - centres,
                    "left": centres - frame[0], "right": frame[2] - centres}[side]
        length = {"bottom": y2 - frame[1], "top": frame[3] - y1, "left": x2 - frame[0], "right": frame[2] - x1}[side]
        total = charge.sum()
        if total == 0:
            continue
        points = (np.arange(math.ceil(length / step)) + 0.5) * step
        beyond = np.array([charge[distance > point].sum() for point in points]) / total
        found.append((total, sheet / across * (beyond ** 2).sum() * step + contact))
    weights = np.array([charge for charge, _ in found])
    return float(((weights / weights.sum()) ** 2 * np.array([value for _, value in found])).sum())


def test_lg_branch(lg_build, kit):
    record = segmentfile.load(lg_build / "spirals" / "lg.json")
    assert record.shield is not None
    over = substrate.branch(record.segments, kit, record.shield)
    bare = substrate.branch(record.segments, kit, ring=record.ring)
    metal = capacitance.footprint(record.segments, kit)
    raster = raster_resistance(metal, record.shield, kit)
    print(f"lg over its shield ({len(record.shield['strips'])} strips): RSi {over.rsi:.4f} ohm, of which the "
          f"frame {over.frame:.4f} ohm; strips {over.rsi - over.frame:.4f} ohm against a raster sum of "
          f"{raster:.4f} ohm; {over.cover:.1%} of the {over.area:.0f} um2 footprint over GatPoly")
    print(f"lg without it: RSi {bare.rsi:.1f} ohm, CSi {bare.csi * 1e15:.2f} fF, bulk share {bare.bulk:.4f}")
    assert over.rsi - over.frame == pytest.approx(raster, rel=0.02, abs=0)
    assert 0 < over.frame < over.rsi / 2
    assert 0.85 < over.cover < 1
    assert over.csi == 0 and over.bulk == 0
    assert bare.area == over.area and bare.rsi > 100 * over.rsi


@pytest.mark.parametrize("changes, message", [
    ({"box": None}, "frame box must be four"),
    ({"contacts_per_strip": 0}, "at least one contact"),
    ({"contacts_per_strip": True}, "at least one contact"),
    ({"contacts_per_strip": 2.0}, "at least one contact"),
    ({"strips": []}, "has no strip"),
    ({"layer": "NoPoly"}, "not a conductor of the stack"),
    ({"strip": "wide"}, "strip width must be a number"),
    ({"slot": 0}, "slot must be above 0"),
    ({"box": [60.0, -60.0, -45.0, 60.0]}, "empty or turned over"),
])
def test_garbled_shield_fails(kit, changes, message):
    record = shield([STRIP_A, STRIP_B], **changes)
    with pytest.raises(substrate.SubstrateError, match=message):
        substrate.branch(bar(kit), kit, record)
    with pytest.raises(substrate.SubstrateError, match=message):
        substrate.plane(record, kit)
    print(f"{changes}: {message}")


@pytest.mark.parametrize("strip, message", [
    ((-46.2, -2.0, 20.0, -0.5, "middle"), "tied to 'middle'"),
    ((-46.2, -2.0, 20.0, -0.5), "must be x1, y1, x2, y2 and a side"),
    ((-44.9, -2.0, 20.0, -0.5, "left"), "0.1 um short of the frame"),
    ((-46.2, -2.0, 20.0, -0.5, "right"), "short of the frame on the right"),
    ((-50.0, -2.0, -45.5, -0.5, "left"), "does not reach in"),
    ((-50.0, -2.0, -45.0, -0.5, "left"), "does not reach in"),
    ((20.0, -2.0, -46.2, -0.5, "left"), "empty or turned over"),
    ((-46.2, -2.0, "x", -0.5, "left"), "must be a number"),
])
def test_garbled_strip_fails(kit, strip, message):
    with pytest.raises(substrate.SubstrateError, match=message):
        substrate.branch(bar(kit), kit, {**shield([STRIP_A]), "strips": [list(STRIP_B), list(strip)]})
    print(f"{strip}: {message}")


def test_missing_keys_and_bad_records_fail(kit):
    for key in substrate.KEYS:
        record = shield([STRIP_A])
        del record[key]
        with pytest.raises(substrate.SubstrateError, match=f"lacks {key}"):
            substrate.branch(bar(kit), kit, record)
    with pytest.raises(substrate.SubstrateError, match="must be a record"):
        substrate.branch(bar(kit), kit, [STRIP_A])
    with pytest.raises(substrate.SubstrateError, match="no part of the spiral lies over"):
        substrate.branch(bar(kit), kit, shield([OFF_BAR]))
    print("missing keys, a list in place of a record and a shield beside the metal rejected")


def test_bad_stack_fails(kit):
    segments = loop(kit)
    ring = ring_round(55.0)
    with pytest.raises(capacitance.CapacitanceError, match="no layer stack"):
        substrate.branch(segments, None, ring=ring)
    with pytest.raises(substrate.SubstrateError, match="no layer stack"):
        substrate.read_shield(shield([STRIP_A]), None)
    with pytest.raises(substrate.SubstrateError, match="epi layer lacks its resistivity"):
        substrate.branch(segments, dataclasses.replace(kit, epi={"thickness": 3.75, "permittivity": 11.9}), ring=ring)
    with pytest.raises(substrate.SubstrateError, match="bulk resistivity must be above 0"):
        substrate.branch(segments, dataclasses.replace(kit, bulk={**kit.bulk, "resistivity": 0.0}), ring=ring)
    with pytest.raises(substrate.SubstrateError, match="bulk thickness must be a number"):
        substrate.branch(segments, dataclasses.replace(kit, bulk={**kit.bulk, "thickness": float("nan")}), ring=ring)
    with pytest.raises(capacitance.CapacitanceError, match="no segment"):
        substrate.branch([], kit, ring=ring)
    print("bad stacks and paths rejected")


# Frame

def straight_frame(ties, cut=(-0.5, 0.5)):
    """A frame line 100 by 100 um, 1 ohm/um, so positions run from 0 to 399 um along it."""
    return substrate.Frame((-50.0, -50.0, 50.0, 50.0), cut, 1.0, tuple(ties))


def uniform(frame, start, end, count=2000):
    step = (end - start) / count
    return [(start + (index + 0.5) * step, 1 / count) for index in range(count)]


def test_frame_by_hand():
    # A line tied at one end carries an even current out to its free end: R/3; tied at both ends: R/12
    one = substrate.frame_resistance(straight_frame([0.0]), uniform(straight_frame([0.0]), 0.0, 100.0))
    both = substrate.frame_resistance(straight_frame([0.0, 100.0]), uniform(straight_frame([0.0]), 0.0, 100.0))
    point = substrate.frame_resistance(straight_frame([0.0]), [(37.0, 1.0)])
    print(f"100 ohm arm: tied at one end {one:.3f} ohm (hand 33.333), at both {both:.3f} ohm (hand 8.333); "
          f"one current 37 um from the tie {point:.3f} ohm")
    assert one == pytest.approx(100 / 3, rel=1e-3, abs=0)
    assert both == pytest.approx(100 / 12, rel=1e-3, abs=0)
    assert point == pytest.approx(37.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_frame_nearer_tie_wins(order):
    # Currents 10 um and 30 um from the only tie, in both orders of the list
    frame = straight_frame([0.0])
    entries = [(10.0, 0.25), (30.0, 0.75)][::order]
    value = substrate.frame_resistance(frame, entries)
    print(f"two unequal currents: {value:.3f} ohm (hand 10 * 1 + 20 * 0.75 ** 2 = 21.25)")
    assert value == pytest.approx(10 * 1.0 + 20 * 0.75 ** 2, rel=1e-6, abs=0)


def test_frame_positions_go_round_from_the_cut():
    frame = straight_frame([0.0])
    assert frame.length == pytest.approx(399.0, rel=1e-6, abs=0)
    for point, expected in (((0.5, 50.0), 0.0), ((50.0, 0.0), 99.5), ((0.0, -50.0), 199.5), ((-50.0, 0.0), 299.5),
                            ((-0.5, 50.0), 399.0)):
        assert frame.position(point, "a point") == pytest.approx(expected, rel=1e-6, abs=0)
    with pytest.raises(substrate.SubstrateError, match="does not lie on the shield's frame"):
        frame.position((0.0, 50.0), "a point in the cut")
    with pytest.raises(substrate.SubstrateError, match="does not lie on the shield's frame"):
        frame.position((10.0, 10.0), "a point inside")


@pytest.mark.parametrize("changes, message", [
    ({"ties": []}, "not tied to the ring"),
    ({"ties": [[3.0, 3.0]]}, "does not lie on the shield's frame"),
    ({"cut": [200.0, 201.0]}, "does not lie in its top side"),
    ({"cut": np.array([7.25, 7.75])}, "cut must be two coordinates"),
    ({"layers": {"Metal1"}}, "must be a list that holds"),
    ({"width": 0}, "the frame's width must be above 0"),
    ({"layer": "NoMetal"}, "not a conductor of the stack"),
])
def test_garbled_frame_fails(kit, changes, message):
    record = shield([STRIP_A])
    record["frame"] = {**record["frame"], **changes}
    with pytest.raises(substrate.SubstrateError, match=message):
        substrate.branch(bar(kit), kit, record)
    del record["frame"]["ties"]
    with pytest.raises(substrate.SubstrateError, match="frame lacks ties"):
        substrate.branch(bar(kit), kit, record)


def test_one_tie_costs_more(lg_build, kit):
    record = segmentfile.load(lg_build / "spirals" / "lg.json")
    tied = substrate.branch(record.segments, kit, record.shield)
    alone = dict(record.shield, frame=dict(record.shield["frame"], ties=[record.shield["frame"]["ties"][0]]))
    single = substrate.branch(record.segments, kit, alone)
    print(f"lg's frame with {len(record.shield['frame']['ties'])} ties: {tied.frame:.3f} ohm; "
          f"with one: {single.frame:.3f} ohm")
    assert single.frame > 10 * tied.frame
