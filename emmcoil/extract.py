# Extraction of cells that hold spirals

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db

from . import budgets, placement, routes, stack
from . import segments as segmentfile
from .draw import layers
from .model import finite_difference, substrate as substratemodel

MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
SPIRAL_LAYERS = ("TopMetal2", "TopMetal1", "TopVia2")
# A shield tied to LA, from its strips up to the via stack that joins it to the lead
SHIELD_LAYERS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
                 "TopVia1", "TopMetal1", "TopVia2")
MARKER_LAYERS = ("IND", "IND.pin", "IND.text")
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
PROBE = 0.1  # um beyond the marker, where a lead's net is looked up
PORTS = ("LA", "LB", "VSS")  # a spiral cell's ports: outer lead, inner lead through the underpass, ring


class ExtractError(RuntimeError):
    pass


def read_cell(source, cell_name):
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
    layout, cell = read_cell(source, cell_name)
    cell.flatten(True)
    return layout, cell


def _drop_inner_labels(layout, cell):
    """Remove the texts of every cell below the top, because only the top cell's labels name its nets."""
    for inner in cell.called_cells():
        for layer in layout.layer_indexes():
            shapes = layout.cell(inner).shapes(layer)
            texts = list(shapes.each(db.Shapes.STexts))
            for text in texts:
                shapes.erase(text)


def strip_spirals(layout, cell):
    """Take every spiral's metal and vias inside its IND marker out of a flat cell.

    The lead pieces outside the marker stay, so that Magic still sees the nets the spiral joins. The
    markers and the no-fill layers go too. Returns the marker boxes in um.
    """
    def index(name):
        return layout.find_layer(*layers.LAYERS[name])

    marker_index = index("IND")
    if marker_index is None:
        raise ExtractError(f"{cell.name} has no IND marker, so it holds no spiral")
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
    return [(box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
            for box in (polygon.bbox() for polygon in marker.each())]


def tied_to_la(record):
    """Whether a spiral's shield is tied to its LA lead rather than to its ring."""
    return bool(record.shield) and record.shield.get("tie", "ring") == "LA"


def _shield_box(placed):
    """The outer box in um of a placed spiral's shield frame."""
    frame = placed.record.shield["frame"]
    half = frame["width"] / 2
    x1, y1, x2, y2 = frame["line"]
    corners = [placed.point(x, y) for x, y in ((x1 - half, y1 - half), (x2 + half, y2 + half))]
    return (min(corners[0][0], corners[1][0]), min(corners[0][1], corners[1][1]),
            max(corners[0][0], corners[1][0]), max(corners[0][1], corners[1][1]))


def strip_shields(layout, cell, boxes):
    """Take the shields tied to LA out of a flat cell, from the GatPoly up to the tie's TopVia2.

    Magic would write such a shield's capacitance to the substrate as a plain capacitor from LA's net to
    the substrate node, with nothing of the substrate's resistance under it, so the model's plate branch
    is written in its place. Nothing else may lie inside a shield's frame.
    """
    if not boxes:
        return
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(*(round(value / layout.dbu) for value in box)))
    for name in SHIELD_LAYERS:
        layer = layout.find_layer(*layers.LAYERS[name])
        if layer is None:
            continue
        kept = db.Region(cell.begin_shapes_rec(layer)) - region
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(kept)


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


def connectivity(layout, cell):
    """The nets of a flat cell from GatPoly up to TopMetal2, named by the labels on each metal."""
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
            netlist.connect(regions[name], netlist.make_text_layer(index, name + ".text"))
    netlist.extract_netlist()
    return netlist, regions


def _net_name(net, what):
    if net is not None and "," in net.name:
        raise ExtractError(f"{what} lies on a net with several labels ({net.name})")
    return net.name if net is not None else None


def shield_net(netlist, regions, layout, cell, box):
    """The net of the GatPoly shield under a spiral's marker box (in um), or None without a shield.

    A shield that reaches no label is an error, because its Cox would have nowhere to go.
    """
    poly_index = layout.find_layer(*layers.LAYERS["GatPoly"])
    if poly_index is None:
        return None
    marker = db.Region(db.Box(*(round(value / layout.dbu) for value in box)))
    under = db.Region(cell.begin_shapes_rec(poly_index)) & marker
    names = set()
    for polygon in under.each():
        # Probe inside a piece of the polygon, because a bent one can leave its box's centre
        point = polygon.decompose_trapezoids()[0].bbox().center()
        name = _net_name(netlist.probe_net(regions["GatPoly"], point), "the shield")
        if not name:
            raise ExtractError(f"the shield under the spiral at {marker.bbox().center()} in {cell.name} "
                               f"reaches no net label")
        names.add(name)
    if len(names) > 1:
        raise ExtractError(f"the shield under the spiral at {marker.bbox().center()} in {cell.name} lies on "
                           f"{len(names)} nets ({', '.join(sorted(names))}), not one")
    return names.pop() if names else None


def shield_nets(gds, cell_name):
    """{marker box in um: net name} of the GatPoly shield under each spiral marker that has one."""
    layout, cell = _flat(gds, cell_name)
    marker_index = layout.find_layer(*layers.LAYERS["IND"])
    if marker_index is None:
        return {}
    netlist, regions = connectivity(layout, cell)
    found = {}
    for marker in db.Region(cell.begin_shapes_rec(marker_index)).merged().each():
        box = marker.bbox()
        box = (box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
        name = shield_net(netlist, regions, layout, cell, box)
        if name is not None:
            found[box] = name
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


FLOATING = 1e12  # ohm, a DC path that no AC figure sees


def floating_ties(elements, ports, substrate):
    """A resistor of FLOATING ohm to the substrate from every net that only capacitors touch.

    Magic can extract a piece of conductor with no device on it (part of a resistor's poly), and ngspice finds
    no operating point with such a node, so it falls back to a transient, which may leave a node unsettled.
    """
    touched, held = {}, set()
    for line in elements:
        words = line.split()
        if not words:
            continue
        if words[0][0] in "Cc" and len(words) >= 4:
            for net in words[1:3]:
                touched.setdefault(net, True)
        else:
            held.update(word for word in words[1:] if "=" not in word)
    floating = sorted(net for net in touched if net not in held and net not in ports and net != substrate)
    return [f"Rfloat{number} {net} {substrate} {FLOATING:g}" for number, net in enumerate(floating, 1)]


def schematic_ports(netlist, cell_name):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell_name:
            return words[2:]
    raise ExtractError(f"{netlist} has no subcircuit {cell_name}")


def mouths(placed):
    """Where the outer lead and the return stub leave the placed spiral's marker, just outside it, in um."""
    first, last = placed.record.segments[0], placed.record.segments[-1]
    points = []
    for (x, y), inward in ((first.start, first.direction), (last.end, (-last.direction[0], -last.direction[1]))):
        points.append(placed.point(x - inward[0] * PROBE, y - inward[1] * PROBE))
    return points


def prepare(layout, cell):
    """Flatten a cell with its own labels only and take its spirals' metal out; returns its nets."""
    _drop_inner_labels(layout, cell)
    cell.flatten(True)
    strip_spirals(layout, cell)
    return connectivity(layout, cell)


def leads_of(gds, cell_name, record):
    """The lead nets of a spiral drawn in a cell of its own, in that cell's frame."""
    layout, cell = read_cell(gds, cell_name)
    netlist, regions = prepare(layout, cell)
    return lead_nets(netlist, regions, layout, cell, placement.Placed((), cell_name, db.DTrans(), record))


def lead_nets(netlist, regions, layout, cell, placed, given=None):
    """The nets of a placed spiral's two leads beyond its marker, (outer lead, return stub).

    A net is named by the top cell's labels on it. A lead whose net carries no label is given one, named
    after the spiral's instance path and its port, and the new label is added to the cell, so that Magic
    names the net the same way. `given` keeps the names given so far, by net, across a cell's spirals.
    """
    nets = []
    given = {} if given is None else given
    texts = layout.layer(*layers.LAYERS["TopMetal2.text"])
    for port, (x, y) in zip(PORTS, mouths(placed)):
        point = db.Point(round(x / layout.dbu), round(y / layout.dbu))
        what = f"the lead {port} of {placed.name or placed.cell}"
        net = netlist.probe_net(regions["TopMetal2"], point)
        if net is None:
            raise ExtractError(f"{what} has no TopMetal2 beyond its marker at ({x:g}, {y:g}) um")
        name = _net_name(net, what) or given.get(net.cluster_id)
        if not name:
            # Name an unlabelled net once, however many leads it joins
            name = "_".join((*placed.path, port)) if placed.path else port
            cell.shapes(texts).insert(db.Text(name, point.x, point.y))
            given[net.cluster_id] = name
        nets.append(name)
    if nets[0] == nets[1]:
        raise ExtractError(f"both leads of {placed.name or placed.cell} lie on the net {nets[0]}")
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


def _model(build_dir, cell):
    path = Path(build_dir) / "models" / f"{cell}.json"
    if not path.is_file():
        raise ExtractError(f"spiral {cell} has no model figures in {path}")
    return json.loads(path.read_text())


def plate_branch(name, shield, substrate, figures, kit):
    """A shield tied to LA down to the substrate as wiring: its oxide, then the substrate's resistance in
    parallel with its capacitance. The resistance is written at the typical corner and scaled by the
    bulk's share at the corner's RSBLK through the corner parameter spiral, as in the model."""
    from .model import spice
    node = f"{name}_pl"
    share = spice.number(figures["subbulk"])
    return [f"C{name}_pl {shield} {node} {spice.number(figures['plate'])}",
            f"R{name}_sub {node} {substrate} {spice.number(figures['rsub'])} "
            f"scale={{1-{share}+{share}*{spice.bulk_scale(kit)}}}",
            f"C{name}_sub {node} {substrate} {spice.number(figures['csub'])}"]


def spiral_lines(build_dir, placed, nets, ground, shunt_prefix, substrate=None, leads="", plate=True):
    """The inductor2 instance of a spiral and its shunt branches, written as wiring, on the given nets.

    The shunt branches end on `ground`, the shield's net. A shield tied to LA also gets its plate branch
    to `substrate`, which follows the corner's substrate resistivity, unless `plate` is false, and the
    instance's third pin goes there.
    """
    from .model import spice
    model = _model(build_dir, placed.cell)
    figures = model["figures"]
    parameters = spice.instance_parameters(figures, model["readings"], shunt=0, guard=placement.guard(placed.cell))
    tied = bool(figures.get("tie"))
    if tied and substrate is None:
        raise ExtractError(f"the shield of {placed.name or placed.cell} is tied to LA, and no substrate net is given")
    return [f"{placement.INDUCTOR} {nets[0]} {nets[1]} {substrate if tied else ground} inductor2 {parameters}{leads}",
            *shunt_branches(shunt_prefix, nets, ground, figures),
            *(plate_branch(shunt_prefix, ground, substrate, figures, stack.cached(build_dir))
              if tied and plate else [])]


def spiral_subcircuit(build_dir, cell, routed=False, plate=True):
    """A spiral cell as its own subcircuit, with the ports of its schematic, so that its inductor keeps
    the schematic's instance path. Without `plate`, a shield tied to LA gets no plate branch inside it."""
    ports = schematic_ports(Path(build_dir) / "netlists" / f"{cell}.spice", cell)
    if sorted(ports) != sorted(PORTS):
        raise ExtractError(f"the spiral cell {cell} must have the ports {', '.join(PORTS)}, not {', '.join(ports)}")
    record = segmentfile.load(Path(build_dir) / "spirals" / f"{cell}.json")
    inside = placement.Placed((), cell, db.DTrans(), record)
    ground = PORTS[0] if tied_to_la(record) else PORTS[2]
    # In a routed block the routes of each placement come in as parameters, zero where a port has none
    names = [name for port in ("LA", "LB") for name in routes.PORTS[port][:3]] if routed else []
    passed = "".join(f" {name}={{{name}}}" for name in names)
    return [" ".join([f".subckt {cell}", *ports, *(f"{name}=0" for name in names)]),
            *spiral_lines(build_dir, inside, PORTS[:2], ground, cell, PORTS[2], passed, plate),
            f".ends {cell}"]


def substrate_taps(layout, cell):
    """The p+ substrate taps of a cell as boxes in um: Activ under pSD with contacts, outside any NWell.

    These are the library's guard rings and ptap1 ties. A cell without one is an error.
    """
    def region(name):
        index = layout.find_layer(*layers.LAYERS[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    taps = (region("Activ") & region("pSD")) - region("NWell")
    taps = taps.interacting(region("Cont") & taps).merged()
    if taps.is_empty():
        raise ExtractError(f"{cell.name} has no p+ substrate tap (Activ under pSD with contacts, outside NWell)")
    boxes = []
    for piece in taps.decompose_trapezoids_to_region().each():
        box = piece.bbox()
        if piece.area() != box.area():
            raise ExtractError(f"a substrate tap of {cell.name} at {box.center()} does not run along the axes")
        boxes.append(tuple(value * layout.dbu for value in (box.left, box.bottom, box.right, box.top)))
    return boxes


def _block_branch(build_dir, shield, trans, taps):
    """One placement's substrate branch, solved in a worker of its own."""
    finite_difference.CACHE = Path(build_dir) / "substrate"
    return substratemodel.block_plate(shield, stack.cached(build_dir), trans, taps)


def block_plates(build_dir, placed, taps, workers=None):
    """{instance: figures} of every placed spiral whose shield is tied to LA, with `rsub`, `csub` and
    `subbulk` solved to every tap of the block, and the cell's own figures kept as `cell_rsub` and `cell_csub`."""
    tied = [item for item in placed if item.path and tied_to_la(item.record)]

    # Solve the placements side by side, one process each, because a block solve takes minutes
    workers = workers or min(len(tied), os.cpu_count() or 1) or 1
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(_block_branch, str(build_dir), item.record.shield, item.trans, taps) for item in tied]
    found = {}
    for item, future in zip(tied, futures):
        figures = dict(_model(build_dir, item.cell)["figures"])
        try:
            branch = future.result()
        except substratemodel.SubstrateError as error:
            raise ExtractError(f"the substrate under the shield of {item.path[0]} ({item.cell}): {error}") from None
        figures.update(cell_rsub=figures["rsub"], cell_csub=figures["csub"], rsub=branch.rsi, csub=branch.csi,
                       subbulk=branch.bulk)
        found[item.path[0]] = figures
        print(f"{item.path[0]} ({item.cell}): rsub {branch.rsi:.4g} ohm against the cell's own "
              f"{figures['cell_rsub']:.4g} ohm ({branch.rsi / figures['cell_rsub']:.3f} times), csub "
              f"{branch.csi * 1e15:.1f} fF against {figures['cell_csub'] * 1e15:.1f} fF, bulk share "
              f"{branch.bulk:.3f}", flush=True)
    return found


def placement_lines(build_dir, item, nets, ground, substrate, leads, plates):
    """A placed spiral cell's instance at the block's top level, with its ports in its schematic's order, and
    the plate branch of a shield tied to LA from its LA net to the substrate, at the placement's own figures."""
    order = schematic_ports(Path(build_dir) / "netlists" / f"{item.cell}.spice", item.cell)
    tied = tied_to_la(item.record)
    if tied and item.path[0] not in plates:
        raise ExtractError(f"the shield of {item.path[0]} is tied to LA, and the block's substrate was not solved "
                           f"under it")
    wired = dict(zip(PORTS, (*nets, substrate if tied else ground)))
    values = route_parameters(build_dir, leads, item)
    lines = [f"{item.path[0]} {' '.join(wired[port] for port in order)} {item.cell}{values}"]
    if tied:
        lines.extend(plate_branch(item.path[0], nets[0], substrate, plates[item.path[0]], stack.cached(build_dir)))
    return lines


def placed_spirals(build_dir, cell_name, layout=None, cell=None, floorplan=None):
    """The placed spirals of a cell's layout, named from its floorplan or its schematic."""
    build_dir = Path(build_dir)
    if layout is None:
        layout, cell = read_cell(build_dir / "gds" / f"{cell_name}.gds", cell_name)
    found = placement.find(layout, cell, build_dir)
    if not found:
        raise ExtractError(f"{cell_name} holds no spiral")
    schematic = build_dir / "netlists" / f"{cell_name}.spice"
    if floorplan is None and floorplan_of(cell_name).is_file():
        floorplan = floorplan_of(cell_name)
    return placement.name_placements(found, cell_name, build_dir, floorplan=floorplan,
                                     schematic=schematic if schematic.is_file() else None)


def floorplan_of(cell_name):
    """Where a cell keeps its floorplan: cells/CELL/floorplan.csv in the project."""
    return Path(__file__).resolve().parent.parent / "cells" / cell_name / placement.FLOORPLAN


def write_couplings(build_dir, cell_name, placed, source, leads=()):
    """Write build/extracted/CELL.coupling.spice for the placed spirals and the routes at their leads; returns
    the spirals' pairs."""
    pairs = placement.couplings(placed)
    text = placement.coupling_text(cell_name, placed, pairs, source)
    if leads:
        try:
            found = routes.couplings(placed, leads, pairs)
            text += "\n".join(routes.coupling_lines(found, len(pairs) + 1)) + "\n"
        except routes.RouteError as error:
            raise ExtractError(str(error)) from None
    target = Path(build_dir) / "extracted" / f"{cell_name}.coupling.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target, pairs


def extract(build_dir, cell_name, substrate="VSS", floorplan=None):
    """Write build/extracted/CELL.spice and CELL.coupling.spice: Magic's wiring and devices, with every
    placed spiral as an inductor2 at its schematic instance path."""
    build_dir = Path(build_dir)
    gds = build_dir / "gds" / f"{cell_name}.gds"
    if not gds.is_file():
        raise ExtractError(f"layout {gds} does not exist")
    folder = build_dir / "extract" / cell_name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Find the placed spirals before anything is flattened, and the routes at their leads in a block of the
    # project's, whose layout script records them beside its floorplan
    layout, cell = read_cell(gds, cell_name)
    placed = placed_spirals(build_dir, cell_name, layout, cell, floorplan)
    leads = []
    if floorplan_of(cell_name).is_file():
        try:
            leads = routes.load(build_dir / routes.FOLDER / f"{cell_name}.json",
                                [item.path[0] for item in placed if item.path])
        except routes.RouteError as error:
            raise ExtractError(str(error)) from None

    # Solve the substrate under each shield tied to LA with every tap of the block
    plates = block_plates(build_dir, placed, substrate_taps(layout, cell)) if any(
        item.path and tied_to_la(item.record) for item in placed) else {}

    # Flatten with the top cell's labels only, take the spirals out, and find each spiral's nets
    netlist, regions = prepare(layout, cell)
    spirals, given = [], {}
    for item in placed:
        nets = lead_nets(netlist, regions, layout, cell, item, given)
        ground = shield_net(netlist, regions, layout, cell, _marker_box(item)) or substrate
        if tied_to_la(item.record) and ground != nets[0]:
            raise ExtractError(f"the shield of {item.name or item.cell} is tied to LA, but lies on {ground}, "
                               f"not on LA's net {nets[0]}")
        spirals.append((item, nets, ground))
    strip_shields(layout, cell, [_shield_box(item) for item, _, _ in spirals if tied_to_la(item.record)])

    # Extract the wiring without the spirals
    layout.write(str(folder / f"{cell_name}.gds"))
    elements = magic_elements(run_magic(folder / f"{cell_name}.gds", cell_name, folder))
    ports = schematic_ports(build_dir / "netlists" / f"{cell_name}.spice", cell_name)

    # Insert each spiral at its schematic instance path
    lines, kinds = [], []
    for item, nets, ground in spirals:
        if not item.path:
            lines.extend(spiral_lines(build_dir, item, nets, ground, cell_name, substrate))
            continue
        # Wire the ring of a shield tied to LA to the substrate, and its plate branch beside the instance
        lines.extend(placement_lines(build_dir, item, nets, ground, substrate, leads, plates))
        if item.cell not in kinds:
            kinds.append(item.cell)
    taken = {word for line in elements for word in line.split()[1:]}
    clashes = sorted(f"{name}_pl" for name in plates if f"{name}_pl" in taken)
    if clashes:
        raise ExtractError(f"Magic's netlist of {cell_name} already holds the plate nodes {', '.join(clashes)}")
    subcircuits = [line for kind in kinds for line in spiral_subcircuit(build_dir, kind, bool(leads), plate=False)]

    target = build_dir / "extracted" / f"{cell_name}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join([
        f"* {cell_name}, extracted by emmcoil.extract: Magic's devices and wiring on a copy without the spiral",
        "* metal, each spiral an inductor2 instance with shunt = 0 and its shunt branches written as wiring",
        *(["* the plate branch of each shield tied to LA at the top level, solved with every substrate tap"]
          if plates else []),
        *subcircuits,
        f".subckt {cell_name} {' '.join(ports)}",
        *elements, *lines, *floating_ties(elements + lines, ports, substrate),
        f".ends {cell_name}", ""]))
    couplings, pairs = write_couplings(build_dir, cell_name, placed, f"the layout {gds}", leads)
    print(f"wrote {target} and {couplings}: {len(elements)} elements from Magic, {len(placed)} spirals, "
          f"{len(leads)} routed leads, {len(pairs)} couplings of spirals, "
          f"Magic's capacitance {magic_capacitance(chr(10).join(elements)) * 1e15:.1f} fF")
    budget_path = floorplan_of(cell_name).parent / budgets.FILE
    if budget_path.is_file():
        for line in budget_lines(build_dir, budget_path, spirals, leads, elements):
            print(line)
    return target


def budget_lines(build_dir, path, spirals, leads, elements):
    """The report of every budget of a block's table: each route's inductance and its net's wiring."""
    try:
        table = budgets.load(path)
    except budgets.BudgetError as error:
        raise ExtractError(str(error)) from None
    kit = stack.cached(build_dir)
    found = {item.path[0]: (item, nets) for item, nets, _ in spirals if item.path}
    lines = []
    for budget in table:
        if budget.instance not in found:
            raise ExtractError(f"the budget of the {budget.route} names {budget.instance}, which the block does not place")
        item, nets = found[budget.instance]
        name = routes.PORTS[budget.port][0]
        try:
            values = routes.parameters(kit, leads, budget.instance, _model(build_dir, item.cell)["figures"]["freq"])
        except routes.RouteError as error:
            raise ExtractError(str(error)) from None
        if name not in values:
            raise ExtractError(f"the budget of the {budget.route} names {budget.instance} {budget.port}, where the "
                               f"layout records no route")
        net = nets[0 if budget.port == "LA" else 1]
        try:
            lines.append(budgets.report(budget, net, values[name], budgets.wiring(elements, net)))
        except budgets.BudgetError as error:
            raise ExtractError(str(error)) from None
    return lines


def route_parameters(build_dir, leads, item):
    """The instance parameters of a placed spiral's routes, as text to follow its instance line."""
    model = _model(build_dir, item.cell)
    try:
        values = routes.parameters(stack.cached(build_dir), leads, item.path[0], model["figures"]["freq"])
    except routes.RouteError as error:
        raise ExtractError(str(error)) from None
    from .model import spice
    return "".join(f" {name}={spice.number(value)}" for name, value in values.items())


def _marker_box(placed):
    """The placed spiral's IND box in um, from its segments as the spiral generator draws it."""
    record = placed.record
    outer = max(segment.outline(layer)[2] for segment in record.turn_segments for layer in segment.layers)
    edge = record.segments[0].start[1]
    corners = [placed.point(x, y) for x, y in ((-outer, edge), (outer, outer))]
    return (min(corners[0][0], corners[1][0]), min(corners[0][1], corners[1][1]),
            max(corners[0][0], corners[1][0]), max(corners[0][1], corners[1][1]))


def couplings(build_dir, cell_name, floorplan=None):
    """The coupling of every pair of spirals in a cell: from its layout when there is one, else its floorplan."""
    build_dir = Path(build_dir)
    gds = build_dir / "gds" / f"{cell_name}.gds"
    if gds.is_file():
        placed = placed_spirals(build_dir, cell_name, floorplan=floorplan)
        source = f"the layout {gds}"
    else:
        floorplan = Path(floorplan) if floorplan else floorplan_of(cell_name)
        if not floorplan.is_file():
            raise ExtractError(f"{cell_name} has neither a layout {gds} nor a floorplan {floorplan}")
        placed = placement.from_floorplan(floorplan, build_dir)
        source = f"the floorplan {floorplan}"
    return placed, placement.couplings(placed), source


def main(argv=None):
    parser = argparse.ArgumentParser(description="Extract a cell that holds spirals")
    parser.add_argument("--build", default="build")
    parser.add_argument("--substrate", default="VSS", help="the net of an unshielded spiral's substrate branch")
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--lvs-view", action="store_true",
                        help="write BUILD/lvs/CELL.gds, the layout without the GatPoly under its spirals, and stop")
    action.add_argument("--couplings", action="store_true",
                        help="print the coupling of every pair of the cell's spirals as JSON, and stop")
    action.add_argument("--coupling-file", action="store_true",
                        help="write BUILD/extracted/CELL.coupling.spice from the layout or the floorplan, and stop")
    parser.add_argument("--floorplan", help="the cell's floorplan table (default: cells/CELL/floorplan.csv)")
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        if arguments.lvs_view:
            source = Path(arguments.build) / "gds" / f"{arguments.cell}.gds"
            target = Path(arguments.build) / "lvs" / f"{arguments.cell}.gds"
            removed = lvs_view(source, target, arguments.cell)
            print(f"wrote {target}: {removed} GatPoly pieces under the spiral markers removed")
        elif arguments.couplings:
            _, pairs, _ = couplings(arguments.build, arguments.cell, arguments.floorplan)
            print(json.dumps([{"first": pair.first, "second": pair.second, "m_nh": pair.mutual * 1e9, "k": pair.k}
                              for pair in pairs]))
        elif arguments.coupling_file:
            placed, pairs, source = couplings(arguments.build, arguments.cell, arguments.floorplan)
            target = Path(arguments.build) / "extracted" / f"{arguments.cell}.coupling.spice"
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(placement.coupling_text(arguments.cell, placed, pairs, source))
            print(f"wrote {target} from {source}: {len(pairs)} couplings")
        else:
            extract(arguments.build, arguments.cell, arguments.substrate, arguments.floorplan)
    except (ExtractError, ValueError) as error:
        sys.exit(f"emmcoil.extract: {error}")


if __name__ == "__main__":
    main()
