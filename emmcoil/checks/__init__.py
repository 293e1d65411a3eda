# Own checks of drawn spirals

import argparse
import json
import sys
import time
from pathlib import Path

import klayout.db as db

from .. import segments as segmentfile


class CheckError(ValueError):
    pass


def read_layout(gds, cell_name):
    """The layout and the named cell of a GDS file; a missing or unreadable file or cell is a CheckError."""
    gds = Path(gds)
    if not gds.is_file():
        raise CheckError(f"layout {gds} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except (RuntimeError, OSError) as error:
        raise CheckError(f"cannot read layout {gds}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{gds} has no cell {cell_name}")
    return layout, cell


def read_record(path):
    """The spiral of a segment file, which must hold turns; a bad file is a CheckError."""
    try:
        record = segmentfile.load(path)
    except segmentfile.SegmentError as error:
        raise CheckError(str(error)) from None
    if not record.turn_segments:
        raise CheckError(f"segment file {path} holds no turn")
    return record


def run(build_dir, cell, kind, check):
    """Run one check on one cell of a build folder and write BUILD/reports/CELL.KIND.json; returns the faults."""
    build_dir = Path(build_dir)
    gds, segments = build_dir / "gds" / f"{cell}.gds", build_dir / "spirals" / f"{cell}.json"
    report = build_dir / "reports" / f"{cell}.{kind}.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    print(f"{kind} check of {cell}: {gds} with {segments}")

    # Leave a failed report behind when the cell cannot be checked, so no earlier pass stands
    start = time.perf_counter()
    try:
        faults = check(gds, cell, segments)
    except CheckError as error:
        failed = {"cell": cell, "faults": [], "passed": False, "error": str(error)}
        report.write_text(json.dumps(failed, indent=1) + "\n")
        raise
    print(f"  checked in {time.perf_counter() - start:.2f} s")
    report.write_text(json.dumps({"cell": cell, "faults": faults, "passed": not faults}, indent=1) + "\n")
    if faults:
        print(f"{cell}: {kind} check failed: {len(faults)} faults")
        for fault in faults:
            print(f"  {fault}")
    else:
        print(f"{cell}: {kind} check passed")
    print(f"wrote {report}")
    return faults


def main(argv, kind, description, check):
    """The command line of one check: every cell named, exit status 1 if any has a fault or cannot be checked."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--build", default="build")
    parser.add_argument("cells", nargs="+",
                        help="cells with a layout under BUILD/gds and a segment file under BUILD/spirals")
    arguments = parser.parse_args(argv)
    failed = []
    for cell in arguments.cells:
        try:
            faults = run(arguments.build, cell, kind, check)
        except CheckError as error:
            print(f"{cell}: cannot be checked: {error}")
            failed.append(f"{cell} cannot be checked ({error})")
            continue
        if faults:
            failed.append(f"{cell} has {len(faults)} faults")
    if failed:
        sys.exit(f"emmcoil.checks.{kind}: {'; '.join(failed)}")
