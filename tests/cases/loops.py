# Small blocks of placed spirals for the loop check

import argparse
from pathlib import Path

import klayout.db as db

from emmcoil import stack
from emmcoil.draw import inductor, layers

SPIRAL = "spiral"
TURNS = 2
WIDTH = 10.0
SPACE = 3.0
INNER = 50.0
RING = {"distance": 10.0, "width": 1.0, "gap": 2.0}
PAD = 2.0  # um, side of a via stack's metal squares
CUT = 0.5  # um, side of a via
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2")


def _dbu(value):
    return round(value * 1000)


class Block:
    """A top cell with the small spiral cell placed at each of the given origins in um."""

    def __init__(self, kit, places=((0.0, 0.0),), name="block"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.name = name
        self.places = list(places)
        spiral = self.layout.create_cell(SPIRAL)
        self.record = inductor.draw(spiral, kit, SPIRAL, TURNS, WIDTH, SPACE, INNER, True, RING)
        self.top = self.layout.create_cell(name)
        for x, y in self.places:
            self.top.insert(db.CellInstArray(spiral.cell_index(), db.Trans(_dbu(x), _dbu(y))))

        # Find the leads by their labels
        texts = spiral.shapes(self.layout.layer(*layers.LAYERS["TopMetal2.text"]))
        self.leads = {shape.text.string: (shape.text.x / 1000, shape.text.y / 1000) for shape in texts.each()}
        marker = db.Region(spiral.shapes(self.layout.layer(*layers.LAYERS["IND"]))).bbox()
        self.marker = tuple(value / 1000 for value in (marker.left, marker.bottom, marker.right, marker.top))

    def add(self, name, x1, y1, x2, y2, at=0):
        """Draw a box in um on a layer of the top cell, relative to the spiral placed at index at."""
        x, y = self.places[at]
        box = db.Box(_dbu(x + x1), _dbu(y + y1), _dbu(x + x2), _dbu(y + y2))
        self.top.shapes(self.layout.layer(*layers.LAYERS[name])).insert(box)

    def footprint(self, at=0):
        """The marker box of one placed spiral, as the check describes it."""
        x, y = self.places[at]
        x1, y1, x2, y2 = self.marker
        return f"({x1 + x:g}, {y1 + y:g}; {x2 + x:g}, {y2 + y:g}) um"

    def cut(self):
        """The ring's cut (x1, x2) and the top side's (y1, y2), in um from the spiral's origin."""
        left, right = self.record.ring[3], self.record.ring[2]
        return left[2], right[0], left[1], left[3]

    def outside(self, margin=8.0):
        """A box (x1, y1, x2, y2) round the ring, margin um clear of it."""
        bottom, right, top = self.record.ring[0], self.record.ring[1], self.record.ring[2]
        x1, y1, x2, y2 = bottom[0], bottom[1], right[2], top[3]
        return x1 - margin, y1 - margin, x2 + margin, y2 + margin

    def write(self, folder):
        """Write folder/gds/NAME.gds; returns its path."""
        gds = Path(folder) / "gds" / f"{self.name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(gds))
        return gds


def via_stack(block, x, y, lowest="Metal1", highest="TopMetal2", at=0):
    """Square pads on every layer from lowest to highest, centred on (x, y) um."""
    names = STACK[STACK.index(lowest):STACK.index(highest) + 1]
    for name in names:
        half = (CUT if name.startswith(("Via", "TopVia")) else PAD) / 2
        block.add(name, x - half, y - half, x + half, y + half, at)


def strap(block, name="Metal1", at=0):
    """A bar on one layer across the ring's cut, overlapping both ends of the top side."""
    x1, x2, y1, y2 = block.cut()
    block.add(name, x1 - 2.0, y1, x2 + 2.0, y2, at)


def bridge(block, at=0):
    """A Metal2 bar across the ring's cut, joined to the ring's Metal1 by Via1 at both ends."""
    x1, x2, y1, y2 = block.cut()
    middle = (y1 + y2) / 2
    block.add("Metal2", x1 - 3.0, y1, x2 + 3.0, y2, at)
    for x in (x1 - 2.5, x2 + 2.5):
        block.add("Via1", x - CUT / 2, middle - CUT / 2, x + CUT / 2, middle + CUT / 2, at)


def frame(block, name, box, width=2.0, at=0, gaps=()):
    """A closed square loop on one layer along the inside of box, less the (y1, y2) gaps in its right side."""
    x1, y1, x2, y2 = box
    block.add(name, x1, y1, x2, y1 + width, at)
    block.add(name, x1, y2 - width, x2, y2, at)
    block.add(name, x1, y1, x1 + width, y2, at)
    low = y1
    for gap_low, gap_high in sorted(gaps):
        block.add(name, x2 - width, low, x2, gap_low, at)
        low = gap_high
    block.add(name, x2 - width, low, x2, y2, at)


def lead_tails(block, depth=10.0, at=0):
    """TopMetal2 tails that carry LA and LB down past the ring; returns the two tails' lower ends (x, y) in um."""
    bottom = block.outside(0.0)[1]
    ends = []
    for label in ("LB", "LA"):
        x, _ = block.leads[label]
        block.add("TopMetal2", x - WIDTH / 2, bottom - depth, x + WIDTH / 2, block.marker[1], at)
        ends.append((x, bottom - depth + PAD / 2))
    return ends


def poly_link(block, body=None, at=0):
    """LA and LB joined below the ring by a GatPoly bar through via stacks, with its middle an rppd body.

    body names the layer drawn over the bar's middle ("SalBlock" or "PolyRes"), or None for plain poly.
    """
    (x1, y), (x2, _) = lead_tails(block, at=at)
    for x in (x1, x2):
        via_stack(block, x, y, at=at)
        block.add("Cont", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2, at)
        block.add("GatPoly", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, at)
    block.add("GatPoly", x1, y - 0.5, x2, y + 0.5, at)
    if body:
        block.add(body, x1 + 3.0, y - 1.0, x2 - 3.0, y + 1.0, at)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw a clean block and one with a strap across the ring's cut")
    parser.add_argument("folder")
    folder = parser.parse_args().folder
    kit = stack.load()
    print(f"wrote {Block(kit, name='clean').write(folder)}")
    strapped = Block(kit, name="strapped")
    strap(strapped)
    print(f"wrote {strapped.write(folder)}")
