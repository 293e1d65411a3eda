# FFT floor of the ip3 bench on a linear copy of its deck

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ip3  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "build" / "netlists" / "ip3.spice"
CENTRE = 2.4375e9  # Hz, the tank's resonance

# The tank's 120 ohm and 1 nH give a Q near 8 and a settling time near the block's
LINEAR = f"""* linear stand-in for the LNA: matched input, a transconductance into a tuned tank, 50 ohm output
RIN in 0 50
GM 0 tank in 0 0.1
LTANK tank 0 1n
CTANK tank 0 {1 / ((2 * math.pi * CENTRE) ** 2 * 1e-9):.6g}
RTANK tank 0 120
EOUT drive 0 tank 0 1
ROUT drive out 50
RIREF iref 0 10k
.param vdd=1.2
"""


def linear_copy(text, network=LINEAR):
    """The bench's deck with the LNA's instance, its cells and the coupling file replaced by network."""
    lines, inside = [], False
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            inside = True
        if not inside and not word.startswith("xdut") and not line.startswith(".include"):
            lines.append(line)
        if word == ".ends":
            inside = False
    if not any(line.lower().startswith("xdut") for line in text.splitlines()):
        raise ip3.IP3Error("the deck holds no XDUT instance to replace")
    copy = "\n".join(lines)
    if ".control" not in copy or not re.search(r"^\s*tran ", copy, re.M):
        raise ip3.IP3Error("the deck holds no transient in a control block")
    # Runs ngspice on one thread, as the bench does under signoff
    copy = copy.replace(".control", network + ".control\nset num_threads=1", 1)
    if not copy.rstrip().endswith(".end"):
        copy += "\n.end"
    return copy + "\n"


def run(deck, folder):
    """Runs the linear copy of deck in folder: {level: (fundamental, IM3, floor)} of every level it ran."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(deck).is_file():
        raise ip3.IP3Error(f"no deck at {deck}; build it with make")
    copy = folder / "ip3_linear.spice"
    copy.write_text(linear_copy(Path(deck).read_text()))
    print(f"running ngspice on {copy}")
    result = subprocess.run(["ngspice", "-b", copy.name], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "ip3_linear.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise ip3.IP3Error(f"ngspice failed on the linear copy, see {folder / 'ip3_linear.log'}")
    levels, points = ip3.measure(folder)
    return levels


def main():
    parser = argparse.ArgumentParser(description="IM3 and floor of the ip3 bench on a linear copy of its deck")
    parser.add_argument("--deck", type=Path, default=DECK)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "ip3_floor")
    arguments = parser.parse_args()
    try:
        levels = run(arguments.deck, arguments.folder)
    except ip3.IP3Error as error:
        sys.exit(f"ip3_floor: {error}")
    for level, (fundamental, im3, floor) in levels.items():
        print(f"linear copy at {level:g} dBm a tone: fundamental {fundamental:.2f} dBm, IM3 {im3:.2f} dBm, "
              f"floor {floor:.2f} dBm")
    print(f"floor_im3_dbm = {max(im3 for _, im3, _ in levels.values()):.2f}")


if __name__ == "__main__":
    main()
