# Extraction of cells that hold spirals

import argparse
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


def strip_spirals(source, target, cell_name):
    """Copy a GDS with every spiral's metal and vias inside its IND marker removed.

    The lead pieces outside the marker stay, with their labels, so that Magic still sees the nets the
    spiral joins. Returns the marker boxes in um.
    """
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        raise ExtractError(f"cannot read {source}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise ExtractError(f"{source} has no cell {cell_name}")
    cell.flatten(True)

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
    for name in MARKER_LAYERS:
        layer = index(name)
        if layer is not None:
            cell.shapes(layer).clear()
    layout.write(str(target))
    return [(box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu)
            for box in (polygon.bbox() for polygon in marker.each())]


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
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script.resolve())],
                            capture_output=True, text=True, cwd=folder, timeout=600)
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
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise ExtractError(f"{text!r} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)
