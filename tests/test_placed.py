# Shield and spiral checks on the spirals placed in a block

import json
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from emmcoil import placement
from emmcoil.checks import CheckError
from emmcoil.checks import placed

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import loops as cases  # noqa: E402


def build(kit, folder, rows, strap_at=None):
    """A block of the small spiral placed at each floorplan row (name, x, y, rotation, mirror), written as a
    build folder with its segment file and floorplan; a Metal1 strap closes one placement's ring if asked."""
    block = cases.Block(kit, places=[])
    floorplan = folder / "floorplan.csv"
    floorplan.write_text("instance,cell,x,y,rotation,mirror\n" + "".join(
        f"{name},{cases.SPIRAL},{x},{y},{rotation},{mirror}\n" for name, x, y, rotation, mirror in rows))
    placement.place(block.layout, block.top, placement.read_floorplan(floorplan))
    if strap_at is not None:
        name, x, y, rotation, mirror = rows[strap_at]
        x1, x2, y1, y2 = block.cut()
        trans = placement.transformation(x, y, rotation, mirror)
        box = (trans * db.DBox(x1 - 2.0, y1, x2 + 2.0, y2)).to_itype(block.layout.dbu)
        block.top.shapes(block.layout.layer(8, 0)).insert(box)
        print(f"strapped the ring's cut of {name}")
    block.write(folder)
    (folder / "spirals").mkdir(exist_ok=True)
    block.record.write(folder / "spirals" / f"{cases.SPIRAL}.json")
    return floorplan


def failures(folder, floorplan, block="block"):
    """Run the command; returns its exit message (None when it passed) and every report it wrote."""
    try:
        placed.main(["--build", str(folder), "--floorplan", str(floorplan), block])
        message = None
    except SystemExit as stop:
        message = str(stop.code)
    reports = {path.name: json.loads(path.read_text())
               for path in sorted((folder / "placed" / block / "reports").glob("*.json"))}
    print(message, *(f"{name}: {report['faults']}" for name, report in reports.items()), sep="\n  ")
    return message, reports


ROWS = [("XA", 0, 0, 0, 0), ("XB", 300, 0, 90, 1)]


def test_clean_placements_pass(kit, tmp_path):
    floorplan = build(kit, tmp_path, ROWS)
    message, reports = failures(tmp_path, floorplan)
    assert message is None
    assert sorted(reports) == ["XA.shield.json", "XA.spiral.json", "XB.shield.json", "XB.spiral.json"]
    assert all(report["passed"] for report in reports.values())


@pytest.mark.parametrize("strapped", [0, 1])
def test_strap_across_one_cut_fails_that_placement(kit, tmp_path, strapped):
    floorplan = build(kit, tmp_path, ROWS, strap_at=strapped)
    message, reports = failures(tmp_path, floorplan)
    bad, good = ROWS[strapped][0], ROWS[1 - strapped][0]
    assert message is not None and f"shield check: {bad} has" in message and good not in message
    assert not reports[f"{bad}.shield.json"]["passed"]
    assert reports[f"{good}.shield.json"]["passed"]


def test_missing_block_fails(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        placed.cut_out(tmp_path, "block", tmp_path / "floorplan.csv")


def test_garbled_block_fails(kit, tmp_path):
    floorplan = build(kit, tmp_path, ROWS)
    (tmp_path / "gds" / "block.gds").write_bytes(b"no stream format here")
    with pytest.raises(CheckError, match="cannot read"):
        placed.cut_out(tmp_path, "block", floorplan)


def test_block_without_spirals_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("block").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    (tmp_path / "gds").mkdir()
    layout.write(str(tmp_path / "gds" / "block.gds"))
    floorplan = tmp_path / "floorplan.csv"
    floorplan.write_text("instance,cell,x,y,rotation,mirror\n")
    with pytest.raises(CheckError):
        placed.cut_out(tmp_path, "block", floorplan)


def test_placement_off_its_floorplan_fails(kit, tmp_path):
    floorplan = build(kit, tmp_path, ROWS)
    floorplan.write_text("instance,cell,x,y,rotation,mirror\nXA,spiral,0,0,0,0\nXB,spiral,310,0,90,1\n")
    with pytest.raises(CheckError, match="cannot be placed"):
        placed.cut_out(tmp_path, "block", floorplan)
