# Spiral path check on lg

import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import layout as lg_layout
from emmcoil import segments as segmentfile
from emmcoil.checks import spiral as check
from emmcoil.draw import layers

ROOT = Path(__file__).resolve().parent.parent


def _nm(box):
    return db.Box(*(round(value * 1000) for value in box))


def drawn_lg(folder, damage=None):
    """lg drawn into a folder and changed by damage(cell, record) if given; returns the GDS and segment file."""
    record = lg_layout.build(folder)
    gds = folder / "gds" / "lg.gds"
    if damage:
        layout = db.Layout()
        layout.read(str(gds))
        damage(layout.cell("lg"), record)
        layout.write(str(gds))
    return gds, folder / "spirals" / "lg.json"


def add(cell, name, box):
    cell.shapes(cell.layout().layer(*layers.LAYERS[name])).insert(_nm(box))


def remove(cell, name, box):
    shapes = cell.shapes(cell.layout().layer(*layers.LAYERS[name]))
    kept = db.Region(shapes) - db.Region(_nm(box))
    shapes.clear()
    shapes.insert(kept)


def side(record, turn, name):
    return next(segment for segment in record.turn_segments if segment.turn == turn and segment.side == name)


def right_edges(record, turn):
    """Left and right edges in um of a turn's right side."""
    x, width = side(record, turn, "right").start[0], record.width
    return x - width / 2, x + width / 2


def faults_of(folder, damage=None):
    """The faults of lg as drawn, with damage if given, and lg's record."""
    gds, segments = drawn_lg(folder, damage)
    faults = check.check(gds, "lg", segments)
    print(f"{len(faults)} faults", *faults[:4], sep="\n  ")
    return faults, segmentfile.load(segments)


def fault(name, kind, box, area):
    return "{}: {}, ({:g}, {:g}; {:g}, {:g}) um, {:g} um2".format(name, kind, *box, area)


def test_clean_lg_passes(tmp_path):
    assert faults_of(tmp_path)[0] == []


def bridge_box(record):
    """The space between the right sides of turns 0 and 1, as wide as a turn."""
    return right_edges(record, 1)[1], -record.width / 2, right_edges(record, 0)[0], record.width / 2


def bridge(name):
    def damage(cell, record):
        add(cell, name, bridge_box(record))
    return damage


@pytest.mark.parametrize("name", ["TopMetal2", "TopMetal1"])
def test_bridge_between_turns_fails(tmp_path, name):
    faults, record = faults_of(tmp_path, bridge(name))
    assert faults == [fault(name, "metal not on the path", bridge_box(record), record.space * record.width)]


def cut_box(record):
    """A 3 um gap across the right side of turn 2."""
    left, right = right_edges(record, 2)
    return left, 20.0, right, 23.0


def cut(names):
    def damage(cell, record):
        for name in names:
            remove(cell, name, cut_box(record))
    return damage


@pytest.mark.parametrize("names", [("TopMetal2", "TopMetal1"), ("TopMetal2",)])
def test_cut_turn_fails(tmp_path, names):
    faults, record = faults_of(tmp_path, cut(names))
    assert faults == [fault(name, "path metal missing", cut_box(record), 3 * record.width) for name in names]


@pytest.mark.parametrize("step, passes", [(0.0, True), (0.005, False)])
def test_sliver_beside_a_turn(tmp_path, step, passes):
    def damage(cell, record):
        # Overlap turn 1's right side and end on its edge or one grid step past it
        edge = right_edges(record, 1)[1]
        add(cell, "TopMetal2", (edge - 1.0, -5.0, edge + step, 5.0))

    faults, record = faults_of(tmp_path, damage)
    edge = right_edges(record, 1)[1]
    expected = [] if passes else [fault("TopMetal2", "metal not on the path", (edge, -5, edge + step, 5), 0.05)]
    assert faults == expected


def test_notch_of_one_grid_step_fails(tmp_path):
    def damage(cell, record):
        edge = right_edges(record, 1)[1]
        remove(cell, "TopMetal1", (edge - 0.005, -5.0, edge, 5.0))

    faults, record = faults_of(tmp_path, damage)
    edge = right_edges(record, 1)[1]
    assert faults == [fault("TopMetal1", "path metal missing", (edge - 0.005, -5, edge, 5), 0.05)]


@pytest.mark.parametrize("gap, passes", [(0.005, True), (0.0, False)])
def test_metal_beyond_the_marker(tmp_path, gap, passes):
    def damage(cell, record):
        # Draw beside the outer turn outside the marker, touching it or one grid step clear
        edge = right_edges(record, 0)[1]
        add(cell, "TopMetal2", (edge + gap, -5.0, edge + 20.0, 5.0))

    faults, record = faults_of(tmp_path, damage)
    edge = right_edges(record, 0)[1]
    expected = [] if passes else [fault("TopMetal2", "metal not on the path", (edge, -5, edge + 0.005, 5), 0.05)]
    assert faults == expected


def test_shrunk_marker_fails(tmp_path):
    def damage(cell, record):
        shapes = cell.shapes(cell.layout().layer(*layers.LAYERS["IND"]))
        box = next(iter(shapes.each())).bbox()
        shapes.clear()
        shapes.insert(box.enlarged(0, -5))

    faults, record = faults_of(tmp_path, damage)
    outer = right_edges(record, 0)[1]
    edge = record.segments[0].start[1]
    drawn, expected = (-outer, edge + 0.005, outer, outer - 0.005), (-outer, edge, outer, outer)
    assert faults == ["IND: marker ({:g}, {:g}; {:g}, {:g}) um is not the record's box ({:g}, {:g}; {:g}, {:g}) um"
                      .format(*drawn, *expected)]


@pytest.mark.parametrize("markers", [0, 2])
def test_marker_count(tmp_path, markers):
    def damage(cell, record):
        shapes = cell.shapes(cell.layout().layer(*layers.LAYERS["IND"]))
        box = next(iter(shapes.each())).bbox()
        shapes.clear()
        for _ in range(markers):
            shapes.insert(box)

    gds, segments = drawn_lg(tmp_path, damage)
    with pytest.raises(check.CheckError, match=f"lg holds {markers} IND marker polygons"):
        check.check(gds, "lg", segments)


@pytest.mark.parametrize("dbu", [0.0005, 0.005])
def test_other_database_units(tmp_path, dbu):
    def damage(cell, record):
        # Redraw the cell in another unit: every lg coordinate lies on the 5 nm grid
        layout = cell.layout()
        layout.transform(db.ICplxTrans(0.001 / dbu))
        layout.dbu = dbu

    assert faults_of(tmp_path, damage)[0] == []


def test_unusable_inputs(tmp_path):
    gds, segments = drawn_lg(tmp_path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(gds.read_bytes()[:1000])
    text = tmp_path / "garbled.json"
    text.write_text('{"name": "lg", "segments": [')
    data = json.loads(segments.read_text())
    data["vias"][0]["columns"] = "six"
    wrong = tmp_path / "wrong.json"
    wrong.write_text(json.dumps(data))
    data.update(turns=0, segments=[segment for segment in data["segments"] if segment["kind"] != "turn"])
    turnless = tmp_path / "turnless.json"
    turnless.write_text(json.dumps(data))
    odd = tmp_path / "odd.gds"
    layout = db.Layout()
    layout.read(str(gds))
    layout.dbu = 0.0025
    layout.write(str(odd))
    cases = [((tmp_path / "none.gds", "lg", segments), "layout .*none.gds does not exist"),
             ((garbled, "lg", segments), "cannot read layout"),
             ((truncated, "lg", segments), "cannot read layout"),
             ((gds, "nocell", segments), "has no cell nocell"),
             ((gds, "lg", tmp_path / "none.json"), "segment file .*none.json does not exist"),
             ((gds, "lg", text), "garbled.json is not a segment file"),
             ((gds, "lg", wrong), "wrong.json is not a segment file"),
             ((gds, "lg", turnless), "turnless.json holds no turn"),
             ((odd, "lg", segments), "database unit 0.0025 um")]
    for arguments, message in cases:
        with pytest.raises(check.CheckError, match=message) as error:
            check.check(*arguments)
        print(f"rejected: {error.value}")


def run_command(folder):
    result = subprocess.run([sys.executable, "-m", "emmcoil.checks.spiral", "--build", str(folder), "lg"],
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stdout, result.stderr)
    return result, json.loads((folder / "reports" / "lg.spiral.json").read_text())


def test_command_passes_clean_lg(tmp_path):
    drawn_lg(tmp_path)
    result, report = run_command(tmp_path)
    assert result.returncode == 0
    assert report == {"cell": "lg", "faults": [], "passed": True}


def test_command_fails_bridged_lg(tmp_path):
    drawn_lg(tmp_path, bridge("TopMetal2"))
    result, report = run_command(tmp_path)
    assert result.returncode == 1
    assert "lg: spiral check failed: 1 faults\n" in result.stdout
    assert result.stderr.startswith("emmcoil.checks.spiral: lg has 1 faults")
    assert report["passed"] is False and len(report["faults"]) == 1


def test_command_fails_without_a_layout(tmp_path):
    drawn_lg(tmp_path)
    (tmp_path / "gds" / "lg.gds").unlink()
    result, report = run_command(tmp_path)
    assert result.returncode == 1
    assert result.stderr.startswith("emmcoil.checks.spiral: lg cannot be checked (layout ")
    assert report["passed"] is False and "does not exist" in report["error"]
