# Noise figure referred to a 290 K source

import math
import os
import sys
from pathlib import Path

KELVIN = 273.15
REFERENCE = 290.0  # K


def refer_to_290(nf_db, temperature_c):
    """ngspice gives the noise figure with the source at the circuit's own temperature; this refers it
    to a 290 K source, F290 = 1 + (F_T - 1) T / 290."""
    if temperature_c is None or not math.isfinite(temperature_c) or temperature_c <= -KELVIN:
        raise ValueError(f"no usable temperature for the noise figure: {temperature_c!r}")
    if not math.isfinite(nf_db):
        raise ValueError(f"the noise figure {nf_db!r} is not a number")
    factor = 10 ** (nf_db / 10)
    return 10 * math.log10(1 + (factor - 1) * (temperature_c + KELVIN) / REFERENCE)


def read(path):
    """The noise figures in dB of a wrdata file of frequency and NF, one row a frequency."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"the sp run wrote no {path}")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values.append(float(words[1]))
        except (IndexError, ValueError):
            raise ValueError(f"{path} line {number} does not parse: {line!r}") from None
    if not values:
        raise ValueError(f"{path} holds no noise figure")
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    temperature = os.environ.get("SIGNOFF_TEMP")
    try:
        if temperature is None:
            raise ValueError("SIGNOFF_TEMP is not set, so the noise figure cannot be referred to 290 K")
        worst = max(refer_to_290(value, float(temperature)) for value in read(Path(folder) / "sp_nf.txt"))
    except ValueError as error:
        sys.exit(f"nf290: {error}")
    print(f"nf_db = {worst:.4f}")


if __name__ == "__main__":
    main()
