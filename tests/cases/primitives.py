# Device primitives and their netlists, one cell a case, for signoff/primitives.toml

import argparse
import inspect
from pathlib import Path

import klayout.db as db

from emmcoil.draw import layers, mim, mirror, mos, resistor, tap, via

TEXTS = {"Metal1": "Metal1.text", "Metal5": "Metal5.text", "TopMetal1": "TopMetal1.text",
         "TopMetal2": "TopMetal2.text"}

# name: (primitive, keyword arguments). Each device generator stands at its defaults, at one other size and at
# the least and greatest sizes that its own limits allow; taps and via stacks, whose only sizes are lengths, at
# their defaults and both ends. The mos also stands at its most fingers at their least width.
CASES = {
    "mos_default": ("mos", {}),
    "mos_other": ("mos", {"fingers": 3, "w": 1.5, "l": 0.25, "ends": "both", "ties": "ring"}),
    "mos_least": ("mos", {"fingers": 1, "w": 0.3, "l": 0.13, "bus": 0.16}),
    "mos_greatest": ("mos", {"fingers": 100, "w": 10.0, "l": 10.0, "bus": 10.0}),
    # The most fingers at their narrowest and longest: ties within the row on the least width of diffusion
    "mos_long_thin": ("mos", {"fingers": 100, "w": 0.3, "l": 10.0, "ends": "both", "bus": 0.16}),
    "mim_default": ("mim", {}),
    "mim_other": ("mim", {"w": 5.0, "l": 20.0}),
    "mim_least": ("mim", {"w": 1.14, "l": 1.145}),
    "mim_greatest": ("mim", {"w": 75.0, "l": 75.0}),
    "resistor_default": ("resistor", {}),
    "resistor_other": ("resistor", {"w": 1.0, "l": 12.0, "segments": 3}),
    "resistor_least": ("resistor", {"w": 0.5, "l": 0.5, "segments": 1}),
    "resistor_least_space": ("resistor", {"w": 0.5, "l": 1.0, "segments": 2, "space": 0.22}),
    "resistor_greatest": ("resistor", {"w": 10.0, "l": 1000.0, "segments": 100, "space": 10.0}),
    "ptap_default": ("tap", {}),
    "ptap_least": ("tap", {"width": 0.3, "length": 0.41}),
    "ptap_greatest": ("tap", {"width": 10.0, "length": 1000.0}),
    "ntap_default": ("tap", {"kind": "ntap1"}),
    "ntap_least": ("tap", {"kind": "ntap1", "width": 0.3, "length": 0.41}),
    "ntap_greatest": ("tap", {"kind": "ntap1", "width": 10.0, "length": 1000.0}),
    "via_default": ("via", {}),
    "via_least": ("via", {"width": 2.0, "length": 2.0}),
    "via_greatest": ("via", {"width": 10.0, "length": 1000.0}),
    "mirror_default": ("mirror", {}),
    "mirror_other": ("mirror", {"n_ref": 1, "n_out": 3, "dummies": 2, "w": 1.0, "l": 0.13, "ties": "ring"}),
    "mirror_least": ("mirror", {"n_ref": 1, "n_out": 1, "dummies": 1, "w": 0.3, "l": 0.13, "bus": 0.16}),
    "mirror_greatest": ("mirror", {"n_ref": 100, "n_out": 100, "dummies": 50, "w": 10.0, "l": 10.0, "bus": 10.0}),
}
MODULES = {"mos": mos, "mim": mim, "resistor": resistor, "tap": tap, "via": via, "mirror": mirror}

# A tie or a via stack is a wire, which LVS cannot match alone, so each such case also draws the device that it
# ties or lifts: a ptap1 is the only tie of an nmos, an ntap1 ties the NWell under an rppd, and a via stack
# carries an rppd's PLUS up to its top metal.
PARTNERS = {"ptap1": ("mos", {"fingers": 1, "w": 1.0, "ties": False}),
            "ntap1": ("resistor", {}),
            "via": ("resistor", {})}
GAP = 1.0  # um between a tie or a stack and its partner


def arguments(name):
    """The primitive of a case and every keyword argument that it is drawn with."""
    kind, given = CASES[name]
    return kind, defaults(kind) | given


def defaults(kind):
    parameters = inspect.signature(MODULES[kind].draw).parameters.values()
    return {item.name: item.default for item in parameters if item.default is not item.empty}


def partner(name):
    """The partner device of a case as (primitive, keyword arguments), or None."""
    kind, values = arguments(name)
    entry = PARTNERS.get(values["kind"] if kind == "tap" else kind)
    return None if entry is None else (entry[0], defaults(entry[0]) | entry[1])


def um(value):
    return f"{round(value, 6):g}u"


def lines(kind, values, nets):
    """Instance lines of one generator's devices, its ports renamed by `nets`."""
    net = lambda port: nets.get(port, port)  # noqa: E731
    if kind == "mos":
        return [f"XM1 {net('D')} {net('G')} {net('S')} {net('B')} {mos.MODEL} w={um(values['fingers'] * values['w'])} "
                f"l={um(values['l'])} ng={values['fingers']}"]
    if kind == "mirror":
        width, length = values["w"], values["l"]
        result = []
        for device, ports, fingers in (("REF", "D_REF G S B", values["n_ref"]), ("OUT", "D_OUT G S B", values["n_out"]),
                                       ("DUMMY", "S S S B", 2 * values["dummies"])):
            result.append(f"XM{device} {' '.join(net(port) for port in ports.split())} {mos.MODEL} "
                          f"w={um(fingers * width)} l={um(length)} ng={fingers}")
        return result
    if kind == "mim":
        return [f"XC1 {net('PLUS')} {net('MINUS')} {mim.MODEL} w={um(values['w'])} l={um(values['l'])}"]
    if kind == "resistor":
        segments = values["segments"]
        length = resistor.bars(values["l"], segments)
        ends = [net("PLUS")] + [f"n{number}" for number in range(1, segments)] + [net("MINUS")]
        return [f"XR{number + 1} {ends[number]} {ends[number + 1]} {net('BULK')} {resistor.MODEL} w={um(values['w'])} "
                f"l={um(length)} ps=0 b=0" for number in range(segments)]
    return []


# The labelled ports of each case's cell, with the generator's port names that they stand for
PORTS = {"mos": {"D": "D", "G": "G", "S": "S", "B": "B"}, "mirror": {p: p for p in ("D_REF", "D_OUT", "G", "S", "B")},
         "mim": {"PLUS": "PLUS", "MINUS": "MINUS"}, "resistor": {"PLUS": "PLUS", "MINUS": "MINUS"}}


def netlist(name):
    """The netlist that the case is drawn to be. Upper-case nets are labelled ports, lower-case ones inner nets."""
    kind, values = arguments(name)
    if kind in ("mos", "mirror", "mim"):
        body, ports = lines(kind, values, {}), list(PORTS[kind])
    elif kind == "resistor":
        body, ports = lines(kind, values, {"BULK": "sub"}), ["PLUS", "MINUS"]
    else:
        other, others = partner(name)
        if kind == "tap" and values["kind"] == "ptap1":
            body, ports = lines(other, others, {"B": "TIE"}), ["TIE", "D", "G", "S"]
        elif kind == "tap":
            body, ports = lines(other, others, {"BULK": "TIE"}), ["TIE", "PLUS", "MINUS"]
        else:
            body, ports = lines(other, others, {"BULK": "sub"}), ["PLUS", "MINUS"]
    return (f"* {name}: {kind} {CASES[name][1]}\n* written by tests/cases/primitives.py\n"
            f".subckt {name} {' '.join(ports)}\n" + "\n".join(body) + "\n.ends\n")


def ports_of(text):
    """The ports of a netlist that netlist() wrote."""
    return next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt "))


def label(cell, ports):
    layout = cell.layout()
    for port, (layer, (x1, y1, x2, y2)) in ports.items():
        position = db.Point(round((x1 + x2) / 2 / layout.dbu), round((y1 + y2) / 2 / layout.dbu))
        cell.shapes(layout.layer(*layers.LAYERS[TEXTS[layer]])).insert(db.Text(port, db.Trans(position)))


def box(cell, layer, corners):
    dbu = cell.layout().dbu
    cell.shapes(cell.layout().layer(*layers.LAYERS[layer])).insert(db.Box(*(round(value / dbu) for value in corners)))


def draw(name, cell):
    """Draw one case into a cell and label its ports; returns the labelled ports as {port: (layer, box)}."""
    kind, given = CASES[name]
    ports = MODULES[kind].draw(cell, **given)
    found = partner(name)
    if found is None:
        label(cell, ports)
        return ports
    other, others = found
    x1, y1, x2, y2 = ports["TOP" if kind == "via" else "TIE"][1]
    beside = MODULES[other].draw(cell, **{key: value for key, value in others.items() if key != "origin"},
                                 origin=(round(x2 + GAP, 6), y1))
    if kind == "tap" and arguments(name)[1]["kind"] == "ntap1":
        # One NWell over the tie's own well and the resistor
        margin = max(layers.rule("NW_e"), layers.rule("NW_c"))
        extent = cell.dbbox()
        box(cell, "NWell", (extent.left, extent.bottom, extent.right + margin, extent.top + margin))
    if kind == "via":
        # A Metal1 strap from the stack to the resistor's PLUS pad; the stack's top is the cell's PLUS
        px1, py1, px2, py2 = beside["PLUS"][1]
        box(cell, "Metal1", (x2 - 0.5, py1, px1 + 0.5, py2))
        labelled = {"PLUS": ports["TOP"], "MINUS": beside["MINUS"]}
    else:
        labelled = ports | beside
    label(cell, labelled)
    return labelled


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
    parser = argparse.ArgumentParser(description="Draw one cell of each device primitive case with its netlist")
    parser.add_argument("folder")
    parser.add_argument("names", nargs="*", help="cases to draw (default: every case)")
    arguments_given = parser.parse_args()
    for name in arguments_given.names:
        if name not in CASES:
            parser.error(f"no case {name}; the cases are {', '.join(CASES)}")
    for name, (gds, spice, _) in build(arguments_given.folder, arguments_given.names).items():
        print(f"wrote {gds} and {spice}")
