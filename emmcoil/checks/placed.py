# Shield and spiral checks on the spirals placed in a block

import argparse
import shutil
import sys
from pathlib import Path

import klayout.db as db

from .. import placement
from . import CheckError, read_layout, run_all, shield, spiral

ROOT = Path(__file__).resolve().parents[2]


def cut_out(build_dir, block, floorplan=None):
    """Write each placed spiral of a block, with every shape of the flat block over its cell's box, into
    BUILD/placed/BLOCK as a cell of the spiral's instance name in the spiral's own frame, beside a copy of
    its segment file. Returns the folder and the instance names."""
    build_dir = Path(build_dir)
    floorplan = Path(floorplan) if floorplan else ROOT / "cells" / block / placement.FLOORPLAN
    layout, top = read_layout(build_dir / "gds" / f"{block}.gds", block)
    try:
        found = placement.find(layout, top, build_dir)
        placed = placement.name_placements(found, block, build_dir, floorplan)
    except (placement.PlacementError, OSError, ValueError) as error:
        raise CheckError(f"the spirals of {block} cannot be placed: {error}") from None
    if not placed:
        raise CheckError(f"{block} places no spiral")
    folder = build_dir / "placed" / block
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "gds").mkdir(parents=True)
    (folder / "spirals").mkdir()

    # Flatten once, then cut each spiral's box out and move it back into the spiral's frame
    boxes = [(item.trans * layout.cell(item.cell).dbbox()).to_itype(layout.dbu) for item in placed]
    top.flatten(-1, True)
    names = []
    for item, box in zip(placed, boxes):
        name = item.path[-1]
        back = item.trans.inverted().to_itype(layout.dbu)
        copy = db.Layout()
        copy.dbu = layout.dbu
        cell = copy.create_cell(name)
        for index in layout.layer_indexes():
            target = copy.layer(layout.get_info(index))
            shapes = db.Region(top.shapes(index)) & db.Region(box)
            cell.shapes(target).insert(shapes.transformed(back))
            for shape in top.shapes(index).each_touching(box):
                if shape.is_text():
                    cell.shapes(target).insert(shape.text.transformed(back))
        copy.write(str(folder / "gds" / f"{name}.gds"))
        shutil.copy(build_dir / "spirals" / f"{item.cell}.json", folder / "spirals" / f"{name}.json")
        names.append(name)
        print(f"cut {name} ({item.cell}) out of {block} at {item.trans}")
    return folder, names


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the shield and spiral checks on every spiral placed in a block")
    parser.add_argument("--build", default="build")
    parser.add_argument("--floorplan", help="the block's floorplan (default: cells/BLOCK/floorplan.csv)")
    parser.add_argument("block")
    arguments = parser.parse_args(argv)
    try:
        folder, names = cut_out(arguments.build, arguments.block, arguments.floorplan)
    except CheckError as error:
        sys.exit(f"emmcoil.checks.placed: {arguments.block} cannot be checked: {error}")
    failed = [f"{kind} check: {line}" for kind, module in (("shield", shield), ("spiral", spiral))
              for line in run_all(folder, names, kind, module.check)]
    if failed:
        sys.exit(f"emmcoil.checks.placed: {'; '.join(failed)}")


if __name__ == "__main__":
    main()
