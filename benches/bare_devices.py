# The extracted LNA without its wiring, against the schematic

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rerun  # noqa: E402
from stab_probe import ProbeError, block  # noqa: E402

FIGURES = ("s11_db", "s21_db", "s12_db")
TOLERANCE = 0.3  # dB, on every figure
ROUTES = ("la", "ra2", "ra1", "lb", "rb2", "rb1")
WIRING = re.compile(r"^C\d+ \S+ \S+ \S+\n", re.M)


def bare(cells):
    """The run's cells with Magic's wiring capacitors taken out of the LNA and every route set to zero."""
    lna = block(cells, "lna")
    changed, removed = WIRING.subn("", lna)
    if not removed:
        raise ProbeError("the LNA holds no wiring capacitor of Magic's, so the run is not on the extracted view")
    changed, routed = re.subn(rf" ({'|'.join(ROUTES)})=\S+", r" \1=0", changed)
    if not routed:
        raise ProbeError("the LNA's spirals carry no route parameters")
    return cells.replace(lna, changed)


def figures(text, where):
    """The sp bench's figures printed in a run's output."""
    found = dict(re.findall(rf"^({'|'.join(FIGURES)}) = (\S+)\s*$", text, re.M))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ProbeError(f"{where} printed no {', '.join(missing)}")
    try:
        values = {name: float(found[name]) for name in FIGURES}
    except ValueError:
        raise ProbeError(f"{where} printed a figure that is not a number: {found}") from None
    if not all(math.isfinite(value) for value in values.values()):
        raise ProbeError(f"{where} printed a figure that is not finite: {found}")
    return values


def rerun_figures(folder):
    result = rerun.ngspice(folder)
    if result.returncode != 0:
        raise ProbeError(f"ngspice failed in {folder}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return figures(result.stdout, folder)


def compare(schematic, stripped):
    """The figures that differ by more than TOLERANCE, by name."""
    return {name: stripped[name] - schematic[name] for name in FIGURES
            if abs(stripped[name] - schematic[name]) > TOLERANCE}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sp bench on the extracted LNA without Magic's wiring and "
                                                 "the routes, and compare it with the schematic's run")
    parser.add_argument("extracted", help="a run folder of the sp bench on the extracted view, written by signoff")
    parser.add_argument("schematic", help="the run folder of the same corner on the schematic")
    arguments = parser.parse_args(argv)
    try:
        for folder in (arguments.extracted, arguments.schematic):
            if not (Path(folder) / "run.sp").is_file():
                raise ProbeError(f"{folder} is not a run folder")
        schematic = rerun_figures(rerun.copied(arguments.schematic, "again", lambda cells: cells))
        stripped = rerun_figures(rerun.copied(arguments.extracted, "bare", bare))
    except ProbeError as error:
        sys.exit(f"bare_devices: {error}")
    for name in FIGURES:
        print(f"{name:8s} schematic {schematic[name]:8.3f}  extracted without wiring {stripped[name]:8.3f}  "
              f"difference {stripped[name] - schematic[name]:+.3f} dB")
    apart = compare(schematic, stripped)
    if apart:
        sys.exit(f"bare_devices: {', '.join(apart)} differ by more than {TOLERANCE} dB")
    print(f"every figure within {TOLERANCE} dB")


if __name__ == "__main__":
    main()
