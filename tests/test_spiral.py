# Spiral and guard-ring drawing

import json

import klayout.db as db
import pytest

from emmcoil import segments as segmentfile
from emmcoil.draw import guard, layers, spiral
from emmcoil.draw.spiral import GeometryError


def drawn(kit, turns=3, width=10.0, space=3.0, inner=60.0):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")
    record, ports, marker = spiral.draw(cell, kit, "t", turns, width, space, inner)
    return layout, cell, record, ports, marker


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layers.LAYERS[name]))).merged()


@pytest.mark.parametrize("turns", [1, 2, 3, 4, 5])
def test_four_segments_a_turn(kit, turns):
    record = drawn(kit, turns)[2]
    sides = [(segment.turn, segment.side) for segment in record.turn_segments]
    print(f"{turns} turns: {len(sides)} turn segments")
    assert len(sides) == 4 * turns
    assert sides == [(turn, side) for turn in range(turns) for side in ("bottom", "right", "top", "left")]


def test_path_is_continuous(kit):
    record = drawn(kit, 4)[2]
    for before, after in zip(record.segments, record.segments[1:]):
        assert before.end == after.start, f"gap between {before.kind} and {after.kind}"
    assert [segment.kind for segment in record.segments if segment.kind != "turn"] == ["lead", "lead", "underpass", "stub"]
    assert record.segments[-2].layers[0].name == "TopMetal1"


def test_leads_leave_the_bottom_near_the_middle(kit):
    layout, cell, record, ports, marker = drawn(kit, 3, 10, 3, 60)
    metal = region(cell, "TopMetal2") & db.Region(marker)
    box = metal.bbox()
    for name, (x, y) in ports.items():
        left, right = (x - 5) * 1000, (x + 5) * 1000
        print(f"{name} at x = {x} um, {min(left - box.left, box.right - right) / 1000} um from the side edges")
        assert left - box.left >= 10 * 1000 and box.right - right >= 10 * 1000
        assert y * 1000 < marker.bottom
    assert abs(ports["LA"][0] + ports["LB"][0]) < 1e-9


def test_via_arrays_and_markers(kit):
    layout, cell, record, ports, marker = drawn(kit, 3, 10, 3, 60)
    cuts = region(cell, "TopVia2")
    assert cuts.count() == sum(array.cuts for array in record.vias) == 50
    for cut in cuts.each():
        box = cut.bbox()
        assert box.width() == box.height() == 900
    assert [array.joins for array in record.vias] == ["inner", "outer"]
    for name in ("TopMetal2", "TopMetal1"):
        assert (cuts - region(cell, name)).is_empty(), f"a cut lies outside {name}"
        assert (cuts.sized(500) - region(cell, name)).is_empty(), f"a cut lacks its enclosure in {name}"
    assert region(cell, "IND").bbox() == marker
    assert region(cell, "IND.pin").count() == 2
    texts = sorted(shape.text.string for shape in cell.shapes(layout.layer(*layers.LAYERS["IND.text"])).each())
    assert texts == ["LA", "LB"]
    assert [shape.text.string for shape in cell.shapes(layout.layer(*layers.LAYERS["TEXT"])).each()] == ["inductor2"]
    for name in (*layers.NOFILL, "NoRCX"):
        assert region(cell, name).bbox() == marker


def test_metal_follows_the_segments(kit):
    layout, cell, record, ports, marker = drawn(kit, 2, 10, 3, 60)
    swept = spiral.regions(record.segments, record.vias)
    assert (swept["TopMetal1"] ^ region(cell, "TopMetal1")).is_empty()
    assert (swept["TopMetal2"] - region(cell, "TopMetal2")).is_empty()
    assert ((region(cell, "TopMetal2") & db.Region(marker)) - swept["TopMetal2"]).is_empty()


def test_readings(kit):
    record = drawn(kit, 4, 18, 3, 210)[2]
    # Outer side 210 + 2 * 4 * 18 + 2 * 3 * 3 = 372 um, so d = 372 - 2 * 3 - 2 * 2 * 18 = 294 um.
    assert record.readings == {"w": 18.0, "s": 3.0, "d": 294.0, "nr_r": 2}


@pytest.mark.parametrize("arguments, message", [
    ((0, 10, 3, 60), "turns"),
    ((2.5, 10, 3, 60), "turns"),
    ((2, 1.9, 3, 60), "under"),
    ((2, 10, 1.98, 60), "under"),
    ((2, 10, 3, 34), "inner diameter"),
    ((2, 10, 3, 36.005), "multiple"),
    ((2, "10", 3, 60), "positive length"),
    ((2, float("nan"), 3, 60), "positive length"),
    ((2, 10, -3, 60), "positive length"),
    ((74, 10, 3, 82.01), "do not fit"),
    ((1, 10, 3, 1980.01), "do not fit"),
])
def test_bad_geometry_fails(kit, arguments, message):
    with pytest.raises(GeometryError, match=message):
        spiral.path(kit, *arguments)


def test_limits_just_inside_pass(kit):
    # Least width and space of the kit's rules, least inner diameter for the inner lead
    spiral.path(kit, 2, 2.0, 2.0, 3 * 2.0 + 2 * 2.0)
    spiral.path(kit, 2, 10, 3, 36)
    # 82 + 2 * 74 * 10 + 2 * 73 * 3 = 2000 um, the largest side
    spiral.path(kit, 74, 10, 3, 82)


def test_segment_file_round_trip(kit, tmp_path):
    record = drawn(kit, 3)[2]
    path = record.write(tmp_path / "t.json")
    again = segmentfile.load(path)
    assert again.segments == record.segments
    assert again.vias == record.vias
    assert again.readings == record.readings


@pytest.mark.parametrize("damage, message", [
    (lambda data: data["segments"].pop(3), "turn sides"),
    (lambda data: data["segments"][2]["layers"][0].update(share=0.5), "shares"),
    (lambda data: data["segments"][2].update(end=[1e3, 1e3]), "right angle"),
    (lambda data: data.pop("vias"), "not a segment file"),
])
def test_garbled_segment_file_fails(kit, tmp_path, damage, message):
    data = json.loads(drawn(kit, 3)[2].to_json())
    damage(data)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(segmentfile.SegmentError, match=message):
        segmentfile.load(path)


def test_missing_or_unreadable_segment_file_fails(tmp_path):
    with pytest.raises(segmentfile.SegmentError, match="does not exist"):
        segmentfile.load(tmp_path / "none.json")
    (tmp_path / "text.json").write_text("not json")
    with pytest.raises(segmentfile.SegmentError, match="not a segment file"):
        segmentfile.load(tmp_path / "text.json")


def test_guard_ring_is_cut_once_in_every_layer(kit):
    layout, cell, record, ports, marker = drawn(kit, 3)
    box = tuple(value / 1000 for value in (marker.left, marker.bottom, marker.right, marker.top))
    guard.draw(cell, box)
    inside = db.Region(marker)
    for name in ("Activ", "pSD", "Metal1"):
        ring = region(cell, name)
        print(f"{name}: {ring.count()} piece, {sum(polygon.holes() for polygon in ring.each())} holes")
        assert ring.count() == 1, f"{name} is not one piece"
        assert sum(polygon.holes() for polygon in ring.each()) == 0, f"{name} closes a loop"
        assert ring.bbox().contains(marker.p1) and ring.bbox().contains(marker.p2), f"{name} does not surround the spiral"
        if name != "pSD":
            assert (ring.sized(10000 - 1) & inside).is_empty(), f"{name} lies nearer than 10 um to the marker"
    contacts = region(cell, "Cont")
    assert contacts.count() > 100
    assert (contacts - region(cell, "Activ")).is_empty()


def test_closed_ring_would_hold_a_hole(kit):
    # The hole test above must see a closed ring: draw the ring with its cut bridged.
    layout, cell, record, ports, marker = drawn(kit, 2)
    box = tuple(value / 1000 for value in (marker.left, marker.bottom, marker.right, marker.top))
    sides = guard.ring_boxes(box, 10, 1, 2)
    ring = db.Region([db.Box(*(round(value * 1000) for value in side)) for side in sides])
    assert sum(polygon.holes() for polygon in ring.merged().each()) == 0
    bridge = db.Box(round((box[0] + box[2]) / 2 * 1000) - 2000, round((box[3] + 10) * 1000),
                    round((box[0] + box[2]) / 2 * 1000) + 2000, round((box[3] + 11) * 1000))
    closed = (ring + db.Region(bridge)).merged()
    assert sum(polygon.holes() for polygon in closed.each()) == 1


@pytest.mark.parametrize("keywords, message", [
    ({"distance": 9.99}, "10 um"),
    ({"width": 0.2}, "cannot hold a contact"),
    ({"gap": 0.5}, "cut must be"),
])
def test_guard_ring_limits(kit, keywords, message):
    layout, cell, record, ports, marker = drawn(kit, 2)
    box = tuple(value / 1000 for value in (marker.left, marker.bottom, marker.right, marker.top))
    with pytest.raises(ValueError, match=message):
        guard.draw(cell, box, **keywords)


@pytest.mark.parametrize("order", [1, -1])
def test_readings_take_the_least_width_and_space(order):
    # Three bars 4, 6 and 5 um wide with gaps of 3 and 2 um, inserted in both orders
    bars = [(0, 4), (7, 13), (15, 20)][::order]
    metal = db.Region([db.Box(left * 1000, 0, right * 1000, 100000) for left, right in bars])
    marker = db.Region(db.Box(-1000, -1000, 21000, 101000))
    readings = spiral.deck_readings(metal, marker)
    assert readings["w"] == 4.0 and readings["s"] == 2.0 and readings["nr_r"] == 3
    # d is the outer side less 2 (nr_r - 1) s + 2 nr_r w, here 20 - 8 - 24, which the deck reads as 0
    assert readings["d"] == 0.0


def test_readings_need_metal():
    with pytest.raises(GeometryError, match="no width or space"):
        spiral.deck_readings(db.Region(db.Box(0, 0, 1000, 1000)), db.Region(db.Box(0, 0, 1000, 1000)))
