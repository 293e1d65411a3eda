# Placed spirals and their coupling

import json
import math
import re
import shutil
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest

from conftest import ROOT, need
from emmcoil import extract, placement
from emmcoil.draw import layers, spiral
from emmcoil.model import greenhouse, neumann
from emmcoil.segments import Layer, Segment, SegmentError, Spiral

MU0 = 4e-7 * math.pi  # H/m
HEADER = "instance,cell,x,y,rotation,mirror"


# Build records and placements

def record(kit, name, turns, width, space, inner, strap=False):
    segments, arrays, _, _ = spiral.path(kit, turns, width, space, inner, strap=strap)
    return Spiral(name, turns, width, space, inner, 2.4e9, segments, arrays, {}, strap)


def placed(name, spiral_record, trans=None):
    return placement.Placed((name,), spiral_record.name, trans or db.DTrans(), spiral_record)


def lg_record(kit):
    return record(kit, "lg", 5, 12.0, 3.0, 142.0, strap=True)


def square_loop(kit, name, side, width):
    metal = kit.conductor("TopMetal2")
    line = (Layer("TopMetal2", width, metal.thickness, metal.bottom, 1.0),)
    half = side / 2
    corners = [(-half, -half), (half, -half), (half, half), (-half, half)]
    segments = [Segment("turn", begin, end, line, 0, side_name) for begin, end, side_name in
                zip(corners, corners[1:] + corners[:1], ("bottom", "right", "top", "left"))]
    return Spiral(name, 1, width, 0.0, side, 2.4e9, segments, [], {})


# Build a cell that places lg

def lg_points(lg_build):
    """{label: point in um} of lg's own port and ring labels, in lg's frame."""
    layout = db.Layout()
    layout.read(str(lg_build / "gds" / "lg.gds"))
    cell = layout.cell("lg")
    found = {}
    for name in ("TopMetal2.text", "Metal1.text"):
        for shape in cell.shapes(layout.find_layer(*layers.LAYERS[name])).each(db.Shapes.STexts):
            found[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    assert set(found) == {"LA", "LB", "VSS"}, found
    return found


def wrapper(folder, lg_build, cell_name, places, schematic, wiring=()):
    """A build folder holding a cell that places lg, with lg's segments, model and schematic.

    places lists (trans, labels): labels maps lg's ports LA, LB and VSS to the wrapper's net names,
    written on TopMetal2 (the leads) and Metal1 (the ring) in the wrapper's frame. wiring lists extra
    TopMetal2 boxes in um.
    """
    for sub in ("gds", "spirals", "models", "netlists"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    shutil.copy(lg_build / "spirals" / "lg.json", folder / "spirals" / "lg.json")
    for name in ("lg.json", "inductor2.lib"):
        shutil.copy(lg_build / "models" / name, folder / "models" / name)
    (folder / "netlists" / "lg.spice").write_text(".subckt lg LA LB VSS\n.ends\n")
    (folder / "netlists" / f"{cell_name}.spice").write_text(schematic)

    # Place lg and label the wrapper's nets on its lead stubs and its ring
    layout = db.Layout()
    layout.dbu = 0.001
    layout.read(str(lg_build / "gds" / "lg.gds"))
    lg = layout.cell("lg")
    top = layout.create_cell(cell_name)
    points = lg_points(lg_build)
    for trans, labels in places:
        top.insert(db.DCellInstArray(lg.cell_index(), trans))
        for port, net in labels.items():
            point = trans * db.DPoint(*points[port])
            layer = layers.LAYERS["Metal1.text" if port == "VSS" else "TopMetal2.text"]
            top.shapes(layout.layer(*layer)).insert(db.DText(net, point.x, point.y))
    for box in wiring:
        top.shapes(layout.layer(*layers.LAYERS["TopMetal2"])).insert(db.DBox(*box))
    layout.write(str(folder / "gds" / f"{cell_name}.gds"))
    return folder


PAIR = ".subckt pair A1 B1 A2 B2 VSS\nXLG1 A1 B1 VSS lg\nXLG2 A2 B2 VSS lg\n.ends\n"
PAIR_ROWS = [("XLG1", 0.0, 0.0, 0, 0), ("XLG2", 340.0, 0.0, 0, 0)]


def floorplan(path, rows, header=HEADER):
    lines = [",".join(str(value) for value in (name, "lg", *rest)) for name, *rest in rows]
    path.write_text("\n".join([header, *lines]) + "\n")
    return path


@pytest.fixture(scope="module")
def pair_build(lg_build, tmp_path_factory):
    """Two lg side by side in the cell pair, 340 um between centres, extracted with a floorplan."""
    need("magic")
    folder = tmp_path_factory.mktemp("pair")
    places = [(placement.transformation(x, y, rotation, mirror), {"LA": f"A{index}", "LB": f"B{index}", "VSS": "VSS"})
              for index, (_, x, y, rotation, mirror) in enumerate(PAIR_ROWS, 1)]
    wrapper(folder, lg_build, "pair", places, PAIR)
    table = floorplan(folder / "floorplan.csv", PAIR_ROWS)
    extract.extract(folder, "pair", floorplan=table)
    return folder


# Placed extraction

PLACEMENTS = {"origin": db.DTrans(), "moved": db.DTrans(0, False, 600, 600), "mirrored": db.DTrans(0, True, 0, 0),
              "rotated": db.DTrans(1, False, 0, 0), "all": db.DTrans(3, True, -600, 600)}


@pytest.mark.parametrize("labelled", [True, False], ids=["labelled", "unlabelled"])
@pytest.mark.parametrize("where", PLACEMENTS)
def test_placed_lg_is_extracted_on_its_nets(lg_build, tmp_path, where, labelled):
    need("magic")
    labels = {"LA": "A", "LB": "B", "VSS": "VSS"} if labelled else {"VSS": "VSS"}
    wrapper(tmp_path, lg_build, "case", [(PLACEMENTS[where], labels)], ".subckt case A B VSS\nXLG A B VSS lg\n.ends\n")
    target = extract.extract(tmp_path, "case")
    lines = target.read_text().splitlines()
    instance = [line for line in lines if line.startswith("XLG ")]
    print(f"lg {where} at {PLACEMENTS[where]}, {'with' if labelled else 'without'} the wrapper's labels: {instance}")
    assert instance == ["XLG A B VSS lg" if labelled else "XLG XLG_LA XLG_LB VSS lg"]

    # Check the spiral's own subcircuit
    start, end = lines.index(".subckt lg LA LB VSS"), lines.index(".ends lg")
    inner = [line for line in lines[start:end] if line.startswith("XL1 ")]
    assert len(inner) == 1
    assert inner[0].startswith("XL1 LA LB VSS inductor2 ") and inner[0].endswith(" coupled={lg_coupling}")
    assert ".subckt case A B VSS" in lines and lines[-1] == ".ends case"

    # Check the coupling file of a single spiral
    coupling = (tmp_path / "extracted" / "case.coupling.spice").read_text().splitlines()
    assert ".param lg_coupling=1" in coupling
    assert not [line for line in coupling if line.startswith("K")]


def test_unlabelled_ring_fails_the_extraction(lg_build, tmp_path):
    wrapper(tmp_path, lg_build, "case", [(db.DTrans(0, False, 600, 0), {"LA": "A", "LB": "B"})],
            ".subckt case A B VSS\nXLG A B VSS lg\n.ends\n")
    with pytest.raises(extract.ExtractError, match="reaches no net label"):
        extract.extract(tmp_path, "case")


def test_joined_unlabelled_leads_share_one_net(lg_build, tmp_path):
    need("magic")
    # Join XLG1's LB to XLG2's LA under the leads, with no label on that net
    wiring = [(-13.5, -190, -1.5, -160), (341.5, -190, 353.5, -160), (-13.5, -190, 353.5, -178)]
    places = [(db.DTrans(), {"LA": "A", "VSS": "VSS"}), (db.DTrans(0, False, 340, 0), {"LB": "B", "VSS": "VSS"})]
    schematic = ".subckt series A B VSS\nXLG1 A mid VSS lg\nXLG2 mid B VSS lg\n.ends\n"
    wrapper(tmp_path, lg_build, "series", places, schematic, wiring)
    table = floorplan(tmp_path / "floorplan.csv", PAIR_ROWS)
    lines = extract.extract(tmp_path, "series", floorplan=table).read_text().splitlines()
    first = next(line.split() for line in lines if line.startswith("XLG1 "))
    second = next(line.split() for line in lines if line.startswith("XLG2 "))
    print(f"series: {' '.join(first)} / {' '.join(second)}")
    assert first[2] == second[1]


# Signs

def test_coupling_signs(kit):
    small = record(kit, "small", 3, 10.0, 3.0, 80.0)
    centres = 200.0
    cases = {
        "side by side": (placed("X1", small), placed("X2", small, db.DTrans(0, False, centres, 0)), -1),
        "side by side, turned together": (placed("X1", small, db.DTrans(1, False, 0, 0)),
                                          placed("X2", small, db.DTrans(1, False, 0, centres)), -1),
        "mirrored beside": (placed("X1", small), placed("X2", small, db.DTrans(2, True, centres, 0)), 1),
        "mirrored above": (placed("X1", small), placed("X2", small, db.DTrans(0, True, 0, centres)), 1),
    }
    large, inside = record(kit, "large", 2, 10.0, 3.0, 260.0), record(kit, "inside", 2, 10.0, 3.0, 60.0)
    cases["concentric"] = (placed("XL", large), placed("XS", inside), 1)
    cases["concentric, turned together"] = (placed("XL", large, db.DTrans(1, True, 50, 0)),
                                            placed("XS", inside, db.DTrans(1, True, 50, 0)), 1)
    found = {}
    for name, (first, second, sign) in cases.items():
        (pair,) = placement.couplings([first, second])
        found[name] = pair.k
        print(f"{name}: M {pair.mutual * 1e12:.2f} pH, k {pair.k:+.5f}")
        assert pair.k * sign > 0.002, name
    assert found["side by side"] == pytest.approx(found["side by side, turned together"], rel=1e-9)
    assert found["concentric"] == pytest.approx(found["concentric, turned together"], rel=1e-9)


def test_mirror_reverses_the_segments(kit):
    small = record(kit, "small", 3, 10.0, 3.0, 80.0)
    mirrored = placed("X1", small, db.DTrans(0, True, 0, 0))
    for own, moved in zip(small.segments, mirrored.segments):
        assert moved.start == (own.start[0], -own.start[1]) and moved.end == (own.end[0], -own.end[1])
    assert mirrored.inductor == "L.XDUT.X1.XL1.L1" and mirrored.name == "X1.XL1"


# Size

def test_coupling_against_neumann(kit):
    lg = lg_record(kit)
    first, second = placed("X1", lg), placed("X2", lg, db.DTrans(1, True, 0, 330))
    (pair,) = placement.couplings([first, second])
    exact = placement.mutual(first, second, method=neumann.mutual)
    k = exact / greenhouse.inductance(lg.segments)
    print(f"lg and lg turned and mirrored 330 um above: Greenhouse M {pair.mutual * 1e12:.2f} pH, k {pair.k:+.5f}; "
          f"Neumann M {exact * 1e12:.2f} pH, k {k:+.5f}; ratio {pair.k / k:.4f}")
    assert pair.k == pytest.approx(k, rel=0.03)


def test_coupling_falls_with_distance(kit):
    lg = lg_record(kit)
    found = []
    for centres in (306.0, 386.0, 586.0):
        first, second = placed("X1", lg), placed("X2", lg, db.DTrans(0, False, centres, 0))
        (forward,), (backward,) = placement.couplings([first, second]), placement.couplings([second, first])
        print(f"lg beside lg, centres {centres:g} um apart: "
              f"k {forward.k:+.5f} (X1 first), {backward.k:+.5f} (X2 first)")
        assert (backward.first, backward.second) == (forward.second, forward.first)
        assert backward.k == pytest.approx(forward.k, rel=1e-12)
        found.append(abs(forward.k))
    assert found[0] > found[1] > found[2] > 0


def grover(length, other, gap, distance):
    """Mutual inductance in H of two parallel filaments, lengths in um, the second starting `gap` past the
    first's end along their axis (negative where they overlap), `distance` apart (Grover's formula)."""
    ends = [(length + other + gap, 1), (length + gap, -1), (other + gap, -1), (gap, 1)]
    if distance == 0:
        total = sum(sign * end * math.log(abs(end)) for end, sign in ends if end != 0)
    else:
        total = sum(sign * (end * math.asinh(end / distance) - math.hypot(end, distance)) for end, sign in ends)
    return MU0 / (4 * math.pi) * total * 1e-6


def test_square_loops_by_hand(kit):
    side, width, centres = 100.0, 2.0, 130.0
    loop = square_loop(kit, "loop", side, width)
    first, second = placed("X1", loop), placed("X2", loop, db.DTrans(0, False, centres, 0))
    (pair,) = placement.couplings([first, second])

    # Sum the eight parallel pairs of sides, both loops anticlockwise
    gap = centres - side
    beside = (2 * grover(side, side, -side, centres) - grover(side, side, -side, gap)
              - grover(side, side, -side, centres + side))
    along = 2 * grover(side, side, gap, 0) - 2 * grover(side, side, gap, side)
    mutual = beside + along

    # Take each loop as four bars less its two facing pairs
    thickness = kit.conductor("TopMetal2").thickness
    spread = width + thickness
    bar = MU0 / (2 * math.pi) * side * 1e-6 * (math.log(2 * side / spread) + 0.50049 + spread / (3 * side))
    own = 4 * bar - 4 * grover(side, side, -side, side)
    k = mutual / own
    print(f"{side:g} um loops {centres:g} um apart: by hand M {mutual * 1e12:.3f} pH, L {own * 1e9:.4f} nH, "
          f"k {k:+.5f}; placement M {pair.mutual * 1e12:.3f} pH, k {pair.k:+.5f}")
    assert k < 0
    assert pair.k == pytest.approx(k, rel=0.03)


# Refusals

@pytest.fixture
def three(kit):
    small = record(kit, "small", 3, 10.0, 3.0, 80.0)
    spirals = [placed(f"X{index}", small, db.DTrans(0, False, 200 * index, 0)) for index in range(3)]
    return spirals, [greenhouse.inductance(small.segments)] * 3


def pairs_of(spirals, values, ks, names=None):
    names = names or [(first.name, second.name) for first, second in
                      ((spirals[0], spirals[1]), (spirals[0], spirals[2]), (spirals[1], spirals[2]))][:len(ks)]
    found = []
    for (first, second), k in zip(names, ks):
        found.append(placement.Pair(first, second, k * values[0], k))
    return found


@pytest.mark.parametrize("k", [1.0, -1.0, 1.5, float("nan")])
def test_coupling_of_one_or_more_is_refused(three, k):
    spirals, values = three
    with pytest.raises(placement.PlacementError, match="inside -1 to 1"):
        placement.check(spirals[:2], pairs_of(spirals, values, [k]), values[:2])


@pytest.mark.parametrize("k", [0.999, -0.999])
def test_coupling_just_inside_one_passes(three, k):
    spirals, values = three
    placement.check(spirals[:2], pairs_of(spirals, values, [k]), values[:2])


def test_coupling_just_inside_one_is_written_inside(three):
    spirals, values = three
    text = placement.coupling_text("case", spirals[:2], pairs_of(spirals, values, [0.9999996]), "a test")
    written = float(next(line for line in text.splitlines() if line.startswith("K1 ")).split()[-1])
    print(f"k 0.9999996 is written as {written:g}")
    assert written < 1


def test_missing_repeated_and_stray_pairs_are_refused(three):
    spirals, values = three
    names = [spiral.name for spiral in spirals]
    with pytest.raises(placement.PlacementError, match="X0.XL1 and X2.XL1 is missing"):
        placement.check(spirals, pairs_of(spirals, values, [0.1, 0.1], [(names[0], names[1]), (names[1], names[2])]),
                        values)
    repeated = [(names[0], names[1]), (names[1], names[0]), (names[0], names[2]), (names[1], names[2])]
    with pytest.raises(placement.PlacementError, match="listed twice"):
        placement.check(spirals, pairs_of(spirals, values, [0.1] * 4, repeated), values)
    stray = [(names[0], names[1]), (names[0], names[2]), (names[1], names[2]), (names[0], "X9.XL1")]
    with pytest.raises(placement.PlacementError, match="not placed"):
        placement.check(spirals, pairs_of(spirals, values, [0.1] * 4, stray), values)
    with pytest.raises(placement.PlacementError, match="share a name"):
        placement.check([spirals[0], spirals[0]], [], values[:2])


def test_matrix_that_is_not_positive_definite_is_refused(three):
    spirals, values = three
    for ks in ([0.9, -0.9, 0.9], [-0.9, 0.9, 0.9]):
        matrix = np.array([[1, ks[0], ks[1]], [ks[0], 1, ks[2]], [ks[1], ks[2], 1]])
        print(f"k {ks}: least eigenvalue of the normalised matrix {np.linalg.eigvalsh(matrix).min():+.3f}")
        with pytest.raises(placement.PlacementError, match="not positive definite"):
            placement.check(spirals, pairs_of(spirals, values, ks), values)
    placement.check(spirals, pairs_of(spirals, values, [0.9, 0.9, 0.9]), values)


@pytest.mark.parametrize("count", [1, 2, 3])
def test_coupling_file_holds_one_line_a_pair(three, count):
    spirals = three[0][:count]
    pairs = placement.couplings(spirals)
    text = placement.coupling_text("case", spirals, pairs, "a test")
    lines = text.splitlines()
    couplings = [line for line in lines if line.startswith("K")]
    print(f"{count} spirals: {len(couplings)} K lines")
    assert len(couplings) == count * (count - 1) // 2 == len(pairs)
    assert lines.count(".param small_coupling=1") == 1
    for line, pair in zip(couplings, pairs):
        words = line.split()
        assert words[1:3] == [f"L.XDUT.{pair.first}.L1", f"L.XDUT.{pair.second}.L1"]
        assert float(words[3]) == pytest.approx(pair.k, rel=1e-5)


# Guard

def run_deck(folder, name, includes):
    """Drive XLG1 of pair at 100 MHz with XLG2 open; returns ngspice's result and the M it sees in H."""
    need("ngspice")
    deck = folder / f"{name}.cir"
    deck.write_text("\n".join([
        "* coupling of the spirals in pair",
        *(f".include {path}" for path in includes),
        ".param spiral=0",
        "XDUT a1 0 a2 0 0 pair",
        "V1 a1 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 100e6 100e6",
        "let m = -imag(v(a2)/i(v1))/(2*pi*100e6)",
        "echo m = $&m",
        ".endc",
        ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder, timeout=60)
    match = re.search(r"^m = (\S+)", result.stdout, re.M)
    return result, float(match.group(1)) if match else None


def test_deck_without_the_coupling_file_stops(pair_build):
    library = pair_build / "models" / "inductor2.lib"
    netlist = pair_build / "extracted" / "pair.spice"
    coupling = pair_build / "extracted" / "pair.coupling.spice"
    result, _ = run_deck(pair_build, "without", [library, netlist])
    text = result.stdout + result.stderr
    print(f"without the coupling file: exit {result.returncode}, "
          f"{[line for line in text.splitlines() if 'lg_coupling' in line][:1]}")
    assert result.returncode != 0
    assert re.search(r"undefined parameter \[lg_coupling\]", text, re.I)

    # Run with the file, and read the M that ngspice sees
    result, seen = run_deck(pair_build, "with", [library, netlist, coupling])
    text = (result.stdout + result.stderr).lower()
    assert result.returncode == 0 and "error" not in text, result.stdout[-2000:]
    (pair,) = extract.couplings(pair_build, "pair", floorplan=pair_build / "floorplan.csv")[1]
    print(f"with the coupling file: ngspice M {seen * 1e12:.2f} pH, extraction M {pair.mutual * 1e12:.2f} pH, "
          f"k {pair.k:+.5f}")
    assert seen == pytest.approx(pair.mutual, rel=0.02)


def test_pair_coupling_file_names_both_inductors(pair_build):
    lines = (pair_build / "extracted" / "pair.coupling.spice").read_text().splitlines()
    couplings = [line.split() for line in lines if line.startswith("K")]
    print("\n".join(lines))
    assert len(couplings) == 1
    assert couplings[0][1:3] == ["L.XDUT.XLG1.XL1.L1", "L.XDUT.XLG2.XL1.L1"]
    assert float(couplings[0][3]) < 0
    netlist = (pair_build / "extracted" / "pair.spice").read_text().splitlines()
    assert "XLG1 A1 B1 VSS lg" in netlist and "XLG2 A2 B2 VSS lg" in netlist


# Floorplan

def test_good_floorplan_is_read(tmp_path):
    path = tmp_path / "floorplan.csv"
    path.write_text("# two gate inductors\n" + HEADER + "\nXLG1,lg,0,0,0,0\n\n# turned and mirrored\n"
                    "xlg2,lg,-120.5,40,270,1\n")
    rows = placement.read_floorplan(path)
    print(rows)
    assert [(name, cell) for name, cell, _ in rows] == [("XLG1", "lg"), ("xlg2", "lg")]
    assert rows[0][2] == db.DTrans()
    assert rows[1][2] == db.DTrans(3, True, -120.5, 40)


@pytest.mark.parametrize("text, message", [
    ("instance,cell,x,y,rotation\nXLG1,lg,0,0,0\n", "must have the columns"),
    ("cell,instance,x,y,rotation,mirror\nlg,XLG1,0,0,0,0\n", "must have the columns"),
    (HEADER + "\nXLG1,lg,zero,0,0,0\n", "does not parse"),
    (HEADER + "\nXLG1,lg,0,0,90.5,0\n", "does not parse"),
    (HEADER + "\nXLG1,lg,0,0\n", "exactly the 6 columns"),
    (HEADER + "\nXLG1,lg,nan,0,0,0\n", "lengths in um"),
    (HEADER + "\nXLG1,lg,0,0,45,0\n", "0, 90, 180 or 270"),
    (HEADER + "\nXLG1,lg,0,0,0,2\n", "mirror 0 or 1"),
    (HEADER + "\nXLG1,lg,0,0,0,0\nxlg1,lg,400,0,0,0\n", "listed twice"),
    (HEADER + "\nLG1,lg,0,0,0,0\n", "starts with X"),
    (HEADER + "\nXLG1,,0,0,0,0\n", "names a cell"),
    (HEADER + "\n# nothing placed\n", "places no spiral"),
    ("", "must have the columns"),
], ids=["short header", "reordered", "bad number", "rotation not whole", "short row", "nan", "rotation 45",
        "mirror 2", "repeated", "name without X", "no cell", "no row", "empty"])
def test_bad_floorplan_is_refused(tmp_path, text, message):
    path = tmp_path / "floorplan.csv"
    path.write_text(text)
    with pytest.raises(placement.PlacementError, match=message):
        placement.read_floorplan(path)


def test_missing_floorplan_is_refused(tmp_path, lg_build):
    with pytest.raises(placement.PlacementError, match="does not exist"):
        placement.read_floorplan(tmp_path / "none.csv")
    table = floorplan(tmp_path / "floorplan.csv", [("XLG1", 0, 0, 0, 0)])
    table.write_text(table.read_text().replace(",lg,", ",nokit,"))
    with pytest.raises(SegmentError, match="does not exist"):
        placement.from_floorplan(table, lg_build)


def test_floorplan_row_with_an_extra_field_is_refused(tmp_path):
    path = tmp_path / "floorplan.csv"
    path.write_text(HEADER + "\nXLG1,lg,0,0,0,0,400\n")
    with pytest.raises(placement.PlacementError):
        placement.read_floorplan(path)


def test_named_floorplan_that_is_missing_is_refused(lg_build, tmp_path):
    wrapper(tmp_path, lg_build, "case", [(db.DTrans(), {"LA": "A", "LB": "B", "VSS": "VSS"})],
            ".subckt case A B VSS\nXLG A B VSS lg\n.ends\n")
    with pytest.raises((placement.PlacementError, extract.ExtractError)):
        extract.couplings(tmp_path, "case", floorplan=tmp_path / "none.csv")


def test_floorplan_row_away_from_the_layout_is_refused(lg_build, tmp_path):
    wrapper(tmp_path, lg_build, "case", [(db.DTrans(), {"LA": "A", "LB": "B", "VSS": "VSS"})],
            ".subckt case A B VSS\nXLG A B VSS lg\n.ends\n")
    table = floorplan(tmp_path / "floorplan.csv", [("XLG", 100.0, 0.0, 0, 0)])
    with pytest.raises((placement.PlacementError, extract.ExtractError)):
        extract.couplings(tmp_path, "case", floorplan=table)


def test_floorplan_couplings_match_the_layout(lg_build, tmp_path):
    rows = [("XLG1", 0.0, 0.0, 0, 0), ("XLG2", 380.0, 40.0, 90, 1), ("XLG3", -40.0, -420.0, 180, 0)]
    drawn = tmp_path / "drawn"
    places = [(placement.transformation(x, y, rotation, mirror), {}) for _, x, y, rotation, mirror in rows]
    schematic = ".subckt trio VSS\n" + "".join(f"{name} a{name} b{name} VSS lg\n" for name, *_ in rows) + ".ends\n"
    wrapper(drawn, lg_build, "trio", places, schematic)
    table = floorplan(tmp_path / "floorplan.csv", rows)
    _, from_layout, source = extract.couplings(drawn, "trio", floorplan=table)
    assert source.startswith("the layout")

    # Read the same placement from the table alone, in a folder without the layout
    alone = tmp_path / "alone"
    (alone / "spirals").mkdir(parents=True)
    shutil.copy(lg_build / "spirals" / "lg.json", alone / "spirals" / "lg.json")
    _, from_table, source = extract.couplings(alone, "trio", floorplan=table)
    assert source.startswith("the floorplan")
    assert from_table == placement.couplings(placement.from_floorplan(table, alone))
    assert len(from_layout) == len(from_table) == 3
    for drawn_pair, table_pair in zip(from_layout, from_table):
        print(f"{drawn_pair.first} and {drawn_pair.second}: k {drawn_pair.k:+.6f} from the layout, "
              f"{table_pair.k:+.6f} from the floorplan")
        assert (drawn_pair.first, drawn_pair.second) == (table_pair.first, table_pair.second)
        assert drawn_pair.k == pytest.approx(table_pair.k, abs=1e-9)
        assert drawn_pair.mutual == pytest.approx(table_pair.mutual, rel=1e-9)


# Command line

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "emmcoil.extract", *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT, timeout=120)


def test_command_prints_the_couplings(pair_build):
    result = command("--build", pair_build, "--couplings", "--floorplan", pair_build / "floorplan.csv", "pair")
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr
    found = json.loads(result.stdout)
    assert isinstance(found, list) and len(found) == 1
    assert set(found[0]) == {"first", "second", "m_nh", "k"}
    assert (found[0]["first"], found[0]["second"]) == ("XLG1.XL1", "XLG2.XL1")
    (pair,) = extract.couplings(pair_build, "pair", floorplan=pair_build / "floorplan.csv")[1]
    assert found[0]["m_nh"] == pytest.approx(pair.mutual * 1e9, rel=1e-12)
    assert found[0]["k"] == pytest.approx(pair.k, rel=1e-12)


def test_command_fails_without_layout_or_floorplan(tmp_path):
    result = command("--build", tmp_path, "--couplings", "nocell")
    print(result.stderr.strip())
    assert result.returncode == 1
    assert result.stderr.startswith("emmcoil.extract: nocell has neither a layout")
    assert "Traceback" not in result.stderr


def test_command_reads_a_floorplan_without_a_layout(lg_build, tmp_path):
    (tmp_path / "spirals").mkdir()
    shutil.copy(lg_build / "spirals" / "lg.json", tmp_path / "spirals" / "lg.json")
    table = floorplan(tmp_path / "floorplan.csv", PAIR_ROWS)
    result = command("--build", tmp_path, "--couplings", "--floorplan", table, "pair")
    print(result.stdout.strip() or result.stderr.strip().splitlines()[-1])
    assert result.returncode == 0 and len(json.loads(result.stdout)) == 1
