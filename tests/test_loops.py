# Closed loop check round placed spirals

import json
import subprocess
import sys
import time

import pytest

from conftest import ROOT
from emmcoil import checks
from emmcoil.checks import CheckError
from emmcoil.checks import loops as check

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import loops as cases  # noqa: E402


def faults_of(block, folder):
    gds = block.write(folder)
    start = time.perf_counter()
    found = check.check(gds, block.name)
    faults = found["faults"]
    print(f"{block.name}: {len(found['footprints'])} footprints, {len(faults)} faults in "
          f"{time.perf_counter() - start:.2f} s", *faults, sep="\n  ")
    return faults


# Clean rings and wiring that closes no loop

def test_clean_spiral_passes(kit, tmp_path):
    block = cases.Block(kit)
    print(f"drew a {cases.TURNS} turn spiral with its cut ring at {block.footprint()}")
    assert faults_of(block, tmp_path) == []


def test_u_with_one_via_passes(kit, tmp_path):
    block = cases.Block(kit)
    x1, y1, x2, y2 = block.outside()
    block.add("Metal1", x1, y1, x1 + 2.0, y2)
    block.add("Metal1", x1, y1, x2, y1 + 2.0)
    block.add("Metal1", x2 - 2.0, y1, x2, y2)
    block.add("Metal2", x1, y2 - 2.0, x2, y2)
    block.add("Via1", x1 + 0.75, y2 - 1.25, x1 + 1.25, y2 - 0.75)
    print("drew a Metal1 U round the ring with a Metal2 bar across its arms, Via1 on the left arm only")
    assert faults_of(block, tmp_path) == []

    # Close it with a second via as a control
    block.add("Via1", x2 - 1.25, y2 - 1.25, x2 - 0.75, y2 - 0.75)
    print("added Via1 on the right arm")
    faults = faults_of(block, tmp_path)
    assert len(faults) == 1 and "Metal2 crosses the ray" in faults[0]


def test_loop_beside_the_spiral_passes(kit, tmp_path):
    block = cases.Block(kit)
    top = block.outside()[3]
    cases.frame(block, "Metal1", (-20.0, top + 5.0, 20.0, top + 40.0))
    cases.frame(block, "Metal3", (80.0, -20.0, 120.0, 20.0))
    print("drew a closed Metal1 loop above the ring, across the ray, and a closed Metal3 loop beside it")
    assert faults_of(block, tmp_path) == []


def test_loop_through_a_channel_passes(kit, tmp_path):
    block = cases.Block(kit)
    x1, y1, x2, y2 = block.outside()
    cases.frame(block, "Metal1", (x1, y1, x2, y2), gaps=[(-10.0, 10.0)])
    block.add("Activ", x2 - 2.0, -12.0, x2, 12.0)
    for y in (-11.5, 11.0):
        block.add("Cont", x2 - 1.25, y, x2 - 0.75, y + 0.5)
    block.add("GatPoly", x2 - 4.0, -1.0, x2 + 2.0, 1.0)
    print("drew a Metal1 loop round the ring, its right side bridged by Activ under a GatPoly gate")
    assert faults_of(block, tmp_path) == []


def test_rppd_between_the_leads_passes(kit, tmp_path):
    block = cases.Block(kit)
    cases.poly_link(block, body="SalBlock")
    print("drew LA and LB joined below the ring through via stacks and an rppd body under SalBlock")
    assert faults_of(block, tmp_path) == []


# Loops round the spiral

def test_strap_across_the_cut_fails(kit, tmp_path):
    block = cases.Block(kit)
    cases.strap(block, "Metal1")
    print("drew a Metal1 VSS strap across the ring's cut")
    faults = faults_of(block, tmp_path)
    assert len(faults) == 1
    assert "Metal1 crosses the ray" in faults[0] and block.footprint() in faults[0]


def test_ring_closed_through_metal2_fails(kit, tmp_path):
    block = cases.Block(kit)
    cases.bridge(block)
    print("drew a Metal2 bar across the ring's cut with Via1 at both ends")
    faults = faults_of(block, tmp_path)
    assert len(faults) == 1 and "Metal2 crosses the ray" in faults[0]


def test_ring_ties_joined_round_the_cut_fail(kit, tmp_path):
    block = cases.Block(kit)
    x1, x2, y1, y2 = block.cut()
    for x in (x1 - 3.0, x2 + 1.0):
        block.add("Metal1", x, y1, x + 2.0, y2 + 15.0)
    block.add("Metal1", x1 - 3.0, y2 + 13.0, x2 + 3.0, y2 + 15.0)
    print("drew two Metal1 ties up from the ring on both sides of the cut, joined above it")
    faults = faults_of(block, tmp_path)
    assert len(faults) == 1 and "Metal1 crosses the ray" in faults[0]


def test_loop_that_crosses_the_ray_three_times_fails(kit, tmp_path):
    block = cases.Block(kit)
    x1, y1, x2, y2 = block.outside()
    top = y2 + 12.0
    block.add("Metal1", x1, y1, x2, y1 + 2.0)
    block.add("Metal1", x1, y1, x1 + 2.0, y2)
    block.add("Metal1", x2 - 2.0, y1, x2, top)
    block.add("Metal1", -5.0, top - 2.0, x2, top)
    block.add("Metal1", -5.0, top - 8.0, -3.0, top)
    block.add("Metal1", -5.0, top - 8.0, 5.0, top - 6.0)
    block.add("Metal1", 3.0, y2 - 2.0, 5.0, top - 6.0)
    block.add("Metal1", x1, y2 - 2.0, 5.0, y2)
    print("drew a Metal1 loop round the ring whose top side snakes across the ray three times")
    faults = faults_of(block, tmp_path)
    assert len(faults) == 1 and "Metal1 crosses the ray" in faults[0]


def test_wire_between_the_leads_fails(kit, tmp_path):
    block = cases.Block(kit)
    (x1, y), (x2, _) = cases.lead_tails(block)
    block.add("TopMetal2", x1, y - 1.0, x2, y + 1.0)
    print("drew LA and LB joined below the ring by a TopMetal2 bar")
    assert len(faults_of(block, tmp_path)) == 1


@pytest.mark.parametrize("body", [None, "PolyRes"])
def test_poly_between_the_leads(kit, tmp_path, body):
    block = cases.Block(kit)
    cases.poly_link(block, body=body)
    print(f"drew LA and LB joined below the ring through via stacks and GatPoly under {body or 'nothing'}")
    faults = faults_of(block, tmp_path)
    assert (faults == []) if body else (len(faults) == 1)


def test_loop_through_plain_activ_fails(kit, tmp_path):
    block = cases.Block(kit)
    x1, y1, x2, y2 = block.outside()
    cases.frame(block, "Metal1", (x1, y1, x2, y2), gaps=[(-10.0, 10.0)])
    block.add("Activ", x2 - 2.0, -12.0, x2, 12.0)
    for y in (-11.5, 11.0):
        block.add("Cont", x2 - 1.25, y, x2 - 0.75, y + 0.5)
    print("drew a Metal1 loop round the ring, its right side bridged by Activ with no gate")
    faults = faults_of(block, tmp_path)
    assert len(faults) == 1 and "Metal1 crosses the ray" in faults[0]


@pytest.mark.parametrize("closed", [False, True])
def test_loop_across_a_mim_capacitor(kit, tmp_path, closed):
    block = cases.Block(kit)
    x1, y1, x2, y2 = block.outside()
    cases.frame(block, "Metal5", (x1, y1, x2, y2), gaps=[(-2.0, 2.0)])
    block.add("MIM", x2 - 1.7, -5.7, x2 - 0.3, -2.3)
    block.add("Vmim", x2 - 1.25, -4.25, x2 - 0.75, -3.75)
    block.add("TopMetal1", x2 - 2.0, -8.0, x2, 6.0)
    block.add("TopVia1", x2 - 1.25, 4.0, x2 - 0.75, 4.5)
    if closed:
        block.add("TopVia1", x2 - 1.25, -7.5, x2 - 0.75, -7.0)
    print(f"drew a Metal5 loop round the ring, its right side bridged by a MIM capacitor to TopMetal1"
          f"{' and by TopVia1 beside it' if closed else ''}")
    faults = faults_of(block, tmp_path)
    if closed:
        assert len(faults) == 1 and "Metal5 crosses the ray" in faults[0]
    else:
        assert faults == []


def test_plate_over_the_centre_moves_the_ray(kit, tmp_path):
    block = cases.Block(kit)
    x1, y1, x2, y2 = block.marker
    middle = ((x1 + x2) / 2, (y1 + y2) / 2)
    block.add("Metal3", middle[0] - 10.0, middle[1] - 10.0, middle[0] + 10.0, middle[1] + 10.0)
    print("drew a Metal3 plate over the footprint's centre")
    assert faults_of(block, tmp_path) == []
    origin = check.check(block.write(tmp_path), block.name)["footprints"][0]["origin"]
    print(f"  the ray starts at {origin}")
    assert origin != list(middle)

    # Strap the ring's cut as a control; the ray now misses the cut, so the loop crosses it on the ring
    cases.strap(block)
    print("added a Metal1 strap across the ring's cut")
    faults = faults_of(block, tmp_path)
    assert len(faults) == 1 and "Metal1 and Activ cross the ray" in faults[0]


def test_plate_over_the_whole_footprint_fails(kit, tmp_path):
    block = cases.Block(kit)
    block.add("Metal3", *block.marker)
    print("drew a Metal3 plate over the whole footprint")
    faults = faults_of(block, tmp_path)
    assert len(faults) == 1 and "cover the whole footprint" in faults[0]


# Several placed spirals

@pytest.mark.parametrize("arrangement", ["row", "column"])
@pytest.mark.parametrize("order", [("strap", "bridge"), ("bridge", "strap")])
def test_two_spirals_keep_their_own_faults(kit, tmp_path, arrangement, order):
    places = [(0.0, 0.0), (200.0, 0.0)] if arrangement == "row" else [(0.0, 0.0), (0.0, 200.0)]
    block = cases.Block(kit, places)
    named = {"strap": "Metal1", "bridge": "Metal2"}
    for at, kind in enumerate(order):
        if kind == "strap":
            cases.strap(block, at=at)
        else:
            cases.bridge(block, at=at)
    print(f"drew two spirals in a {arrangement}, the first with a {order[0]}, the second with a {order[1]}")
    faults = faults_of(block, tmp_path)
    assert len(faults) == 2
    for at, kind in enumerate(order):
        own = [fault for fault in faults if block.footprint(at) in fault]
        assert len(own) == 1 and f"{named[kind]} crosses the ray" in own[0]


def test_rings_joined_twice_between_spirals_pass(kit, tmp_path):
    block = cases.Block(kit, [(0.0, 0.0), (200.0, 0.0)])
    right = block.record.ring[1][2]
    for y in (-30.0, 30.0):
        block.add("Metal1", right - 0.5, y, 200.0 - right + 0.5, y + 2.0)
    print("drew two spirals whose rings are joined by two Metal1 bars between them")
    assert faults_of(block, tmp_path) == []


def test_loop_round_both_spirals_fails_for_each(kit, tmp_path):
    block = cases.Block(kit, [(0.0, 0.0), (200.0, 0.0)])
    x1, y1, x2, y2 = block.outside()
    cases.frame(block, "Metal3", (x1, y1, x2 + 200.0, y2))
    print("drew one closed Metal3 loop round both spirals")
    faults = faults_of(block, tmp_path)
    assert len(faults) == 2
    assert all(any(block.footprint(at) in fault for fault in faults) for at in (0, 1))


# Cells that cannot be checked

def _garbled(folder):
    gds = folder / "gds" / "block.gds"
    gds.parent.mkdir(parents=True)
    gds.write_bytes(bytes(range(256)) * 8)


def _no_cell(kit, folder):
    cases.Block(kit, name="other").write(folder)
    (folder / "gds" / "other.gds").rename(folder / "gds" / "block.gds")


def _no_marker(kit, folder):
    block = cases.Block(kit, places=[])
    block.top.shapes(block.layout.layer(*cases.layers.LAYERS["Metal1"])).insert(cases.db.Box(0, 0, 10000, 10000))
    block.write(folder)


@pytest.mark.parametrize("case", ["missing", "garbled", "no cell", "no marker"])
def test_unreadable_block_fails(kit, tmp_path, case):
    if case == "garbled":
        _garbled(tmp_path)
    elif case == "no cell":
        _no_cell(kit, tmp_path)
    elif case == "no marker":
        _no_marker(kit, tmp_path)
    report = tmp_path / "reports" / "block.loops.json"
    report.parent.mkdir(parents=True)
    report.write_text(json.dumps({"cell": "block", "faults": [], "passed": True}))
    print(f"left a passing report, then checked a block that is {case}")
    with pytest.raises(CheckError) as error:
        checks.run(tmp_path, "block", "loops", check.check, segmented=False)
    print(f"  {error.value}")
    written = json.loads(report.read_text())
    assert written["passed"] is False and written["error"] == str(error.value)


# Command line

def test_command_line_exit_status(kit, tmp_path):
    clean = cases.Block(kit, name="clean")
    clean.write(tmp_path)
    strapped = cases.Block(kit, name="strapped")
    cases.strap(strapped)
    strapped.write(tmp_path)
    command = [sys.executable, "-m", "emmcoil.checks.loops", "--build", str(tmp_path)]
    for cells, status in ((["clean"], 0), (["clean", "strapped"], 1), (["clean", "absent"], 1)):
        result = subprocess.run(command + cells, capture_output=True, text=True, cwd=ROOT)
        print(f"{' '.join(cells)}: exit status {result.returncode}", result.stdout, result.stderr, sep="\n")
        assert result.returncode == status
    report = json.loads((tmp_path / "reports" / "clean.loops.json").read_text())
    assert report["passed"] is True and report["footprints"][0]["box"] == [
        float(value) for value in clean.marker]
