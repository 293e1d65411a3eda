# Gate inductor lg

import argparse
import json
from pathlib import Path

import klayout.db as db

from emmcoil import stack
from emmcoil.draw import guard, layers, shield, spiral

TURNS = 5
WIDTH = 12.0
SPACE = 3.0
INNER = 142.0
STRAP = True
RING = {"distance": 10.0, "width": 1.0, "gap": 2.0}


def build(build_dir="build", name="lg"):
    build_dir = Path(build_dir)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    kit = stack.cached(build_dir)

    # Draw the spiral, its shield and its ring
    record, ports, marker = spiral.draw(cell, kit, name, TURNS, WIDTH, SPACE, INNER, strap=STRAP)
    box = tuple(value * layout.dbu for value in (marker.left, marker.bottom, marker.right, marker.top))
    guard.draw(cell, box, **RING)
    shield.draw(cell, record, box[2], box[1], guard.inner_box(box, RING["distance"]))

    # Label the ports on the leads
    for label, (x, y) in ports.items():
        cell.shapes(layout.layer(*layers.LAYERS["TopMetal2.text"])).insert(db.Text(label, round(x * 1000), round(y * 1000)))

    gds = build_dir / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    segments = record.write(build_dir / "spirals" / f"{name}.json")
    print(f"wrote {gds} and {segments}: readings {json.dumps(record.readings)}")
    return record


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw the gate inductor lg")
    parser.add_argument("--build", default="build")
    build(parser.parse_args().build)
