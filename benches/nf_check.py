# Noise figure of an sp run against a .noise run of the same deck

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rerun  # noqa: E402

BOLTZMANN = 1.380649e-23  # J/K
KELVIN = 273.15
SOURCE = 50.0  # ohm


def noise_deck(text):
    """The sp deck of the LNA with 50 ohm resistors in place of the ports and a .noise analysis in place of sp."""
    port1 = re.search(r"^V1 (\S+) 0 dc 0 ac 1 portnum 1 z0 50$", text, re.M)
    port2 = re.search(r"^V2 (\S+) 0 dc 0 ac 0 portnum 2 z0 50$", text, re.M)
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    if not (port1 and port2 and control):
        raise ValueError("the deck lacks the sp bench's ports or its control section")
    text = text.replace(port1.group(0), f"V1 nsource 0 dc 0 ac 1\nRSOURCE nsource {port1.group(1)} {SOURCE:g}")
    # The load stays noiseless, as the two-port noise figure leaves it out
    text = text.replace(port2.group(0), f"RLOAD {port2.group(1)} 0 {SOURCE:g} noisy=0")
    return text.replace(control.group(0), "\n".join([
        ".control", "set num_threads=1", f"noise v({port2.group(1)}) V1 lin 9 2.4e9 2.4835e9",
        "setplot noise1", "let density = inoise_spectrum", "print frequency density", ".endc"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the sp bench's noise figure with a .noise run")
    parser.add_argument("run", help="a run folder of the sp bench written by signoff (holds run.sp and cells.spice)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.run)
    text = (folder / "run.sp").read_text()
    temperature = float(re.search(r"^\.temp (\S+)$", text, re.M).group(1))
    (folder / "noise.sp").write_text(noise_deck(text.replace(".param signoff_spare", "*.param signoff_spare")))

    result = rerun.ngspice(folder, "noise.sp")
    rows = re.findall(r"^\d+\s+(\S+)\s+(\S+)\s*$", result.stdout, re.M)
    sp = [float(line.split()[1]) for line in (folder / "sp_nf.txt").read_text().splitlines() if line.strip()]
    if result.returncode != 0 or not sp or len(rows) != len(sp):
        sys.exit(f"nf_check: ngspice failed in {folder}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    source = 4 * BOLTZMANN * (temperature + KELVIN) * SOURCE
    figures = [(float(freq), 10 * math.log10(float(density) ** 2 / source)) for freq, density in rows]
    print(f"noise figure with the source at {temperature:g} C, the sp bench against .noise:")
    for (freq, value), other in zip(figures, sp):
        print(f"  {freq / 1e9:.4f} GHz: sp {other:.3f} dB, .noise {value:.3f} dB, {value - other:+.3f} dB")


if __name__ == "__main__":
    main()
