# Extraction of lg

import json
import sys

import klayout.db as db
import layout as lg_layout
import pytest

from conftest import ROOT, need
from emmcoil import extract, placement
from emmcoil.draw import layers
from emmcoil.model import figures, spice, substrate
from emmcoil import segments as segmentfile


def test_strip_removes_only_the_spiral_metal(lg_build):
    layout, cell = extract.read_cell(lg_build / "gds" / "lg.gds", "lg")
    markers = extract.strip_spirals(layout, cell)
    assert len(markers) == 1
    marker = db.Region(db.Box(*(round(value * 1000) for value in markers[0])))

    def region(name):
        index = layout.find_layer(*layers.LAYERS[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    assert (region("TopMetal2") & marker).is_empty()
    assert region("TopMetal2").count() == 2, "the two leads outside the marker must stay"
    assert region("TopMetal1").is_empty() and region("TopVia2").is_empty()
    assert not region("Metal1").is_empty(), "the guard ring must stay"


def test_strip_needs_a_marker_and_a_readable_file(tmp_path):
    layout = db.Layout()
    layout.create_cell("plain").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "plain.gds"))
    with pytest.raises(extract.ExtractError, match="no IND marker"):
        extract.strip_spirals(*extract.read_cell(tmp_path / "plain.gds", "plain"))
    with pytest.raises(extract.ExtractError, match="no cell"):
        extract.read_cell(tmp_path / "plain.gds", "other")
    (tmp_path / "garbled.gds").write_bytes(b"not a layout")
    with pytest.raises(extract.ExtractError, match="cannot read"):
        extract.read_cell(tmp_path / "garbled.gds", "plain")


def test_cox_against_magic(lg_build, kit, tmp_path):
    # Magic reads the no-fill layers over the marker as obstructions that hide the shield, so they go
    need("magic")
    layout = db.Layout()
    layout.read(str(lg_build / "gds" / "lg.gds"))
    for name in layers.NOFILL:
        index = layout.find_layer(*layers.LAYERS[name])
        if index is not None:
            layout.cell("lg").shapes(index).clear()
    layout.write(str(tmp_path / "lg.gds"))
    text = extract.run_magic(tmp_path / "lg.gds", "lg", tmp_path)
    magic = extract.magic_capacitance("\n".join(extract.magic_elements(text)))
    model = figures(segmentfile.load(lg_build / "spirals" / "lg.json"), kit)["cox"]
    print(f"Cox: model {model * 1e15:.1f} fF, Magic {magic * 1e15:.1f} fF on the spiral net of lg over its shield")
    assert magic > 0
    assert model == pytest.approx(magic, rel=0.25, abs=0)


def test_extracted_netlist(lg_build, tmp_path):
    need("magic", "xschem")
    netlists = lg_build / "netlists"
    netlists.mkdir(exist_ok=True)
    (netlists / "lg.spice").write_text(".subckt lg LA LB VSS\n.ends\n")
    target = extract.extract(lg_build, "lg")
    lines = target.read_text().splitlines()
    assert lines[2] == ".subckt lg LA LB VSS"
    # The spiral keeps the schematic's instance name, so that its inductor is XDUT.XL1.L1 in a bench
    spiral = [line for line in lines if line.startswith("XL1 ")]
    assert len(spiral) == 1 and spiral[0].split()[1:5] == ["LA", "LB", "VSS", "inductor2"]
    width = spice.number(lg_layout.WIDTH * 1e-6)
    assert " shunt=0 " in spiral[0] and f" w={width} " in spiral[0] and " nr_r=2 " in spiral[0]
    assert spiral[0].endswith(" coupled={lg_coupling}")
    # Each port's Cox/2 runs to a node of its own, and the shield's resistance from there to the shield's net
    oxide = [line.split()[1:3] for line in lines if line.startswith("Clg_ox")]
    shield = [line.split()[1:3] for line in lines if line.startswith("Rlg_si")]
    print("\n".join(line for line in lines if line.startswith(("Clg_", "Rlg_"))))
    assert oxide == [["LA", "lg_ox1"], ["LB", "lg_ox2"]]
    assert shield == [["lg_ox1", "VSS"], ["lg_ox2", "VSS"]]
    assert lines[-1] == ".ends lg"


def test_extraction_needs_a_layout(lg_build):
    with pytest.raises(extract.ExtractError, match="does not exist"):
        extract.extract(lg_build, "nocell")


@pytest.mark.parametrize("text, value", [("0.65082f", 0.65082e-15), ("1.2p", 1.2e-12), ("3", 3.0), ("2meg", 2e6)])
def test_spice_numbers(text, value):
    assert extract.spice_number(text) == pytest.approx(value, rel=1e-6, abs=0)


def test_garbled_spice_number_fails():
    with pytest.raises(extract.ExtractError, match="not a SPICE number"):
        extract.spice_number("1.2.3x")


@pytest.mark.parametrize("rotation, mirror", [(90, 0), (180, 0), (270, 1), (0, 1)])
def test_shield_box_of_a_turned_placement(lg_build, rotation, mirror):
    """Catches a shield box taken from one corner only, which a turned or mirrored placement swaps."""
    record = segmentfile.load(lg_build / "spirals" / "lg.json")
    frame = record.shield["frame"]
    half = frame["width"] / 2
    x1, y1, x2, y2 = frame["line"]
    trans = placement.transformation(200.0, -50.0, rotation, mirror)
    placed = placement.Placed(("XL1",), "lg", trans, record)
    found = extract._shield_box(placed)

    # Move the outer box of the frame with KLayout's own box transform
    moved = trans * db.DBox(x1 - half, y1 - half, x2 + half, y2 + half)
    expected = (moved.left, moved.bottom, moved.right, moved.top)
    print(f"rotation {rotation}, mirror {mirror}: shield box {found}, expected {expected}")
    assert found == pytest.approx(expected, abs=1e-6)
    sides = sorted((x2 - x1 + 2 * half, y2 - y1 + 2 * half))
    assert sorted((found[2] - found[0], found[3] - found[1])) == pytest.approx(sides, abs=1e-6)


@pytest.mark.parametrize("rotation, mirror", [(90, 0), (180, 0), (270, 1), (0, 1)])
def test_marker_box_of_a_turned_placement(lg_build, rotation, mirror):
    """Catches a marker box taken from one corner only, which a turned or mirrored placement swaps."""
    record = segmentfile.load(lg_build / "spirals" / "lg.json")
    trans = placement.transformation(200.0, -50.0, rotation, mirror)
    placed = placement.Placed(("XL1",), "lg", trans, record)
    found = extract._marker_box(placed)

    # Read the drawn IND marker, which lies in lg's own frame
    layout, cell = extract.read_cell(lg_build / "gds" / "lg.gds", "lg")
    marker = db.Region(cell.begin_shapes_rec(layout.find_layer(*layers.LAYERS["IND"]))).bbox()

    # Move it with KLayout's own box transform
    moved = trans * marker.to_dtype(layout.dbu)
    expected = (moved.left, moved.bottom, moved.right, moved.top)
    print(f"rotation {rotation}, mirror {mirror}: marker box {found}, expected {expected}")
    assert found == pytest.approx(expected, abs=1e-6)


def test_lvs_view_removes_only_the_shield(lg_build, tmp_path):
    source, target = lg_build / "gds" / "lg.gds", tmp_path / "lvs" / "lg.gds"
    removed = extract.lvs_view(source, target, "lg")
    shield = segmentfile.load(lg_build / "spirals" / "lg.json").shield
    print(f"the LVS view of lg lacks {removed} GatPoly pieces; the shield has {len(shield['strips'])} strips")
    assert removed == len(shield["strips"])
    before, after = db.Layout(), db.Layout()
    before.read(str(source))
    after.read(str(target))
    for layer in before.layer_indexes():
        info = before.get_info(layer)
        drawn = db.Region(before.cell("lg").begin_shapes_rec(layer))
        index = after.find_layer(info.layer, info.datatype)
        kept = db.Region(after.cell("lg").begin_shapes_rec(index)) if index is not None else db.Region()
        if (info.layer, info.datatype) == layers.LAYERS["GatPoly"]:
            assert kept.is_empty()
        else:
            assert (drawn ^ kept).is_empty(), f"layer {info} changed"


def test_lvs_view_needs_a_layout(tmp_path):
    with pytest.raises(extract.ExtractError, match="cannot read"):
        (tmp_path / "garbled.gds").write_bytes(b"not a layout")
        extract.lvs_view(tmp_path / "garbled.gds", tmp_path / "out.gds", "lg")


def test_shield_net_is_the_ring(lg_build):
    nets = extract.shield_nets(lg_build / "gds" / "lg.gds", "lg")
    print(f"shield nets of lg: {nets}")
    assert list(nets.values()) == ["VSS"]


def test_untied_shield_fails(lg_build, tmp_path):
    layout = db.Layout()
    layout.read(str(lg_build / "gds" / "lg.gds"))
    cell = layout.cell("lg")
    cell.shapes(layout.find_layer(*layers.LAYERS["Cont"])).clear()
    gds = tmp_path / "lg.gds"
    layout.write(str(gds))
    with pytest.raises(extract.ExtractError, match="reaches no net label"):
        extract.shield_nets(gds, "lg")


@pytest.mark.parametrize("order", [1, -1])
def test_only_nets_held_by_capacitors_alone_are_tied(order):
    """A poly piece that Magic extracts with capacitors only gets a DC path; a net with a device, a spiral's
    net, a port and the substrate do not."""
    elements = ["C1 piece RFIN 0.24f", "C2 piece VSS 0.96f", "C3 gate VSS 2f", "X1 drain gate VSS VSS sg13_lv_nmos w=4u",
                "C4 RFIN VSS 1f", "C5 other VSS 0.5f", "C6 lead VSS 3f"][::order]
    spiral = ["XLG lead gate VSS lg la=1e-10"]
    alone = extract.floating_ties(elements, ["RFIN", "VSS"], "VSS")
    placed = extract.floating_ties(elements + spiral, ["RFIN", "VSS"], "VSS")
    print(alone, placed, sep="\n")
    assert [tie.split()[1] for tie in alone] == ["lead", "other", "piece"]
    assert placed == [f"Rfloat1 other VSS {extract.FLOATING:g}", f"Rfloat2 piece VSS {extract.FLOATING:g}"]


# Plate branches of shields tied to LA in a block

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import block_substrate as small  # noqa: E402


@pytest.fixture(scope="module")
def small_build(tmp_path_factory, kit):
    """A build folder with the small shielded cell's model: its own plate branch and dummy series figures."""
    folder = tmp_path_factory.mktemp("small")
    own = substrate.plate(small.shield(), kit, small.ring())
    figures = {name: 1e-12 for name in spice.PARAMETERS}
    figures.update(tie=1, plate=own.c, rsub=own.substrate.rsi, csub=own.substrate.csi, subbulk=own.substrate.bulk,
                   freq=2.4e9, turns=2)
    small.model(folder, figures)
    model = json.loads((folder / "models" / f"{small.CELL}.json").read_text())
    model["readings"] = {"w": 10.0, "s": 3.0, "d": 50.0, "nr_r": 2}
    (folder / "models" / f"{small.CELL}.json").write_text(json.dumps(model))
    return folder


def test_block_writes_each_placement_its_own_plate(small_build, kit):
    # The tie beside X2 gives the two placements different neighbours
    first, second = small.placed("X1", 0.0, 0.0), small.placed("X2", 80.0, 0.0)
    taps = [*small.ring(), *small.ring(80.0, 0.0), (102.0, -5.0, 104.0, 5.0)]
    plates = extract.block_plates(small_build, [first, second], taps)
    own = json.loads((small_build / "models" / f"{small.CELL}.json").read_text())["figures"]
    found = {}
    for item, nets in ((first, ("A1", "B1")), (second, ("A2", "B2"))):
        lines = extract.placement_lines(small_build, item, nets, nets[0], "VSS", [], plates)
        print("\n".join(lines))
        name = item.path[0]
        assert lines[0] == f"{name} {nets[0]} {nets[1]} VSS {small.CELL}"
        branch = substrate.block_plate(item.record.shield, kit, item.trans, taps)
        resistor = [line.split() for line in lines if line.startswith(f"R{name}_sub ")]
        capacitor = [line.split() for line in lines if line.startswith(f"C{name}_sub ")]
        plate = [line.split() for line in lines if line.startswith(f"C{name}_pl ")]
        assert resistor[0][1:4] == [f"{name}_pl", "VSS", spice.number(branch.rsi)]
        assert resistor[0][4].startswith(f"scale={{1-{spice.number(branch.bulk)}+")
        assert capacitor[0][1:4] == [f"{name}_pl", "VSS", spice.number(branch.csi)]
        assert plate[0][1:4] == [nets[0], f"{name}_pl", spice.number(own["plate"])]
        assert plates[name]["cell_rsub"] == own["rsub"]
        found[name] = branch.rsi
    assert found["X2"] < found["X1"] < own["rsub"]


def test_spiral_cell_keeps_its_own_plate_and_a_block_leaves_it_out(small_build):
    item = placement.Placed((), small.CELL, db.DTrans(), small.Record())
    own = json.loads((small_build / "models" / f"{small.CELL}.json").read_text())["figures"]
    alone = extract.spiral_lines(small_build, item, ("LA", "LB"), "LA", "small", "VSS")
    inside = extract.spiral_lines(small_build, item, ("LA", "LB"), "LA", "small", "VSS", plate=False)
    print("\n".join(alone))
    assert [line.split()[3] for line in alone if line.startswith("Rsmall_sub ")] == [spice.number(own["rsub"])]
    assert not [line for line in inside if "_sub " in line or "_pl " in line]


def test_tied_placement_without_its_solve_fails(small_build):
    with pytest.raises(extract.ExtractError, match="was not solved"):
        extract.placement_lines(small_build, small.placed("X1", 0.0, 0.0), ("A1", "B1"), "A1", "VSS", [], {})


def test_block_solve_that_fails_stops_the_extraction(small_build):
    with pytest.raises(extract.ExtractError, match="overlaps its ring"):
        extract.block_plates(small_build, [small.placed("X1", 0.0, 0.0)], [*small.ring(), (-2.0, -2.0, 2.0, 2.0)])
