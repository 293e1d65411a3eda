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


def extract_nets(label, dbu, regions, names, cuts):
    """A netlist extractor over regions keyed by layer name, each joined to itself and each cut to the layers
    that `cuts` names for it."""
    extractor = db.LayoutToNetlist(label, dbu)
    for name in names:
        extractor.register(regions[name], name)
        extractor.connect(regions[name])
    for via, joined in cuts.items():
        for name in joined:
            extractor.connect(regions[via], regions[name])
    extractor.extract_netlist()
    return extractor


class Windings:
    """Union-find over nets that keeps each net's winding number round one origin relative to its root."""

    def __init__(self):
        self.parent, self.offset = {}, {}

    def find(self, net):
        if self.parent.get(net, net) == net:
            return net, 0
        root, offset = self.find(self.parent[net])
        self.parent[net] = root
        self.offset[net] += offset
        return root, self.offset[net]

    def root(self, net):
        return self.find(net)[0]

    def join(self, first, second, step):
        """Record that second winds step more than first; returns False when that closes a loop."""
        (one, below), (other, above) = self.find(first), self.find(second)
        if one == other:
            return below + step == above
        self.parent[other] = one
        self.offset[other] = below + step - above
        return True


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


def run(build_dir, cell, kind, check, segmented=True):
    """Run one check on one cell of a build folder and write BUILD/reports/CELL.KIND.json; returns the faults.

    The check gets the cell's segment file, or None when it is not segmented. It returns its faults, or a
    dict that holds them under "faults" beside further entries of the report.
    """
    build_dir = Path(build_dir)
    gds = build_dir / "gds" / f"{cell}.gds"
    segments = build_dir / "spirals" / f"{cell}.json" if segmented else None
    report = build_dir / "reports" / f"{cell}.{kind}.json"
    report.parent.mkdir(parents=True, exist_ok=True)
    print(f"{kind} check of {cell}: {gds}" + (f" with {segments}" if segmented else ""))

    # Leave a failed report behind when the cell cannot be checked, so no earlier pass stands
    start = time.perf_counter()
    try:
        faults = check(gds, cell, segments)
    except CheckError as error:
        failed = {"cell": cell, "faults": [], "passed": False, "error": str(error)}
        report.write_text(json.dumps(failed, indent=1) + "\n")
        raise
    print(f"  checked in {time.perf_counter() - start:.2f} s")
    entries = {}
    if isinstance(faults, dict):
        entries = dict(faults)
        faults = entries.pop("faults")
    written = {"cell": cell, **entries, "faults": faults, "passed": not faults}
    report.write_text(json.dumps(written, indent=1) + "\n")
    if faults:
        print(f"{cell}: {kind} check failed: {len(faults)} faults")
        for fault in faults:
            print(f"  {fault}")
    else:
        print(f"{cell}: {kind} check passed")
    print(f"wrote {report}")
    return faults


def run_all(build_dir, cells, kind, check, segmented=True):
    """Run one check on every cell; returns a line for each cell that has a fault or cannot be checked."""
    failed = []
    for cell in cells:
        try:
            faults = run(build_dir, cell, kind, check, segmented)
        except CheckError as error:
            print(f"{cell}: cannot be checked: {error}")
            failed.append(f"{cell} cannot be checked ({error})")
            continue
        if faults:
            failed.append(f"{cell} has {len(faults)} faults")
    return failed


def main(argv, kind, description, check, segmented=True):
    """The command line of one check: every cell named, exit status 1 if any has a fault or cannot be checked."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--build", default="build")
    wanted = "a layout under BUILD/gds" + (" and a segment file under BUILD/spirals" if segmented else "")
    parser.add_argument("cells", nargs="+", help=f"cells with {wanted}")
    arguments = parser.parse_args(argv)
    failed = run_all(arguments.build, arguments.cells, kind, check, segmented)
    if failed:
        sys.exit(f"emmcoil.checks.{kind}: {'; '.join(failed)}")
