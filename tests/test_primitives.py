# Device primitives: their ports, the mirror's order and their size limits. The kit's DRC, LVS and extraction
# of every case run in signoff/primitives.toml.

import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import primitives  # noqa: E402

from emmcoil import stack  # noqa: E402
from emmcoil.checks import latchup  # noqa: E402
from emmcoil.draw import drawing, layers, mim, mirror, mos, resistor, tap, via  # noqa: E402


# Ports

def region(cell, name):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layers.LAYERS[name]))).merged()


# The ports that each generator returns
GENERATOR_PORTS = {"mos": {"D", "G", "S", "B"}, "mirror": {"D_REF", "D_OUT", "G", "S", "B"}, "mim": {"PLUS", "MINUS"},
                   "resistor": {"PLUS", "MINUS"}, "tap": {"TIE"}, "via": {"BOTTOM", "TOP"}}


def on_metal(cell, ports):
    for port, (layer, (x1, y1, x2, y2)) in ports.items():
        shape = db.Region(db.Box(*(round(value / cell.layout().dbu) for value in (x1, y1, x2, y2))))
        assert x1 < x2 and y1 < y2
        assert (shape - region(cell, layer)).is_empty(), f"{port} is not wholly on {layer}"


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
    expected = GENERATOR_PORTS[kind] - ({"B"} if given.get("ties") is False else set())
    assert set(ports) == expected
    on_metal(cell, ports)


@pytest.mark.parametrize("name", list(primitives.CASES))
def test_case_labels_its_netlist_ports(name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    labelled = primitives.draw(name, cell)
    ports = primitives.ports_of(primitives.netlist(name))
    print(f"{name}: labelled {sorted(labelled)}, netlist ports {ports}")
    assert sorted(labelled) == sorted(ports)
    on_metal(cell, labelled)
    texts = set()
    for layer in primitives.TEXTS.values():
        texts |= {shape.text.string for shape in cell.shapes(layout.layer(*layers.LAYERS[layer])).each()
                  if shape.is_text()}
    assert texts == set(ports)


def test_cases_stand_at_both_ends():
    """Each generator has a case at its defaults, and one at each end of every size that it takes."""
    names = primitives.CASES
    for kind in primitives.MODULES:
        assert any(given == {} or given == {"kind": "ntap1"} for k, given in names.values() if k == kind), kind
    most, widest, longest = mos.greatest()
    assert primitives.CASES["mos_greatest"][1] == {"fingers": most, "w": widest, "l": longest,
                                                          "bus": drawing.WIDEST}
    assert primitives.CASES["mos_least"][1] == {"fingers": 1, "w": round(mos.least_width(), 6), "l": layers.rule("Gat_a"),
                                                "bus": layers.rule("M1_a")}
    assert primitives.CASES["resistor_greatest"][1] == {"w": drawing.WIDEST, "l": drawing.LONGEST,
                                                        "segments": resistor.most_bars(), "space": drawing.WIDEST}
    assert primitives.CASES["resistor_least_space"][1]["space"] == resistor.least_space()
    assert primitives.CASES["mirror_greatest"][1] == {"n_ref": most, "n_out": most, "dummies": most // 2,
                                                      "w": widest, "l": longest, "bus": drawing.WIDEST}
    assert primitives.CASES["via_least"][1] == {"width": via.least_side(), "length": via.least_side()}
    assert primitives.CASES["ptap_least"][1]["width"] == pytest.approx(tap.least_side())
    side, least, greatest = mim.limits()
    assert primitives.CASES["mim_greatest"][1]["w"] * primitives.CASES["mim_greatest"][1]["l"] == greatest


def test_netlist_of_a_tie_holds_its_partner():
    text = primitives.netlist("ptap_default")
    print(text)
    assert primitives.ports_of(text) == ["TIE", "D", "G", "S"]
    assert "XM1 D G S TIE sg13_lv_nmos w=1u l=0.13u ng=1" in text
    text = primitives.netlist("via_greatest")
    print(text)
    assert "XR1 PLUS MINUS sub rppd w=0.5u l=5u ps=0 b=0" in text


def test_unknown_case_is_refused(tmp_path):
    import subprocess
    result = subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "primitives.py"), str(tmp_path),
                             "nosuchcase"], capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0 and "no case nosuchcase" in result.stderr
    assert not list(tmp_path.iterdir())


# Resistor ends

# Pads of an rppd 0.5 um wide in bars 1 um long and 0.5 um apart, drawn at (10, 20). The 0.2 um margin and the
# 0.43 um head put the first bar's foot at (10.2, 20.63), and each 0.21 um pad starts 0.2 um past its bar.
BOTTOM, TOP = (20.22, 20.43), (21.83, 22.04)


def pad(left, end):
    return (left, end[0], left + 0.5, end[1])


@pytest.mark.parametrize("segments, plus, minus", [
    (1, pad(10.2, BOTTOM), pad(10.2, TOP)),
    (2, pad(10.2, BOTTOM), pad(11.2, BOTTOM)),
    (3, pad(10.2, BOTTOM), pad(12.2, TOP)),
    (4, pad(10.2, BOTTOM), pad(13.2, BOTTOM)),
])
def test_resistor_ends_are_the_free_pads(segments, plus, minus):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("resistor")
    ports = resistor.draw(cell, w=0.5, l=float(segments), segments=segments, space=0.5, origin=(10.0, 20.0))
    print(f"{segments} bars: PLUS {ports['PLUS']}, MINUS {ports['MINUS']}")
    assert ports["PLUS"] == ("Metal1", pytest.approx(plus))
    assert ports["MINUS"] == ("Metal1", pytest.approx(minus))

    # Check that no link joins a port to the next bar
    metal = region(cell, "Metal1")
    for port, (layer, box) in ports.items():
        shape = db.Region(db.Box(*(round(value / layout.dbu) for value in box)))
        piece = metal.interacting(shape)
        assert (piece ^ shape).is_empty(), f"{port} at {box} is not a free pad"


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


# Latch-up: every part of a device's N+Activ within the kit's LU.b reach of its ties

def drawn(name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    primitives.draw(name, cell)
    return layout, cell


@pytest.mark.parametrize("name", list(primitives.CASES))
def test_case_keeps_nplus_within_reach_of_a_tie(name):
    layout, cell = drawn(name)
    far = latchup.far_from_ties(cell)
    print(f"{name}: N+Activ out of reach {far}")
    assert far == []


def ties_of(cell):
    """The Activ of each substrate tie, left to right."""
    ties = (region(cell, "Activ") & region(cell, "pSD")).merged()
    return sorted((box.left, box.right) for box in (polygon.bbox() for polygon in ties.each()))


@pytest.mark.parametrize("name", ["mos_greatest", "mirror_greatest"])
def test_ties_within_a_long_row_stand_symmetric_and_are_joined(name):
    layout, cell = drawn(name)
    ties = ties_of(cell)
    print(f"{name}: {len(ties)} ties at {[(a / 1000, b / 1000) for a, b in ties]}")
    assert len(ties) > 2
    centre = ties[0][0] + ties[-1][1]
    assert sorted((centre - b, centre - a) for a, b in ties) == ties
    # Each tie's Metal1 holds a Via1 under the one Metal2 strip, which the side ties share.
    strip = region(cell, "Metal2")
    assert strip.count() == 1
    cuts = region(cell, "Via1") & strip
    metal = region(cell, "Metal1")
    for tie in (region(cell, "Activ") & region(cell, "pSD")).merged().each():
        piece = metal.interacting(db.Region(tie))
        assert not (piece & cuts).is_empty(), f"the tie at {tie.bbox()} is not joined"


def test_short_rows_and_untied_rows_get_no_tie_within():
    for name in ("mos_default", "mirror_default", "mos_other", "mirror_other"):
        layout, cell = drawn(name)
        assert region(cell, "Metal2").is_empty(), name
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("untied")
    mos.draw(cell, fingers=100, w=10.0, l=10.0, ties=False)
    assert region(cell, "pSD").is_empty() and region(cell, "Metal2").is_empty()


# Two pairs of fingers 4.5 um long make a run 19.9 um long: three columns and two fingers each, less the column that
# they share.
PAIRS = mos.units("M", 4)


def test_run_width_matches_a_hand_calculation():
    rule = mos._rules()
    column = rule["column"]
    assert column == pytest.approx(layers.rule("Cnt_a") + 2 * layers.rule("Cnt_f"))
    assert mos._stretch(PAIRS, 0, 2, 4.5, rule, (0.0, 0.0)) == pytest.approx(4 * 4.5 + 5 * column)
    assert 4 * 4.5 + 5 * column == pytest.approx(19.9)


@pytest.mark.parametrize("margins, breaks", [((10.05, 10.05), []), ((10.05, 10.055), [1]),
                                             ((10.055, 10.05), [1])])
def test_row_just_past_the_reach_gets_a_tie(margins, breaks):
    # Side ties 10.05 um off each end of the 19.9 um run reach its middle at exactly 20 um.
    assert mos.tie_breaks(PAIRS, 4.5, mos._rules(), margins, 20.0) == breaks


@pytest.mark.parametrize("margins", [(1.0, 3.0), (3.0, 1.0)])
def test_ties_mirror_with_the_margins(margins):
    sequence = mos.units("M", 40)
    rule = mos._rules()
    breaks = mos.tie_breaks(sequence, 4.5, rule, margins, 20.0)
    swapped = mos.tie_breaks(sequence, 4.5, rule, margins[::-1], 20.0)
    print(margins, breaks, swapped)
    assert breaks and swapped == sorted(len(sequence) - k for k in breaks)
    edges = [0] + breaks + [len(sequence)]
    assert all(mos._stretch(sequence, a, b, 4.5, rule, margins) <= 40.0 for a, b in zip(edges, edges[1:]))


def test_unit_beyond_the_reach_is_refused():
    with pytest.raises(drawing.SizeError, match="longer than twice"):
        mos.tie_breaks(mos.units("M", 4), 10.0, mos._rules(), (1.0, 1.0), 5.0)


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
    # The greatest sizes, and one step past each
    ("mos", {"fingers": 100, "w": 10.0, "l": 10.0, "bus": 10.0}, None), ("mos", {"fingers": 101}, "at most 100"),
    ("mos", {"w": 10.005}, "at most 10"), ("mos", {"l": 10.005}, "at most 10"), ("mos", {"bus": 10.005}, "at most 10"),
    ("resistor", {"w": 10.0, "l": 1000.0, "segments": 100, "space": 10.0}, None),
    ("resistor", {"w": 10.005}, "at most 10"), ("resistor", {"l": 1000.005}, "at most 1000"),
    ("resistor", {"l": 101.0, "segments": 101}, "at most 100"), ("resistor", {"segments": 2, "space": 10.005}, "at most"),
    ("tap", {"width": 10.0, "length": 1000.0}, None), ("tap", {"width": 1000.0, "length": 10.0}, None),
    ("tap", {"length": 1000.005}, "at most 1000"), ("tap", {"width": 10.005, "length": 10.005}, "strip"),
    ("tap", {"kind": "ntap1", "width": 10.0, "length": 1000.0}, None),
    ("mirror", {"n_ref": 100, "n_out": 100, "dummies": 50, "w": 10.0, "l": 10.0, "bus": 10.0}, None),
    ("mirror", {"n_ref": 101}, "at most 100"), ("mirror", {"n_out": 101}, "at most 100"),
    ("mirror", {"dummies": 51}, "at most 50"), ("mirror", {"w": 10.005}, "at most"), ("mirror", {"l": 10.005}, "at most"),
    ("mirror", {"bus": 10.005}, "at most"),
    # Via stacks: least and greatest sides, and the metals that they join
    ("via", {"width": 2.0, "length": 2.0}, None), ("via", {"width": 1.995}, "at least 2"),
    ("via", {"width": 10.0, "length": 1000.0}, None), ("via", {"length": 1000.005}, "at most 1000"),
    ("via", {"width": 10.005, "length": 10.005}, "strip"), ("via", {"width": 0.0}, "positive"),
    ("via", {"width": 5.0025}, "grid"), ("via", {"lowest": "Metal2", "highest": "Metal3", "width": 0.5,
                                                 "length": 0.5}, None),
    ("via", {"lowest": "TopMetal2", "highest": "Metal1"}, "no via stack"),
    ("via", {"lowest": "Metal1", "highest": "Metal1"}, "no via stack"), ("via", {"highest": "Metal6"}, "no via stack"),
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
    # The kit's device table gives nmos_maxNG = 100, nmos_maxW = nmos_maxL = 10u and rppd_maxB = 100
    print(f"nmos at most {mos.greatest()}; rppd at most {resistor.most_bars()} bars; stack side {via.least_side()} um")
    assert mos.greatest() == (100, 10.0, 10.0)
    assert resistor.most_bars() == 100
    # From Metal1 to TopMetal2 the bound is TopMetal2's least width, 2 um (TM2_a); TopVia2 with its enclosures
    # needs 0.9 + 2 * 0.5 = 1.9 um (TV2_a, TV2_c, TV2_d). From Metal2 to Metal3 it is a Via2 cut in its enclosure.
    assert via.least_side() == 2.0 == layers.rule("TM2_a")
    assert via.least_side("Metal2", "Metal3") == pytest.approx(layers.rule("Vn_a") + 2 * layers.rule("Vn_c1"))


@pytest.mark.parametrize("entry, text, complaint", [("nmos_maxW", "10u", None), ("rppd_maxL", "1m", None),
                                                     ("nmos_maxNG", "100", None), ("nmos_maxW", "ten", "not a number"),
                                                     ("nmos_maxW", "", "not a number"), ("nokey", None, "no entry")])
def test_device_table_entries(monkeypatch, entry, text, complaint):
    table = {} if text is None else {entry: text}
    monkeypatch.setattr(layers, "devices", lambda: table)
    if complaint is None:
        value = layers.device(entry)
        print(f"{entry} = {text!r}: {value} um")
        assert value == {"10u": 10.0, "1m": 1000.0, "100": 100.0}[text]
        return
    with pytest.raises(stack.StackError, match=complaint) as raised:
        layers.device(entry)
    print(f"{entry} = {text!r}: {raised.value}")
