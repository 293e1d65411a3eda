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

# Margins of the block outside the spirals' rings, in um
MARGIN = {"left": 38.0, "right": 38.0, "bottom": 18.0, "top": 26.0}

# Runs from each suppressor to its MIM and its pin, in um: narrow, because their capacitance to VSS sets mu
PORT_WIDTH = 2.0

# Ring ties to the VSS bus: x offset of each spiral's tie from its centre, on the ring's top side
TIE_OFFSET = {"XLPI": -57.0, "XLG": -40.0, "XLD": -80.0, "XLPO": 58.0}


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
        points = [(round(x, 6), round(y, 6)) for x, y in points]
        points = [point for number, point in enumerate(points) if number == 0 or point != points[number - 1]]
        half = width / 2
        conductor = self.kit.conductor(layer)
        metal = Layer(layer, width, conductor.thickness, conductor.bottom)
        segments = []
        if len(points) < 2:
            raise ValueError(f"route {name} runs off the axes or not at all at {points}")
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

    def row(self, sequence, origin, mirror=False):
        """A row of fingers with its lower left corner at origin, or, mirrored, its upper left corner there
        with the source bus at the bottom."""
        drawing = Drawing()
        ports = mos.row(drawing, sequence, FINGER, LENGTH, "top", False, BUS)
        if not mirror:
            return drawing.place(self.cell, origin, ports)
        part = self.layout.create_cell("row")
        ports = drawing.place(part, (0.0, 0.0), ports)
        trans = db.DTrans(0, True, *origin)
        self.cell.insert(db.DCellInstArray(part.cell_index(), trans)).flatten()
        self.layout.delete_cell(part.cell_index())
        moved = {}
        for port, (layer, (x1, y1, x2, y2)) in ports.items():
            box = trans * db.DBox(x1, y1, x2, y2)
            moved[port] = (layer, (round(box.left, 6), round(box.bottom, 6), round(box.right, 6), round(box.top, 6)))
        return moved


@dataclasses.dataclass
class Frame:
    """A placed spiral in the block: its ring's box and its leads' end points and width."""

    cell: str
    centre: tuple
    ring: object
    leads: dict
    width: float


def load_spirals(layout, build_dir):
    """Copy each spiral cell from build/gds into the layout."""
    for name in SPIRALS:
        source = db.Layout()
        source.read(str(Path(build_dir) / "gds" / f"{name}.gds"))
        target = layout.create_cell(name)
        target.copy_tree(source.cell(name))


def spiral_frame(layout, build_dir, floorplan):
    """Each placed spiral's Frame in the block, by instance name.

    A spiral cell draws its leads down from its turns to the bottom of its TopMetal2, labelled LA and LB,
    so their ends follow from the cell and the floorplan's turn and mirror."""
    frames = {}
    for name, cell, trans in placement.read_floorplan(floorplan):
        found = layout.cell(cell)
        if found is None:
            raise placement.PlacementError(f"the floorplan places {cell} as {name}, but the layout holds no cell {cell}")
        metal = db.Region(found.begin_shapes_rec(layout.find_layer(*layers.LAYERS["Metal1"])))
        top_metal = db.Region(found.begin_shapes_rec(layout.find_layer(*layers.LAYERS["TopMetal2"])))
        bottom = top_metal.bbox().bottom
        texts = {}
        for shape in found.shapes(layout.find_layer(*layers.LAYERS["TopMetal2.text"])).each():
            if shape.is_text():
                texts[shape.text.string] = shape.text.x
        if sorted(texts) != ["LA", "LB"]:
            raise placement.PlacementError(f"{cell} labels {sorted(texts)} on TopMetal2, not LA and LB")

        # Measure the lead's width where it ends
        ends = (top_metal & db.Region(db.Box(-10 ** 9, bottom, 10 ** 9, bottom + 100))).merged()
        piece = next(polygon.bbox() for polygon in ends.each() if polygon.bbox().left < texts["LB"] < polygon.bbox().right)

        leads = {}
        for port, x in texts.items():
            point = trans * db.DPoint(x * DBU, bottom * DBU)
            leads[port] = (round(point.x, 6), round(point.y, 6))
        ring = trans * metal.bbox().to_dtype(DBU)
        frames[name] = Frame(cell, (trans.disp.x, trans.disp.y), ring, leads, round(piece.width() * DBU, 6))
    return frames


def draw(cell, build_dir, floorplan):
    layout = cell.layout()
    block = Block(cell, stack.cached(build_dir))
    rows = placement.read_floorplan(floorplan)
    placement.place(layout, cell, rows)
    frame = spiral_frame(layout, build_dir, floorplan)

    # Refuse rings that overlap or touch
    names = list(frame)
    for number, first in enumerate(names):
        for second in names[number + 1:]:
            if frame[first].ring.touches(frame[second].ring):
                raise placement.PlacementError(f"the rings of {first} and {second} meet in {floorplan}")
    rings = [item.ring for item in frame.values()]
    edge = {"left": min(ring.left for ring in rings) - MARGIN["left"],
            "right": max(ring.right for ring in rings) + MARGIN["right"],
            "bottom": min(ring.bottom for ring in rings) - MARGIN["bottom"],
            "top": max(ring.top for ring in rings) + MARGIN["top"]}

    # VSS bus over the tops of lg's and ld's rings, one tie a ring
    base = max(frame[name].ring.top for name in ("XLG", "XLD")) + MARGIN["top"]
    bus = (base - 18.0, base - 14.0)
    block.box("Metal1", edge["left"] + 10.0, bus[0], edge["right"] - 10.0, bus[1])
    for name, offset in TIE_OFFSET.items():
        ring = frame[name].ring
        x = frame[name].centre[0] + offset
        if ring.bottom > bus[1]:
            block.box("Metal1", x - 1.5, bus[1] - 1.0, x + 1.5, ring.bottom + 1.0)
        else:
            block.box("Metal1", x - 1.5, ring.top - 1.0, x + 1.5, bus[0] + 1.0)

    core = source_loop(block, frame, edge, bus)
    output = cascode(block, frame, core)
    bias(block, frame, edge, core, output)
    input_network(block, frame, edge)
    output_network(block, frame, edge, output)
    return block


def source_loop(block, frame, edge, bus):
    """M1 and M3 on ls's LA lead with their ties, s1 and CEX, the VSS route up the slot, g1 and RB."""
    ls, lg = frame["XLS"], frame["XLG"]
    s1_x, s1_y = ls.leads["LA"]
    vss_x, vss_y = ls.leads["LB"]
    ring_top = ls.ring.top

    # M1 and M3 side by side, mirrored so that the source bus faces ls's lead
    x0 = s1_x - 8.18
    top = s1_y + 24.71
    m1 = block.row([mos.dummy()] + mos.units("M1", 28) + [mos.dummy()], (x0, top), mirror=True)
    m3_x = x0 + 18.36
    m3 = block.row([mos.dummy()] + mos.units("M3", 1) + [mos.dummy()], (m3_x, top), mirror=True)
    for x in (x0 - 8.0, m3_x + 7.64):
        block.place(tap, (x, top - 11.0), width=2.0, length=12.0)
        block.box("Metal1", x + 0.18, ring_top - 1.0, x + 2.18, top - 10.0)

    # s1: ls's LA onto M1's source bus
    source = m1["S"][1]
    block.stack((source[0], source[1] - 3.0, source[2], source[3]), "Metal1", "TopMetal2")
    block.route("s1", "s1", "TopMetal2", ls.width, [(s1_x, s1_y), (s1_x, s1_y + 4.0)], ("XLS", "LA"))

    # VSS: ls's LB straight up the slot to the pin, joined to the right tie and the bus
    block.box("Metal1", m3_x + 7.82, top - 10.0, vss_x + 3.0, top - 5.0)
    block.stack((m3_x + 7.82, top - 10.0, vss_x + 3.0, top - 5.0), "Metal1", "TopMetal2")
    block.route("ls_vss", "VSS", "TopMetal2", ls.width, [(vss_x, vss_y), (vss_x, edge["top"] - 12.0)], ("XLS", "LB"))
    block.stack((vss_x - ls.width / 2, bus[0], vss_x + ls.width / 2, bus[1]), "Metal1", "TopMetal2")
    block.label("TopMetal2", "VSS", vss_x, edge["top"] - 5.0)

    # CEX across M1's gate and source, beside s1
    cex = block.place(mim, (s1_x - 30.0, s1_y - 6.0), w=11.75, l=11.75)
    plate = cex["MINUS"][1]
    block.box("Metal5", plate[2] - 1.0, s1_y, s1_x - 6.0, s1_y + 6.0)
    block.stack((s1_x - 11.0, s1_y, s1_x - 6.0, s1_y + 6.0), "Metal5", "TopMetal2")

    # g1: lg's LB to M1's gate, with CEX's top plate on the way
    gate = m1["G"][1]
    block.box("Metal1", x0 - 4.0, gate[1], gate[2], top + 8.0)
    block.stack((x0 - 4.0, top - 2.0, gate[2], top + 8.0), "Metal1", "TopMetal2")
    bend = x0 - 20.0
    g1_x, g1_y = lg.leads["LB"]
    block.route("g1", "g1", "TopMetal2", 10.0, [(g1_x, g1_y), (bend, g1_y), (bend, top + 3.0), (x0 - 4.0, top + 3.0)],
                ("XLG", "LB"))
    plate = cex["PLUS"][1]
    block.box("TopMetal1", bend - 1.0, plate[3] - 1.0, bend + 4.0, g1_y - 0.5)
    block.stack((bend - 1.0, g1_y - 4.5, bend + 4.0, g1_y - 0.5), "TopMetal1", "TopMetal2")

    # RB from IREF to M1's gate, beside the left tie
    rb = block.place(resistor, (x0 - 12.0, top + 7.43 - 21.04), w=0.5, l=20.0)
    head = rb["MINUS"][1]
    block.box("Metal1", head[0], head[1] - 0.3, x0 - 3.5, head[3])
    head = rb["PLUS"][1]
    block.join(head, head[0] - 0.2, head[2] + 1.3, head[1] - 2.0,
               (head[0] - 0.2, head[1] - 2.0, head[2] + 1.3, head[1]), "Metal3")

    # M3: gate and drain out over the row on Metal2, source to the right tie
    gate = m3["G"][1]
    block.box("Metal1", gate[0], gate[1], gate[2], top + 3.0)
    block.box("Metal1", m3_x - 1.36, top + 2.5, m3_x + 0.64, top + 5.0)
    block.stack((m3_x - 1.36, top + 3.0, m3_x + 0.64, top + 5.0), "Metal1", "Metal2")
    drain = m3["D:M3"][1]
    block.box("Metal1", m3_x + 1.14, drain[3], m3_x + 2.14, top + 2.0)
    block.stack((m3_x + 1.14, top + 0.5, m3_x + 2.14, top + 2.0), "Metal1", "Metal2")
    source = m3["S"][1]
    block.box("Metal1", m3_x + 1.64, source[1], m3_x + 9.64, top - 6.9)

    # d1: M1's drains up to Metal4
    drain = m1["D:M1"][1]
    block.stack((drain[0], drain[1], drain[2], drain[3]), "Metal1", "Metal4")
    return {"m1": m1, "m3": m3, "top": top, "m3_x": m3_x, "rb": rb["PLUS"][1], "d1": drain}


def cascode(block, frame, core):
    """M2 just outside ld's ring on its LB lead, the drain route, CP and CS."""
    ld, ls = frame["XLD"], frame["XLS"]
    dout_x, dout_y = ld.leads["LB"]
    vdd_x, vdd_y = ld.leads["LA"]
    x0, y0 = ld.ring.left - 27.0, dout_y - 1.0
    m2 = block.row(mos.units("M2", 36), (x0, y0))

    # Tie left of M2, strapped to ls's ring
    block.place(tap, (x0 - 8.0, y0 - 1.0), width=2.0, length=11.0)
    block.box("Metal1", ls.ring.right - 1.0, y0 + 3.5, x0 - 7.5, y0 + 5.5)

    # dout: ld's LB to M2's drains
    drain = m2["D:M2"][1]
    block.box("Metal1", drain[0], y0 - 4.0, drain[2], drain[3])
    block.stack((drain[0], y0 - 4.0, drain[2], drain[3]), "Metal1", "TopMetal2")
    centre = (drain[0] + drain[2]) / 2
    block.route("dout", "dout", "TopMetal2", ld.width, [(dout_x, dout_y), (centre, dout_y)], ("XLD", "LB"))

    # d1: Metal4 from M1's drains over to M2's sources
    source = m2["S"][1]
    block.stack((source[0], source[1], source[2], source[3]), "Metal1", "Metal4")
    d1 = core["d1"]
    block.box("Metal4", d1[0], d1[1], x0 - 2.0, d1[1] + 6.0)
    block.box("Metal4", x0 - 8.0, source[1], x0 - 2.0, d1[1] + 6.0)
    block.box("Metal4", x0 - 8.0, source[1], source[2], source[3])

    # VDD: ld's LA out past the ring, then down to the pin
    low = vdd_y - 31.5
    turn = vdd_x - 10.0
    down = x0 + 17.0

    # CP from dout to VDD, under M2
    cp = block.place(mim, (x0 + 8.0, vdd_y + 2.5), w=2.5, l=2.5)
    plate = cp["PLUS"][1]
    block.box("TopMetal1", plate[0], plate[1], plate[2], y0 - 4.0 + 1.5)
    plate = cp["MINUS"][1]
    block.box("Metal5", plate[0], low, plate[2], plate[3])
    block.stack((plate[0] + 1.5, low - 4.0, plate[0] + 5.5, low + 4.0), "Metal5", "TopMetal2")

    # CS over M2, its top plate down to dout and its bottom plate to pout
    cs = block.place(mim, (x0 + 6.0, dout_y + 22.0), w=15.2, l=15.2)
    plate = cs["PLUS"][1]
    block.box("TopMetal1", x0 + 8.0, y0 + 6.5, x0 + 16.0, plate[1] + 1.0)
    block.stack((x0 + 8.0, y0 + 6.5, x0 + 16.0, y0 + 10.5), "TopMetal1", "TopMetal2")
    plate = cs["MINUS"][1]
    pout = (x0 + 15.0, plate[3] + 6.0)
    block.box("Metal5", pout[0] - 5.0, plate[3] - 1.0, pout[0] + 5.0, pout[1] + 3.0)
    block.stack((pout[0] - 5.0, pout[1] - 3.0, pout[0] + 5.0, pout[1] + 3.0), "Metal5", "TopMetal2")
    return {"m2": m2, "x0": x0, "y0": y0, "vdd": [(vdd_x, vdd_y), (turn, vdd_y), (turn, low), (down, low)],
            "down": down, "pout": pout}


def bias(block, frame, edge, core, output):
    """The reference branch and the cascode bias between ls and ld under M2, with RV and CV from VDD."""
    ls, ld = frame["XLS"], frame["XLD"]
    m2, x0, y0 = output["m2"], output["x0"], output["y0"]
    left = ls.ring.right
    n3_x, iref_x = left + 5.5, left + 10.5
    ox, oy = left + 24.5, y0 - 69.5

    # VDD from ld's LA down to the pin, CV and RV under it
    down = output["down"]
    block.route("vdd", "VDD", "TopMetal2", ld.width, output["vdd"] + [(down, edge["bottom"] + 8.0)], ("XLD", "LA"))
    block.label("TopMetal2", "VDD", down, edge["bottom"] + 5.0)

    # M4, M6 and M5 in a row over their own tie, which is strapped to ls's ring
    m4 = block.place(mos, (ox, oy), fingers=1, w=5.14, l=LENGTH, ties=False)
    m6 = block.place(mos, (ox + 10.0, oy), fingers=1, w=1.0, l=LENGTH, ties=False)
    m5 = block.place(mos, (ox + 20.0, oy), fingers=1, w=1.0, l=LENGTH, ties=False)
    block.place(tap, (ox - 4.0, oy - 8.0), width=30.0, length=2.0)
    block.box("Metal1", left - 1.0, oy - 7.8, ox - 3.5, oy - 5.8)
    source = m5["S"][1]
    block.box("Metal1", source[0], source[1], source[2], oy + 8.0)
    block.box("Metal1", source[0], oy + 8.0, ox + 25.0, oy + 10.0)
    block.box("Metal1", ox + 22.0, oy - 6.0, ox + 25.0, oy + 10.0)

    # vcas: M2's gate down on Metal2 to a Metal3 line past M4, M6, RV and CV
    line = (oy + 1.0, oy + 3.0)
    rv_x = ld.ring.left - 5.0
    gate = m2["G"][1]
    block.box("Metal1", x0 - 2.5, gate[1], gate[2], gate[3])
    block.stack((x0 - 2.5, gate[1], x0 - 0.5, gate[1] + 2.0), "Metal1", "Metal2")
    block.box("Metal2", x0 - 2.5, line[0], x0 - 0.5, gate[1] + 2.0)
    block.stack((x0 - 2.5, line[0], x0 - 0.5, line[1]), "Metal2", "Metal3")
    block.box("Metal3", ox - 2.5, line[0], rv_x + 1.8, line[1])
    gate = m4["G"][1]
    block.box("Metal1", ox - 2.5, gate[1], gate[2], gate[3])
    block.stack((ox - 2.5, line[0], ox - 0.5, line[1]), "Metal1", "Metal3")
    gate, drain = m6["G"][1], m6["D"][1]
    block.box("Metal1", ox + 8.5, gate[1], gate[2], gate[3])
    block.box("Metal1", ox + 8.5, oy - 1.5, ox + 9.5, gate[3])
    block.box("Metal1", ox + 8.5, oy - 1.5, drain[2], oy - 1.0)
    block.box("Metal1", drain[0], oy - 1.5, drain[2], drain[3])
    block.stack((ox + 8.5, gate[1], ox + 10.23, gate[3]), "Metal1", "Metal3")

    # IREF: M4's drain and M3's gate on Metal2, up to the pin, with RB on Metal3
    top, m3_x = core["top"], core["m3_x"]
    drain = m4["D"][1]
    block.box("Metal1", drain[0], oy - 5.0, drain[2], drain[1])
    block.stack((drain[0] - 0.06, oy - 5.0, drain[0] + 1.94, oy - 3.0), "Metal1", "Metal2")
    block.box("Metal2", iref_x - 1.0, oy - 5.0, drain[0] + 1.94, oy - 3.0)
    block.box("Metal2", iref_x - 1.0, oy - 5.0, iref_x + 1.0, edge["top"] - 10.0)
    block.box("Metal2", m3_x - 1.36, top + 3.0, iref_x + 1.0, top + 5.0)
    block.stack((iref_x - 5.0, edge["top"] - 10.0, iref_x + 5.0, edge["top"]), "Metal2", "TopMetal2")
    block.label("TopMetal2", "IREF", iref_x, edge["top"] - 5.0)
    head = core["rb"]
    block.box("Metal3", head[0] - 0.2, head[1] - 2.0, iref_x + 1.0, head[1])
    block.stack((iref_x - 1.0, head[1] - 2.0, iref_x + 1.0, head[1]), "Metal2", "Metal3")

    # n3: M3's drain down on Metal2, along Metal3 to M4's source
    block.box("Metal2", m3_x + 1.14, top + 0.5, n3_x + 1.0, top + 2.0)
    block.box("Metal2", n3_x - 1.0, oy + 9.0, n3_x + 1.0, top + 2.0)
    source = m4["S"][1]
    block.box("Metal1", source[0], source[1], source[2], oy + 11.0)
    block.box("Metal1", ox, oy + 9.0, ox + 2.0, oy + 11.0)
    block.stack((ox, oy + 9.0, ox + 2.0, oy + 11.0), "Metal1", "Metal3")
    block.stack((n3_x - 1.0, oy + 9.0, n3_x + 1.0, oy + 11.0), "Metal2", "Metal3")
    block.box("Metal3", n3_x - 1.0, oy + 9.0, ox + 2.0, oy + 11.0)

    # n6: M6's source to M5's gate and drain
    source = m6["S"][1]
    block.box("Metal1", source[0], source[1], source[2], oy + 7.0)
    block.box("Metal1", ox + 10.0, oy + 5.0, ox + 19.5, oy + 7.0)
    gate, drain = m5["G"][1], m5["D"][1]
    block.box("Metal1", ox + 18.5, gate[1], gate[2], gate[3])
    block.box("Metal1", ox + 18.5, oy - 1.5, ox + 19.5, oy + 7.0)
    block.box("Metal1", ox + 18.5, oy - 1.5, drain[2], oy - 1.0)
    block.box("Metal1", drain[0], oy - 1.5, drain[2], drain[3])

    # RV from VDD up to vcas, CV across vcas and VDD
    rv = block.place(resistor, (rv_x, line[1] - 41.04), w=0.5, l=40.0)
    block.join(rv["MINUS"][1], rv_x - 0.2, rv_x + 1.8, line[1], (rv_x - 0.2, line[0], rv_x + 1.8, line[1]), "Metal3")
    block.join(rv["PLUS"][1], rv_x - 0.2, rv_x + 1.8, line[1] - 46.0,
               (rv_x - 1.5, line[1] - 46.0, rv_x + 2.5, line[1] - 42.0), "TopMetal2")
    cv = block.place(mim, (left + 6.5, oy - 50.0), w=30.0, l=30.0)
    plate = cv["PLUS"][1]
    block.box("TopMetal1", ox + 11.0, plate[3] - 1.0, ox + 15.0, line[1])
    block.stack((ox + 11.0, line[0] - 2.0, ox + 15.0, line[1]), "Metal3", "TopMetal1")
    plate = cv["MINUS"][1]
    block.box("Metal5", plate[2] - 6.0, plate[1], down + 1.0, plate[1] + 6.0)
    block.stack((down - 7.0, plate[1], down + 1.0, plate[1] + 6.0), "Metal5", "TopMetal2")


def input_network(block, frame, edge):
    """The input suppressor over lg's top beside the slot, CIN beside lg's LA, a1, pin, RFIN and RSI and RBI."""
    lpi, lg, ls = frame["XLPI"], frame["XLG"], frame["XLS"]
    rfin_x, rfin_y = lpi.leads["LA"]
    pin_x, pin_y = lpi.leads["LB"]
    a1_x, a1_y = lg.leads["LA"]
    run = lpi.ring.right - 10.0
    width = PORT_WIDTH

    # CIN beside lg's LA, its bottom plate on a1
    cin = block.place(mim, (a1_x + 30.0, a1_y + 14.0), w=50.0, l=50.0)
    block.route("a1", "a1", "TopMetal2", lg.width, [(a1_x, a1_y), (a1_x + 18.0, a1_y), (a1_x + 18.0, a1_y + 19.0)],
                ("XLG", "LA"))
    block.box("Metal5", a1_x + 12.0, a1_y + 14.0, a1_x + 31.0, a1_y + 24.0)
    block.stack((a1_x + 12.0, a1_y + 14.0, a1_x + 24.0, a1_y + 24.0), "Metal5", "TopMetal2")

    # pin: the suppressor's LB down to CIN's top plate
    plate = cin["PLUS"][1]
    tab = plate[2] - 5.0
    block.box("TopMetal1", tab - 5.0, plate[3] - 1.0, tab + 5.0, plate[3] + 14.0)
    block.stack((tab - 5.0, plate[3] + 4.0, tab + 5.0, plate[3] + 14.0), "TopMetal1", "TopMetal2")
    block.route("pin", "pin", "TopMetal2", width, [(pin_x, pin_y), (tab, pin_y), (tab, plate[3] + 9.0)], ("XLPI", "LB"))

    # RFIN: off the lead and up inside the ring to the top edge
    block.route("rfin_lead", "RFIN", "TopMetal2", width, [(rfin_x, rfin_y), (run, rfin_y)], ("XLPI", "LA"))
    block.route("rfin", "RFIN", "TopMetal2", width, [(run, rfin_y), (run, edge["top"] - 5.0)], ("XLPI", "LA"))
    block.label("TopMetal2", "RFIN", run, edge["top"] - 4.0)

    # RBI and RSI right of the VSS route, on a Metal4 hub of RFIN
    vss = ls.leads["LB"][0] + ls.width / 2
    rbi_x, rsi_x, base = vss + 5.0, vss + 13.0, rfin_y + 49.5
    hub = (base - 14.0, base - 8.0)
    block.box("Metal4", run - 5.0, hub[0] + 2.0, rsi_x + 10.2, hub[0] + 4.0)
    block.stack((run - 5.0, hub[0], run + 5.0, hub[1]), "Metal4", "TopMetal2")
    rbi = block.place(resistor, (rbi_x, base), w=1.0, l=4.0)
    rsi = block.place(resistor, (rsi_x, base), w=10.0, l=1.0)
    head = rbi["PLUS"][1]
    block.box("Metal1", head[0], hub[0], head[2], head[3])
    block.stack((rbi_x - 3.0, hub[0], rbi_x + 3.0, hub[1]), "Metal1", "Metal4")
    head = rsi["PLUS"][1]
    block.box("Metal1", head[0], hub[0], head[2], head[3])
    block.stack((head[0], hub[0], head[2], hub[1]), "Metal1", "Metal4")

    # RBI to the VSS route
    head = rbi["MINUS"][1]
    block.box("Metal1", vss - 8.0, head[1], head[2], head[3] + 2.0)
    block.stack((vss - 8.0, head[1] - 2.0, vss, head[3] + 2.0), "Metal1", "TopMetal2")

    # RSI to pin on Metal3, over the suppressor's ring
    head = rsi["MINUS"][1]
    strap = (base + 10.0, base + 16.0)
    block.box("Metal1", head[0], head[1], head[2], strap[1])
    block.stack((head[0], strap[0], head[2], strap[1]), "Metal1", "Metal3")
    block.box("Metal3", tab - 1.0, strap[0] + 2.0, head[2], strap[0] + 4.0)
    block.box("Metal3", tab - 1.0, pin_y - 30.5, tab + 1.0, strap[0] + 4.0)
    block.stack((tab - 5.0, pin_y - 30.5, tab + 5.0, pin_y - 24.5), "Metal3", "TopMetal2")


def output_network(block, frame, edge, output):
    """The output suppressor over ld's top beside the slot, pout from CS, RFOUT to the top edge and RSO and RBO."""
    lpo, ls = frame["XLPO"], frame["XLS"]
    rfout_x, rfout_y = lpo.leads["LA"]
    pout_x, pout_y = lpo.leads["LB"]
    left = lpo.ring.left
    run = left + 10.0
    width = PORT_WIDTH

    # pout: the suppressor's LB straight down the slot to CS
    start = output["pout"]
    block.route("pout", "pout", "TopMetal2", width, [(pout_x, pout_y), (start[0], pout_y), (start[0], start[1])],
                ("XLPO", "LB"))

    # RFOUT: off the lead and up inside the ring to the top edge
    block.route("rfout_lead", "RFOUT", "TopMetal2", width, [(rfout_x, rfout_y), (run, rfout_y)], ("XLPO", "LA"))
    block.route("rfout", "RFOUT", "TopMetal2", width, [(run, rfout_y), (run, edge["top"] - 5.0)], ("XLPO", "LA"))
    block.label("TopMetal2", "RFOUT", run, edge["top"] - 4.0)

    # Metal3 hub of RFOUT, passing under IREF and the suppressor's ring
    hub = (rfout_y - 1.0, rfout_y + 5.0)
    rso_x, rso_y = left - 35.0, pout_y - 27.5
    rbo_x = left - 55.0
    block.box("Metal3", rbo_x - 4.0, hub[0] + 2.0, run + 5.0, hub[0] + 4.0)
    block.stack((run - 5.0, hub[0], run + 5.0, hub[1]), "Metal3", "TopMetal2")
    block.box("Metal3", left - 19.0, rso_y - 8.0, left - 17.0, hub[0] + 4.0)

    # RSO across the suppressor, left of its ring
    rso = block.place(resistor, (rso_x, rso_y), w=10.0, l=1.0)
    head = rso["PLUS"][1]
    block.box("Metal1", head[0], rso_y - 10.0, head[2], head[3])
    block.stack((head[0], rso_y - 10.0, head[2], rso_y - 4.0), "Metal1", "Metal3")
    block.box("Metal3", head[0], rso_y - 8.0, left - 17.0, rso_y - 6.0)
    head = rso["MINUS"][1]
    block.box("Metal1", head[0], head[1], head[2], rso_y + 12.0)
    block.stack((head[0], rso_y + 6.0, head[2], rso_y + 12.0), "Metal1", "TopMetal1")
    block.box("TopMetal1", head[0], rso_y + 8.0, start[0] + 5.0, rso_y + 10.0)
    block.stack((start[0] - 5.0, rso_y + 6.0, start[0] + 5.0, rso_y + 12.0), "TopMetal1", "TopMetal2")

    # RBO from the hub to the VSS route
    rbo = block.place(resistor, (rbo_x, rfout_y + 8.0), w=1.0, l=8.5)
    head = rbo["PLUS"][1]
    block.box("Metal1", head[0], hub[0], head[2], head[3])
    block.stack((rbo_x - 4.0, hub[0], rbo_x + 2.0, hub[1]), "Metal1", "Metal3")
    head = rbo["MINUS"][1]
    vss = ls.leads["LB"][0] + ls.width / 2
    block.box("Metal1", vss - 8.0, head[1], head[2], head[3] + 2.0)
    block.stack((vss - 8.0, head[1] - 2.0, vss, head[3] + 2.0), "Metal1", "TopMetal2")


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
    parser.add_argument("--floorplan", default=str(HERE / "floorplan.csv"))
    arguments = parser.parse_args()
    build(arguments.build, arguments.floorplan)
