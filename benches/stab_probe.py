# Stability of the LNA with parts of its design undone

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rerun  # noqa: E402


class ProbeError(ValueError):
    pass


def block(cells, name):
    """The text of one subcircuit of a run's cells."""
    found = re.search(rf"^\.subckt {name} .*?^\.ends", cells, re.M | re.S)
    if not found:
        raise ProbeError(f"the run's cells hold no subcircuit {name}")
    return found.group(0)


def supply_mim(cells, resistance):
    """The LNA with a 60 um supply MIM from VDD to VSS through a series resistor."""
    lna = block(cells, "lna")
    added = lna.replace("\n.ends", f"\nXCCD VDD probe_cd cap_cmim w=60u l=60u m=1\nRCD probe_cd VSS {resistance}\n.ends")
    return cells.replace(lna, added)


def untied(cells, name="lp"):
    """A spiral cell with its shield on the ring instead of its LA lead."""
    spiral = block(cells, name)
    if re.search(r" shunt=0( |$)", spiral, re.M):
        raise ProbeError(f"the shunt branches of {name} are wiring in this run, as the extraction writes them, so "
                         "untying its shield would change nothing; run this probe on a schematic run")
    changed, count = re.subn(r" tie=1 ", " tie=0 ", spiral)
    if count != 1:
        raise ProbeError(f"the subcircuit {name} is not tied to LA")
    return cells.replace(spiral, changed)


def placements(lna, name):
    """The instances of one spiral cell in the LNA's subcircuit."""
    found = []
    for line in lna.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            nets = [word for word in words[1:] if "=" not in word]
            if nets and nets[-1] == name:
                found.append(words[0])
    if not found:
        raise ProbeError(f"the lna places no {name}")
    return found


def substrate(cells, factor, names=("ld", "lp")):
    """The LNA with the substrate resistance under the shields of the named spiral cells scaled by a factor.

    The extraction writes each placement's plate branch at the LNA's top level as R<instance>_sub, solved with
    the block's rings and ties, so a schematic run, which has none, is refused.
    """
    lna = block(cells, "lna")
    changed = lna
    for name in names:
        for instance in placements(lna, name):
            pattern = rf"^(R{re.escape(instance)}_sub \S+ \S+ )(\S+)( |$)"
            found = re.findall(pattern, changed, re.M)
            if len(found) != 1:
                raise ProbeError(f"the lna has {len(found)} plate branches R{instance}_sub, not one; run the probe "
                                 "on the extracted view")
            try:
                value = float(found[0][1])
            except ValueError:
                raise ProbeError(f"R{instance}_sub has the value {found[0][1]!r}, not a number") from None
            changed = re.sub(pattern, lambda match: f"{match.group(1)}{value * factor:.6g}{match.group(3)}", changed,
                             flags=re.M)
    return cells.replace(lna, changed)


PROBES = {
    "as drawn": lambda cells: cells,
    "supply MIM through 10 ohm": lambda cells: supply_mim(cells, 10),
    "supply MIM through 30 ohm": lambda cells: supply_mim(cells, 30),
    "supply MIM through 100 ohm": lambda cells: supply_mim(cells, 100),
    "supply MIM through 300 ohm": lambda cells: supply_mim(cells, 300),
    "suppressors' shields on the ring": untied,
    "rsub of ld and lp at 0.7 times": lambda cells: substrate(cells, 0.7),
    "rsub of ld and lp at 1.4 times": lambda cells: substrate(cells, 1.4),
}


def least(folder):
    """mu_min of one run folder, run again."""
    result = rerun.ngspice(folder)
    found = re.search(r"^mu_min = (\S+)", result.stdout, re.M)
    if result.returncode != 0 or not found:
        raise ProbeError(f"ngspice failed in {folder}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return float(found.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stab bench again with parts of the LNA's design undone")
    parser.add_argument("runs", help="the stab bench's folder of corners written by signoff (one run folder each)")
    parser.add_argument("--only", action="append", metavar="TEXT",
                        help="run only the probes whose name holds TEXT (repeat for more); the probes are: "
                             + "; ".join(PROBES))
    arguments = parser.parse_args(argv)
    chosen = {name: change for name, change in PROBES.items()
              if not arguments.only or any(text in name for text in arguments.only)}
    missed = [text for text in arguments.only or () if not any(text in name for name in PROBES)]
    if missed:
        sys.exit(f"stab_probe: no probe holds {', '.join(repr(text) for text in missed)}")
    source = Path(arguments.runs)
    corners = sorted(folder for folder in source.iterdir() if (folder / "run.sp").is_file() and "." not in folder.name)
    if not corners:
        sys.exit(f"stab_probe: {source} holds no run folder")
    try:
        for probe, change in chosen.items():
            found = {}
            for corner in corners:
                found[corner.name] = least(rerun.copied(corner, "probe", change))
            worst = min(found, key=found.get)
            print(f"{probe:34s} least mu {found[worst]:.4f} at {worst}", flush=True)
    except ProbeError as error:
        sys.exit(f"stab_probe: {error}")


if __name__ == "__main__":
    main()
