# IIP3 from the two-tone runs of the ip3 bench

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

TONES = (2.43e9, 2.45e9)  # Hz
START, WINDOW = 10e-9, 50e-9  # s
LOAD = 50.0  # ohm
LEVELS = (-40.0, -45.0, -50.0, -55.0)  # dBm a tone, as the bench runs them
PAIRS = ((-45.0, -40.0), (-50.0, -45.0), (-55.0, -50.0))  # tried in this order
SLOPE, SLOPE_TOLERANCE = 3.0, 0.3
MARGIN = 6.0  # dB over the floor that an IM3 product must clear
# Frequencies on the window's grid of products that hold nothing below the 13th order, where the floor is read
FLOOR = (2.29e9, 2.31e9, 2.33e9, 2.57e9, 2.59e9, 2.61e9)


class IP3Error(ValueError):
    pass


def read(path):
    """Time and output voltage of a wrdata file, the samples of the window only."""
    time, voltage = waves.load(path, IP3Error, "ip3")
    kept = (time >= START - 1e-15) & (time < START + WINDOW - 1e-15)
    if kept.sum() < 1000:
        raise IP3Error(f"{Path(path).name} holds {kept.sum()} samples in the {WINDOW * 1e9:g} ns window")
    return time[kept], voltage[kept]


def power_dbm(time, voltage, freq):
    """Power in dBm into the load of the component at freq over the window.

    Every product of the two tones on the grid of the window's 20 MHz lies a whole number of its cycles
    from every other, so the correlation of one leaves the others out.
    """
    return waves.power_dbm(time, voltage, freq, LOAD)


def products(time, voltage):
    low, high = TONES
    spacing = high - low
    fundamental = min(power_dbm(time, voltage, low), power_dbm(time, voltage, high))
    im3 = max(power_dbm(time, voltage, low - spacing), power_dbm(time, voltage, high + spacing))
    floor = max(power_dbm(time, voltage, freq) for freq in FLOOR)
    return fundamental, im3, floor


def iip3(levels):
    """IIP3 from {tone level: (fundamental, IM3, floor)}: (iip3, slope, level, bound) or IP3Error."""
    for lower, upper in PAIRS:
        if lower not in levels or upper not in levels:
            raise IP3Error(f"the runs at {lower:g} and {upper:g} dBm are missing")
        fundamental, im3, floor = levels[lower]
        if im3 < floor + MARGIN:
            # The product is lost in the floor, so the floor bounds IIP3 from below
            return lower + (fundamental - (floor + MARGIN)) / 2, None, lower, True
        slope = (levels[upper][1] - im3) / (upper - lower)
        if abs(slope - SLOPE) <= SLOPE_TOLERANCE:
            return lower + (fundamental - im3) / 2, slope, lower, False
    raise IP3Error("no pair of levels gives an IM3 slope of 3 within 0.3, and IM3 stays over the floor")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        levels = {}
        for level in LEVELS:
            levels[level] = products(*read(folder / f"ip3_{int(-level)}.txt"))
            print(f"# {level:g} dBm a tone: fundamental {levels[level][0]:.2f} dBm, IM3 {levels[level][1]:.2f} dBm, "
                  f"floor {levels[level][2]:.2f} dBm")
        value, slope, level, bound = iip3(levels)
    except IP3Error as error:
        sys.exit(f"ip3: {error}")
    if bound:
        print(f"# IM3 lies under the floor at {level:g} dBm, so IIP3 is given as the floor's lower bound")
    print(f"iip3_dbm = {value:.3f}")
    print(f"iip3_level_dbm = {level:g}")
    if slope is not None:
        print(f"iip3_slope = {slope:.3f}")


if __name__ == "__main__":
    main()
