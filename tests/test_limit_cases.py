# Limit cases of the model and the extraction

import klayout.db as db
import pytest

from emmcoil import extract, stack
from emmcoil.draw import layers, spiral
from emmcoil.model import capacitance, resistance
from emmcoil.segments import Layer, Segment, ViaArray

FREQ = 2.4e9
GRID = 0.005  # um
WIDTH = 10.0  # um
LENGTH = 500.0  # um of centre line
CUT = (0.0, -0.45, 0.9, 0.45)


def _line(kit, name="TopMetal2", length=250.0, width=WIDTH):
    metal = kit.conductor(name)
    return Segment("lead", (0.0, 0.0), (length, 0.0), (Layer(name, width, metal.thickness, metal.bottom),))


# Via arrays

def test_one_cut_gives_the_resistance_of_one_cut(kit):
    line = [_line(kit)]
    single = ViaArray("TopVia2", CUT, 1, 1, 0.9, 1.96, "inner")
    cut = kit.vias["TopVia2"].resistance
    bare = resistance.series(line, kit, FREQ)
    result = resistance.series(line, kit, FREQ, vias=[single])
    print(f"TopVia2 array of {single.cuts} cut: vias {result.parts['vias']:.4f} ohm, one cut {cut:.4f} ohm, "
          f"line {bare.total:.4f} ohm, total {result.total:.4f} ohm")
    assert single.cuts == 1
    assert cut == pytest.approx(1.1, rel=1e-6, abs=0)
    assert result.parts["vias"] == pytest.approx(cut, rel=1e-12, abs=0)
    assert result.total == pytest.approx(bare.total + cut, rel=1e-12, abs=0)


@pytest.mark.parametrize("columns, rows", [(0, 1), (1, 0)])
def test_array_without_cuts_is_refused(kit, columns, rows):
    empty = ViaArray("TopVia2", CUT, columns, rows, 0.9, 1.96, "inner")
    with pytest.raises(resistance.ResistanceError, match="0 cuts"):
        resistance.series([_line(kit)], kit, FREQ, vias=[empty])
    print(f"TopVia2 array of {columns} x {rows} cuts refused")


# Gap closing in Cox

def _on_grid(value):
    return round(round(value / GRID) * GRID, 6)


def _pair(kit, gap):
    """Two parallel TopMetal2 bars with an edge-to-edge gap in um."""
    pitch = WIDTH + gap
    return [_line(kit, length=LENGTH), Segment("lead", (0.0, pitch), (LENGTH, pitch), _line(kit).layers)]


def _edge(kit):
    """Fringe of TopMetal2 per um of outline, in F."""
    metal = kit.conductor("TopMetal2")
    permittivity = stack.EPSILON0 * kit.permittivity(0.0, metal.bottom)
    return permittivity * capacitance.fringe(metal.bottom, metal.thickness) * 1e-6


def _closing(kit, gap):
    """What Cox loses when the gap closes: the fringe of both facing edges less the two ends across the
    gap, less the plate of the gap itself, which a closed gap adds."""
    drawn = LENGTH + WIDTH
    metal = kit.conductor("TopMetal2")
    plate = stack.EPSILON0 * kit.permittivity(0.0, metal.bottom) / (metal.bottom * 1e-6) * 1e-12
    return (2 * drawn - 2 * gap) * _edge(kit) - gap * drawn * plate


def test_gap_just_under_the_height_closes(kit):
    height = kit.conductor("TopMetal2").bottom

    # Round the gaps to the 5 nm grid to drop the float error in 11.63 um
    narrow, wide = _on_grid(height - 0.01), _on_grid(height + 0.01)
    reach = round(height / 2 / capacitance.DBU) * capacitance.DBU
    assert narrow <= 2 * reach < wide, "the gaps must straddle the closing limit"

    closed = capacitance.cox(_pair(kit, narrow), kit)
    opened = capacitance.cox(_pair(kit, wide), kit)
    apart = 2 * capacitance.cox([_line(kit, length=LENGTH)], kit)
    facing = 2 * (LENGTH + WIDTH) * _edge(kit)
    expected = _closing(kit, narrow)
    print(f"height {height:.3f} um, closing limit {2 * reach:.3f} um: gap {narrow:.3f} um Cox {closed * 1e15:.3f} fF, "
          f"gap {wide:.3f} um Cox {opened * 1e15:.3f} fF, two lone bars {apart * 1e15:.3f} fF")
    print(f"step {(opened - closed) * 1e15:.3f} fF: facing edges {facing * 1e15:.3f} fF, less the ends across the "
          f"gap and the gap's own plate, {expected * 1e15:.3f} fF")
    assert opened == pytest.approx(apart, rel=1e-9, abs=0)
    assert opened - closed == pytest.approx(expected, rel=0.001, abs=0)


@pytest.mark.parametrize("ratio, closes", [(0.5, True), (2.0, False)], ids=["half_height", "twice_height"])
def test_gap_well_inside_or_outside_the_height(kit, ratio, closes):
    height = kit.conductor("TopMetal2").bottom
    gap = _on_grid(ratio * height)
    value = capacitance.cox(_pair(kit, gap), kit)
    apart = 2 * capacitance.cox([_line(kit, length=LENGTH)], kit)
    expected = apart - _closing(kit, gap) if closes else apart
    print(f"gap {gap:.3f} um ({ratio:g} x height): Cox {value * 1e15:.3f} fF, two lone bars {apart * 1e15:.3f} fF, "
          f"by hand {expected * 1e15:.3f} fF ({'closed' if closes else 'open'})")
    assert value == pytest.approx(expected, rel=0.001, abs=0)
    if closes:
        assert value < apart
    else:
        assert value == pytest.approx(apart, rel=1e-9, abs=0)


# Net labels on the leads

def _labelled_spiral(kit, folder, labels):
    """Draw a spiral, put TopMetal2 labels at offsets from its port points, in widths, and write the GDS.

    labels holds (port, net, across, along) rows, across moving the label in x and along in y.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")
    record, ports, marker = spiral.draw(cell, kit, "t", 2, WIDTH, 3.0, 60.0)
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*layers.LAYERS["TopMetal2"]))).merged()
    texts = layout.layer(*layers.LAYERS["TopMetal2.text"])

    # Place the labels and note which ones land on metal
    landed = []
    for port, net, across, along in labels:
        x, y = ports[port]
        point = db.Point(round((x + across * WIDTH) / layout.dbu), round((y + along * WIDTH) / layout.dbu))
        on_metal = any(polygon.inside(point) for polygon in metal.each())
        cell.shapes(texts).insert(db.Text(net, db.Trans(point)))
        print(f"label {net} at ({point.x * layout.dbu:g}, {point.y * layout.dbu:g}) um by {port}, "
              f"{'on' if on_metal else 'off'} TopMetal2, {'inside' if marker.contains(point) else 'outside'} the marker")
        assert not marker.contains(point), "every label must lie outside the marker"
        landed.append(on_metal)

    gds = folder / "t.gds"
    layout.write(str(gds))
    return gds, record, landed


def test_labels_at_the_centre_are_found(kit, tmp_path):
    gds, record, landed = _labelled_spiral(kit, tmp_path, [("LA", "NA", 0, 0), ("LB", "NB", 0, 0)])
    assert all(landed)
    nets = extract.leads_of(gds, "t", record)
    print(f"lead nets {nets}")
    assert nets == ["NA", "NB"]


@pytest.mark.parametrize("port", ["LA", "LB"])
@pytest.mark.parametrize("side", [1, -1], ids=["right", "left"])
@pytest.mark.parametrize("offset, on_lead", [(0.4, True), (0.6, False)], ids=["on", "beside"])
def test_label_off_the_centre_line(kit, tmp_path, port, side, offset, on_lead):
    # A label beside the lead names no net, so the lead is named after its port, as an unlabelled one is
    labels = [(name, "N" + name[1], offset * side if name == port else 0, 0) for name in ("LA", "LB")]
    gds, record, landed = _labelled_spiral(kit, tmp_path, labels)
    assert landed == [on_lead or name != port for name in ("LA", "LB")]
    nets = extract.leads_of(gds, "t", record)
    print(f"{port} label {offset} width off its centre line: lead nets {nets}")
    assert nets == [("N" + name[1]) if on_lead or name != port else name for name in ("LA", "LB")]


@pytest.mark.parametrize("port", ["LA", "LB"])
def test_label_past_the_lead_end_names_no_net(kit, tmp_path, port):
    # The stub runs one width beyond the marker and its port point is half way along it
    labels = [(name, "N" + name[1], 0, -0.6 if name == port else 0) for name in ("LA", "LB")]
    gds, record, landed = _labelled_spiral(kit, tmp_path, labels)
    assert landed == [name != port for name in ("LA", "LB")]
    nets = extract.leads_of(gds, "t", record)
    print(f"{port} label 0.1 width past the lead's end: lead nets {nets}")
    assert nets == [name if name == port else "N" + name[1] for name in ("LA", "LB")]


@pytest.mark.parametrize("port", ["LA", "LB"])
def test_two_labels_on_one_lead_are_refused(kit, tmp_path, port):
    labels = [("LA", "NA", 0, 0), ("LB", "NB", 0, 0), (port, "OTHER", 0.25, 0)]
    gds, record, landed = _labelled_spiral(kit, tmp_path, labels)
    assert all(landed)
    with pytest.raises(extract.ExtractError, match="several labels") as error:
        extract.leads_of(gds, "t", record)
    print(f"{port} lead with two nets refused: {error.value}")


def test_one_label_on_both_leads_is_refused(kit, tmp_path):
    gds, record, _ = _labelled_spiral(kit, tmp_path, [("LA", "N", 0, 0), ("LB", "N", 0, 0)])
    with pytest.raises(extract.ExtractError, match="both leads"):
        extract.leads_of(gds, "t", record)
