# Finite-difference solve of the substrate

import dataclasses
import math

import pytest

from emmcoil.draw import inductor
from emmcoil.model import finite_difference as solver
from emmcoil.stack import EPSILON0

# The capacitance of a thin unit square in free space, in units of 4 pi eps0, gives the disc of equal
# capacitance a = 0.3608 pi / 2 = 0.5667 times the side; the plan gives 0.5765
UNIT_SQUARE = 0.3607798
PLAN_RADIUS = 0.5765


def uniform(kit, resistivity, depth):
    """The kit with one resistivity throughout and the bulk `depth` um deep."""
    return dataclasses.replace(kit, epi={**kit.epi, "resistivity": resistivity},
                               bulk={**kit.bulk, "resistivity": resistivity, "thickness": depth})


def ring_round(half, gap):
    """The taps of a spiral cell's ring `gap` um outside a square plate of half side `half`."""
    return inductor.ring_taps((-half, -half, half, half), {"distance": gap})


def test_far_return_against_a_disc(kit):
    side, far, resistivity = 20.0, 4000.0, 50.0
    rho = resistivity * 0.01
    ring = [(-far - 10, -far - 10, far + 10, -far), (-far - 10, far, far + 10, far + 10),
            (-far - 10, -far, -far, far), (far, -far, far + 10, far)]
    found = solver.conductance([(-side / 2, -side / 2, side / 2, side / 2)], ring, uniform(kit, resistivity, far),
                               backside="ground", margin=0.0)

    # Work rho / 4a for the plan's disc, and for the unit square's with the return as a hemisphere at far
    plan = rho / (4 * PLAN_RADIUS * side * 1e-6)
    radius = UNIT_SQUARE * math.pi / 2
    square = rho / (4 * radius * side * 1e-6) - rho / (2 * math.pi * far * 1e-6)
    print(f"solve {found.resistance:.1f} ohm on {found.cells} cells in {found.iterations} iterations; "
          f"rho/4a with a = {PLAN_RADIUS} s: {plan:.1f} ohm ({found.resistance / plan - 1:+.2%}); "
          f"with a = {radius:.4f} s less rho/(2 pi {far:g} um): {square:.1f} ohm ({found.resistance / square - 1:+.2%})")
    assert found.resistance == pytest.approx(plan, rel=0.02)
    assert found.resistance == pytest.approx(square, rel=0.01)

    # In a uniform medium C is rho eps / R
    expected = rho * EPSILON0 * kit.epi["permittivity"] / found.resistance
    print(f"C {found.capacitance(kit.epi['permittivity']) * 1e15:.4f} fF, rho eps / R {expected * 1e15:.4f} fF")
    assert found.capacitance(kit.epi["permittivity"]) == pytest.approx(expected, rel=1e-6)


def test_slab_over_a_grounded_backside(kit):
    side = 50.0
    found = solver.conductance([(0.0, 0.0, side, side)], None, kit, backside="ground", margin=0.0)
    epi, bulk = kit.epi, kit.bulk
    area = side * side * 1e-12
    parts = [layer["resistivity"] * 0.01 * layer["thickness"] * 1e-6 for layer in (epi, bulk)]
    resistance = sum(parts) / area
    capacitance = EPSILON0 * epi["permittivity"] * area / ((epi["thickness"] + bulk["thickness"]) * 1e-6)
    print(f"slab: solve {found.resistance:.1f} ohm, hand (rho1 t1 + rho2 t2) / A = {resistance:.1f} ohm; "
          f"C {found.capacitance(epi['permittivity']) * 1e18:.3f} aF against eps A / t {capacitance * 1e18:.3f} aF; "
          f"bulk share {found.bulk:.4f} against {parts[1] / sum(parts):.4f}")
    assert found.resistance == pytest.approx(resistance, rel=0.01)
    assert found.capacitance(epi["permittivity"]) == pytest.approx(capacitance, rel=0.01)
    assert found.bulk == pytest.approx(parts[1] / sum(parts), rel=0.01)



def test_layered_rc_is_not_rho_epsilon(kit):
    # Give the bulk the epitaxial layer's thickness, so that R C is eps times the mean resistivity
    thin = dataclasses.replace(kit, bulk={**kit.bulk, "thickness": kit.epi["thickness"]})
    found = solver.conductance([(0.0, 0.0, 50.0, 50.0)], None, thin, backside="ground", margin=0.0)
    permittivity = kit.epi["permittivity"]
    product = found.resistance * found.capacitance(permittivity)
    mean = (kit.epi["resistivity"] + kit.bulk["resistivity"]) / 2 * 0.01 * EPSILON0 * permittivity
    print(f"R C {product * 1e12:.4f} ps, eps times the mean resistivity {mean * 1e12:.4f} ps, "
          f"eps rho of the bulk {kit.bulk['resistivity'] * 0.01 * EPSILON0 * permittivity * 1e12:.4f} ps")
    assert product == pytest.approx(mean, rel=0.01)
    assert product < 0.8 * kit.bulk["resistivity"] * 0.01 * EPSILON0 * permittivity


def test_one_step_finer_moves_little(kit):
    half = 20.0
    ring = ring_round(half, 5.0)
    plate = [(-half, -half, half, half)]
    coarse = solver.conductance(plate, ring, kit)
    fine = solver.conductance(plate, ring, kit, step=solver.STEP / 2)
    change = fine.resistance / coarse.resistance - 1
    print(f"step {solver.STEP} um: {coarse.resistance:.1f} ohm on {coarse.cells} cells, step {solver.STEP / 2} um: "
          f"{fine.resistance:.1f} ohm on {fine.cells} cells, {change:+.2%}; capacitance "
          f"{fine.unit / coarse.unit - 1:+.2%}")
    assert abs(change) < 0.02
    assert abs(fine.unit / coarse.unit - 1) < 0.02


@pytest.mark.parametrize("scale", [0.75, 1.25])
def test_bulk_share_moves_rsi_with_the_bulk(kit, scale):
    half = 20.0
    ring = ring_round(half, 20.0)
    plate = [(-half, -half, half, half)]
    typical = solver.conductance(plate, ring, kit)
    moved = solver.conductance(plate, ring, dataclasses.replace(
        kit, bulk={**kit.bulk, "resistivity": kit.bulk["resistivity"] * scale}))
    linear = typical.resistance * (1 - typical.bulk + typical.bulk * scale)
    print(f"bulk share {typical.bulk:.3f}: bulk at {scale} times, solve {moved.resistance:.1f} ohm, "
          f"share {linear:.1f} ohm ({linear / moved.resistance - 1:+.2%})")
    assert linear == pytest.approx(moved.resistance, rel=0.02)
    assert (moved.resistance > typical.resistance) == (scale > 1)


def test_small_plate_against_the_slab(kit):
    # A plate under the shortest edge that gets its own line still gets its outline
    side = 4.0
    found = solver.conductance([(0.0, 0.0, side, side)], None, kit, backside="ground", margin=0.0)
    parts = [layer["resistivity"] * 0.01 * layer["thickness"] * 1e-6 for layer in (kit.epi, kit.bulk)]
    resistance = sum(parts) / (side * side * 1e-12)
    print(f"{side:g} um slab: solve {found.resistance:.4g} ohm, hand {resistance:.4g} ohm")
    assert found.resistance == pytest.approx(resistance, rel=0.01)


def test_farther_ring_gives_more_resistance(kit):
    half = 20.0
    plate = [(-half, -half, half, half)]
    near, far = (solver.conductance(plate, ring_round(half, gap), kit) for gap in (5.0, 20.0))
    print(f"gap 5 um: {near.resistance:.1f} ohm, gap 20 um: {far.resistance:.1f} ohm")
    assert far.resistance > near.resistance
    assert far.unit < near.unit


def test_grounded_backside_lowers_the_resistance(kit):
    half = 20.0
    plate, ring = [(-half, -half, half, half)], ring_round(half, 20.0)
    floating = solver.conductance(plate, ring, kit)
    grounded = solver.conductance(plate, ring, kit, backside="ground")
    print(f"floating {floating.resistance:.1f} ohm, grounded {grounded.resistance:.1f} ohm")
    assert grounded.resistance < floating.resistance


def test_cached_solve_is_reused(kit, tmp_path, monkeypatch):
    half = 10.0
    plate, ring = [(-half, -half, half, half)], ring_round(half, 5.0)
    monkeypatch.setattr(solver, "CACHE", tmp_path)
    monkeypatch.setattr(solver, "SOLVED", {})
    first = solver.conductance(plate, ring, kit)
    stored = list(tmp_path.glob("*.json"))
    assert len(stored) == 1
    monkeypatch.setattr(solver, "SOLVED", {})
    assert solver.conductance(plate, ring, kit) == first

    # A garbled entry is solved again
    stored[0].write_text("{garbled")
    monkeypatch.setattr(solver, "SOLVED", {})
    assert solver.conductance(plate, ring, kit) == first


PLATE = [(-10.0, -10.0, 10.0, 10.0)]


@pytest.mark.parametrize("ring, changes, message", [
    (None, {}, "no ring and a floating backside"),
    ([], {}, "no ring and a floating backside"),
    ([(-12.0, -12.0, 12.0, -9.0)], {}, "overlaps its ring"),
    ([(15.0, -15.0, 16.0)], {}, "four coordinates"),
    ([(16.0, -15.0, 15.0, 15.0)], {}, "empty or turned over"),
    ([(15.0, -15.0, 15.0, 15.0)], {}, "box 0 of the ring is empty or turned over"),
    ([(15.0, -15.0, 16.0, -15.0)], {}, "box 0 of the ring is empty or turned over"),
    ([(15.0, -15.0, 16.0, "far")], {}, "must be a number"),
    (ring_round(10.0, 5.0), {"backside": "earth"}, "backside must be one of"),
    (ring_round(10.0, 5.0), {"iterations": 1}, "did not converge"),
    (ring_round(10.0, 5.0), {"iterations": 0}, "whole number above 0"),
    (ring_round(10.0, 5.0), {"step": 0.0}, "grid step must be above 0"),
    (ring_round(10.0, 5.0), {"growth": 1.0}, "grid growth must be above 1"),
    (ring_round(10.0, 5.0), {"margin": -0.001}, "margin must be at least 0"),
    (ring_round(10.0, 5.0), {"tolerance": 0.0}, "tolerance must be above 0"),
])
def test_bad_inputs_fail(kit, ring, changes, message):
    with pytest.raises(solver.SolveError, match=message):
        solver.conductance(PLATE, ring, kit, **changes)


def test_bad_electrode_fails(kit):
    with pytest.raises(solver.SolveError, match="electrode is empty"):
        solver.conductance([], ring_round(10.0, 5.0), kit)
    with pytest.raises(solver.SolveError, match="region or a list of boxes"):
        solver.conductance("plate", ring_round(10.0, 5.0), kit)


@pytest.mark.parametrize("box", [(-10.0, -10.0, -10.0, 10.0), (-10.0, 10.0, 10.0, 10.0)])
def test_flat_electrode_fails(kit, box):
    with pytest.raises(solver.SolveError, match="box 0 of the electrode is empty or turned over"):
        solver.conductance([box], ring_round(10.0, 5.0), kit)


@pytest.mark.parametrize("layer, changes, message", [
    ("epi", {"resistivity": None}, "epi layer lacks its resistivity"),
    ("bulk", {"thickness": 0.0}, "bulk thickness must be above 0"),
    ("bulk", {"resistivity": float("nan")}, "bulk resistivity must be a number"),
    ("epi", {"permittivity": "11.9"}, "epi permittivity must be a number"),
])
def test_garbled_stack_fails(kit, layer, changes, message):
    values = {**getattr(kit, layer), **changes}
    values = {key: value for key, value in values.items() if value is not None}
    with pytest.raises(solver.SolveError, match=message):
        solver.conductance(PLATE, ring_round(10.0, 5.0), dataclasses.replace(kit, **{layer: values}))
    with pytest.raises(solver.SolveError, match="no epi layer"):
        solver.conductance(PLATE, ring_round(10.0, 5.0), dataclasses.replace(kit, epi=None))
