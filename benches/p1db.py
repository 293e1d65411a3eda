# Input 1 dB compression point from the staircase of the p1db bench

import math
import os
import sys
from pathlib import Path

import numpy as np

FREQ = 2.4e9  # Hz
STEP = 10e-9  # s a level
SETTLE = 5e-9  # s left out at the start of each level
LOAD = 50.0  # ohm
LEVELS = tuple(range(-40, -8, 2))  # dBm, as the bench steps them


class P1dBError(ValueError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise P1dBError(f"the p1db run wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise P1dBError(f"{path.name} does not parse: {error}") from None
    if data.shape[1] < 2 or data[-1, 0] < len(LEVELS) * STEP - 1e-12:
        raise P1dBError(f"{path.name} does not cover the {len(LEVELS)} levels of {STEP * 1e9:g} ns")
    return data[:, 0], data[:, 1]


def output_dbm(time, voltage):
    """Output power in dBm at FREQ for each level, from the settled part of its step."""
    found = []
    for index in range(len(LEVELS)):
        start = index * STEP + SETTLE
        kept = (time >= start - 1e-15) & (time < (index + 1) * STEP - 1e-15)
        if kept.sum() < 100:
            raise P1dBError(f"level {index} holds {kept.sum()} samples")
        span, wave = time[kept], voltage[kept]
        weight = np.gradient(span)
        phasor = 2 * np.sum(wave * np.exp(-2j * math.pi * FREQ * span) * weight) / weight.sum()
        watts = abs(phasor) ** 2 / (2 * LOAD)
        found.append(10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf)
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
