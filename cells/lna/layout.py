# LNA layout

import argparse
import dataclasses
import json
from pathlib import Path

import klayout.db as db

from emmcoil import placement, stack
from emmcoil.segments import Layer, Segment
from emmcoil.draw import layers, mim, mos, resistor, tap, via
from emmcoil.draw.drawing import Drawing

HERE = Path(__file__).resolve().parent
SPIRALS = ("lg", "ls", "ld", "lp")
DBU = 0.001

# Rows of fingers, 4 um by 0.13 um as in the schematic
FINGER = 4.0
LENGTH = 0.13
BUS = 2.0

# Heights of the device band, under every spiral's ring
M1_Y = -216.0
M2_Y = -236.0
BIAS_Y = -300.0
VSS_BUS = (-266.0, -262.0)
# CS sits just right of ld's VDD lead, so that the tank node dout reaches it in a short run
CS_X = 745.0
IREF_X = 410.0
N3_X = 415.0
EDGE = {"left": -420.0, "right": 1200.0, "bottom": -345.0}

# Ring ties: x offset of each spiral's tie from its centre, clear of its leads and of the routes below
TIE_OFFSET = {"XLPI": 60.0, "XLG": -40.0, "XLS": -60.0, "XLD": -60.0, "XLPO": -60.0}


class Block:
    """Boxes, stacks and routes of the block in um, and the routes' record."""

    def __init__(self, cell, kit):
        self.cell = cell
        self.layout = cell.layout()
        self.kit = kit
        self.routes = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        shape = db.Box(*(round(value / DBU) for value in (x1, y1, x2, y2)))
        self.cell.shapes(self.layout.layer(*layers.LAYERS[layer])).insert(shape)
        return (x1, y1, x2, y2)

    def stack(self, box, lowest, highest):
        for name, shapes in via.ladder(box, lowest, highest).items():
            for shape in shapes:
                self.box(name, *shape)
        return box

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layers.LAYERS[f"{layer}.text"])).insert(
            db.Text(text, round(x / DBU), round(y / DBU)))

    def route(self, name, net, layer, width, points, lead=None):
        """A Manhattan run of `width` um through points, each bend filled. A run that `lead` (instance, port)
        names is recorded as segments along its centre line, as a spiral records its turns, from that
        spiral's lead outward; the extraction puts its inductance in series with that lead."""
        half = width / 2
        conductor = self.kit.conductor(layer)
        metal = Layer(layer, width, conductor.thickness, conductor.bottom)
        segments = []
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if (x1 != x2 and y1 != y2) or (x1, y1) == (x2, y2):
                raise ValueError(f"route {name} runs off the axes or not at all from {(x1, y1)} to {(x2, y2)}")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
            segments.append(dataclasses.asdict(Segment("route", (x1, y1), (x2, y2), (metal,))))
        if lead is not None:
            instance, port = lead
            self.routes.append({"name": name, "net": net, "lead": {"instance": instance, "port": port},
                                "segments": segments})

    def join(self, head, x1, x2, reach, box, highest):
        """A Metal1 strap from a resistor's head to `reach` um, and a stack from Metal1 up to `highest` on `box`."""
        self.box("Metal1", x1, min(head[1], reach), x2, max(head[3], reach))
        self.stack(box, "Metal1", highest)

    def place(self, module, origin, **arguments):
        return module.draw(self.cell, origin=origin, **arguments)

    def row(self, sequence, origin, ties=False):
        drawing = Drawing()
        ports = mos.row(drawing, sequence, FINGER, LENGTH, "top", ties, BUS)
        return drawing.place(self.cell, origin, ports)


def load_spirals(layout, build_dir):
    """Copy each spiral cell from build/gds into the layout."""
    for name in SPIRALS:
        source = db.Layout()
        source.read(str(Path(build_dir) / "gds" / f"{name}.gds"))
        target = layout.create_cell(name)
        target.copy_tree(source.cell(name))


def spiral_frame(layout, build_dir, floorplan):
    """Each placed spiral's leads and ring bottom in the block, by instance name."""
    frames = {}
    for name, cell, trans in placement.read_floorplan(floorplan):
        found = layout.cell(cell)
        texts = {}
        for layer in ("TopMetal2.text",):
            index = layout.find_layer(*layers.LAYERS[layer])
            for shape in found.shapes(index).each():
                if shape.is_text():
                    point = trans * db.DPoint(shape.text.x * DBU, shape.text.y * DBU)
                    texts[shape.text.string] = (round(point.x, 3), round(point.y, 3))
        metal = db.Region(found.begin_shapes_rec(layout.find_layer(*layers.LAYERS["Metal1"]))).bbox()
        top_metal = db.Region(found.begin_shapes_rec(layout.find_layer(*layers.LAYERS["TopMetal2"]))).bbox()
        ring = (trans * db.DBox(metal.left * DBU, metal.bottom * DBU, metal.right * DBU, metal.top * DBU))
        leads = (trans * db.DBox(top_metal.left * DBU, top_metal.bottom * DBU, top_metal.right * DBU,
                                 top_metal.top * DBU)).bottom
        frames[name] = {"cell": cell, "centre": (trans.disp.x, trans.disp.y), "ring": ring, "lead_end": leads,
                        "LA": texts["LA"][0], "LB": texts["LB"][0]}
    return frames


def draw(cell, build_dir, floorplan):
    layout = cell.layout()
    block = Block(cell, stack.cached(build_dir))
    rows = placement.read_floorplan(floorplan)
    placement.place(layout, cell, rows)
    frame = spiral_frame(layout, build_dir, floorplan)
    lead = {name: {"LA": frame[name]["LA"], "LB": frame[name]["LB"]} for name in frame}
    end = {name: frame[name]["lead_end"] for name in frame}
    widths = {"XLG": 12.0, "XLS": 24.0, "XLD": 16.0, "XLPI": 10.0, "XLPO": 10.0}

    # VSS bus and ring ties
    vss_low, vss_high = VSS_BUS
    block.box("Metal1", EDGE["left"] + 10, vss_low, EDGE["right"] - 10, vss_high)
    for name, item in frame.items():
        x = item["centre"][0] + TIE_OFFSET[name]
        block.box("Metal1", x - 1.5, vss_low, x + 1.5, item["ring"].bottom + 1.0)

    # Input: RFIN pin, its suppressor and bleed, and CIN
    rfin_x = lead["XLPI"]["LA"]
    pin_x = lead["XLPI"]["LB"]
    block.route("rfin_lead", "RFIN", "TopMetal2", 10.0, [(rfin_x, end["XLPI"]), (rfin_x, -135.0)], ("XLPI", "LA"))
    block.stack((rfin_x - 5, -140.0, rfin_x + 5, -130.0), "TopMetal1", "TopMetal2")
    block.route("rfin", "RFIN", "TopMetal1", 10.0, [(rfin_x, -135.0), (EDGE["left"] + 5, -135.0)], ("XLPI", "LA"))
    block.stack((EDGE["left"], -140.0, EDGE["left"] + 10, -130.0), "TopMetal1", "TopMetal2")
    block.label("TopMetal2", "RFIN", EDGE["left"] + 5, -135.0)
    block.box("TopMetal1", -362.0, -200.0, -352.0, -130.0)

    rsi = block.place(resistor, (-330.0, -222.0), w=10.0, l=1.0)
    rbi = block.place(resistor, (-352.0, -242.0), w=1.0, l=4.0)
    spine = (-358.0, -356.0)
    block.box("Metal1", spine[0], rbi["PLUS"][1][1], spine[1], -196.0)
    block.stack((spine[0] - 1.0, -200.0, spine[1] + 1.0, -196.0), "Metal1", "TopMetal1")
    for ports in (rsi, rbi):
        x1, y1, x2, y2 = ports["PLUS"][1]
        block.box("Metal1", spine[0], y1, x2, y2)
    x1, y1, x2, y2 = rbi["MINUS"][1]
    block.box("Metal1", x1, y1, x2 + 3.0, y2)
    block.box("Metal1", x2 + 1.0, vss_low, x2 + 3.0, y2)
    x1, y1, x2, y2 = rsi["MINUS"][1]
    block.box("Metal1", x1, y1, pin_x + 3.0, y2)
    block.stack((pin_x - 3.0, y1 - 1.0, pin_x + 3.0, y1 + 1.0), "Metal1", "TopMetal2")

    cin = block.place(mim, (-222.0, -247.0), w=50.0, l=50.0)
    block.route("pin", "pin", "TopMetal2", 10.0, [(pin_x, end["XLPI"]), (pin_x, -236.0), (-228.0, -236.0)],
                ("XLPI", "LB"))
    plate = cin["PLUS"][1]
    block.box("TopMetal1", -233.0, -241.0, plate[0] + 1.0, -231.0)
    block.stack((-233.0, -241.0, -225.0, -231.0), "TopMetal1", "TopMetal2")

    # a1: CIN's bottom plate to lg's LA, under g1
    bottom = cin["MINUS"][1]
    a1_x = lead["XLG"]["LA"]
    block.box("Metal5", bottom[2] - 5.0, bottom[3] - 0.5, -150.0, -176.0)
    block.stack((-160.0, -186.0, -150.0, -176.0), "Metal5", "TopMetal1")
    block.route("a1_lead", "a1", "TopMetal2", 12.0, [(a1_x, end["XLG"]), (a1_x, -181.0)], ("XLG", "LA"))
    block.stack((a1_x - 6.0, -186.0, a1_x + 6.0, -176.0), "TopMetal1", "TopMetal2")
    block.route("a1", "a1", "TopMetal1", 10.0, [(a1_x, -181.0), (-155.0, -181.0)], ("XLG", "LA"))

    # M1 and M3 side by side with dummies, M2 under M1, substrate ties on both sides
    m1 = block.row([mos.dummy()] + mos.units("M1", 28) + [mos.dummy()], (382.0, M1_Y))
    m3 = block.row([mos.dummy()] + mos.units("M3", 1) + [mos.dummy()], (400.36, M1_Y))
    m2 = block.row(mos.units("M2", 36), (386.0, M2_Y))
    for x in (374.0, 408.0):
        block.place(tap, (x, M2_Y), width=2.0, length=M1_Y + 9.0 - M2_Y)
        block.box("Metal1", x, vss_low, x + 2.0, M2_Y + 1.0)

    # s1: ls's LA to M1's sources, and CEX across M1's gate and source
    s1_x = lead["XLS"]["LA"]
    source = m1["S"][1]
    block.stack((source[0], source[1], source[2], source[3] + 3.0), "Metal1", "TopMetal2")
    # Keep s1 5 um off the VSS lead below the lead ends, where both run on past 50 um (TM2.bR)
    block.route("s1", "s1", "TopMetal2", 20.0, [(s1_x + 2.0, end["XLS"]), (s1_x + 2.0, -199.0)], ("XLS", "LA"))
    block.box("TopMetal2", s1_x - 8.0, source[1], source[2], -199.0)
    cex = block.place(mim, (315.0, -205.0), w=11.75, l=11.75)
    plate = cex["MINUS"][1]
    block.box("Metal5", plate[2] - 1.0, -200.0, s1_x - 2.0, -194.0)
    block.stack((s1_x - 7.0, -200.0, s1_x - 2.0, -194.0), "Metal5", "TopMetal2")
    plate = cex["PLUS"][1]
    block.box("TopMetal1", 316.0, -224.0, 326.0, plate[1] + 1.0)

    # VSS: ls's LB straight down to the pin, joined to the bus on the way
    vss_x = lead["XLS"]["LB"]
    block.route("ls_vss", "VSS", "TopMetal2", widths["XLS"], [(vss_x, end["XLS"]), (vss_x, EDGE["bottom"] + 12.0)],
                ("XLS", "LB"))
    block.stack((vss_x - 12.0, vss_low, vss_x + 12.0, vss_high), "Metal1", "TopMetal2")
    block.label("TopMetal2", "VSS", vss_x, EDGE["bottom"] + 5.0)

    # g1: lg's LB to M1's gate, with RB from IREF
    g1_x = lead["XLG"]["LB"]
    gate = m1["G"][1]
    block.box("Metal1", 378.0, -224.0, gate[2], gate[3])
    block.stack((378.0, -224.0, gate[2], -214.0), "Metal1", "TopMetal1")
    block.route("g1", "g1", "TopMetal2", 10.0, [(g1_x, end["XLG"]), (g1_x, -219.0), (324.0, -219.0)], ("XLG", "LB"))
    block.stack((319.0, -224.0, 329.0, -214.0), "TopMetal1", "TopMetal2")
    block.route("g1_under_vss", "g1", "TopMetal1", 10.0, [(324.0, -219.0), (377.0, -219.0)], ("XLG", "LB"))
    rb = block.place(resistor, (365.0, -252.0), w=0.5, l=20.0)
    block.join(rb["MINUS"][1], 364.5, 366.5, -222.0, (364.5, -226.0, 366.5, -222.0), "TopMetal1")
    block.join(rb["PLUS"][1], 364.5, 366.5, -256.5, (364.5, -256.5, 366.5, -254.5), "Metal3")
    block.box("Metal3", 364.5, -256.5, IREF_X + 1.0, -254.5)
    block.stack((IREF_X - 1.0, -256.5, IREF_X + 1.0, -254.5), "Metal2", "Metal3")

    # d1: M1's drains straight down to M2's sources
    drain = m1["D:M1"][1]
    block.box("Metal1", 386.65, m2["S"][1][1], drain[2], drain[3])

    # M3: gate and drain out under the row, source to the right tie
    gate = m3["G"][1]
    block.box("Metal1", gate[0], -219.0, gate[2], gate[3])
    block.box("Metal1", 399.0, -221.0, 401.0, -218.5)
    block.stack((399.0, -221.0, 401.0, -219.0), "Metal1", "Metal2")
    block.box("Metal2", 399.0, -221.0, IREF_X + 1.0, -219.0)
    drain = m3["D:M3"][1]
    block.box("Metal1", 401.5, -218.0, 402.5, drain[1])
    block.stack((401.5, -218.0, 402.5, -216.5), "Metal1", "Metal2")
    block.box("Metal2", 401.5, -218.0, N3_X + 1.0, -216.5)
    source = m3["S"][1]
    block.box("Metal1", 402.0, -209.1, 410.0, source[3])

    # dout: M2's drains to ld's LB, to CP and on to CS
    drain = m2["D:M2"][1]
    block.box("Metal1", drain[0], -248.0, drain[2], drain[3])
    block.stack((drain[0], -248.0, drain[2], -238.0), "Metal1", "TopMetal2")
    dout_x = lead["XLD"]["LB"]
    block.route("dout", "dout", "TopMetal2", widths["XLD"],
                [(dout_x, end["XLD"]), (dout_x, -190.0), (690.0, -190.0), (690.0, -243.0), (drain[0], -243.0)],
                ("XLD", "LB"))
    block.stack((682.0, -205.0, 698.0, -195.0), "TopMetal1", "TopMetal2")
    block.route("dout_cs", "dout", "TopMetal1", 10.0, [(CS_X + 5.0, -200.0), (690.0, -200.0)], ("XLPO", "LB"))

    # VDD: ld's LA down to the pin, with CP from dout
    vdd_x = lead["XLD"]["LA"]
    block.route("vdd", "VDD", "TopMetal2", widths["XLD"], [(vdd_x, end["XLD"]), (vdd_x, EDGE["bottom"] + 8.0)],
                ("XLD", "LA"))
    block.label("TopMetal2", "VDD", vdd_x, EDGE["bottom"] + 5.0)
    cp = block.place(mim, (706.0, -225.0), w=2.5, l=2.5)
    plate = cp["MINUS"][1]
    block.box("Metal5", plate[0] + 1.0, plate[1], vdd_x - 4.0, plate[3])
    block.stack((vdd_x - 8.0, plate[1] - 0.5, vdd_x - 4.0, plate[3] + 0.5), "Metal5", "TopMetal2")
    plate = cp["PLUS"][1]
    block.box("TopMetal1", 694.0, plate[1], plate[2], plate[3] + 0.5)
    block.stack((692.0, plate[1] - 1.0, 697.0, plate[3] + 1.5), "TopMetal1", "TopMetal2")

    # Output: CS, the suppressor and bleed, and RFOUT
    cs = block.place(mim, (CS_X, -215.0), w=15.2, l=15.2)
    plate = cs["MINUS"][1]
    block.box("Metal5", plate[2] - 1.0, -212.0, CS_X + 35.0, -202.0)
    block.stack((CS_X + 25.0, -212.0, CS_X + 35.0, -202.0), "Metal5", "TopMetal2")
    pout_x = lead["XLPO"]["LB"]
    rfout_x = lead["XLPO"]["LA"]
    block.route("pout", "pout", "TopMetal2", 10.0, [(pout_x, end["XLPO"]), (pout_x, -207.0), (CS_X + 30.0, -207.0)],
                ("XLPO", "LB"))
    block.box("TopMetal2", pout_x - 5.0, -236.0, pout_x + 5.0, -207.0)
    block.route("rfout", "RFOUT", "TopMetal2", 10.0,
                [(rfout_x, end["XLPO"]), (rfout_x, -135.0), (EDGE["right"] - 5.0, -135.0)], ("XLPO", "LA"))
    block.label("TopMetal2", "RFOUT", EDGE["right"] - 5.0, -135.0)
    block.box("TopMetal2", 1108.0, -199.0, 1118.0, -130.0)
    rso = block.place(resistor, (1095.0, -235.0), w=10.0, l=1.0)
    rbo = block.place(resistor, (1118.0, -252.0), w=1.0, l=8.5)
    spine = (1112.0, 1114.0)
    block.box("Metal1", spine[0], rbo["PLUS"][1][1], spine[1], -197.0)
    block.stack((spine[0] - 1.0, -199.0, spine[1] + 1.0, -195.0), "Metal1", "TopMetal2")
    x1, y1, x2, y2 = rso["PLUS"][1]
    block.box("Metal1", x1, y1, spine[1], y2)
    x1, y1, x2, y2 = rbo["PLUS"][1]
    block.box("Metal1", spine[0], y1, x2, y2)
    x1, y1, x2, y2 = rbo["MINUS"][1]
    block.box("Metal1", x1, y1, x2 + 4.0, y2)
    block.box("Metal1", x2 + 2.0, vss_low, x2 + 4.0, y2)
    x1, y1, x2, y2 = rso["MINUS"][1]
    block.box("Metal1", pout_x - 3.0, y1, x2, y2)
    block.stack((pout_x - 3.0, y1 - 1.0, pout_x + 3.0, y1 + 1.0), "Metal1", "TopMetal2")

    # Bias: M4, M5, M6, RV and CV under the VSS bus
    bias(block, m2, vss_low, vdd_x)

    # Write the route record
    return block


def bias(block, m2, vss_low, vdd_x):
    """The reference branch and the cascode bias under the VSS bus, with RV and CV from VDD."""
    low = -290.0
    m4 = block.place(mos, (430.0, low), fingers=1, w=5.14, l=LENGTH, ties=False)
    m6 = block.place(mos, (440.0, low), fingers=1, w=1.0, l=LENGTH, ties=False)
    m5 = block.place(mos, (450.0, low), fingers=1, w=1.0, l=LENGTH, ties=False)
    block.place(tap, (426.0, -298.0), width=30.0, length=2.0)
    block.box("Metal1", 452.0, -296.0, 455.0, -262.0)
    source = m5["S"][1]
    block.box("Metal1", source[0], source[1], source[2], -282.0)
    block.box("Metal1", source[0], -282.0, 455.0, -280.0)

    # vcas: M2's gate down on Metal2, along Metal3 to M4, M6, RV and CV
    gate = m2["G"][1]
    block.box("Metal1", 383.5, gate[1], gate[2], gate[3])
    block.stack((383.5, gate[1], 385.5, gate[1] + 2.0), "Metal1", "Metal2")
    block.box("Metal2", 383.5, -291.0, 385.5, gate[1] + 2.0)
    block.stack((383.5, -291.0, 385.5, -287.0), "Metal2", "Metal3")
    block.box("Metal3", 383.5, -289.0, 467.0, -287.0)
    gate = m4["G"][1]
    block.box("Metal1", 427.5, gate[1], gate[2], gate[3])
    block.stack((427.5, -289.0, 429.5, -287.0), "Metal1", "Metal3")
    gate, drain = m6["G"][1], m6["D"][1]
    block.box("Metal1", 438.5, gate[1], gate[2], gate[3])
    block.box("Metal1", 438.5, -291.5, 439.5, gate[3])
    block.box("Metal1", 438.5, -291.5, drain[2], -291.0)
    block.box("Metal1", drain[0], -291.5, drain[2], drain[3])
    block.stack((438.5, gate[1], 440.23, gate[3]), "Metal1", "Metal3")

    # IREF and n3 from M3 down on Metal2, with RB's lower end on Metal3
    block.box("Metal2", IREF_X - 1.0, EDGE["bottom"], IREF_X + 1.0, -219.0)
    drain = m4["D"][1]
    block.box("Metal1", drain[0], -295.0, drain[2], drain[1])
    block.stack((drain[0] - 0.06, -295.0, drain[0] + 1.94, -293.0), "Metal1", "Metal2")
    block.box("Metal2", IREF_X - 1.0, -295.0, drain[0] + 1.94, -293.0)
    block.stack((IREF_X - 5.0, EDGE["bottom"], IREF_X + 5.0, EDGE["bottom"] + 10.0), "Metal2", "TopMetal2")
    block.label("TopMetal2", "IREF", IREF_X, EDGE["bottom"] + 5.0)
    block.box("Metal2", N3_X - 1.0, -281.0, N3_X + 1.0, -216.5)
    source = m4["S"][1]
    block.box("Metal1", source[0], source[1], source[2], -279.0)
    block.box("Metal1", 430.0, -281.0, 432.0, -279.0)
    block.stack((430.0, -281.0, 432.0, -279.0), "Metal1", "Metal2")
    block.box("Metal2", N3_X - 1.0, -281.0, 432.0, -279.0)

    # n6: M6's source to M5's gate and drain
    source = m6["S"][1]
    block.box("Metal1", source[0], source[1], source[2], -283.0)
    block.box("Metal1", 440.0, -285.0, 449.5, -283.0)
    gate, drain = m5["G"][1], m5["D"][1]
    block.box("Metal1", 448.5, gate[1], gate[2], gate[3])
    block.box("Metal1", 448.5, -291.5, 449.5, -283.0)
    block.box("Metal1", 448.5, -291.5, drain[2], -291.0)
    block.box("Metal1", drain[0], -291.5, drain[2], drain[3])

    # RV from VDD, CV across vcas and VDD
    rv = block.place(resistor, (460.0, -330.0), w=0.5, l=40.0)
    block.join(rv["MINUS"][1], 459.8, 461.8, -287.0, (459.8, -289.0, 461.8, -287.0), "Metal3")
    block.join(rv["PLUS"][1], 459.8, 461.8, -339.0, (459.8, -339.0, 463.8, -335.0), "TopMetal2")
    cv = block.place(mim, (470.0, -333.0), w=30.0, l=30.0)
    plate = cv["MINUS"][1]
    block.box("Metal5", plate[0], -345.0, plate[2], plate[1] + 1.0)
    block.stack((plate[0], -345.0, plate[2], -341.0), "Metal5", "TopMetal2")
    plate = cv["PLUS"][1]
    block.box("TopMetal1", 463.0, -291.0, plate[0] + 1.0, -285.0)
    block.box("TopMetal1", plate[0], plate[3] - 1.0, plate[0] + 4.0, -285.0)
    block.stack((463.0, -291.0, 467.0, -287.0), "Metal3", "TopMetal1")

    # VDD along the bottom edge
    block.route("vdd_bias", "VDD", "TopMetal2", 10.0, [(vdd_x, EDGE["bottom"] + 5.0), (459.8, EDGE["bottom"] + 5.0)])


def _extent(ports):
    boxes = [box for _, box in ports.values()]
    return (min(box[0] for box in boxes), min(box[1] for box in boxes), max(box[2] for box in boxes),
            max(box[3] for box in boxes))


def build(build_dir="build", floorplan=HERE / "floorplan.csv"):
    build_dir = Path(build_dir)
    layout = db.Layout()
    layout.dbu = DBU
    load_spirals(layout, build_dir)
    cell = layout.create_cell("lna")
    block = draw(cell, build_dir, floorplan)
    gds = build_dir / "gds" / "lna.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    routes = build_dir / "routes" / "lna.json"
    routes.parent.mkdir(parents=True, exist_ok=True)
    routes.write_text(json.dumps({"cell": "lna", "routes": block.routes}, indent=1) + "\n")
    print(f"wrote {gds} and {routes}: {len(block.routes)} routes")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw the LNA")
    parser.add_argument("--build", default="build")
    build(parser.parse_args().build)
