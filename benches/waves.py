# Waveforms of the transient benches

import math
from pathlib import Path

import numpy as np


def load(path, error, bench):
    """Time and voltage columns of a wrdata file; a missing or garbled file raises `error`."""
    path = Path(path)
    if not path.is_file():
        raise error(f"the {bench} run wrote no {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise error(f"{path.name} does not parse: {problem}") from None
    if data.shape[1] < 2:
        raise error(f"{path.name} holds no voltage column")
    return data[:, 0], data[:, 1]


def power_dbm(time, voltage, freq, load=50.0):
    """Power in dBm into the load of the component of voltage at freq, by correlation over the samples given."""
    step = np.gradient(time)
    phasor = 2 * np.sum(voltage * np.exp(-2j * math.pi * freq * time) * step) / step.sum()
    watts = abs(phasor) ** 2 / (2 * load)
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf
