# Drawn boxes of the nmos primitive

import klayout.db as db
import pytest

from emmcoil.draw import layers, mos

# SG13G2 values used below (um): Cnt.a 0.16, Cnt.b 0.18, Cnt.c 0.07, Cnt.d 0.07, Cnt.e 0.14, Cnt.f 0.11,
# Gat.c 0.18, M1.a 0.16, M1.c 0 and M1.c1 0.05, M1.e 0.22, pSD.c 0.18, pSD.j 0.3
# Derived: column 0.38, strap 0.16, bar 0.30, metal space 0.22, tie side 0.30


def drawn(**sizes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("device")
    ports = mos.draw(cell, **sizes)
    return layout, ports


def region_of(layout, name):
    return db.Region(layout.cell("device").shapes(layout.layer(*layers.LAYERS[name]))).merged()


def hand_region(boxes, shift):
    region = db.Region()
    for x1, y1, x2, y2 in boxes:
        region.insert(db.Box(*(round((value + offset) * 1000) for value, offset in
                               ((x1, shift[0]), (y1, shift[1]), (x2, shift[0]), (y2, shift[1])))))
    return region.merged()


def moved(box, shift):
    return tuple(round(value + shift[index % 2], 6) for index, value in enumerate(box))


def test_one_finger_in_a_ring_against_hand_values():
    """Catches a gate bar, gate strap or ring side drawn off its rule-derived place."""
    layout, ports = drawn(fingers=1, w=1.0, l=0.13, ties="ring")

    # Columns S at 0 to 0.38, finger at 0.38 to 0.51, D at 0.51 to 0.89; rows of cuts at 0.08, 0.42, 0.76
    activ = [(0.0, 0.0, 0.89, 1.0)]

    # Gate bar 0.18 above the row (Gat.c), 0.30 high, strap 0.22 past the outer columns' straps
    gate_left, gate_right = (-0.27, 0.0, -0.11, 1.46), (1.00, 0.0, 1.16, 1.46)
    gatpoly = [(-0.34, 1.18, 1.23, 1.48), (0.38, -0.18, 0.51, 1.18)]

    # Source bus over the bar, drain bus 0.22 under the lowest cut's metal
    metal1 = [gate_left, gate_right, (0.11, 1.48, 0.27, 1.98), (0.11, 0.03, 0.27, 1.98),
              (0.62, -0.69, 0.78, -0.19), (0.62, -0.69, 0.78, 0.97)]

    # Ring sides 0.30 wide, inner edges at x = -0.49 and 1.38 (M1.e past the gate straps) and
    # y = -0.91 and 2.20 (M1.e past the buses)
    ring = [(-0.79, -1.21, -0.49, 2.50), (1.38, -1.21, 1.68, 2.50), (-0.79, -1.21, 1.68, -0.91),
            (-0.79, 2.20, 1.68, 2.50)]

    # Place the ring's lower left pSD corner (pSD.c past the Activ) at the origin
    shift = (0.79 + 0.18, 1.21 + 0.18)

    for name, boxes in (("Activ", activ + ring), ("GatPoly", gatpoly), ("Metal1", metal1 + ring)):
        difference = region_of(layout, name) ^ hand_region(boxes, shift)
        print(f"{name}: {region_of(layout, name).count()} drawn polygons, {difference.area() / 1e6:.4f} um2 off "
              f"the hand boxes")
        assert difference.is_empty(), f"{name} differs from the hand boxes at {difference.bbox()}"
    assert ports["G"] == ("Metal1", moved(gate_left, shift))
    assert ports["B"] == ("Metal1", moved(ring[2], shift))


def test_ring_keeps_the_gate_contacts_clear_when_cnt_e_binds(monkeypatch):
    """Catches a tie drawn nearer than Cnt.e to a gate contact when the strap is wider than its contact."""
    # Widen M1.a past Cnt.a and raise Cnt.e past the metal space, so that Cnt.e sets the ring's sides
    values = {"M1_a": 0.26, "Cnt_e": 0.40}
    real = layers.rule
    monkeypatch.setattr(layers, "rule", lambda name: values.get(name, real(name)))
    layout, _ = drawn(fingers=1, w=1.0, l=0.13, ties="ring")

    # Take the gate contacts as the cuts over GatPoly
    contacts = region_of(layout, "Cont") & region_of(layout, "GatPoly")
    ring = region_of(layout, "Activ").not_interacting(region_of(layout, "GatPoly"))
    near = ring.separation_check(contacts, round(values["Cnt_e"] * 1000) - 1)
    print(f"{contacts.count()} gate contacts; nearest ring Activ within Cnt.e {values['Cnt_e']} um: {near.count()}")
    assert contacts.count() == 2
    assert near.count() == 0
