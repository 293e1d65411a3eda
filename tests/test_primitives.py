# Device primitives in the kit's decks

import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import namedtuple
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT, need

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import primitives  # noqa: E402

from emmcoil.draw import drawing, layers, mim, mirror, mos, resistor, tap  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
LVS_DECK = KIT / "lvs" / "sg13g2.lvs"
MAIN_DECK = KIT / "drc" / "ihp-sg13g2.drc"
EXTRA_DECK = KIT / "drc" / "rule_decks" / "sg13g2_maximal.drc"
FINISHED = re.compile(r"(tables '[\w ]+'|maximum ruleSet) completed")
GAP = 25.0  # um between cells on the DRC sheet, past the latch-up rules' reach (LU.a, LU.b)

# The runs that signoff makes of the kit's decks, less density and antennas: (name, deck, switches, rules that
# the run must declare)
FLAT = {"run_mode": "flat", "no_recommended": "false"}
RUNS = [
    ("front", MAIN_DECK, FLAT | {"run_mode": "deep"} | {f"no_{part}": "true" for part in
                                                         ("beol", "offgrid", "angle", "pin", "forbidden")},
     {"Act.a", "Cnt.c"}),
    ("back", MAIN_DECK, FLAT | {"no_feol": "true"}, {"M1.b", "TM1.a", "cont_drw_Offgrid"}),
    ("extra", EXTRA_DECK, FLAT, {"NW.a", "MIM.g", "Rppd.c", "Gat.c", "LU.a"}),
]

# Smallest or largest sizes that each primitive takes, drawn on the DRC sheet as well
INSIDE = {
    "mos_least": ("mos", {"fingers": 1, "w": 0.3, "l": 0.13}),
    "mim_least": ("mim", {"w": 1.14, "l": 1.145}),
    "mim_greatest": ("mim", {"w": 75.0, "l": 75.0}),
    "resistor_least": ("resistor", {"w": 0.5, "l": 1.0, "segments": 2, "space": 0.22}),
    "ptap_least": ("tap", {"width": 0.3, "length": 0.41}),
    "ntap_least": ("tap", {"kind": "ntap1", "width": 0.3, "length": 0.41}),
    "mirror_least": ("mirror", {"n_ref": 1, "n_out": 1, "w": 0.3, "l": 0.13}),
}
FAULT = "fault_metal1"

Violation = namedtuple("Violation", "rule text cell box")
Device = namedtuple("Device", "name nets model params")


# Running the decks

def run_drc(gds, top, folder):
    """Every violation that the kit's decks find in a cell, and the rules that they declared."""
    need("klayout")
    declared, found = set(), []
    for name, deck, switches, expected in RUNS:
        report = folder / f"{name}.lyrdb"
        values = {"input": gds, "report": report, "topcell": top, "top_cell": top, "thr": 1, "threads": 1,
                  "log": os.devnull} | switches
        command = ["klayout", "-b", "-r", str(deck)] + [word for key, value in values.items()
                                                        for word in ("-rd", f"{key}={value}")]
        print(f"running {deck.name} ({name}) on {gds.name}")
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=600)
        if result.returncode != 0 or not FINISHED.search(result.stdout):
            pytest.fail(f"{deck.name} ({name}) stopped early:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
        rules, items = read_report(report, top)
        if expected - rules:
            pytest.fail(f"{deck.name} ({name}) did not run the rules {sorted(expected - rules)}")
        declared |= rules
        found += items
    return declared, found


def read_report(path, top):
    """The rules and the violations in a KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        pytest.fail(f"{path} is no readable report: {error}")
    if root.findtext("top-cell") != top or root.find("items") is None:
        pytest.fail(f"{path} is no report on {top}")
    texts = {entry.findtext("name"): " ".join((entry.findtext("description") or "").split())
             for entry in root.iterfind(".//categories/category")}
    found = []
    for item in root.iterfind("items/item"):
        rule = item.findtext("category", "").strip("'\"")
        shapes = " ".join(value.text or "" for value in item.iterfind("values/value"))
        points = [tuple(map(float, pair)) for pair in re.findall(r"(-?\d[\d.e+-]*),(-?\d[\d.e+-]*)", shapes)]
        xs, ys = zip(*points) if points else ((0.0,), (0.0,))
        cell = (item.findtext("cell") or top).split(":")[0]
        found.append(Violation(rule, texts.get(rule, rule), cell, (min(xs), min(ys), max(xs), max(ys))))
    return set(texts), found


def run_lvs(gds, top, folder):
    """The netlist that the kit's LVS deck extracts from a cell, as the project runs it."""
    need("klayout")
    target = folder / f"{top}.cir"
    command = ["klayout", "-b", "-r", str(LVS_DECK), "-rd", f"input={gds}", "-rd", f"topcell={top}",
               "-rd", f"target_netlist={target}", "-rd", f"report={folder / (top + '.lvsdb')}",
               "-rd", "log=/dev/null", "-rd", "run_mode=flat", "-rd", "thr=1", "-rd", "net_only=true",
               "-rd", "no_simplify=true", "-rd", "top_lvl_pins=true"]
    print(f"extracting {top} with {LVS_DECK.name}")
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=300)
    if result.returncode != 0 or not target.is_file():
        pytest.fail(f"the kit's LVS deck failed on {gds}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return target.read_text()


# Reading and matching netlists

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MOS_MODELS = {mos.MODEL}
SWAPPED = {mos.MODEL: (0, 2), resistor.MODEL: (0, 1)}


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not found:
        raise ValueError(f"{text!r} is no SPICE number")
    return float(found[1]) * SCALE.get(found[2] or "", 1.0)


def devices(text):
    """The device lines of a SPICE netlist: name, nets, model and parameters (lower-case keys)."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    result = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        plain = [at for at, word in enumerate(words) if "=" not in word]
        model = plain[-1]
        if model < 2 or any("=" in word for word in words[1:model]):
            raise ValueError(f"no device in the line {line!r}")
        params = {}
        for word in words[model + 1:]:
            key, value = word.split("=", 1)
            params[key.lower()] = number(value)
        result.append(Device(words[0], tuple(words[1:model]), words[model], params))
    return result


def fingers_joined(found):
    """Fingers of one MOS (same model, gate, bulk, length and source-drain pair) as one device with w summed and ng."""
    groups, others = {}, []
    for device in found:
        if device.model not in MOS_MODELS:
            others.append(device)
            continue
        drain, gate, source, bulk = device.nets
        key = (device.model, gate, bulk, frozenset((drain, source)), round(device.params["l"] * 1e12))
        if key in groups:
            first = groups[key]
            params = dict(first.params, w=first.params["w"] + device.params["w"], ng=first.params["ng"] + 1)
            groups[key] = first._replace(params=params)
        else:
            groups[key] = device._replace(params={"w": device.params["w"], "l": device.params["l"], "ng": 1})
    return list(groups.values()) + others


def labelled(net):
    return bool(re.fullmatch(r"[A-Z][A-Z0-9_]*", net))


def orderings(device):
    yield device.nets
    if device.model in SWAPPED:
        first, second = SWAPPED[device.model]
        nets = list(device.nets)
        nets[first], nets[second] = nets[second], nets[first]
        yield tuple(nets)


def close(want, have):
    return have is not None and math.isclose(want, have, rel_tol=1e-6, abs_tol=1e-15)


def match(expected, found):
    """Pair each expected device with a found one of its model, sizes and nets. Upper-case expected nets are
    labels and must be found by name; lower-case ones stand for unlabelled nets, one for one. Returns the pairs,
    or raises AssertionError."""
    found = fingers_joined(found)
    if len(expected) != len(found):
        raise AssertionError(f"{len(expected)} devices expected, {len(found)} found")

    def unify(want, have, nets):
        if want.model != have.model or not all(close(value, have.params.get(key)) for key, value in
                                               want.params.items()):
            return None
        for order in orderings(have):
            mapping = dict(nets)
            for wanted, got in zip(want.nets, order):
                if labelled(wanted):
                    if wanted != got:
                        break
                elif wanted in mapping:
                    if mapping[wanted] != got:
                        break
                elif labelled(got) or got in mapping.values():
                    break
                else:
                    mapping[wanted] = got
            else:
                if len(want.nets) == len(order):
                    return mapping
        return None

    def search(index, used, nets):
        if index == len(expected):
            return []
        for at, have in enumerate(found):
            if at in used:
                continue
            mapping = unify(expected[index], have, nets)
            if mapping is not None:
                rest = search(index + 1, used | {at}, mapping)
                if rest is not None:
                    return [(expected[index], have)] + rest
        return None

    pairs = search(0, frozenset(), {})
    if pairs is None:
        raise AssertionError("no pairing of the expected devices with the extracted ones:\n  expected "
                             + "\n  expected ".join(map(str, expected)) + "\n  found "
                             + "\n  found ".join(map(str, found)))
    return pairs


def describe(device):
    """Model, nets and sizes, in um and um2."""
    units = {"w": (1e6, "u"), "l": (1e6, "u"), "ps": (1e6, "u"), "p": (1e6, "u"), "a": (1e12, "p"),
             "ng": (1, ""), "b": (1, "")}
    sizes = " ".join(f"{key}={value * units[key][0]:.6g}{units[key][1]}" for key, value in device.params.items()
                     if key in units)
    return f"{device.model} {' '.join(device.nets)} {sizes}"


# Shared builds

@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("primitives")
    print(f"drawing {len(primitives.CASES)} cases into {folder}")
    return primitives.build(folder), folder


@pytest.fixture(scope="module")
def sheet(cases):
    """Every case, every case at a limit and one faulty cell side by side in one layout, checked in one run of
    each deck; returns {cell: [violations]} and the rules declared."""
    written, folder = cases
    layout = db.Layout()
    layout.dbu = 0.001
    for gds, _, _ in written.values():
        layout.read(str(gds))
    for name, (kind, given) in INSIDE.items():
        primitives.MODULES[kind].draw(layout.create_cell(name), **given)
    fault = layout.create_cell(FAULT)
    fault.shapes(layout.layer(*layers.LAYERS["Metal1"])).insert(db.Box(0, 0, 100, 2000))

    top = layout.create_cell("sheet")
    places, x = {}, 0.0
    for name in list(written) + list(INSIDE) + [FAULT]:
        cell = layout.cell(name)
        box = cell.dbbox()
        shift = x - box.left
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(shift, -box.bottom))))
        places[name] = (x, 0.0, x + box.width(), box.height())
        x += box.width() + GAP
    gds = folder / "sheet.gds"
    layout.write(str(gds))

    declared, found = run_drc(gds, "sheet", folder)
    by_cell = {name: [] for name in places}
    for violation in found:
        owner = violation.cell if violation.cell in places else None
        if owner is None:
            middle = ((violation.box[0] + violation.box[2]) / 2, (violation.box[1] + violation.box[3]) / 2)
            owner = next((name for name, (x1, y1, x2, y2) in places.items()
                          if x1 - 1 <= middle[0] <= x2 + 1 and y1 - 1 <= middle[1] <= y2 + 1), "sheet")
        by_cell.setdefault(owner, []).append(violation)
    print(f"the decks declared {len(declared)} rules and found {len(found)} violations on the sheet")
    return by_cell, declared


def show(violations):
    for violation in violations:
        print(f"  {violation.rule} at {violation.box}: {violation.text[:120]}")


# DRC

@pytest.mark.parametrize("name", list(primitives.CASES) + list(INSIDE))
def test_drc_clean(sheet, name):
    by_cell, _ = sheet
    violations = by_cell[name]
    print(f"{name}: {len(violations)} violations")
    show(violations)
    assert violations == []


def test_drc_nothing_between_cells(sheet):
    by_cell, _ = sheet
    show(by_cell.get("sheet", []))
    assert by_cell.get("sheet", []) == []


def test_drc_finds_a_narrow_metal(sheet):
    by_cell, declared = sheet
    rules = {violation.rule for violation in by_cell[FAULT]}
    print(f"a Metal1 line 0.1 um wide breaks {sorted(rules)}")
    show(by_cell[FAULT])
    assert "M1.a" in declared
    assert rules == {"M1.a"}


def test_drc_report_must_be_readable(tmp_path):
    garbled = tmp_path / "garbled.lyrdb"
    garbled.write_text("<report-database><top-cell>sheet")
    with pytest.raises(pytest.fail.Exception):
        read_report(garbled, "sheet")
    with pytest.raises(pytest.fail.Exception):
        read_report(tmp_path / "missing.lyrdb", "sheet")


# LVS

@pytest.mark.parametrize("name", list(primitives.CASES))
def test_lvs_extracts_the_device(cases, name):
    written, folder = cases
    gds, spice, _ = written[name]
    expected = devices(spice.read_text())
    found = devices(run_lvs(gds, name, folder))
    pairs = match(expected, found)
    for want, have in pairs:
        print(f"{name}: expected {describe(want)}")
        print(f"{' ' * len(name)}  extracted {describe(have)}")


def test_match_refuses_a_wrong_size():
    expected = devices("XM1 D G S B sg13_lv_nmos w=8u l=0.13u ng=2")
    right = devices("M$1 S G D B sg13_lv_nmos L=0.13u W=4u\nM$2 D G S B sg13_lv_nmos L=0.13u W=4u")
    assert len(match(expected, right)) == 1
    for wrong in ("M$1 S G D B sg13_lv_nmos L=0.13u W=4u\nM$2 D G S B sg13_lv_nmos L=0.13u W=4.01u",
                  "M$1 S G D B sg13_lv_nmos L=0.13u W=4u\nM$2 D G S B sg13_lv_nmos L=0.14u W=4u",
                  "M$1 S G D B sg13_lv_nmos L=0.13u W=8u",
                  "M$1 S G D B sg13_lv_nmos L=0.13u W=4u\nM$2 D G S B sg13_lv_nmos L=0.13u W=4u\n"
                  "M$3 D G S B sg13_lv_nmos L=0.13u W=4u"):
        print(f"refused: {wrong.splitlines()}")
        with pytest.raises(AssertionError):
            match(expected, devices(wrong))


def test_match_refuses_wrong_nets():
    expected = devices("XR1 PLUS n1 sub rppd w=1u l=4u\nXR2 n1 MINUS sub rppd w=1u l=4u")
    assert len(match(expected, devices("R$1 PLUS \\$4 \\$1 rppd w=1u l=4u\nR$2 MINUS \\$4 \\$1 rppd w=1u l=4u"))) == 2
    for wrong in ("R$1 PLUS \\$4 \\$1 rppd w=1u l=4u\nR$2 MINUS \\$5 \\$1 rppd w=1u l=4u",
                  "R$1 PLUS MINUS \\$1 rppd w=1u l=4u\nR$2 MINUS PLUS \\$1 rppd w=1u l=4u",
                  "R$1 PLUS \\$4 \\$1 rppd w=1u l=4u\nR$2 MINUS \\$4 \\$2 rppd w=1u l=4u",
                  ""):
        print(f"refused: {wrong.splitlines()}")
        with pytest.raises(AssertionError):
            match(expected, devices(wrong))


def test_garbled_netlist_fails():
    for garbled in ("M$1 S G D B sg13_lv_nmos L=0.13x W=4u", "M$1 sg13_lv_nmos", "XC1 A B cap_cmim w=10u l"):
        print(f"refused: {garbled}")
        with pytest.raises(ValueError):
            devices(garbled)


# Ports

def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layers.LAYERS[name]))).merged()


@pytest.mark.parametrize("name", list(primitives.CASES))
def test_ports_lie_on_metal(name):
    kind, given = primitives.CASES[name]
    origin = (12.5, -7.5)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    ports = primitives.MODULES[kind].draw(cell, **given, origin=origin)
    box = cell.dbbox()
    print(f"{name} at {origin}: extent ({box.left:g}, {box.bottom:g}, {box.right:g}, {box.top:g}), ports {ports}")
    assert (round(box.left, 6), round(box.bottom, 6)) == origin
    expected = set(primitives.netlist(name).splitlines()[1].split()[2:])
    assert set(ports) == expected
    for port, (layer, (x1, y1, x2, y2)) in ports.items():
        shape = db.Region(db.Box(*(round(value / layout.dbu) for value in (x1, y1, x2, y2))))
        assert x1 < x2 and y1 < y2
        assert (shape - region(cell, layer)).is_empty(), f"{port} is not wholly on {layer}"


# Mirror order

def mirrored_about_centre(cell, name):
    shapes = region(cell, name)
    box = cell.bbox()
    flipped = shapes.transformed(db.Trans(db.Trans.M90, box.left + box.right, 0))
    return (shapes ^ flipped).is_empty()


@pytest.mark.parametrize("counts, symmetric", [((2, 4), True), ((4, 2), True), ((2, 6), True), ((1, 2), True),
                                               ((3, 2), True), ((1, 6), True), ((1, 4), False), ((3, 4), False),
                                               ((2, 3), False), ((3, 1), False)])
def test_mirror_order(counts, symmetric):
    n_ref, n_out = counts
    order = mirror.order(n_ref, n_out)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mirror")
    mirror.draw(cell, n_ref=n_ref, n_out=n_out)
    drawn = all(mirrored_about_centre(cell, name) for name in ("Activ", "GatPoly", "Cont"))
    print(f"n_ref {n_ref}, n_out {n_out}: {order}, diffusion and poly symmetric: {drawn}")
    assert order.count("REF") == n_ref and order.count("OUT") == n_out
    assert order[0] is None and order[-1] is None
    middle = [index for index, owner in enumerate(order) if owner == "REF"]
    assert middle == list(range(middle[0], middle[0] + n_ref))
    assert abs((middle[0] + middle[-1]) / 2 - (len(order) - 1) / 2) <= 0.5
    if symmetric:
        assert order == order[::-1]
    assert drawn == symmetric


# Arguments

LIMITS = [
    ("mos", {"fingers": 1}, None), ("mos", {"fingers": 0}, "at least 1"), ("mos", {"fingers": 2.5}, "whole"),
    ("mos", {"fingers": "2"}, "whole"), ("mos", {"w": 0.3}, None), ("mos", {"w": 0.295}, "at least"),
    ("mos", {"w": 0.0}, "positive"), ("mos", {"w": -4.0}, "positive"), ("mos", {"w": 4.001}, "grid"),
    ("mos", {"l": 0.13}, None), ("mos", {"l": 0.125}, "at least"), ("mos", {"l": 0.1325}, "grid"),
    ("mos", {"ends": "middle"}, "ends"), ("mos", {"ties": "both"}, "ties"), ("mos", {"bus": 0.155}, "at least"),
    ("mos", {"origin": (0.0025, 0.0)}, "grid"), ("mos", {"origin": 3.0}, "point"),
    ("mim", {"w": 1.14, "l": 1.145}, None), ("mim", {"w": 1.14, "l": 1.14}, "least area"),
    ("mim", {"w": 1.135, "l": 2.0}, "at least"), ("mim", {"w": 75.0, "l": 75.0}, None),
    ("mim", {"w": 75.0, "l": 75.005}, "greatest area"), ("mim", {"w": 1.14, "l": 4934.21}, None),
    ("mim", {"w": 1.14, "l": 4934.215}, "greatest area"), ("mim", {"w": 0.0}, "positive"),
    ("mim", {"l": -10.0}, "positive"), ("mim", {"w": 10.001}, "grid"), ("mim", {"w": float("nan")}, "number"),
    ("resistor", {"w": 0.5}, None), ("resistor", {"w": 0.495}, "at least"), ("resistor", {"l": 0.5}, None),
    ("resistor", {"l": 0.495}, "at least"), ("resistor", {"l": 1.0, "segments": 2}, None),
    ("resistor", {"l": 0.99, "segments": 2}, "at least"), ("resistor", {"l": 5.005, "segments": 2}, "split"),
    ("resistor", {"segments": 0}, "at least 1"), ("resistor", {"segments": 1.5}, "whole"),
    ("resistor", {"segments": 2, "space": 0.22}, None), ("resistor", {"segments": 2, "space": 0.215}, "at least"),
    ("resistor", {"l": 0.0}, "positive"),
    ("tap", {"width": 0.3, "length": 0.41}, None), ("tap", {"width": 0.3, "length": 0.4}, "area"),
    ("tap", {"width": 0.295}, "at least"), ("tap", {"length": -1.0}, "positive"), ("tap", {"kind": "ptap2"}, "kind"),
    ("tap", {"kind": "ntap1", "width": 0.41, "length": 0.3}, None),
    ("tap", {"kind": "ntap1", "width": 0.4, "length": 0.3}, "area"),
    ("mirror", {"n_ref": 1, "n_out": 1}, None), ("mirror", {"n_ref": 0}, "at least 1"),
    ("mirror", {"n_out": 1.5}, "whole"), ("mirror", {"dummies": 0}, "at least 1"), ("mirror", {"w": 0.295}, "at least"),
    ("mirror", {"l": 0.125}, "at least"), ("mirror", {"ties": "sides"}, "ties"),
]


@pytest.mark.parametrize("kind, given, complaint", LIMITS)
def test_limits(kind, given, complaint):
    layout = db.Layout()
    cell = layout.create_cell("limit")
    function = primitives.MODULES[kind].draw
    if complaint is None:
        ports = function(cell, **given)
        print(f"{kind} {given}: drawn, ports {sorted(ports)}")
        assert ports
        return
    with pytest.raises(drawing.SizeError, match=complaint) as raised:
        function(cell, **given)
    print(f"{kind} {given}: {raised.value}")
    assert isinstance(raised.value, ValueError)


def test_limits_are_the_kits():
    side, least, greatest = mim.limits()
    print(f"MIM side {side} um, area {least} to {greatest} um2; rppd width {layers.rule('Rppd_a')} um; "
          f"finger width {mos.least_width()} um; tie side {tap.least_side()} um; "
          f"bars {resistor.least_space()} um apart")
    assert (side, least, greatest) == (layers.rule("Mim_a"), layers.rule("Mim_f"), layers.rule("Mim_g"))
    assert mos.least_width() == pytest.approx(layers.rule("Cnt_a") + 2 * layers.rule("Cnt_c"))
