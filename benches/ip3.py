# IIP3 from the two-tone runs of the ip3 bench

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

TONES = (2.425e9, 2.450e9)  # Hz
STEP = 3.2e-12  # s, the bench's largest time step
START, WINDOW = 20e-9, 40e-9  # s
LOAD = 50.0  # ohm
LEVELS = (-40.0, -45.0, -50.0, -55.0)  # dBm a tone, in the order the bench runs them
PAIRS = ((-45.0, -40.0), (-50.0, -45.0), (-55.0, -50.0))  # tried in this order
SLOPE, SLOPE_TOLERANCE = 3.0, 0.3
MARGIN = 6.0  # dB over the floor that an IM3 product must clear
# Frequencies on the window's 25 MHz grid that hold no product of the tones below the 13th order
FLOOR = (2.225e9, 2.250e9, 2.275e9, 2.600e9, 2.625e9, 2.650e9)
POINTS = 60_000  # time points a corner, over all its levels


class IP3Error(ValueError):
    pass


def file_name(level):
    return f"ip3_{int(-level)}.txt"


def read(path):
    """Time points of a wrdata file that holds every point of its run: (count, time and voltage of the window)."""
    time, voltage = waves.load(path, IP3Error, "ip3")
    kept = (time >= START - STEP / 2) & (time < START + WINDOW - STEP / 2)
    needed = round(WINDOW / STEP)
    if kept.sum() < needed:
        raise IP3Error(f"{Path(path).name} holds {kept.sum()} samples in the {WINDOW * 1e9:g} ns window, "
                       f"under the {needed} of {STEP * 1e12:g} ps steps")
    return time.size, time[kept], voltage[kept]


def power_dbm(time, voltage, freq):
    """Power in dBm into the load of the component at freq over the window.

    Every product of the two tones lies on the window's 25 MHz grid, a whole number of its cycles from every
    other, so the correlation with one leaves the others out.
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


def measure(folder):
    """The levels that the bench ran in folder: ({level: products}, time points over all of them)."""
    levels, points = {}, 0
    for level in LEVELS:
        path = Path(folder) / file_name(level)
        if not path.exists() and level != LEVELS[0]:
            # The bench runs a lower level only where the pair above misses the slope
            continue
        count, time, voltage = read(path)
        points += count
        levels[level] = products(time, voltage)
        print(f"# {level:g} dBm a tone: fundamental {levels[level][0]:.2f} dBm, IM3 {levels[level][1]:.2f} dBm, "
              f"floor {levels[level][2]:.2f} dBm, {count} time points")
    if points > POINTS:
        raise IP3Error(f"the runs took {points} time points, over the {POINTS} of a corner")
    return levels, points


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        levels, points = measure(folder)
        try:
            value, slope, level, bound = iip3(levels)
        except IP3Error as error:
            raise IP3Error(f"{error} ({points} time points used of {POINTS})") from None
    except IP3Error as error:
        sys.exit(f"ip3: {error}")
    if bound:
        print(f"# IM3 lies under the floor at {level:g} dBm, so IIP3 is given as the floor's lower bound")
    print(f"iip3_dbm = {value:.3f}")
    print(f"iip3_level_dbm = {level:g}")
    if slope is not None:
        print(f"iip3_slope = {slope:.3f}")
    print(f"iip3_points = {points}")


if __name__ == "__main__":
    main()
