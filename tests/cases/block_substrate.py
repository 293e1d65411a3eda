# Small shield tied to LA in a block

import json
from pathlib import Path

import klayout.db as db

from emmcoil import placement
from emmcoil.draw import guard, layers, tap
from emmcoil.draw.drawing import Drawing

HALF = 10.5  # um, the inner box of the shield's frame
FRAME = 1.0  # um, the frame's width
GAP = 5.0  # um from the frame's outer edge to its ring
RING = 1.0  # um, the ring's width
CELL = "small"


def shield():
    """A shield record of two strips, closed into one plate of 21 um, in a 1 um Metal1 frame."""
    line = HALF + FRAME / 2
    return {"layer": "GatPoly", "strip": 1.0, "slot": 0.5, "contacts_per_strip": 1,
            "box": [-HALF, -HALF, HALF, HALF],
            "strips": [[-HALF, -HALF, HALF, -0.25, "bottom"], [-HALF, 0.25, HALF, HALF, "top"]],
            "frame": {"layer": "Metal1", "width": FRAME, "line": [-line, -line, line, line], "cut": [-1.0, 1.0],
                      "ties": [[0.0, -line]]},
            "tie": "LA"}


def ring(x=0.0, y=0.0):
    """The taps of a ring GAP um outside the frame, cut once at the top, round a cell placed at (x, y)."""
    outer = HALF + FRAME
    boxes = guard.ring_boxes((-outer, -outer, outer, outer), GAP, RING, 2.0)
    return [(x1 + x, y1 + y, x2 + x, y2 + y) for x1, y1, x2, y2 in boxes]


class Record:
    """The part of a spiral's record that the substrate solve reads."""

    def __init__(self):
        self.shield = shield()


def placed(name, x, y, rotation=0, mirror=0):
    return placement.Placed((name,), CELL, placement.transformation(x, y, rotation, mirror), Record())


def model(build_dir, figures):
    """Write build_dir/models/small.json with the cell's own plate figures and an empty schematic."""
    build_dir = Path(build_dir)
    (build_dir / "models").mkdir(parents=True, exist_ok=True)
    values = {"tie": 1, **figures}
    (build_dir / "models" / f"{CELL}.json").write_text(json.dumps({"figures": values, "readings": {}}) + "\n")
    (build_dir / "netlists").mkdir(parents=True, exist_ok=True)
    (build_dir / "netlists" / f"{CELL}.spice").write_text(f".subckt {CELL} LA LB VSS\n.ends\n")


def taps_gds(path, rings=True, ties=True, well=True, bare=True):
    """A block of taps: a guard ring, a ptap1 tie, a p+ tap inside an NWell and p+ Activ without contacts.

    Only the ring and the tie are substrate taps. Returns the GDS path.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("block")
    if rings:
        guard.draw(cell, (-20.0, -20.0, 20.0, 20.0), distance=10.0, width=1.0, gap=2.0)
    if ties:
        tap.draw(cell, "ptap1", width=2.0, length=10.0, origin=(60.0, 0.0))
    if well:
        drawing = Drawing()
        tap.tie(drawing, (80.0, 0.0, 82.0, 10.0))
        drawing.add("NWell", (76.0, -4.0, 86.0, 14.0))
        drawing.place(cell, (76.0, -4.0), {})
    if bare:
        for name, box in (("Activ", (100.0, 0.0, 102.0, 10.0)), ("pSD", (99.7, -0.3, 102.3, 10.3))):
            cell.shapes(layout.layer(*layers.LAYERS[name])).insert(db.Box(*(round(value * 1000) for value in box)))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
