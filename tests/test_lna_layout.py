# The LNA's layout script

import klayout.db as db
import pytest

from conftest import ROOT, load_layout
from emmcoil import segments
from emmcoil.draw import layers

BUILD = ROOT / "build"
PINS = {"RFIN": "top", "RFOUT": "top", "VDD": "bottom", "VSS": "top", "IREF": "top"}
RF_ROUTES = {"s1": "s1", "ls_vss": "VSS", "g1": "g1", "a1": "a1", "rfin_lead": "RFIN", "rfin": "RFIN",
             "pin": "pin", "dout": "dout", "vdd": "VDD", "pout": "pout", "rfout_lead": "RFOUT", "rfout": "RFOUT"}
FLOORPLAN = ROOT / "cells" / "lna" / "floorplan.csv"


@pytest.fixture(scope="module")
def drawn():
    """The LNA drawn afresh from the spiral cells that make has written."""
    missing = [name for name in ("lg", "ls", "ld", "lp") if not (BUILD / "gds" / f"{name}.gds").is_file()]
    if missing or not (BUILD / "stack.json").is_file():
        pytest.fail(f"the LNA is drawn from the spiral cells and the stack under {BUILD}; run make views first")
    module = load_layout("lna")
    layout = db.Layout()
    layout.dbu = module.DBU
    module.load_spirals(layout, BUILD)
    cell = layout.create_cell("lna")
    block = module.draw(cell, BUILD, FLOORPLAN)
    print(f"drew lna: {len(block.routes)} routes, extent {cell.dbbox()}")
    return module, cell, block


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layers.LAYERS[name]))).merged()


def test_rf_routes_lie_on_their_metal(drawn):
    _, cell, block = drawn
    routes = {route["name"]: route for route in block.routes}
    assert RF_ROUTES.items() <= {name: route["net"] for name, route in routes.items()}.items()
    for route in block.routes:
        for record in route["segments"]:
            segment = segments._segment(dict(record))
            x1, y1, x2, y2 = segment.outline(segment.layers[0])
            box = db.Region(db.Box(*(round(value / 0.001) for value in (x1, y1, x2, y2))))
            print(f"{route['name']} ({route['net']}): {segment.start} to {segment.end} on {segment.layers[0].name}, "
                  f"{segment.layers[0].width:g} um wide")
            assert (box - region(cell, segment.layers[0].name)).is_empty()


def test_pins_lie_at_the_edge(drawn):
    _, cell, _ = drawn
    extent = cell.dbbox()
    found = {}
    for shape in cell.shapes(cell.layout().layer(*layers.LAYERS["TopMetal2.text"])).each():
        point = (shape.text.x * 0.001, shape.text.y * 0.001)
        edges = {"left": point[0] - extent.left, "right": extent.right - point[0], "bottom": point[1] - extent.bottom,
                 "top": extent.top - point[1]}
        found[shape.text.string] = min(edges, key=edges.get), min(edges.values())
    print(f"pins: {found}")
    assert set(found) == set(PINS)
    for pin, side in PINS.items():
        assert found[pin][0] == side and found[pin][1] <= 5.0, pin


@pytest.mark.parametrize("points", [[(0.0, 0.0), (5.0, 5.0)], [(0.0, 0.0), (0.0, 0.0)]])
def test_a_bent_or_empty_route_is_refused(drawn, points):
    module, cell, block = drawn
    with pytest.raises(ValueError, match="route bad"):
        block.route("bad", "x", "TopMetal2", 10.0, points)


def draw_moved(module, folder, instance, dx, dy):
    """The LNA drawn from a copy of the floorplan with one spiral moved by (dx, dy) um."""
    lines = FLOORPLAN.read_text().splitlines()
    moved = []
    for line in lines:
        fields = line.split(",")
        if fields[0] == instance:
            fields[2], fields[3] = f"{float(fields[2]) + dx:g}", f"{float(fields[3]) + dy:g}"
        moved.append(",".join(fields))
    floorplan = folder / "floorplan.csv"
    floorplan.write_text("\n".join(moved) + "\n")
    layout = db.Layout()
    layout.dbu = module.DBU
    module.load_spirals(layout, BUILD)
    cell = layout.create_cell("lna")
    block = module.draw(cell, BUILD, floorplan)
    return block, module.spiral_frame(layout, BUILD, floorplan)


@pytest.mark.parametrize("instance, dx, dy", [("XLG", 0.0, 20.0), ("XLD", 20.0, 0.0), ("XLPO", 20.0, 0.0)])
def test_routes_follow_a_moved_spiral(drawn, tmp_path, instance, dx, dy):
    module, _, block = drawn
    before = {route["name"]: route["segments"][0]["start"] for route in block.routes}
    moved, frame = draw_moved(module, tmp_path, instance, dx, dy)
    first = {}
    for route in moved.routes:
        first.setdefault((route["lead"]["instance"], route["lead"]["port"]), route)
    for (spiral, port), route in first.items():
        start = tuple(route["segments"][0]["start"])
        print(f"{route['name']}: starts at {start}, was {tuple(before[route['name']])}")
        assert start == pytest.approx(frame[spiral].leads[port])
        if spiral == instance:
            assert start == pytest.approx((before[route["name"]][0] + dx, before[route["name"]][1] + dy))
        else:
            assert start == pytest.approx(tuple(before[route["name"]]))


def test_routes_stay_joined_in_a_moved_floorplan(drawn, tmp_path):
    """Each route's segments meet end to end, and consecutive routes of one lead meet too."""
    module, _, _ = drawn
    moved, _ = draw_moved(module, tmp_path, "XLD", 20.0, 0.0)
    ends = {}
    for route in moved.routes:
        segments = route["segments"]
        for first, second in zip(segments, segments[1:]):
            assert first["end"] == second["start"], route["name"]
        key = (route["lead"]["instance"], route["lead"]["port"])
        if key in ends:
            assert ends[key] == segments[0]["start"], route["name"]
        ends[key] = segments[-1]["end"]
    print(f"{len(moved.routes)} routes joined")


@pytest.mark.parametrize("dy, refused", [(-20.9, False), (-21.1, True)])
def test_rings_that_meet_are_refused(drawn, tmp_path, dy, refused):
    """The input suppressor's ring lies 21 um over lg's, so the suppressor moved down by just over that is refused."""
    module, _, _ = drawn
    if refused:
        with pytest.raises(module.placement.PlacementError, match="rings of XLG and XLPI meet") as raised:
            draw_moved(module, tmp_path, "XLPI", 0.0, dy)
        print(f"the input suppressor moved by {dy} um: {raised.value}")
    else:
        moved, _ = draw_moved(module, tmp_path, "XLPI", 0.0, dy)
        print(f"the input suppressor moved by {dy} um: {len(moved.routes)} routes")
