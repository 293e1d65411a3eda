# The LNA's rows with more inductance in the source loop

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rerun  # noqa: E402
from stab_probe import ProbeError, block  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ("op", "sp", "ip3", "p1db", "stab")
POSTS = {"sp": "benches/nf290.py", "ip3": "benches/ip3.py", "p1db": "benches/p1db.py"}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def raised(cells, added, name="ls"):
    """The run's cells with the inductance of one spiral raised by `added` henry."""
    if added <= 0:
        raise ProbeError(f"the added inductance must be positive, not {added:g} H")
    spiral = block(cells, name)
    changed, count = re.subn(r" ls=(\S+)", lambda match: f" ls={float(match.group(1)) + added:.6g}", spiral)
    if count != 1:
        raise ProbeError(f"the subcircuit {name} has {count} values of ls, not one")
    return cells.replace(spiral, changed)


def temperature(deck):
    """The temperature of a run deck, in C."""
    found = re.search(r"^\.temp\s+(\S+)", deck, re.M)
    if not found:
        raise ProbeError("the run deck sets no temperature")
    return found.group(1)


def figures(text):
    """Every figure printed as 'name = number'."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise ProbeError(f"the figure {name} does not parse: {value!r}") from None
        if not math.isfinite(found[name]):
            raise ProbeError(f"the figure {name} is not finite: {value!r}")
    return found


def run(bench, folder, added):
    """Figures of one run folder, copied with Ls raised and run again with its post script."""
    copy = rerun.copied(folder, "route", lambda cells: raised(cells, added))
    result = rerun.ngspice(copy, timeout=None)
    (copy / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise ProbeError(f"ngspice failed in {copy}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    found = figures(result.stdout)
    if bench in POSTS:
        environment = dict(os.environ, SIGNOFF_DIR=str(copy), SIGNOFF_TEMP=temperature((copy / "run.sp").read_text()))
        post = subprocess.run([sys.executable, POSTS[bench]], capture_output=True, text=True, cwd=ROOT, env=environment)
        if post.returncode != 0:
            raise ProbeError(f"{POSTS[bench]} failed in {copy}:\n{post.stdout[-1500:]}{post.stderr[-1500:]}")
        found.update(figures(post.stdout))
    if not found:
        raise ProbeError(f"{copy} printed no figure")
    return found


def folders(runs, corners):
    """The run folders of each bench for the named corners, and the mismatch samples of the typical corner."""
    chosen = []
    for bench in BENCHES:
        for corner in corners:
            picked = sorted((runs / bench).glob(f"{corner}")) + sorted((runs / bench).glob(f"{corner}_sample_*"))
            chosen += [(bench, folder) for folder in picked if (folder / "run.sp").is_file()]
    missing = [corner for corner in corners if not any(folder.name == corner for _, folder in chosen)]
    if missing:
        raise ProbeError(f"{runs} holds no run folder for {', '.join(missing)}")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the LNA's benches again with Ls raised by the source route")
    parser.add_argument("runs", help="signoff's spec folder, with one folder of run folders a bench")
    parser.add_argument("--added", type=float, default=1e-10, help="inductance added to Ls, in H")
    parser.add_argument("--corners", default="ss_hot,tt")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        chosen = folders(Path(arguments.runs), arguments.corners.split(","))
        print(f"source_loop: {len(chosen)} runs with Ls raised by {arguments.added * 1e9:g} nH", flush=True)
        with ThreadPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(lambda item: run(*item, arguments.added), chosen))
    except ProbeError as error:
        sys.exit(f"source_loop: {error}")

    # Print each corner, then the samples' extremes
    samples = {}
    for (bench, folder), found in zip(chosen, results):
        if "_sample_" in folder.name:
            for name, value in found.items():
                samples.setdefault((bench, name), []).append(value)
            continue
        for name, value in sorted(found.items()):
            print(f"{bench:5s} {folder.name:18s} {name:18s} {value:.4g}")
    for (bench, name), values in sorted(samples.items()):
        print(f"{bench:5s} {len(values)} samples{'':7s} {name:18s} {min(values):.4g} to {max(values):.4g}")


if __name__ == "__main__":
    main()
