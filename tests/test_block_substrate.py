# Substrate under a placed shield tied to LA, solved with the block's taps

import sys

import klayout.db as db
import pytest

from conftest import ROOT
from emmcoil import extract
from emmcoil.draw import guard
from emmcoil.model import finite_difference, substrate

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import block_substrate as case  # noqa: E402

NEIGHBOUR = 60.0  # um between the centres of two small cells side by side
FAR = 1000.0  # um, fifty times the plate's side


@pytest.fixture(scope="module")
def own(kit):
    """The small cell's own plate branch, to its own ring."""
    found = substrate.plate(case.shield(), kit, case.ring())
    print(f"own: rsub {found.substrate.rsi:.1f} ohm, csub {found.substrate.csi * 1e15:.2f} fF")
    return found.substrate


def solved(kit, x, y, taps, rotation=0, mirror=0):
    item = case.placed("X1", x, y, rotation, mirror)
    branch = substrate.block_plate(item.record.shield, kit, item.trans, taps)
    print(f"placed at ({x:g}, {y:g}) with {len(taps)} taps: rsub {branch.rsi:.1f} ohm, csub {branch.csi * 1e15:.2f} fF")
    return branch


def test_own_ring_alone_is_the_cell_figure(kit, own):
    # The same geometry takes the same solve, so the block path adds nothing of its own
    assert solved(kit, 0.0, 0.0, case.ring()) == own
    moved = solved(kit, 300.0, -40.0, case.ring(300.0, -40.0))
    assert moved.rsi == pytest.approx(own.rsi, rel=1e-6)


def test_neighbour_ring_lowers_rsub(kit, own):
    beside = solved(kit, 0.0, 0.0, case.ring() + case.ring(NEIGHBOUR, 0.0))
    assert beside.rsi < 0.99 * own.rsi
    assert beside.csi > own.csi


@pytest.mark.xfail(strict=True, reason="with a floating backside the 750 um bulk returns current to a distant ring "
                   "with only a logarithmic fall-off, so a ring 1 mm away still lowers rsub by about 4 %")
def test_far_neighbour_gives_the_cell_figure(kit, own):
    far = solved(kit, 0.0, 0.0, case.ring() + case.ring(FAR, 0.0))
    assert far.rsi == pytest.approx(own.rsi, rel=0.02)


def test_turned_placement_moves_its_electrode(kit):
    # A turned and mirrored placement must meet its ring as the unturned one does
    item = case.placed("X1", 100.0, 50.0, 90, 1)
    electrode = substrate.placed_electrode(item.record.shield, kit, item.trans)
    box = electrode.bbox()
    centre = (box.center().x * 0.001, box.center().y * 0.001)
    print(f"electrode of the turned placement: {box}")
    assert centre == pytest.approx((100.0, 50.0), abs=1e-3)


def test_tap_under_the_shield_fails(kit):
    with pytest.raises(substrate.SubstrateError, match="overlaps its ring"):
        solved(kit, 0.0, 0.0, case.ring() + [(-2.0, -2.0, 2.0, 2.0)])


def test_no_taps_fail(kit):
    for taps in ([], None, [(0.0, 0.0, 0.0, 1.0)]):
        with pytest.raises(substrate.SubstrateError):
            solved(kit, 0.0, 0.0, taps)


def test_solve_that_does_not_converge_fails(kit, monkeypatch):
    def stuck(*_, **__):
        raise finite_difference.SolveError("the substrate solve did not converge to 1e-07 in 300 iterations")

    monkeypatch.setattr(finite_difference, "_solve", stuck)
    monkeypatch.setattr(finite_difference, "SOLVED", {})
    monkeypatch.setattr(finite_difference, "CACHE", None)
    with pytest.raises(substrate.SubstrateError, match="did not converge"):
        solved(kit, 0.0, 0.0, case.ring())


def test_margin_grows_past_half_the_span(kit):
    depth = sum(layer[0] for layer in finite_difference.layers_of(kit))
    near = substrate.block_margin(db.Region(db.Box(-1000, -1000, 1000, 1000)), case.ring(), kit)
    wide = substrate.block_margin(db.Region(db.Box(-1000, -1000, 1000, 1000)), case.ring(3000.0, 0.0), kit)
    assert near == depth
    assert wide == pytest.approx(0.6 * (3000.0 + case.HALF + case.FRAME + case.GAP + case.RING + 1.0))


# Taps read from a drawn block

def test_taps_of_a_drawn_block(tmp_path):
    gds = case.taps_gds(tmp_path / "block.gds")
    boxes = extract.substrate_taps(*extract.read_cell(gds, "block"))
    print(f"{len(boxes)} tap boxes: {boxes}")
    ring = db.Region()
    for side in guard.ring_boxes((-20.0, -20.0, 20.0, 20.0), 10.0, 1.0, 2.0):
        ring.insert(db.Box(*(round(value * 1000) for value in side)))
    area = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in boxes)
    assert area == pytest.approx(ring.merged().area() * 1e-6 + 2.0 * 10.0, abs=1e-6)
    assert all(x2 < 70.0 for _, _, x2, _ in boxes), "the tap in the NWell and the bare Activ are no taps"


def test_block_without_taps_fails(tmp_path):
    gds = case.taps_gds(tmp_path / "bare.gds", rings=False, ties=False)
    with pytest.raises(extract.ExtractError, match="no p\\+ substrate tap"):
        extract.substrate_taps(*extract.read_cell(gds, "block"))


def test_garbled_or_missing_block_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02not a layout")
    with pytest.raises(extract.ExtractError, match="cannot read"):
        extract.read_cell(tmp_path / "garbled.gds", "block")
    with pytest.raises(extract.ExtractError, match="cannot read"):
        extract.read_cell(tmp_path / "missing.gds", "block")


@pytest.mark.xfail(strict=True, reason="finite_difference.graded lays no graded lines between the domain's sides and "
                   "the taps where the side's step passes half the margin, so a far ring reads more resistance, not "
                   "less; the block's solve widens its margin to avoid it")
def test_far_ring_at_the_default_margin_lowers_the_resistance(kit):
    plate = substrate.placed_electrode(case.shield(), kit, db.DTrans())
    alone = finite_difference.conductance(plate, case.ring(), kit)
    far = finite_difference.conductance(plate, case.ring() + case.ring(3000.0, 0.0), kit)
    print(f"rsub alone {alone.resistance:.1f} ohm, with a ring 3 mm away {far.resistance:.1f} ohm")
    assert far.resistance < alone.resistance
