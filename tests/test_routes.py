# RF routes of the LNA, in series with its spirals' leads

import dataclasses
import json
import math

import pytest

from conftest import ROOT, load_layout
from emmcoil import extract, placement, routes
from emmcoil.model import greenhouse, neumann, resistance
from emmcoil.segments import Layer, Segment

BUILD = ROOT / "build"
INSTANCES = ["XLPI", "XLG", "XLS", "XLD", "XLPO"]


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    """The LNA's route record, drawn afresh from the spiral cells that make has written."""
    import klayout.db as db
    if not (BUILD / "stack.json").is_file() or not (BUILD / "gds" / "lg.gds").is_file():
        pytest.fail(f"the routes are drawn from the spiral cells and the stack under {BUILD}; run make views first")
    module = load_layout("lna")
    layout = db.Layout()
    layout.dbu = module.DBU
    module.load_spirals(layout, BUILD)
    block = module.draw(layout.create_cell("lna"), BUILD, ROOT / "cells" / "lna" / "floorplan.csv")
    path = tmp_path_factory.mktemp("routes") / "lna.json"
    path.write_text(json.dumps({"cell": "lna", "routes": block.routes}))
    print(f"wrote {len(block.routes)} routes to {path}")
    return path


def lead(record, instance, port):
    return next(item for item in routes.load(record, INSTANCES) if (item.instance, item.port) == (instance, port))


def test_gate_route_against_neumann(record):
    found = lead(record, "XLG", "LB")
    fast, integral = greenhouse.inductance(found.segments), neumann.inductance(found.segments)
    print(f"g1 ({', '.join(found.names)}): Greenhouse {fast * 1e9:.4f} nH, Neumann {integral * 1e9:.4f} nH")
    assert fast == pytest.approx(integral, rel=0.03)


def test_straight_route_by_hand(kit, record):
    """ls's LB to the VSS pin is one straight TopMetal2 bar: Grover's formula and equation (1) by hand."""
    found = lead(record, "XLS", "LB")
    assert len(found.segments) == 1
    segment = found.segments[0]
    length, width, thickness = segment.length, segment.layers[0].width, segment.layers[0].thickness
    spread = width + thickness
    inductance = 2e-7 * length * 1e-6 * (math.log(2 * length / spread) + 0.50049 + spread / (3 * length))
    rho = resistance.resistivity(kit, "TopMetal2")
    depth = math.sqrt(rho / (math.pi * 2.4e9 * 4e-7 * math.pi))
    ohms = rho * length * 1e-6 / (width * 1e-6 * depth * (1 - math.exp(-thickness * 1e-6 / depth)))
    values = routes.figures(kit, found, 2.4e9)
    print(f"VSS route {length:g} by {width:g} um: {values['inductance'] * 1e9:.4f} nH and {values['TopMetal2']:.4f} ohm,"
          f" by hand {inductance * 1e9:.4f} nH and {ohms:.4f} ohm")
    assert values["inductance"] == pytest.approx(inductance, rel=1e-6)
    assert values["TopMetal2"] == pytest.approx(ohms, rel=1e-6)
    assert values["TopMetal1"] == 0


def test_every_lead_of_the_rf_path_is_routed(record):
    found = {(item.instance, item.port): item.names for item in routes.load(record, INSTANCES)}
    print(found)
    assert found[("XLS", "LA")] == ["s1"] and found[("XLS", "LB")] == ["ls_vss"]
    assert found[("XLG", "LB")] == ["g1"] and found[("XLD", "LB")] == ["dout"]
    assert found[("XLD", "LA")] == ["vdd"]


def test_coupling_follows_the_direction(kit, record):
    """Reversing a route toward its spiral's lead flips the sign of its coupling to that spiral."""
    placed = placement.from_floorplan(ROOT / "cells" / "lna" / "floorplan.csv", BUILD)
    found = lead(record, "XLD", "LB")
    spiral = next(item for item in placed if item.name.startswith("XLD"))
    forward = routes.couplings(placed, [found])
    flipped = dataclasses.replace(found, segments=[dataclasses.replace(item, start=item.end, end=item.start)
                                                   for item in found.segments])
    backward = routes.couplings(placed, [flipped])
    first = next(pair.k for pair in forward if pair.second == spiral.inductor)
    second = next(pair.k for pair in backward if pair.second == spiral.inductor)
    print(f"dout route to ld: k {first:.4f}, reversed {second:.4f}")
    assert first == pytest.approx(-second) and first != 0


def test_layout_couplings_equal_the_floorplans():
    placed, pairs, source = extract.couplings(BUILD, "lna")
    planned = placement.couplings(placement.from_floorplan(ROOT / "cells" / "lna" / "floorplan.csv", BUILD))
    print(f"from {source}: {len(pairs)} pairs")
    assert [(pair.first, pair.second) for pair in pairs] == [(pair.first, pair.second) for pair in planned]
    for pair, plan in zip(pairs, planned):
        assert pair.k == pytest.approx(plan.k, rel=1e-9, abs=1e-15)


# Records that cannot be read

def garbled(path, change):
    data = json.loads(path.read_text())
    change(data["routes"])
    target = path.parent / "changed.json"
    target.write_text(json.dumps({"cell": "lna", "routes": data["routes"]}))
    return target


CHANGES = {
    "no segments": (lambda items: items[0].pop("segments"), "garbled"),
    "bent segment": (lambda items: items[0]["segments"][0].update(end=[1e3, 1e3]), "garbled"),
    "unplaced spiral": (lambda items: items[0]["lead"].update(instance="XLQ"), "no placed spiral"),
    "third port": (lambda items: items[0]["lead"].update(port="VSS"), "a lead is LA or LB"),
    "lower metal": (lambda items: items[0]["segments"][0]["layers"][0].update(name="Metal1"), "not on one of"),
    "nothing": (lambda items: items.clear(), "holds no route"),
}


@pytest.mark.parametrize("case", list(CHANGES))
def test_garbled_record_fails(record, case):
    change, complaint = CHANGES[case]
    with pytest.raises(routes.RouteError, match=complaint) as raised:
        routes.load(garbled(record, change), INSTANCES)
    print(f"{case}: {raised.value}")


def test_missing_or_unreadable_record_fails(tmp_path):
    with pytest.raises(routes.RouteError, match="does not exist"):
        routes.load(tmp_path / "lna.json", INSTANCES)
    (tmp_path / "lna.json").write_text("{not json")
    with pytest.raises(routes.RouteError, match="no route record"):
        routes.load(tmp_path / "lna.json", INSTANCES)


@pytest.mark.parametrize("k, refused", [(0.999, False), (1.001, True), (-1.001, True)])
def test_coupling_past_one_is_refused(monkeypatch, record, k, refused):
    """A route coupled to lg by k past 1 either way is refused; just inside, it stands."""
    placed = placement.from_floorplan(ROOT / "cells" / "lna" / "floorplan.csv", BUILD)
    found = lead(record, "XLS", "LA")
    spiral = next(item for item in placed if item.name.startswith("XLG"))
    size = math.sqrt(greenhouse.inductance(found.segments) * placement.inductance(spiral))
    monkeypatch.setattr(routes, "mutual", lambda first, second: k * size if second == spiral.segments
                        else 0.0)
    if refused:
        with pytest.raises(routes.RouteError, match="inside -1 to 1") as raised:
            routes.couplings(placed, [found])
        print(f"k {k}: {raised.value}")
    else:
        pairs = routes.couplings(placed, [found])
        print(f"k {k}: stands, {pairs[1]}")
        assert next(pair.k for pair in pairs if pair.second == spiral.inductor) == pytest.approx(k)
