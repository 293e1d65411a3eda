# Device primitives and their netlists

import argparse
import inspect
from pathlib import Path

import klayout.db as db

from emmcoil.draw import layers, mim, mirror, mos, resistor, tap

TEXTS = {"Metal1": "Metal1.text", "Metal5": "Metal5.text", "TopMetal1": "TopMetal1.text"}

# name: (primitive, keyword arguments), each primitive at its defaults and at one other size
CASES = {
    "mos_default": ("mos", {}),
    "mos_other": ("mos", {"fingers": 3, "w": 1.5, "l": 0.25, "ends": "both", "ties": "ring"}),
    "mim_default": ("mim", {}),
    "mim_other": ("mim", {"w": 5.0, "l": 20.0}),
    "resistor_default": ("resistor", {}),
    "resistor_other": ("resistor", {"w": 1.0, "l": 12.0, "segments": 3}),
    "ptap_default": ("tap", {}),
    "ptap_other": ("tap", {"width": 0.3, "length": 0.45}),
    "ntap_default": ("tap", {"kind": "ntap1"}),
    "ntap_other": ("tap", {"kind": "ntap1", "width": 3.0, "length": 0.5}),
    "mirror_default": ("mirror", {}),
    "mirror_other": ("mirror", {"n_ref": 1, "n_out": 3, "dummies": 2, "w": 1.0, "l": 0.13, "ties": "ring"}),
}
MODULES = {"mos": mos, "mim": mim, "resistor": resistor, "tap": tap, "mirror": mirror}


def arguments(name):
    """The primitive of a case and every keyword argument that it is drawn with."""
    kind, given = CASES[name]
    parameters = inspect.signature(MODULES[kind].draw).parameters.values()
    return kind, {item.name: item.default for item in parameters if item.default is not item.empty} | given


def um(value):
    return f"{round(value, 6):g}u"


def netlist(name):
    """The netlist that the case is drawn to be. Upper-case nets are labelled ports, lower-case ones inner nets."""
    kind, values = arguments(name)
    if kind == "mos":
        lines = [f"XM1 D G S B {mos.MODEL} w={um(values['fingers'] * values['w'])} l={um(values['l'])} "
                 f"ng={values['fingers']}"]
        ports = "D G S B"
    elif kind == "mirror":
        width, length = values["w"], values["l"]
        lines = []
        for device, nets, fingers in (("REF", "D_REF G S B", values["n_ref"]), ("OUT", "D_OUT G S B", values["n_out"]),
                                      ("DUMMY", "S S S B", 2 * values["dummies"])):
            lines.append(f"XM{device} {nets} {mos.MODEL} w={um(fingers * width)} l={um(length)} ng={fingers}")
        ports = "D_REF D_OUT G S B"
    elif kind == "mim":
        lines = [f"XC1 PLUS MINUS {mim.MODEL} w={um(values['w'])} l={um(values['l'])}"]
        ports = "PLUS MINUS"
    elif kind == "resistor":
        segments = values["segments"]
        length = resistor.bars(values["l"], segments)
        nets = ["PLUS"] + [f"n{number}" for number in range(1, segments)] + ["MINUS"]
        lines = [f"XR{number + 1} {nets[number]} {nets[number + 1]} sub {resistor.MODEL} w={um(values['w'])} "
                 f"l={um(length)} ps=0 b=0" for number in range(segments)]
        ports = "PLUS MINUS"
    else:
        width, length = values["width"], values["length"]
        lines = [f"XT1 TIE bulk {values['kind']} A={round(width * length, 6):g}p P={um(2 * (width + length))}"]
        ports = "TIE"
    return f"* {name}: {kind} {CASES[name][1]}\n.subckt {name} {ports}\n" + "\n".join(lines) + "\n.ends\n"


def draw(name, cell):
    """Draw one case into a cell and label its ports; returns the ports."""
    kind, given = CASES[name]
    ports = MODULES[kind].draw(cell, **given)
    layout = cell.layout()
    for port, (layer, (x1, y1, x2, y2)) in ports.items():
        position = db.Point(round((x1 + x2) / 2 / layout.dbu), round((y1 + y2) / 2 / layout.dbu))
        cell.shapes(layout.layer(*layers.LAYERS[TEXTS[layer]])).insert(db.Text(port, db.Trans(position)))
    return ports


def build(folder, names=None):
    """Write NAME.gds and NAME.spice for each case into folder; returns {name: (gds, spice, ports)}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    for name in names or CASES:
        layout = db.Layout()
        layout.dbu = 0.001
        ports = draw(name, layout.create_cell(name))
        gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
        layout.write(str(gds))
        spice.write_text(netlist(name))
        written[name] = (gds, spice, ports)
    return written


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw one cell of each device primitive with its expected netlist")
    parser.add_argument("folder")
    for name, (gds, spice, _) in build(parser.parse_args().folder).items():
        print(f"wrote {gds} and {spice}")
