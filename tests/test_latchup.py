# The latch-up reach check: each part of N+Activ in PWell within the kit's LU.b distance of a contacted substrate tie

import subprocess
import sys

import klayout.db as db
import pytest

from emmcoil.checks import CheckError, latchup
from emmcoil.draw import layers

HEIGHT = 1.0  # um, of every strip and tie below


KEPT = []  # layouts of the cells below, which a cell does not keep alive on its own


def new_cell():
    layout = db.Layout()
    layout.dbu = 0.001
    KEPT.append(layout)
    return layout.create_cell("top")


def box(cell, layer, corners):
    spec = latchup.NSD_BLOCK if layer == "nSD.block" else layers.LAYERS[layer]
    cell.shapes(cell.layout().layer(*spec)).insert(db.Box(*(round(value / 0.001) for value in corners)))


def nplus(cell, x1, x2):
    box(cell, "Activ", (x1, 0.0, x2, HEIGHT))


def ptap(cell, x1, contact=True):
    """A 0.3 um wide P+Activ tie from x1, under pSD, with one contact unless told otherwise."""
    box(cell, "Activ", (x1, 0.0, x1 + 0.3, HEIGHT))
    box(cell, "pSD", (x1 - 0.18, -0.18, x1 + 0.48, HEIGHT + 0.18))
    if contact:
        box(cell, "Cont", (x1 + 0.07, 0.42, x1 + 0.23, 0.58))


def test_far_part_matches_a_hand_calculation():
    # A tie whose Activ ends at x = -0.2 reaches 20 um along the strip, to x = 19.8; the rest of the strip, up to
    # its end at 100 um, is out of reach.
    cell = new_cell()
    nplus(cell, 0.0, 100.0)
    ptap(cell, -0.5)
    far = latchup.far_from_ties(cell)
    print(far)
    assert far == [(19.8, 0.0, 100.0, HEIGHT)]


@pytest.mark.parametrize("distance, faults", [(19.9, 0), (20.0, 0), (20.1, 1)])
def test_limit_of_the_reach(distance, faults):
    # The strip's far end lies `distance` um from the tie's Activ.
    cell = new_cell()
    nplus(cell, 0.0, 10.0)
    ptap(cell, distance)
    far = latchup.far_from_ties(cell)
    print(distance, far)
    assert len(far) == faults
    if faults:
        assert far[0] == pytest.approx((0.0, 0.0, round(distance - 20.0, 6), HEIGHT), abs=0.0015)


def test_diagonal_reach_is_a_circle():
    # A tie whose corner lies 14 um right of and 14 um above the lower left corner of a 1 um square of N+Activ is
    # 19.80 um from it on the diagonal; at 14.2 um each way it is 20.08 um away.
    for step, faults in ((14.0, 0), (14.2, 1)):
        cell = new_cell()
        box(cell, "Activ", (0.0, 0.0, 1.0, 1.0))
        tie = (step, step)
        box(cell, "Activ", (tie[0], tie[1], tie[0] + 0.3, tie[1] + 0.3))
        box(cell, "pSD", (tie[0] - 0.18, tie[1] - 0.18, tie[0] + 0.48, tie[1] + 0.48))
        box(cell, "Cont", (tie[0] + 0.07, tie[1] + 0.07, tie[0] + 0.23, tie[1] + 0.23))
        far = latchup.far_from_ties(cell)
        print(step, far)
        assert len(far) == faults


@pytest.mark.parametrize("near_on_left", [True, False])
def test_nearest_tie_counts_in_either_order(near_on_left):
    # A strip from 0 to 10 um, with a tie 5 um off one end and another 25 um off the other: the near tie reaches
    # the whole strip, whichever side it is on, and the far one reaches none of it.
    cell = new_cell()
    nplus(cell, 0.0, 10.0)
    ptap(cell, -5.3 if near_on_left else 15.0)
    ptap(cell, 35.0 if near_on_left else -25.3)
    assert latchup.far_from_ties(cell) == []
    alone = new_cell()
    nplus(alone, 0.0, 10.0)
    ptap(alone, 35.0 if near_on_left else -25.3)
    assert latchup.far_from_ties(alone) == [(0.0, 0.0, 10.0, HEIGHT)]


@pytest.mark.parametrize("long_first", [True, False])
def test_largest_far_part_comes_first(long_first):
    cell = new_cell()
    strips = [(0.0, 50.0), (100.0, 125.0)]
    for x1, x2 in (strips if long_first else strips[::-1]):
        nplus(cell, x1, x2)
    far = latchup.far_from_ties(cell)
    print(far)
    assert far == [(0.0, 0.0, 50.0, HEIGHT), (100.0, 0.0, 125.0, HEIGHT)]


def test_uncontacted_or_nwell_tie_does_not_count():
    cell = new_cell()
    nplus(cell, 0.0, 10.0)
    ptap(cell, 11.0, contact=False)
    assert len(latchup.far_from_ties(cell)) == 1
    cell = new_cell()
    nplus(cell, 0.0, 10.0)
    ptap(cell, 11.0)
    box(cell, "NWell", (10.5, -1.0, 12.0, 2.0))
    assert len(latchup.far_from_ties(cell)) == 1


def test_activ_that_is_not_nplus_in_pwell_is_not_checked():
    for cover in ("NWell", "pSD", "nSD.block", "PWell.block"):
        cell = new_cell()
        nplus(cell, 0.0, 100.0)
        box(cell, cover, (-1.0, -1.0, 101.0, 2.0))
        assert latchup.far_from_ties(cell) == [], cover


def test_no_tie_leaves_all_nplus_out_of_reach():
    cell = new_cell()
    nplus(cell, 0.0, 1.0)
    assert latchup.far_from_ties(cell) == [(0.0, 0.0, 1.0, HEIGHT)]


def test_bad_reach_is_refused():
    cell = new_cell()
    nplus(cell, 0.0, 1.0)
    for reach in (0.0, -1.0, float("nan")):
        with pytest.raises(CheckError, match="positive distance"):
            latchup.far_from_ties(cell, reach)


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        latchup.check(tmp_path / "none.gds", "top")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\x00\x01")
    with pytest.raises(CheckError, match="cannot read"):
        latchup.check(garbled, "top")
    cell = new_cell()
    nplus(cell, 0.0, 1.0)
    written = tmp_path / "top.gds"
    cell.layout().write(str(written))
    with pytest.raises(CheckError, match="no cell other"):
        latchup.check(written, "other")


def test_command_fails_on_a_fault_and_on_a_missing_file(tmp_path):
    cell = new_cell()
    nplus(cell, 0.0, 100.0)
    ptap(cell, -0.5)
    written = tmp_path / "top.gds"
    cell.layout().write(str(written))
    command = [sys.executable, "-m", "emmcoil.checks.latchup"]
    result = subprocess.run(command + [str(written), "top"], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0 and "(19.8, 0.0, 100.0, 1.0)" in result.stdout
    result = subprocess.run(command + [str(tmp_path / "none.gds"), "top"], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0 and "cannot be checked" in result.stdout
