# Input 1 dB compression point from the staircase of the p1db bench

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402

FREQ = 2.4e9  # Hz
STEP = 10e-9  # s a level
SETTLE = 5e-9  # s left out at the start of each level
LOAD = 50.0  # ohm
LEVELS = tuple(range(-40, -8, 2))  # dBm, as the bench steps them


class P1dBError(ValueError):
    pass


def read(path):
    time, voltage = waves.load(path, P1dBError, "p1db")
    if time[-1] < len(LEVELS) * STEP - 1e-12:
        raise P1dBError(f"{Path(path).name} does not cover the {len(LEVELS)} levels of {STEP * 1e9:g} ns")
    return time, voltage


def output_dbm(time, voltage):
    """Output power in dBm at FREQ for each level, from the settled part of its step."""
    found = []
    for index in range(len(LEVELS)):
        start = index * STEP + SETTLE
        kept = (time >= start - 1e-15) & (time < (index + 1) * STEP - 1e-15)
        if kept.sum() < 100:
            raise P1dBError(f"level {index} holds {kept.sum()} samples")
        found.append(waves.power_dbm(time[kept], voltage[kept], FREQ, LOAD))
    return found


def p1db(levels, outputs):
    """The input level where the gain falls 1 dB under its small-signal value at the first level.

    Returns (level, compressed): without compression inside the staircase, the last level is a lower bound.
    """
    if len(levels) != len(outputs) or len(levels) < 2:
        raise P1dBError("the levels and the output powers do not pair up")
    gains = [output - level for level, output in zip(levels, outputs)]
    target = gains[0] - 1.0
    for (low, gain_low), (high, gain_high) in zip(zip(levels, gains), zip(levels[1:], gains[1:])):
        if gain_high <= target:
            return low + (high - low) * (gain_low - target) / (gain_low - gain_high), True
    return levels[-1], False


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        outputs = output_dbm(*read(folder / "p1db.txt"))
        value, compressed = p1db(list(LEVELS), outputs)
    except P1dBError as error:
        sys.exit(f"p1db: {error}")
    for level, output in zip(LEVELS, outputs):
        print(f"# {level} dBm in: {output:.2f} dBm out, gain {output - level:.2f} dB")
    if not compressed:
        print(f"# the gain never falls 1 dB within the staircase, so P1dB is at least {value} dBm")
    print(f"p1db_dbm = {value:.3f}")


if __name__ == "__main__":
    main()
