# The LNA's layout script

import klayout.db as db
import pytest

from conftest import ROOT, load_layout
from emmcoil import segments
from emmcoil.draw import layers

BUILD = ROOT / "build"
PINS = {"RFIN": "left", "RFOUT": "right", "VDD": "bottom", "VSS": "bottom", "IREF": "bottom"}
RF_ROUTES = {"s1": "s1", "ls_vss": "VSS", "g1": "g1", "g1_under_vss": "g1", "a1": "a1", "rfin": "RFIN",
             "pin": "pin", "dout": "dout", "dout_cs": "dout", "vdd": "VDD", "pout": "pout", "rfout": "RFOUT"}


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
    block = module.draw(cell, BUILD, ROOT / "cells" / "lna" / "floorplan.csv")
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
        edges = {"left": point[0] - extent.left, "right": extent.right - point[0], "bottom": point[1] - extent.bottom}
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
