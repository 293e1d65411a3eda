# Cases from the second review of the plan

import dataclasses
import importlib
import math

import klayout.db as db
import pytest

import layout as lg_layout
from emmcoil import segments as segmentfile
from emmcoil.draw import layers, spiral
from emmcoil.model import greenhouse


def damaged_lg(folder, damage):
    """lg drawn into a folder, then changed by damage(cell, record); returns the GDS and segment file."""
    record = lg_layout.build(folder)
    layout = db.Layout()
    gds = folder / "gds" / "lg.gds"
    layout.read(str(gds))
    damage(layout.cell("lg"), record)
    layout.write(str(gds))
    return gds, folder / "spirals" / "lg.json"


def remove_inner_vias(cell, record):
    layer = cell.layout().layer(*layers.LAYERS["TopVia2"])
    inner = next(array for array in record.vias if array.joins == "inner")
    box = db.Box(*(round(value * 1000) for value in inner.box))
    cuts = db.Region(cell.shapes(layer))
    kept = cuts.not_interacting(db.Region(box))
    assert cuts.count() - kept.count() == inner.cuts
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(kept)


def add_stray_via(cell, record):
    underpass = next(segment for segment in record.segments if segment.kind == "underpass")
    crossed = next(segment for segment in record.turn_segments if segment.turn == 1 and segment.side == "bottom")
    x, y = underpass.start[0], crossed.start[1]
    assert min(underpass.start[1], underpass.end[1]) < y < max(underpass.start[1], underpass.end[1])
    cell.shapes(cell.layout().layer(*layers.LAYERS["TopVia2"])).insert(db.Box(round(x * 1000) - 450, round(y * 1000) - 450,
                                                                             round(x * 1000) + 450, round(y * 1000) + 450))


def bridge_ring_cut(cell, record):
    # Join both ends of the ring's cut through Via1 and Metal2, as VSS wiring in a larger cell could.
    layout = cell.layout()
    metal1 = db.Region(cell.shapes(layout.layer(*layers.LAYERS["Metal1"])))
    top = metal1.bbox().top
    assert metal1.merged().count() == 1 and not metal1.interacting(db.Region(db.Box(-900, top - 500, 900, top - 400))).count()
    for x in (-3000, 2000):
        cell.shapes(layout.layer(19, 0)).insert(db.Box(x, top - 600, x + 190, top - 410))
    cell.shapes(layout.layer(10, 0)).insert(db.Box(-3200, top - 700, 2390, top - 300))


def test_open_inner_via_fails_the_spiral_check(tmp_path):
    gds, segments = damaged_lg(tmp_path, remove_inner_vias)
    check = importlib.import_module("emmcoil.checks.spiral")
    assert check.check(gds, "lg", segments), "lg without its inner via array is an open spiral"


def test_stray_via_over_the_underpass_fails_the_spiral_check(tmp_path):
    gds, segments = damaged_lg(tmp_path, add_stray_via)
    check = importlib.import_module("emmcoil.checks.spiral")
    assert check.check(gds, "lg", segments), "a TopVia2 where the underpass crosses a turn shorts turns"


def test_ring_cut_bridged_by_wiring_fails_the_shield_check(tmp_path):
    gds, segments = damaged_lg(tmp_path, bridge_ring_cut)
    check = importlib.import_module("emmcoil.checks.shield")
    assert check.check(gds, "lg", segments), "Metal2 across the ring's cut closes a loop around the spiral"


def test_neighbouring_spirals_couple(kit):
    # Lg and a 5 nH spiral side by side: the extracted LNA must carry this mutual inductance.
    gate, _, gate_half, _ = spiral.path(kit, 4, 18, 3, 210)
    drain, _, drain_half, _ = spiral.path(kit, 3, 18, 3, 240)
    gate_l, drain_l = greenhouse.inductance(gate), greenhouse.inductance(drain)
    omega = 2 * math.pi * 2.4e9
    couplings = {}
    for centres in (400.0, 500.0, 700.0):
        moved = [dataclasses.replace(segment, start=(segment.start[0] + centres, segment.start[1]),
                                     end=(segment.end[0] + centres, segment.end[1])) for segment in drain]
        mutual = sum(greenhouse.mutual(one, other) for one in gate for other in moved)
        couplings[centres] = mutual / math.sqrt(gate_l * drain_l)
        print(f"{gate_l * 1e9:.2f} nH and {drain_l * 1e9:.2f} nH, centres {centres:g} um apart: "
              f"M {mutual * 1e12:.0f} pH, k {couplings[centres]:.4f}, wM {omega * abs(mutual):.2f} ohm")
    assert abs(couplings[400.0]) > 0.01
    assert abs(couplings[400.0]) > abs(couplings[500.0]) > abs(couplings[700.0])


def test_loop_closed_around_lg_adds_resistance(kit):
    # A loop closed 10 um outside the marker, 1 um of Metal1 over Activ as the ring is drawn
    from emmcoil.segments import Layer, Segment
    record, _, outer, edge = spiral.path(kit, 4, 18, 3, 210)
    metal1 = kit.conductor("Metal1")
    layer = (Layer("Metal1", 1.0, metal1.thickness, metal1.bottom, 1.0),)
    left, right, bottom, top = -outer - 10.5, outer + 10.5, edge - 10.5, outer + 10.5
    corners = [(left, bottom), (right, bottom), (right, top), (left, top), (left, bottom)]
    loop = [Segment("lead", begin, end, layer) for begin, end in zip(corners, corners[1:])]
    sheet = 1 / (1 / metal1.sheet + 1 / kit.conductor("Activ").sheet)
    resistance = sheet * 2 * ((right - left) + (top - bottom))
    omega = 2 * math.pi * 2.4e9
    mutual = sum(greenhouse.mutual(one, other) for one in record for other in loop)
    reflected = (omega * mutual) ** 2 / (resistance + 1j * omega * greenhouse.inductance(loop))
    print(f"closed loop: M {mutual * 1e9:.2f} nH, loop {resistance:.0f} ohm, adds {reflected.real:.2f} ohm to Rs")
    assert 1.0 < reflected.real < 10.0
