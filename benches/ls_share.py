# Share of Ls's loss in the LNA's gain and noise figure

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nf290  # noqa: E402
import rerun  # noqa: E402


def lossless(cells, name="ls"):
    """The cells of a run with the named spiral's series resistance taken to nothing."""
    block = re.search(rf"^\.subckt {name} .*?^\.ends", cells, re.M | re.S)
    if not block:
        raise ValueError(f"the run's cells hold no subcircuit {name}")
    changed = block.group(0)
    for parameter, value in (("rs", "1e-9"), ("rs1", "0"), ("rsv", "0"), ("rsp", "0")):
        changed, count = re.subn(rf" {parameter}=\S+", f" {parameter}={value}", changed)
        if count != 1:
            raise ValueError(f"the subcircuit {name} has {count} values of {parameter}, not one")
    return cells.replace(block.group(0), changed)


def figures(folder):
    result = rerun.ngspice(folder)
    gain = re.search(r"^s21_db = (\S+)", result.stdout, re.M)
    if result.returncode != 0 or not gain or not (folder / "sp_nf.txt").is_file():
        sys.exit(f"ls_share: ngspice failed in {folder}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    temperature = float(re.search(r"^\.temp (\S+)$", (folder / "run.sp").read_text(), re.M).group(1))
    worst = max(nf290.refer_to_290(value, temperature) for value in nf290.read(folder / "sp_nf.txt"))
    return float(gain.group(1)), worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sp bench again with Ls's series resistance at zero")
    parser.add_argument("run", help="a run folder of the sp bench written by signoff (holds run.sp and cells.spice)")
    arguments = parser.parse_args(argv)
    source = Path(arguments.run)
    copy = rerun.copied(source, "lossless_ls", lossless)
    drawn, ideal = figures(source), figures(copy)
    print(f"Ls as drawn:          S21 {drawn[0]:.3f} dB, NF at 290 K {drawn[1]:.3f} dB (worst of the band)")
    print(f"Ls without resistance: S21 {ideal[0]:.3f} dB, NF at 290 K {ideal[1]:.3f} dB")
    print(f"Ls's loss costs {ideal[0] - drawn[0]:.3f} dB of gain and {drawn[1] - ideal[1]:.3f} dB of noise figure")


if __name__ == "__main__":
    main()
