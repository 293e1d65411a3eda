# Timing of the inductance sums

import argparse
import os
import time

from . import stack as stackmodule
from .draw import spiral
from .model import greenhouse, neumann

# what, method, turns, width, space, inner, aim in s
RUNS = [
    ("Greenhouse", greenhouse.inductance, 10, 8.0, 2.0, 100.0, 0.020),
    ("Neumann", neumann.inductance, 5, 12.0, 3.0, 142.0, 2.0),
]


def best(function, argument, repeats):
    times = []
    for _ in range(repeats):
        start = time.perf_counter()
        value = function(argument)
        times.append(time.perf_counter() - start)
    return value, min(times)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the Greenhouse sum and the Neumann check on one core")
    parser.add_argument("--repeats", type=int, default=5)
    arguments = parser.parse_args(argv)

    # Pin this process to one core
    core = min(os.sched_getaffinity(0))
    os.sched_setaffinity(0, {core})
    kit = stackmodule.load()
    print(f"on core {core}, best of {arguments.repeats}")

    for name, method, turns, width, space, inner, aim in RUNS:
        for strap in (False, True):
            segments = spiral.path(kit, turns, width, space, inner, strap=strap)[0]
            method(segments)
            value, seconds = best(method, segments, arguments.repeats)
            verdict = "within" if seconds <= aim else "over"
            print(f"{name:10s} {turns:2d} turns {width:g}/{space:g}/{inner:g} um "
                  f"{'strapped' if strap else 'plain':8s} {len(segments):3d} segments: {value * 1e9:7.3f} nH "
                  f"in {seconds * 1e3:8.2f} ms ({verdict} the aim of {aim * 1e3:g} ms)")


if __name__ == "__main__":
    main()
