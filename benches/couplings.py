# Coupling table of a floorplan

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from emmcoil import placement  # noqa: E402
from emmcoil.segments import SegmentError  # noqa: E402


def table(floorplan, build_dir):
    """(first, second, M in nH, k) of every pair of spirals that a floorplan places, from build/spirals."""
    placed = placement.from_floorplan(floorplan, build_dir)
    if len(placed) < 2:
        raise placement.PlacementError(f"{floorplan} places {len(placed)} spiral, so it has no pair")
    return [(pair.first.split(".")[0], pair.second.split(".")[0], pair.mutual * 1e9, pair.k)
            for pair in placement.couplings(placed)]


def text(rows):
    lines = [f"{'first':<8}{'second':<8}{'M (nH)':>11}{'k':>11}"]
    lines.extend(f"{first:<8}{second:<8}{mutual:>11.5f}{k:>11.5f}" for first, second, mutual, k in rows)
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print k of every pair of spirals that a floorplan table places")
    parser.add_argument("--build", default="build", help="a build folder that holds spirals/CELL.json")
    parser.add_argument("floorplan")
    arguments = parser.parse_args(argv)
    print(f"couplings: reading {arguments.floorplan} with the spirals of {Path(arguments.build) / 'spirals'}",
          file=sys.stderr)
    try:
        rows = table(arguments.floorplan, arguments.build)
    except (placement.PlacementError, SegmentError) as error:
        sys.exit(f"couplings: {error}")
    print(text(rows))
    return rows


if __name__ == "__main__":
    main()
