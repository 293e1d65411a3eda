# Spiral with and without its shield

import argparse
from pathlib import Path

import klayout.db as db

from emmcoil import stack
from emmcoil.draw import guard, layers, shield, spiral

TURNS = 2
WIDTH = 10.0
SPACE = 3.0
INNER = 60.0
RING = {"distance": 10.0, "width": 1.0, "gap": 2.0}


def build(folder, shielded, name="case"):
    """Draw one small spiral with its ring, over the library's shield or not; returns the GDS path."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    record, ports, marker = spiral.draw(cell, stack.load(), name, TURNS, WIDTH, SPACE, INNER)
    box = tuple(value * layout.dbu for value in (marker.left, marker.bottom, marker.right, marker.top))
    guard.draw(cell, box, **RING)
    if shielded:
        shield.draw(cell, record, box[2], box[1], guard.inner_box(box, RING["distance"]))
    for label, (x, y) in ports.items():
        cell.shapes(layout.layer(*layers.LAYERS["TopMetal2.text"])).insert(db.Text(label, round(x * 1000), round(y * 1000)))
    path = Path(folder) / f"{'shielded' if shielded else 'plain'}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw a small spiral with and without its shield")
    parser.add_argument("folder")
    folder = parser.parse_args().folder
    for shielded in (False, True):
        print(f"wrote {build(folder, shielded)}")
