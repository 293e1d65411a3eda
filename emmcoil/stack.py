# Layer stack of the kit

import argparse
import dataclasses
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
ITF = "libs.tech/parasitics/itf/sg13g2_typ.itf"
SPECIFICATION = "libs.doc/doc/SG13G2_os_process_spec.pdf"
EPSILON0 = 8.8541878128e-12  # F/m
TEMPERATURE0 = 27.0  # C, where the specification's figures are measured


class StackError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Dielectric:
    name: str
    thickness: float  # um
    permittivity: float
    bottom: float  # um above the substrate


@dataclasses.dataclass(frozen=True)
class Conductor:
    name: str
    thickness: float  # um
    bottom: float  # um above the substrate
    sheet: float  # ohm/sq
    min_width: float
    min_space: float

    @property
    def top(self):
        return self.bottom + self.thickness


@dataclasses.dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    area: float  # um2 of one cut
    resistance: float  # ohm a cut


@dataclasses.dataclass(frozen=True)
class Range:
    low: float
    target: float
    high: float


@dataclasses.dataclass
class Stack:
    """The kit's back end from its ITF file and the substrate and metal ranges of its process specification."""

    dielectrics: list
    conductors: dict
    vias: dict
    epi: dict  # thickness um, permittivity, resistivity ohm cm
    bulk: dict
    ranges: dict  # RSBLK in ohm cm, RSTM2 and RSTM1 in ohm/sq
    coefficients: dict  # TC1RSTM2 and TC1RSTM1 in 1/K
    notes: list

    def conductor(self, name):
        if name not in self.conductors:
            raise StackError(f"the stack has no conductor {name}")
        return self.conductors[name]

    def gap(self, lower, upper):
        """Oxide between the top of one conductor and the bottom of another, in um."""
        return self.conductor(upper).bottom - self.conductor(lower).top

    def permittivity(self, low, high):
        """Series permittivity of the dielectrics between two heights (um)."""
        top = max(layer.bottom + layer.thickness for layer in self.dielectrics)
        if not 0 <= low < high <= top:
            raise StackError(f"no dielectric spans {low} um to {high} um (the stack runs from 0 to {top:g} um)")
        inverse = 0.0
        for layer in self.dielectrics:
            overlap = min(high, layer.bottom + layer.thickness) - max(low, layer.bottom)
            if overlap > 0:
                inverse += overlap / layer.permittivity
        return (high - low) / inverse

    def area_capacitance(self, low, high):
        """Parallel-plate capacitance between two heights, in aF/um2."""
        return EPSILON0 * self.permittivity(low, high) / ((high - low) * 1e-6) * 1e18 / 1e12

    def sheet(self, name, spiral=0, temperature=TEMPERATURE0):
        """Sheet resistance of a top metal at a corner: spiral = -1 takes the highest, +1 the lowest."""
        key = {"TopMetal2": "RSTM2", "TopMetal1": "RSTM1"}.get(name)
        if key is None:
            raise StackError(f"the specification gives no sheet-resistance range for {name}")
        if key not in self.ranges or "TC1" + key not in self.coefficients:
            raise StackError(f"the stack lacks the specification's {key} or TC1{key}")
        spread = self.ranges[key]
        base = None if isinstance(spiral, bool) else {-1: spread.high, 0: spread.target, 1: spread.low}.get(spiral)
        if base is None:
            raise StackError(f"the corner parameter spiral must be -1, 0 or 1, not {spiral}")
        return base * (1 + self.coefficients["TC1" + key] * (temperature - TEMPERATURE0))

    def substrate_resistivity(self, spiral=0):
        """Bulk resistivity in ohm cm: spiral = -1 takes the lowest, +1 the highest."""
        spread = self.ranges["RSBLK"]
        value = None if isinstance(spiral, bool) else {-1: spread.low, 0: spread.target, 1: spread.high}.get(spiral)
        if value is None:
            raise StackError(f"the corner parameter spiral must be -1, 0 or 1, not {spiral}")
        return value

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        return cls(dielectrics=[Dielectric(**layer) for layer in data["dielectrics"]],
                   conductors={name: Conductor(**layer) for name, layer in data["conductors"].items()},
                   vias={name: Via(**via) for name, via in data["vias"].items()},
                   epi=data["epi"], bulk=data["bulk"],
                   ranges={name: Range(**spread) for name, spread in data["ranges"].items()},
                   coefficients=data["coefficients"], notes=data["notes"])


def kit_root(kit=KIT):
    if kit != KIT:
        raise StackError(f"emmcoil supports the kit {KIT} only, not {kit}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StackError("PDK_ROOT is not set, so the kit cannot be found")
    path = Path(root) / kit
    if not path.is_dir():
        raise StackError(f"the kit {kit} is not installed under {root}")
    return path


def _fields(text, where):
    fields = {}
    for item in re.findall(r"(\w+)\s*=\s*(\S+)", text):
        key, value = item
        try:
            fields[key] = float(value) if key != "LAYER_TYPE" and key not in ("FROM", "TO") else value
        except ValueError:
            raise StackError(f"{where}: {key}={value} is not a number") from None
    return fields


def _need(fields, keys, where):
    missing = [key for key in keys if key not in fields]
    if missing:
        raise StackError(f"{where}: missing {', '.join(missing)}")
    return fields


def read_itf(path):
    """Read the ITF in order: layers are listed from the top down, and only dielectrics add height."""
    path = Path(path)
    if not path.is_file():
        raise StackError(f"ITF file {path} does not exist")
    rows, vias, notes = [], {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        where = f"{path.name} line {number}"
        if not line or line.startswith("$") or line.startswith("TECHNOLOGY"):
            continue
        match = re.fullmatch(r"(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}", line)
        if not match:
            raise StackError(f"{where} does not parse: {line!r}")
        kind, name, body = match.groups()
        fields = _fields(body, where)
        if kind == "VIA":
            _need(fields, ("FROM", "TO", "AREA", "RPV"), where)
            vias[name] = Via(name, fields["FROM"], fields["TO"], fields["AREA"], fields["RPV"])
            continue
        _need(fields, ("THICKNESS", "ER") if kind == "DIELECTRIC" else ("THICKNESS", "RPSQ", "WMIN", "SMIN"), where)
        if rows and rows[-1][0] == "DIELECTRIC" and kind == "DIELECTRIC" and rows[-1][1] == name:
            # Merge a name listed twice in a row into one layer, because the file repeats oxTopMetal2.
            previous = rows.pop()[2]
            if previous["ER"] != fields["ER"]:
                raise StackError(f"{where}: {name} is repeated with another permittivity")
            fields = dict(fields, THICKNESS=previous["THICKNESS"] + fields["THICKNESS"])
            notes.append(f"{name} is listed twice in a row; merged into one layer of {fields['THICKNESS']:g} um")
        rows.append((kind, name, fields))
    if not rows:
        raise StackError(f"{path} holds no layer")

    dielectrics, conductors, height = [], {}, 0.0
    for index in range(len(rows) - 1, -1, -1):
        kind, name, fields = rows[index]
        if kind == "DIELECTRIC":
            dielectrics.append(Dielectric(name, fields["THICKNESS"], fields["ER"], height))
            height += fields["THICKNESS"]
            continue
        # A conductor sits at the bottom of the dielectric listed just above it.
        if index == 0 or rows[index - 1][0] != "DIELECTRIC":
            raise StackError(f"{path.name}: conductor {name} has no dielectric above it")
        conductors[name] = Conductor(name, fields["THICKNESS"], height, fields["RPSQ"], fields["WMIN"], fields["SMIN"])
    for via in vias.values():
        for end in (via.lower, via.upper):
            if end not in conductors:
                raise StackError(f"{path.name}: via {via.name} names an unknown conductor {end}")
    return dielectrics, conductors, vias, notes


def specification_text(path):
    path = Path(path)
    if not path.is_file():
        raise StackError(f"process specification {path} does not exist")
    if not shutil.which("pdftotext"):
        raise StackError("pdftotext is missing; install Debian's poppler-utils")
    result = subprocess.run(["pdftotext", "-layout", str(path), "-"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise StackError(f"pdftotext could not read {path}: {result.stderr.strip()}")
    return result.stdout


def _layer_figures(block, unit, scale, where):
    permittivity = re.search(r"eR\s*=\s*([\d.]+)\s*,\s*s\s*=\s*([\d.]+)\s*\S*cm", block)
    thickness = re.search(r"([\d.]+)\s*" + unit, block)
    if not permittivity or not thickness:
        raise StackError(f"the specification's {where} figures do not parse")
    return {"thickness": float(thickness.group(1)) * scale, "permittivity": float(permittivity.group(1)),
            "resistivity": float(permittivity.group(2))}


def read_specification(text):
    """The epitaxial layer and bulk of section 1.1 and the ranges of section 2.13."""
    epi = re.search(r"Epi layer(.*?)Si bulk", text, re.S)
    bulk = re.search(r"Si bulk(.*?)Fig\.", text, re.S)
    if not epi or not bulk:
        raise StackError("the specification has no epitaxial layer and bulk in its cross-section")
    figures = {"epi": _layer_figures(epi.group(1), "nm", 1e-3, "epitaxial layer"),
               "bulk": _layer_figures(bulk.group(1), "µm", 1.0, "bulk")}

    ranges = {}
    for name, unit, scale in (("RSBLK", "cm", 1.0), ("RSTM2", "m", 1e-3), ("RSTM1", "m", 1e-3)):
        match = re.search(rf"\b{name}\s+(\S+)\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)", text)
        if not match:
            raise StackError(f"the specification has no range for {name}")
        # Drop the ohm sign, which pdftotext writes as a private-use character.
        if re.sub(r"[^\x21-\x7e]", "", match.group(1)) != unit:
            raise StackError(f"the specification gives {name} in an unexpected unit {match.group(1)!r}")
        low, target, high = (float(value) * scale for value in match.groups()[1:])
        if not low <= target <= high:
            raise StackError(f"the specification's range for {name} is not in order")
        ranges[name] = Range(low, target, high)

    coefficients = {}
    for name in ("TC1RSTM2", "TC1RSTM1"):
        match = re.search(rf"\b{name}\s+ppm/K\s+([\d.]+)", text)
        if not match:
            raise StackError(f"the specification has no temperature coefficient {name}")
        coefficients[name] = float(match.group(1)) * 1e-6
    return figures, ranges, coefficients


def load(kit=KIT, itf=None, specification=None):
    root = kit_root(kit) if itf is None or specification is None else None
    dielectrics, conductors, vias, notes = read_itf(itf or root / ITF)
    figures, ranges, coefficients = read_specification(specification_text(specification or root / SPECIFICATION))
    return Stack(dielectrics, conductors, vias, figures["epi"], figures["bulk"], ranges, coefficients, notes)


def cached(build="build", kit=KIT):
    """The stack, read once and kept as build/stack.json."""
    path = Path(build) / "stack.json"
    if path.is_file():
        return Stack.from_json(path.read_text())
    stack = load(kit)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(stack.to_json() + "\n")
    return stack


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the kit's layer stack into build/stack.json")
    parser.add_argument("--build", default="build")
    parser.add_argument("--kit", default=KIT)
    arguments = parser.parse_args(argv)
    path = Path(arguments.build) / "stack.json"
    try:
        kit = load(arguments.kit)
    except StackError as error:
        raise SystemExit(f"emmcoil.stack: {error}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(kit.to_json() + "\n")
    top = kit.conductor("TopMetal2")
    print(f"wrote {path}: TopMetal2 from {top.bottom:.3f} um, TopMetal1 to TopMetal2 gap "
          f"{kit.gap('TopMetal1', 'TopMetal2'):.3f} um")
    for note in kit.notes:
        print(f"note: {note}")


if __name__ == "__main__":
    main()
