# Extraction of cells that hold spirals

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from . import stack
from .draw import layers

MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
SPIRAL_LAYERS = ("TopMetal2", "TopMetal1", "TopVia2")
MARKER_LAYERS = ("IND", "IND.pin", "IND.text")
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.I)


class ExtractError(RuntimeError):
    pass


def _read(source, cell_name):
    """A layout read from a GDS file, and its named cell."""
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise ExtractError(f"cannot read {source}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise ExtractError(f"{source} has no cell {cell_name}")
    return layout, cell


def _flat(source, cell_name):
    """A layout read from a GDS file, with the named cell flattened."""
    layout, cell = _read(source, cell_name)
    cell.flatten(True)
    return layout, cell


def strip_spirals(source, target, cell_name):
    """Copy a GDS with every spiral's metal and vias inside its IND marker removed.

    The lead pieces outside the marker stay, with their labels, so that Magic still sees the nets the
    spiral joins. The markers and the no-fill layers go too. Returns the marker boxes in um.
    """
    layout, cell = _flat(source, cell_name)

    def index(name):
        return layout.find_layer(*layers.LAYERS[name])

    marker_index = index("IND")
    if marker_index is None:
        raise ExtractError(f"{cell_name} has no IND marker, so it holds no spiral")
    marker = db.Region(cell.begin_shapes_rec(marker_index)).merged()
    for name in SPIRAL_LAYERS:
        layer = index(name)
        if layer is None:
            continue
        kept = db.Region(cell.begin_shapes_rec(layer)) - marker
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(kept)
    # Drop the markers, and the no-fill layers, which Magic reads as obstructions that hide the shield's poly
    for name in (*MARKER_LAYERS, *layers.NOFILL):
        layer = index(name)
        if layer is not None:
            cell.shapes(layer).clear()
    layout.write(str(target))
    return [(box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
            for box in (polygon.bbox() for polygon in marker.each())]


def lvs_view(source, target, cell_name):
    """Copy a GDS with the GatPoly under every spiral's marker removed, and nothing else changed.

    The kit's LVS deck takes GatPoly away from an inductor's core, so a spiral over its shield is
    extracted as no device at all. This view lets the same deck read the spiral. Returns the number of
    GatPoly pieces removed.
    """
    layout, cell = _flat(source, cell_name)
    marker_index = layout.find_layer(*layers.LAYERS["IND"])
    poly_index = layout.find_layer(*layers.LAYERS["GatPoly"])
    if marker_index is None:
        raise ExtractError(f"{cell_name} has no IND marker, so it holds no spiral")
    removed = 0
    if poly_index is not None:
        marker = db.Region(cell.begin_shapes_rec(marker_index)).merged()
        poly = db.Region(cell.shapes(poly_index))
        kept = poly.not_interacting(marker)
        removed = poly.count() - kept.count()
        cell.shapes(poly_index).clear()
        cell.shapes(poly_index).insert(kept)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    return removed


# layers that join a shield to the net it is tied to, in order from GatPoly up, with the cuts between them
CONDUCTORS = [("GatPoly", (5, 0)), ("Cont", (6, 0)), ("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)),
              ("Via2", (29, 0)), ("Metal3", (30, 0)), ("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)),
              ("Metal5", (67, 0)), ("TopVia1", (125, 0)), ("TopMetal1", (126, 0)), ("TopVia2", (133, 0)),
              ("TopMetal2", (134, 0))]
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
          "TopMetal1": (126, 25), "TopMetal2": (134, 25)}


def shield_nets(gds, cell_name):
    """{marker box: net name} of the GatPoly shield under each spiral marker that has one.

    The net is followed from GatPoly through the contacts and vias to the first label on it. A shield
    that reaches no label is an error, because its Cox would have nowhere to go.
    """
    layout, cell = _read(gds, cell_name)
    marker_index = layout.find_layer(*layers.LAYERS["IND"])
    poly_index = layout.find_layer(*layers.LAYERS["GatPoly"])
    if marker_index is None or poly_index is None:
        return {}

    # Connect GatPoly up through the metals, with the labels on each metal
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name, (number, datatype) in CONDUCTORS:
        index = layout.find_layer(number, datatype)
        regions[name] = netlist.make_layer(index, name) if index is not None else netlist.make_layer(name)
    for name, region in regions.items():
        netlist.connect(region)
    for (lower, _), (cut, _), (upper, _) in zip(CONDUCTORS[::2], CONDUCTORS[1::2], CONDUCTORS[2::2]):
        netlist.connect(regions[lower], regions[cut])
        netlist.connect(regions[cut], regions[upper])
    for name, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is not None:
            texts = netlist.make_text_layer(index, name + ".text")
            netlist.connect(regions[name], texts)
    netlist.extract_netlist()

    found = {}
    for marker in db.Region(cell.begin_shapes_rec(marker_index)).merged().each():
        under = db.Region(cell.begin_shapes_rec(poly_index)) & db.Region(marker)
        if under.is_empty():
            continue
        names = set()
        for polygon in under.each():
            # Probe inside a piece of the polygon, because a bent one can leave its box's centre
            point = polygon.decompose_trapezoids()[0].bbox().center()
            probe = netlist.probe_net(regions["GatPoly"], point)
            if probe is None or not probe.name:
                raise ExtractError(f"the shield under the spiral at {marker.bbox().center()} in {cell_name} "
                                   f"reaches no net label")
            names.add(probe.name)
        if len(names) != 1:
            raise ExtractError(f"the shield under the spiral at {marker.bbox().center()} in {cell_name} lies on "
                               f"{len(names)} nets ({', '.join(sorted(names))}), not one")
        box = marker.bbox()
        found[(box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)] = names.pop()
    return found


def run_magic(gds, cell_name, folder):
    """Extract devices and wiring capacitance with Magic and the kit's tech file; returns the netlist text."""
    if not shutil.which("magic"):
        raise ExtractError("magic is not installed")
    rc = stack.kit_root() / MAGICRC
    if not rc.is_file():
        raise ExtractError(f"the kit's Magic start-up file {rc} is missing")
    netlist = folder / f"{cell_name}.magic.spice"
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        "crashbackups stop",
        f"gds read {gds.resolve()}",
        f"load {cell_name}",
        "select top cell",
        f"extract path {folder.resolve()}",
        "extract all",
        "ext2spice lvs",
        "ext2spice cthresh 0",
        f"ext2spice -p {folder.resolve()} -o {netlist.resolve()}",
        "quit -noprompt",
    ]) + "\n")
    # Give Magic a home of its own: it crashes without one and would read a user's start-up file.
    environment = dict(os.environ, HOME=str(folder.resolve()))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script.resolve())],
                            capture_output=True, text=True, cwd=folder, timeout=600, env=environment)
    (folder / "magic.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not netlist.is_file():
        raise ExtractError(f"Magic failed on {cell_name} (exit {result.returncode}); see {folder / 'magic.out'}")
    return netlist.read_text()


def magic_capacitance(text):
    """Total capacitance of the capacitors in a netlist, in F."""
    total = 0.0
    for line in text.splitlines():
        match = CAPACITOR.match(line.strip())
        if match and not line.lstrip().lower().startswith("c_"):
            total += spice_number(match.group(3))
    return total


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ExtractError(f"{text!r} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def magic_elements(text):
    """The element lines of Magic's netlist, inside its subcircuit if it wrote one."""
    lines, inside, wrapped = [], False, any(line.lower().startswith(".subckt") for line in text.splitlines())
    for line in text.splitlines():
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            inside = True
        elif lower.startswith(".ends"):
            inside = False
        elif lower and not lower.startswith(("*", ".")) and (inside or not wrapped):
            lines.append(line.split(" $ ")[0].rstrip())
    return lines


def schematic_ports(netlist, cell_name):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell_name:
            return words[2:]
    raise ExtractError(f"{netlist} has no subcircuit {cell_name}")


def lead_nets(gds, cell_name, spiral_name, record):
    """The nets labelled on the spiral's two leads outside its marker: (outer lead, return stub).

    A label counts only where it lies on the TopMetal2 piece that continues a lead beyond the marker.
    """
    layout, cell = _read(gds, cell_name)
    texts = layout.find_layer(*layers.LAYERS["TopMetal2.text"])
    metal = layout.find_layer(*layers.LAYERS["TopMetal2"])
    marker = layout.find_layer(*layers.LAYERS["IND"])
    if texts is None or metal is None or marker is None:
        raise ExtractError(f"{cell_name} lacks TopMetal2, its labels or the IND marker")
    outside = db.Region(cell.begin_shapes_rec(metal)) - db.Region(cell.begin_shapes_rec(marker))
    found = []
    for shape in cell.begin_shapes_rec(texts).each():
        text = shape.shape().text.transformed(shape.trans())
        found.append((text.string, db.Point(text.x, text.y)))

    nets = []
    for segment in (record.segments[0], record.segments[-1]):
        x = segment.start[0] if segment is record.segments[0] else segment.end[0]
        edge = segment.start[1] if segment is record.segments[0] else segment.end[1]
        half = segment.layers[0].width / 2
        mouth = db.Box(round((x - half) / layout.dbu), round(edge / layout.dbu) - 1,
                       round((x + half) / layout.dbu), round(edge / layout.dbu))
        pieces = outside.interacting(db.Region(mouth)).merged()
        if pieces.is_empty():
            raise ExtractError(f"the {segment.kind} of {spiral_name} has no TopMetal2 beyond its marker")
        near = {name for name, point in found if any(polygon.inside(point) for polygon in pieces.each())}
        if len(near) != 1:
            raise ExtractError(f"the {segment.kind} of {spiral_name} carries {len(near)} net labels, not one")
        nets.append(near.pop())
    return nets


def shunt_branches(name, ports, ground, figures):
    """Each port's shunt branch as wiring: Cox/2 to a node, then 2 RSi in parallel with CSi/2 to ground.

    Over a shield the ground is the shield's own net and CSi is zero. Without one the branch is written
    at the typical substrate resistivity, so the corner parameter spiral does not reach it there.
    """
    from .model import spice
    lines = []
    for index, port in enumerate(ports, 1):
        node = f"{name}_ox{index}"
        lines.append(f"C{name}_ox{index} {port} {node} {spice.number(figures['cox'] / 2)}")
        if figures["rsi"] > 0:
            lines.append(f"R{name}_si{index} {node} {ground} {spice.number(2 * figures['rsi'])}")
        else:
            lines[-1] = f"C{name}_ox{index} {port} {ground} {spice.number(figures['cox'] / 2)}"
            continue
        if figures["csi"] > 0:
            lines.append(f"C{name}_si{index} {node} {ground} {spice.number(figures['csi'] / 2)}")
    return lines


def extract(build_dir, cell_name, spirals, substrate="VSS"):
    """Write build/extracted/CELL.spice: Magic's wiring and devices, with each spiral as an inductor2."""
    from . import segments as segmentfile
    from .model import spice
    build_dir = Path(build_dir)
    gds = build_dir / "gds" / f"{cell_name}.gds"
    if not gds.is_file():
        raise ExtractError(f"layout {gds} does not exist")
    folder = build_dir / "extract" / cell_name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Extract the wiring without the spirals
    markers = strip_spirals(gds, folder / f"{cell_name}.gds", cell_name)
    if len(markers) != len(spirals):
        raise ExtractError(f"{cell_name} holds {len(markers)} spiral markers but {len(spirals)} spirals were named")
    elements = magic_elements(run_magic(folder / f"{cell_name}.gds", cell_name, folder))
    ports = schematic_ports(build_dir / "netlists" / f"{cell_name}.spice", cell_name)

    # Insert each spiral's model
    shields = shield_nets(gds, cell_name)
    if shields and len(markers) > 1:
        raise ExtractError(f"{cell_name} holds {len(markers)} spirals over shields; only one is handled so far")
    lines = []
    for name in spirals:
        record = segmentfile.load(build_dir / "spirals" / f"{name}.json")
        model_file = build_dir / "models" / f"{name}.json"
        if not model_file.is_file():
            raise ExtractError(f"spiral {name} has no model figures in {model_file}")
        model = json.loads(model_file.read_text())
        figures = model["figures"]
        outer, inner = lead_nets(gds, cell_name, name, record)
        lines.append(f"X{name} {outer} {inner} {substrate} inductor2 "
                     + spice.instance_parameters(figures, model["readings"], shunt=0))
        ground = next(iter(shields.values())) if shields else substrate
        lines.extend(shunt_branches(name, (outer, inner), ground, figures))

    target = build_dir / "extracted" / f"{cell_name}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([
        f"* {cell_name}, extracted by emmcoil.extract: Magic's devices and wiring on a copy without the spiral",
        "* metal, each spiral an inductor2 instance with shunt = 0 and its shunt branches written as wiring",
        f".subckt {cell_name} {' '.join(ports)}",
        *elements, *lines,
        f".ends {cell_name}", ""]))
    print(f"wrote {target}: {len(elements)} elements from Magic, {len(spirals)} spirals, "
          f"Magic's capacitance {magic_capacitance(chr(10).join(elements)) * 1e15:.1f} fF")
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract a cell that holds spirals")
    parser.add_argument("--build", default="build")
    parser.add_argument("--spirals", nargs="*", help="the spirals the cell holds (default: the cell's own name)")
    parser.add_argument("--substrate", default="VSS")
    parser.add_argument("--lvs-view", action="store_true",
                        help="write BUILD/lvs/CELL.gds, the layout without the GatPoly under its spirals, and stop")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        if arguments.lvs_view:
            source = Path(arguments.build) / "gds" / f"{arguments.cell}.gds"
            target = Path(arguments.build) / "lvs" / f"{arguments.cell}.gds"
            removed = lvs_view(source, target, arguments.cell)
            print(f"wrote {target}: {removed} GatPoly pieces under the spiral markers removed")
            return
        extract(arguments.build, arguments.cell, arguments.spirals or [arguments.cell], arguments.substrate)
    except (ExtractError, ValueError) as error:
        sys.exit(f"emmcoil.extract: {error}")


if __name__ == "__main__":
    main()
