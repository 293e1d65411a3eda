# Placed spirals and their coupling

import csv
import dataclasses
import itertools
import math
from pathlib import Path

import klayout.db as db
import numpy as np

from . import segments as segmentfile
from .draw import layers

INDUCTOR = "XL1"  # the inductor2 instance inside every spiral cell's schematic
ELEMENT = "L1"  # the inductor inside the inductor2 subcircuit
BENCH = "XDUT"  # every bench's instance of the cell under test
FLOORPLAN = "floorplan.csv"
COLUMNS = ("instance", "cell", "x", "y", "rotation", "mirror")
SAME_PLACE = 0.001  # um


class PlacementError(ValueError):
    pass


@dataclasses.dataclass
class Placed:
    """A spiral cell placed in a larger cell: its schematic instance path, its cell, where it sits and its record.

    `trans` is a klayout DTrans in um from the spiral cell into the larger one. The segments are moved by
    it, and their direction still runs from start to end, so a mirror reverses the current by itself.
    """

    path: tuple
    cell: str
    trans: object
    record: object

    @property
    def segments(self):
        return [move(segment, self.trans) for segment in self.record.segments]

    @property
    def inductor(self):
        """The inductor's name at a deck's top level, where the cell is the instance XDUT."""
        return "L." + ".".join((BENCH, *self.path, INDUCTOR, ELEMENT))

    @property
    def name(self):
        return ".".join((*self.path, INDUCTOR))

    def point(self, x, y):
        """A point of the spiral's own frame in the larger cell, in um."""
        moved = self.trans * db.DPoint(x, y)
        return (round(moved.x, 6), round(moved.y, 6))


def transformation(x, y, rotation, mirror):
    """The DTrans of a placement: mirror about the x axis first, then rotate anticlockwise, then move."""
    if rotation not in (0, 90, 180, 270):
        raise PlacementError(f"a spiral can be turned by 0, 90, 180 or 270 degrees, not {rotation}")
    return db.DTrans(rotation // 90, bool(mirror), x, y)


def move(segment, trans):
    start, end = trans * db.DPoint(*segment.start), trans * db.DPoint(*segment.end)
    return dataclasses.replace(segment, start=(round(start.x, 6), round(start.y, 6)),
                               end=(round(end.x, 6), round(end.y, 6)))


def table(path, columns, error, what):
    """(where, row) of every row of a comma-separated table with the given columns, skipping blank lines and
    lines that start with #; `error` is raised for a missing file, other columns or a row of other length."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} {path} does not exist")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]
    reader = csv.DictReader(rows)
    if tuple(reader.fieldnames or ()) != columns:
        raise error(f"{path} must have the columns {', '.join(columns)}, not {reader.fieldnames}")
    found = []
    for number, row in enumerate(reader, 2):
        where = f"{path} row {number}"
        if None in row or None in row.values():
            raise error(f"{where} does not have exactly the {len(columns)} columns {', '.join(columns)}")
        found.append((where, row))
    return found


def read_floorplan(path):
    """The rows of a floorplan table: (instance, cell, DTrans), in the order given."""
    found, names = [], set()
    for where, row in table(path, COLUMNS, PlacementError, "floorplan"):
        try:
            x, y = float(row["x"]), float(row["y"])
            rotation, mirror = int(row["rotation"]), int(row["mirror"])
        except (TypeError, ValueError):
            raise PlacementError(f"{where} does not parse: {row}") from None
        if not (math.isfinite(x) and math.isfinite(y)) or mirror not in (0, 1):
            raise PlacementError(f"{where}: x and y must be lengths in um and mirror 0 or 1")
        name, cell = (row["instance"] or "").strip(), (row["cell"] or "").strip()
        if not name.upper().startswith("X") or not cell:
            raise PlacementError(f"{where}: an instance name starts with X and names a cell")
        if name.upper() in names:
            raise PlacementError(f"{where}: the instance {name} is listed twice")
        names.add(name.upper())
        found.append((name, cell, transformation(x, y, rotation, mirror)))
    if not found:
        raise PlacementError(f"{path} places no spiral")
    return found


def place(layout, top, rows):
    """Draw a floorplan: one instance of each row's spiral cell, which must already be in the layout."""
    for name, cell, trans in rows:
        found = layout.cell(cell)
        if found is None:
            raise PlacementError(f"the floorplan places {cell} as {name}, but the layout holds no cell {cell}")
        top.insert(db.DCellInstArray(found.cell_index(), trans))


def from_floorplan(path, build_dir):
    """The placed spirals of a floorplan, with each spiral cell's record from build/spirals."""
    placed = []
    for name, cell, trans in read_floorplan(path):
        record = segmentfile.load(Path(build_dir) / "spirals" / f"{cell}.json")
        placed.append(Placed((name,), cell, trans, record))
    return placed


def _markers(cell, layout):
    index = layout.find_layer(*layers.LAYERS["IND"])
    return [] if index is None else list(db.Region(cell.shapes(index)).merged().each())


def find(layout, top, build_dir):
    """Every spiral cell placed in the top cell, as (cell name, DTrans, instance) before any flattening.

    A spiral cell holds one IND marker of its own and has a segment file build/spirals/NAME.json. A top
    cell that holds a marker itself is a spiral cell too, with no instance. Spirals placed deeper than one
    level, at an angle that is not a multiple of 90 degrees or scaled are refused.
    """
    build_dir = Path(build_dir)

    def spiral_cell(cell):
        markers = _markers(cell, layout)
        if not markers:
            return False
        if len(markers) > 1:
            raise PlacementError(f"the cell {cell.name} holds {len(markers)} IND markers; a spiral cell holds one")
        if not (build_dir / "spirals" / f"{cell.name}.json").is_file():
            raise PlacementError(f"the cell {cell.name} holds an IND marker but has no segment file "
                                 f"{build_dir / 'spirals' / (cell.name + '.json')}")
        return True

    if spiral_cell(top):
        return [(top.name, db.DTrans(), None)]
    found = []
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        if not spiral_cell(child):
            for inner in child.called_cells():
                if spiral_cell(layout.cell(inner)):
                    raise PlacementError(f"{layout.cell(inner).name} lies more than one level down in "
                                         f"{top.name}, which the extraction does not handle")
            continue
        for trans in instance.dcell_inst.each_cplx_trans():
            if abs(trans.mag - 1) > 1e-12 or not trans.is_ortho():
                raise PlacementError(f"{child.name} is placed in {top.name} scaled or at {trans.angle:g} degrees")
            found.append((child.name, trans.s_trans(), instance))
    return found


def name_placements(found, top_name, build_dir, floorplan=None, schematic=None):
    """Give each found spiral its schematic instance path and its record.

    With a floorplan, every spiral must sit where a row of it places that cell, and every row must be
    drawn, and the row names the spiral. Without one, the cell's schematic must hold exactly one instance
    of each spiral cell, whose name is taken. A floorplan that is named must exist.
    """
    build_dir = Path(build_dir)
    rows = read_floorplan(floorplan) if floorplan is not None else []
    instances = schematic_instances(schematic) if schematic is not None else {}
    placed, used = [], set()
    for cell, trans, instance in found:
        record = segmentfile.load(build_dir / "spirals" / f"{cell}.json")
        if instance is None:
            placed.append(Placed((), cell, trans, record))
            continue
        names = [name for name, row_cell, row_trans in rows
                 if row_cell == cell and _same(row_trans, trans)]
        if rows and not names:
            raise PlacementError(f"the {cell} placed at {trans} in {top_name} sits where no floorplan row places it")
        if not names:
            candidates = [name for name, instance_cell in instances.items() if instance_cell == cell]
            if len(candidates) != 1:
                raise PlacementError(f"the {cell} placed at {trans} in {top_name} has no floorplan row, and the "
                                     f"schematic holds {len(candidates)} instances of {cell}, not one")
            names = candidates
        if names[0].upper() in used:
            raise PlacementError(f"two spirals in {top_name} take the instance name {names[0]}")
        used.add(names[0].upper())
        placed.append(Placed((names[0],), cell, trans, record))
    if rows and len(placed) != len(rows):
        raise PlacementError(f"{top_name}'s floorplan places {len(rows)} spirals but its layout holds {len(placed)}")
    return placed


def _same(first, second):
    return (first.rot == second.rot and first.is_mirror() == second.is_mirror()
            and abs(first.disp.x - second.disp.x) < SAME_PLACE and abs(first.disp.y - second.disp.y) < SAME_PLACE)


def schematic_instances(netlist):
    """{instance name: subcircuit} of the instances in the first subcircuit of a SPICE netlist."""
    found, inside, lines = {}, False, []
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if inside:
                break
            inside = True
            continue
        if words[0].lower() == ".ends":
            break
        if inside and words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            if names:
                found[words[0]] = names[-1]
    return found


@dataclasses.dataclass(frozen=True)
class Pair:
    first: str
    second: str
    mutual: float  # H
    k: float


def inductance(placed):
    from .model import greenhouse
    return greenhouse.inductance(placed.record.segments)


def mutual(first, second, method=None):
    """M in H between two placed spirals, summed over every pair of their placed segments."""
    from .model import greenhouse
    method = method or greenhouse.mutual
    moved = second.segments
    return sum(method(one, other) for one in first.segments for other in moved)


def couplings(placed):
    """The coupling of every pair of placed spirals, k = M / sqrt(L1 L2), checked."""
    values = [inductance(item) for item in placed]
    pairs = []
    for (index, first), (other, second) in itertools.combinations(enumerate(placed), 2):
        value = mutual(first, second)
        pairs.append(Pair(first.name, second.name, value, value / math.sqrt(values[index] * values[other])))
    check(placed, pairs, values)
    return pairs


def check(placed, pairs, values):
    """Refuse |k| >= 1, a missing or repeated pair, and an inductance matrix that is not positive definite."""
    names = [item.name for item in placed]
    if len(set(names)) != len(names):
        raise PlacementError(f"two placed spirals share a name: {', '.join(names)}")
    wanted = {frozenset(pair) for pair in itertools.combinations(names, 2)}
    given = [frozenset((pair.first, pair.second)) for pair in pairs]
    if len(set(given)) != len(given):
        raise PlacementError("a pair of spirals is listed twice")
    missing = wanted - set(given)
    if missing:
        raise PlacementError(f"the coupling of {', '.join(' and '.join(sorted(pair)) for pair in missing)} is missing")
    if set(given) - wanted:
        raise PlacementError("a pair names a spiral that is not placed")
    matrix = np.diag(np.array(values, dtype=float))
    for pair in pairs:
        if not math.isfinite(pair.k) or abs(pair.k) >= 1:
            raise PlacementError(f"k of {pair.first} and {pair.second} is {pair.k:g}; a coupling must lie inside -1 to 1")
        first, second = names.index(pair.first), names.index(pair.second)
        matrix[first, second] = matrix[second, first] = pair.k * math.sqrt(values[first] * values[second])
    if len(values) and np.linalg.eigvalsh(matrix).min() <= 0:
        raise PlacementError("the inductance matrix of the placed spirals is not positive definite")


def coupling_text(cell, placed, pairs, source):
    """The coupling file of a cell: the guard parameter of every spiral cell in it, and one K line a pair.

    A bench includes the file at its top level. Every inductor2 instance reads its cell's guard
    parameter, so a deck without the file stops with an undefined parameter instead of running with k = 0.
    """
    values = [inductance(item) for item in placed]
    check(placed, pairs, values)
    by_name = {item.name: item for item in placed}
    lines = [f"* spiral coupling of {cell}, generated by emmcoil.extract from {source}",
             f"* include at a deck's top level, with {cell} placed as {BENCH}"]
    for name in sorted({item.cell for item in placed}):
        lines.append(f".param {guard(name)}=1")
    for number, pair in enumerate(pairs, 1):
        # Write k with all its digits, so that a value just inside 1 is not rounded onto it
        written = f"{pair.k:.12g}"
        if abs(float(written)) >= 1:
            raise PlacementError(f"k of {pair.first} and {pair.second} is written as {written}")
        lines.append(f"K{number} {by_name[pair.first].inductor} {by_name[pair.second].inductor} {written}")
    return "\n".join(lines) + "\n"


def guard(cell):
    """The parameter that only a coupling file defines, read by every inductor2 instance of a spiral cell."""
    return f"{cell}_coupling"
