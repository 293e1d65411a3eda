# Ground shield and guard ring check on lg

import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as db
import pytest

import layout as lg_layout
from emmcoil import segments as segmentfile
from emmcoil.checks import shield as check
from emmcoil.draw import guard, shield

ROOT = Path(__file__).resolve().parent.parent

def _nm(*box):
    return db.Box(*(round(value * 1000) for value in box))


def shapes(cell, name):
    return cell.shapes(cell.layout().layer(*check.GDS[name]))


def add(cell, name, *box):
    shapes(cell, name).insert(_nm(*box))


def keep(cell, name, kept):
    target = shapes(cell, name)
    target.clear()
    target.insert(kept)


def draw(folder, turns):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(lg_layout, "TURNS", turns)
        lg_layout.build(folder)
    return folder / "gds" / "lg.gds", folder / "spirals" / "lg.json"


@pytest.fixture(scope="module")
def drawn_lg(tmp_path_factory):
    """lg as the cell draws it (five turns), drawn once for the damage cases."""
    folder = tmp_path_factory.mktemp("lg")
    draw(folder, lg_layout.TURNS)
    return folder


def damaged(source, folder, damage):
    """The lg of a build folder, changed by damage(cell, record), in a new folder; returns GDS and segments."""
    layout = db.Layout()
    layout.read(str(source / "gds" / "lg.gds"))
    record = segmentfile.load(source / "spirals" / "lg.json")
    damage(layout.cell("lg"), record)
    gds, segments = folder / "gds" / "lg.gds", folder / "spirals" / "lg.json"
    gds.parent.mkdir(parents=True, exist_ok=True)
    segments.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    shutil.copy(source / "spirals" / "lg.json", segments)
    return gds, segments


def faults_of(gds, segments):
    start = time.perf_counter()
    faults = check.check(gds, "lg", segments)
    print(f"{len(faults)} faults in {time.perf_counter() - start:.2f} s", *faults[:6], sep="\n  ")
    return faults


def strips(record, side):
    return [strip for strip in record.shield["strips"] if strip[4] == side]


def marker(record):
    """The IND box (x1, y1, x2, y2) in um."""
    outer = max(segment.outline(layer)[2] for segment in record.turn_segments for layer in segment.layers)
    bottom = min(point[1] for segment in record.segments if segment.kind in ("lead", "stub")
                 for point in (segment.start, segment.end))
    return -outer, bottom, outer, outer


def ring_top(record):
    """The top side of the ring, (y1, y2) in um."""
    box = marker(record)
    return box[3] + lg_layout.RING["distance"], box[3] + lg_layout.RING["distance"] + lg_layout.RING["width"]


# Clean spirals

@pytest.mark.parametrize("turns", [1, 2, 5])
def test_clean_lg_passes(tmp_path, turns):
    gds, segments = draw(tmp_path, turns)
    record = segmentfile.load(segments)
    print(f"{turns} turns over {len(record.shield['strips'])} strips")
    assert faults_of(gds, segments) == []


# Strip direction and width

def test_quadrant_turned_parallel_fails(tmp_path, drawn_lg):
    def damage(cell, record):
        gatpoly = db.Region(shapes(cell, "GatPoly"))
        right = db.Region([_nm(*strip[:4]) for strip in strips(record, "right")])
        keep(cell, "GatPoly", gatpoly.not_interacting(right))
        half = record.shield["box"][2]
        low = 3.0
        while low + shield.STRIP <= half:
            add(cell, "GatPoly", low, -(low - 1.0), low + shield.STRIP, low - 1.0)
            low += shield.STRIP + shield.SLOT
    faults = faults_of(*damaged(drawn_lg, tmp_path, damage))
    assert any("runs parallel to the right side of turn 0" in fault for fault in faults)
    assert not any("runs parallel to the bottom side" in fault for fault in faults)


def test_strip_rotated_near_a_corner_fails(tmp_path, drawn_lg):
    def damage(cell, record):
        x1, y1, x2, y2, _ = min(strips(record, "bottom"), key=lambda strip: abs(strip[0] - 60.0))
        centre, half_long, half_short = ((x1 + x2) / 2, (y1 + y2) / 2), (y2 - y1) / 2, (x2 - x1) / 2
        print(f"strip ({x1:g}, {y1:g}; {x2:g}, {y2:g}) turned about ({centre[0]:g}, {centre[1]:g})")
        gatpoly = db.Region(shapes(cell, "GatPoly"))
        keep(cell, "GatPoly", gatpoly.not_interacting(db.Region(_nm(x1, y1, x2, y2))))
        add(cell, "GatPoly", centre[0] - half_long, centre[1] - half_short, centre[0] + half_long, centre[1] + half_short)
    faults = faults_of(*damaged(drawn_lg, tmp_path, damage))
    assert any("runs parallel to the bottom side of turn 0" in fault for fault in faults)


@pytest.mark.parametrize("rise, fails", [(1.45, False), (1.55, True)])
def test_bent_strip_just_past_the_limit(tmp_path, drawn_lg, rise, fails):
    # Bend one strip under the right side into a chevron that reaches 1.5 um plus the rise along the side
    def damage(cell, record):
        x1, y1, x2, y2, _ = min(strips(record, "right"), key=lambda strip: abs(strip[1] - 9.0))
        above = min((strip for strip in strips(record, "right") if strip[1] > y1), key=lambda strip: strip[1])
        turn = next(segment for segment in record.turn_segments if segment.side == "right")
        left, _, right, _ = turn.outline(turn.layers[0])
        gatpoly = db.Region(shapes(cell, "GatPoly"))
        keep(cell, "GatPoly", gatpoly.not_interacting(db.Region([_nm(x1, y1, x2, y2), _nm(*above[:4])])))
        middle = (left + right) / 2
        points = [(x1, y1), (left, y1), (middle, y1 + rise), (right, y1), (x2, y1), (x2, y2), (right, y2),
                  (middle, y2 + rise), (left, y2), (x1, y2)]
        shapes(cell, "GatPoly").insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in points]))
    faults = faults_of(*damaged(drawn_lg, tmp_path, damage))
    assert bool(faults) == fails
    if fails:
        assert len(faults) == 1 and "runs parallel to the right side of turn 0 for 3.050 um" in faults[0]


def test_solid_plate_fails(tmp_path, drawn_lg):
    def damage(cell, record):
        x = next(segment for segment in record.turn_segments if segment.side == "right").start[0]
        add(cell, "GatPoly", x - 7.0, -7.0, x + 7.0, 7.0)
    faults = faults_of(*damaged(drawn_lg, tmp_path, damage))
    assert any(fault.startswith("solid shield") for fault in faults)


def test_missing_shield_fails(tmp_path, drawn_lg):
    def damage(cell, record):
        keep(cell, "GatPoly", db.Region())
    faults = faults_of(*damaged(drawn_lg, tmp_path, damage))
    assert any(fault.startswith("no shield") for fault in faults)


@pytest.mark.parametrize("side, fails", [(2.95, False), (3.05, True)])
def test_square_just_past_the_widest_strip(tmp_path, drawn_lg, side, fails):
    # A square beyond the frame, under no turn, tied to the frame by a contact and Metal1
    def damage(cell, record):
        frame = record.shield["box"][2]
        left, bottom = frame + shield.FRAME + 0.8, 10.0
        add(cell, "GatPoly", left, bottom, left + side, bottom + side)
        middle = (left + side / 2, bottom + side / 2)
        add(cell, "Cont", middle[0] - 0.08, middle[1] - 0.08, middle[0] + 0.08, middle[1] + 0.08)
        add(cell, "Metal1", frame + 0.5, middle[1] - 0.3, middle[0] + 0.3, middle[1] + 0.3)
    faults = faults_of(*damaged(drawn_lg, tmp_path, damage))
    assert bool(faults) == fails
    if fails:
        assert len(faults) == 1 and faults[0].startswith("solid shield")


# GatPoly under the leads and the underpass

def _lead(record, kind, first=True):
    found = [segment for segment in record.segments if segment.kind == kind]
    return found[0] if first else found[-1]


@pytest.mark.parametrize("kind, where", [("underpass", "middle"), ("lead", "middle"), ("lead", "beyond")])
def test_gatpoly_under_the_leads_fails(tmp_path, drawn_lg, kind, where):
    def damage(cell, record):
        segment = _lead(record, kind)
        x = segment.start[0]
        y = (segment.start[1] + segment.end[1]) / 2
        if where == "beyond":
            y = marker(record)[1] - 10.0
        add(cell, "GatPoly", x - 0.75, y - 0.75, x + 0.75, y + 0.75)
    faults = faults_of(*damaged(drawn_lg, tmp_path, damage))
    assert any(fault.startswith(f"GatPoly under the {kind}") for fault in faults)


# Ties

def test_untied_strip_fails(tmp_path, drawn_lg):
    def damage(cell, record):
        strip = min(strips(record, "right"), key=lambda strip: abs(strip[1] - 20.0))
        contacts = db.Region(shapes(cell, "Cont"))
        keep(cell, "Cont", contacts.not_interacting(db.Region(_nm(*strip[:4]))))
    faults = faults_of(*damaged(drawn_lg, tmp_path, damage))
    assert faults == [next(fault for fault in faults if fault.startswith("strip not tied: 1 GatPoly pieces"))]


def test_every_tie_joins_the_frame_to_the_ring(drawn_lg):
    """Catches a tie drawn short of the frame or of the ring, which leaves a stub on one of them."""
    layout = db.Layout()
    layout.read(str(drawn_lg / "gds" / "lg.gds"))
    record = segmentfile.load(drawn_lg / "spirals" / "lg.json")
    metal1 = db.Region(shapes(layout.cell("lg"), "Metal1")).merged()

    # Take the Metal1 in the gap between the frame's outer edge and the ring's inner edge
    width = record.shield["frame"]["width"]
    x1, y1, x2, y2 = record.shield["box"]
    frame = db.Region(_nm(x1 - width, y1 - width, x2 + width, y2 + width))
    ring = db.Region(_nm(*guard.inner_box(marker(record), lg_layout.RING["distance"])))
    pieces = (metal1 & (ring - frame)).merged()

    # Grow each edge by 5 nm to find the pieces that touch it
    on_frame = pieces.interacting(frame.sized(5) - frame)
    on_ring = pieces.interacting(ring - ring.sized(-5))
    print(f"{pieces.count()} tie pieces across the gap for {len(record.shield['frame']['ties'])} ties; "
          f"{on_frame.count()} touch the frame, {on_ring.count()} the ring")
    assert pieces.count() == len(record.shield["frame"]["ties"]) == 9
    assert on_frame.count() == on_ring.count() == pieces.count()


@pytest.mark.parametrize("side", ["right", "left"])
def test_frame_cut_off_near_the_top_leaves_its_strips_untied(tmp_path, drawn_lg, side):
    # A second cut in the frame's top band parts the strips beyond it from the tie, on either side
    def damage(cell, record):
        x1, y1, x2, y2 = record.shield["box"]
        sign = 1 if side == "right" else -1
        low, high = sorted((sign * 40.0, sign * 42.0))
        cut = db.Region(_nm(low, y2 - 0.1, high, y2 + shield.FRAME + 0.1))
        keep(cell, "Metal1", db.Region(shapes(cell, "Metal1")) - cut)
    faults = faults_of(*damaged(drawn_lg, tmp_path, damage))
    assert len(faults) == 1 and faults[0].startswith("strip not tied")
    count = int(faults[0].split()[3])
    print(f"{count} pieces untied on the {side}")
    assert 10 < count < 40
    lefts = [float(value) for value in re.findall(r"\((-?[\d.]+), ", faults[0])]
    assert lefts and all((value > 0) == (side == "right") for value in lefts)


# Loops round the spiral

def test_closed_ring_fails(tmp_path, drawn_lg):
    def damage(cell, record):
        low, high = ring_top(record)
        gap = lg_layout.RING["gap"] / 2 + 0.5
        for name in ("Activ", "Metal1"):
            add(cell, name, -gap, low, gap, high)
        add(cell, "pSD", -gap, low - 0.2, gap, high + 0.2)
    faults = faults_of(*damaged(drawn_lg, tmp_path, damage))
    assert faults == [next(fault for fault in faults if fault.startswith("closed loop"))]
    assert "through Activ, Metal1;" in faults[0]


def test_cut_ring_passes(drawn_lg):
    assert faults_of(drawn_lg / "gds" / "lg.gds", drawn_lg / "spirals" / "lg.json") == []


def test_closed_frame_fails(tmp_path, drawn_lg):
    def damage(cell, record):
        top = record.shield["box"][3]
        add(cell, "Metal1", -shield.CUT, top, shield.CUT, top + shield.FRAME)
    faults = faults_of(*damaged(drawn_lg, tmp_path, damage))
    assert len(faults) == 1 and faults[0].startswith("closed loop round the spiral's centre through Metal1;")


def wiring_over_the_ring_cut(ends):
    """Metal2 across the ring's cut, with Via1 down to the ring at the given ends (-1 left, 1 right)."""
    def damage(cell, record):
        low, high = ring_top(record)
        middle = (low + high) / 2
        for end in ends:
            x = -3.0 if end < 0 else 2.0
            add(cell, "Via1", x, middle - 0.095, x + 0.19, middle + 0.095)
        add(cell, "Metal2", -3.2, middle - 0.2, 2.39, middle + 0.2)
    return damage


def test_wiring_over_the_ring_cut_touching_one_side_passes(tmp_path, drawn_lg):
    assert faults_of(*damaged(drawn_lg, tmp_path, wiring_over_the_ring_cut([-1]))) == []
    assert faults_of(*damaged(drawn_lg, tmp_path, wiring_over_the_ring_cut([1]))) == []


def test_wiring_joining_the_ring_cut_fails(tmp_path, drawn_lg):
    faults = faults_of(*damaged(drawn_lg, tmp_path, wiring_over_the_ring_cut([-1, 1])))
    assert len(faults) == 1 and faults[0].startswith("closed loop round the spiral's centre through Metal1, Via1, Metal2;")


def test_wiring_joining_the_ring_cut_of_five_turns_closes_a_loop(tmp_path):
    # The review case on lg as drawn, which also fails for its stepped corners
    built = tmp_path / "built"
    draw(built, 5)
    faults = faults_of(*damaged(built, tmp_path / "damaged", wiring_over_the_ring_cut([-1, 1])))
    loops = [fault for fault in faults if fault.startswith("closed loop")]
    assert len(loops) == 1 and "through Metal1, Via1, Metal2;" in loops[0]


# Ring

def test_missing_ring_fails(tmp_path, drawn_lg):
    def damage(cell, record):
        for name in ("Activ", "pSD"):
            shapes(cell, name).clear()
    faults = faults_of(*damaged(drawn_lg, tmp_path, damage))
    assert len(faults) == 1 and faults[0].startswith("missing ring: no p+ Activ")


@pytest.mark.parametrize("distance, fails", [(9.5, True), (10.0, False)])
def test_ring_distance(tmp_path, monkeypatch, distance, fails):
    # Draw the ring round the marker shrunk, since the guard refuses to come closer than 10 um
    inset = lg_layout.RING["distance"] - distance
    real = guard.draw
    monkeypatch.setattr(guard, "draw", lambda cell, box, **ring: real(
        cell, (box[0] + inset, box[1] + inset, box[2] - inset, box[3] - inset), **ring))
    monkeypatch.setattr(lg_layout, "TURNS", 1)
    lg_layout.build(tmp_path)
    faults = faults_of(tmp_path / "gds" / "lg.gds", tmp_path / "spirals" / "lg.json")
    if fails:
        assert faults == [f"missing ring: the p+ ring lies {distance:.3f} um from the marker, under 10 um"]
    else:
        assert faults == []


@pytest.mark.parametrize("left, right", [(9.5, 9.7), (9.7, 9.5)])
def test_ring_grown_inwards_reports_the_nearest_side(tmp_path, drawn_lg, left, right):
    def damage(cell, record):
        x1, y1, x2, y2 = marker(record)
        for name in ("Activ", "Metal1"):
            add(cell, name, x1 - 10.0, y1 - 10.0, x1 - left, y2 + 10.0)
            add(cell, name, x2 + right, y1 - 10.0, x2 + 10.0, y2 + 10.0)
        add(cell, "pSD", x1 - 10.0, y1 - 10.0, x1 - left + 0.2, y2 + 10.0)
        add(cell, "pSD", x2 + right - 0.2, y1 - 10.0, x2 + 10.0, y2 + 10.0)
    faults = faults_of(*damaged(drawn_lg, tmp_path, damage))
    assert faults == ["missing ring: the p+ ring lies 9.500 um from the marker, under 10 um"]


@pytest.mark.parametrize("cut, fails", [(9.9, False), (10.1, True)])
def test_ring_cut_just_past_the_widest(tmp_path, drawn_lg, cut, fails):
    def damage(cell, record):
        low, high = ring_top(record)
        opening = db.Region(_nm(-cut / 2, low - 0.5, cut / 2, high + 0.5))
        for name in ("Activ", "pSD", "Metal1"):
            keep(cell, name, db.Region(shapes(cell, name)) - opening)
    faults = faults_of(*damaged(drawn_lg, tmp_path, damage))
    assert faults == (["missing ring: no p+ Activ with Metal1 runs round the marker 10 um or more from it, "
                       "cut at most once"] if fails else [])


@pytest.mark.parametrize("half, fails", [(2.0, False), (80.0, True)])
def test_plate_over_the_centre_moves_the_ray(tmp_path, drawn_lg, half, fails):
    # A Metal3 plate over the centre moves the ray's start, unless it covers the whole hole
    def damage(cell, record):
        add(cell, "Metal3", -half, -half, half, half)
    faults = faults_of(*damaged(drawn_lg, tmp_path, damage))
    assert faults == (["closed loop: conductors cover the spiral's hole, so no loop round its centre can be judged"]
                      if fails else [])


# Inputs

def test_bad_inputs_raise(tmp_path, drawn_lg):
    gds, segments = drawn_lg / "gds" / "lg.gds", drawn_lg / "spirals" / "lg.json"
    garbled_gds = tmp_path / "garbled.gds"
    garbled_gds.write_bytes(gds.read_bytes()[:3000])
    garbled_segments = tmp_path / "garbled.json"
    garbled_segments.write_text(segments.read_text()[:500])
    cases = {"missing layout": (tmp_path / "none.gds", "lg", segments),
             "garbled layout": (garbled_gds, "lg", segments),
             "missing cell": (gds, "nocell", segments),
             "missing segment file": (gds, "lg", tmp_path / "none.json"),
             "garbled segment file": (gds, "lg", garbled_segments)}
    for case, arguments in cases.items():
        with pytest.raises(check.CheckError) as error:
            check.check(*arguments)
        print(f"{case}: {error.value}")


@pytest.mark.parametrize("markers", [0, 2])
def test_cell_without_one_marker_raises(tmp_path, drawn_lg, markers):
    def damage(cell, record):
        if markers == 0:
            shapes(cell, "IND").clear()
        else:
            add(cell, "IND", 300.0, 0.0, 320.0, 20.0)
    gds, segments = damaged(drawn_lg, tmp_path, damage)
    with pytest.raises(check.CheckError, match=f"{markers} IND marker") as error:
        check.check(gds, "lg", segments)
    print(error.value)


# Command line

def _command(build):
    result = subprocess.run([sys.executable, "-m", "emmcoil.checks.shield", "--build", str(build), "lg"],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result, json.loads((build / "reports" / "lg.shield.json").read_text())


def test_command_line(tmp_path, drawn_lg):
    clean = tmp_path / "clean"
    shutil.copytree(drawn_lg, clean)
    result, report = _command(clean)
    assert result.returncode == 0 and report == {"cell": "lg", "faults": [], "passed": True}

    def damage(cell, record):
        shapes(cell, "Cont").clear()
    broken = tmp_path / "broken"
    damaged(drawn_lg, broken, damage)
    result, report = _command(broken)
    assert result.returncode == 1 and not report["passed"] and report["faults"]
    assert f"lg: shield check failed: {len(report['faults'])} faults" in result.stdout.splitlines()
    assert result.stderr.startswith("emmcoil.checks.shield: ")
