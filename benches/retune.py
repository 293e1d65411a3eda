# Retuning the extracted LNA on copies of its run folders

import argparse
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import nf290  # noqa: E402
import rerun  # noqa: E402
from stab_probe import ProbeError, block  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "lna" / "lna.sch"
MIMS = {"cex": "CEX", "cs": "CS", "cp": "CP"}
SPIRALS = {"lg": "lg", "ld": "ld"}
VARIABLES = ("cex", "cs", "cp", "lg", "ld")
STEPS = {"cex": 1.0, "cs": 1.0, "cp": 0.5, "lg": 0.05, "ld": 0.05}
GRID = {"cex": 0.005, "cs": 0.005, "cp": 0.005, "lg": 0.001, "ld": 0.001}
BOUNDS = {"cex": (1.14, 60.0), "cs": (1.14, 60.0), "cp": (1.14, 60.0), "lg": (0.5, 1.5), "ld": (0.5, 1.5)}
S11_LIMIT = -10.3  # dB, at most, 0.3 dB inside the row
MU_LIMIT = 1.065  # least mu, at least
NF_LIMIT = 3.0  # dB at 290 K, at most
MU_WEIGHT = 10.0  # dB of shortfall per unit of mu, so 0.01 of mu counts as 0.1 dB
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FIGURES = {"sp": ("s11_db", "s21_db"), "stab": ("mu_min",)}


class RetuneError(ValueError):
    pass


def number(text):
    """A SPICE number with an optional scale suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip(), re.I)
    if not found:
        raise RetuneError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def parameters(words):
    """The name=value words of a netlist or schematic line, by lower-case name."""
    return {name.lower(): value for name, value in (word.split("=", 1) for word in words if "=" in word)}


def schematic_sizes(text):
    """Width and length in um of CEX, CS and CP in the schematic."""
    sizes = {}
    for key, name in MIMS.items():
        found = re.findall(rf"\{{name={name} ([^}}]*)\}}", text)
        if len(found) != 1:
            raise RetuneError(f"the schematic has {len(found)} instances named {name}, not one")
        values = parameters(found[0].split())
        if values.get("model") != "cap_cmim" or "w" not in values or "l" not in values:
            raise RetuneError(f"{name} in the schematic is not a cap_cmim with w and l")
        sizes[key] = (number(values["w"]) * 1e6, number(values["l"]) * 1e6)
    return sizes


def same(first, second):
    return abs(first - second) <= 1e-6 * max(abs(first), abs(second))


def mim_line(lines, size, name):
    """The index of the one cap_cmim line of the LNA with the given width and length in um."""
    found = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] not in "xX" or "cap_cmim" not in words:
            continue
        values = parameters(words)
        if "w" not in values or "l" not in values:
            raise RetuneError(f"the MIM line {line!r} has no w or l")
        if same(number(values["w"]) * 1e6, size[0]) and same(number(values["l"]) * 1e6, size[1]):
            found.append(index)
    if len(found) != 1:
        raise RetuneError(f"the lna has {len(found)} cap_cmim of {size[0]:g} by {size[1]:g} um for {name}, not one")
    return found[0]


def resized(cells, sides, sizes):
    """The cells with CEX, CS and CP, found by their schematic sizes, set to new square sides in um."""
    lna = block(cells, "lna")
    lines = lna.split("\n")

    # Find every MIM before any is changed, so that a new side never matches another's old size
    places = {key: mim_line(lines, sizes[key], MIMS[key]) for key in MIMS if key in sides}
    for key, index in places.items():
        side = sides[key]
        if not math.isfinite(side) or side <= 0:
            raise RetuneError(f"the side of {MIMS[key]} must be a positive number of um, not {side}")
        lines[index] = re.sub(r"(?i)\b([wl])=\S+", lambda match: f"{match.group(1)}={side:g}u", lines[index])
    return cells.replace(lna, "\n".join(lines))


def scaled(cells, name, factor):
    """The cells with ls and rs of one spiral's inductor2 line scaled by a factor, so that its Q stays."""
    if not math.isfinite(factor) or factor <= 0:
        raise RetuneError(f"the factor of {name} must be a positive number, not {factor}")
    spiral = block(cells, name)
    lines = [line for line in spiral.split("\n") if " inductor2 " in f" {line} "]
    if len(lines) != 1:
        raise RetuneError(f"the subcircuit {name} has {len(lines)} inductor2 lines, not one")
    changed = lines[0]
    for parameter in ("ls", "rs"):
        pattern = rf"(?<= {parameter}=)(\S+)"
        if len(re.findall(pattern, changed)) != 1:
            raise RetuneError(f"the inductor2 line of {name} has no single {parameter}")
        changed = re.sub(pattern, lambda match: f"{number(match.group(1)) * factor:.6g}", changed)
    return cells.replace(spiral, spiral.replace(lines[0], changed))


def changed(cells, point, sizes):
    """The cells at one design point: MIM sides in um and spiral factors."""
    cells = resized(cells, {key: point[key] for key in MIMS}, sizes)
    for key, name in SPIRALS.items():
        cells = scaled(cells, name, point[key])
    return cells


def figures(text, names, where):
    """The named figures printed as 'name = number', each present once, a number and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise RetuneError(f"{where} printed {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise RetuneError(f"{where} printed {name} = {found[0]!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise RetuneError(f"{where} printed {name} = {found[0]!r}, not finite")
    return values


def temperature(deck, where):
    found = re.findall(r"^\.temp\s+(\S+)", deck, re.M)
    if len(found) != 1:
        raise RetuneError(f"{where} sets no single temperature")
    return number(found[0])


def noise_figure(folder):
    """The worst NF of an sp run at 290 K, as the sp bench's post script converts it."""
    try:
        temperature_c = temperature((folder / "run.sp").read_text(), folder)
        return max(nf290.refer_to_290(value, temperature_c) for value in nf290.read(folder / "sp_nf.txt"))
    except ValueError as error:
        raise RetuneError(f"{folder}: {error}") from None


def corners(folder):
    """The corner run folders of one bench, without mismatch samples or copies."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RetuneError(f"{folder} is not a folder")
    found = {run.name: run for run in sorted(folder.iterdir())
             if (run / "run.sp").is_file() and (run / "cells.spice").is_file()
             and "_sample_" not in run.name and "." not in run.name}
    if not found:
        raise RetuneError(f"{folder} holds no corner run folder")
    return found


def simulate(bench, source, target, cells):
    """One run folder copied to target with new cells, run again, and its figures."""
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target)
    (target / "cells.spice").write_text(cells)

    result = rerun.ngspice(target, timeout=None)
    output = result.stdout + result.stderr
    (target / "run.log").write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.M):
        raise RetuneError(f"ngspice failed in {target}:\n{output[-1500:]}")
    values = figures(result.stdout, FIGURES[bench], target)
    if bench == "sp":
        values["nf_db"] = noise_figure(target)
    return values


def worst(values, pick):
    """The corner and value that `pick` (min or max) chooses, the first corner on a tie."""
    if not values:
        raise RetuneError("no corner to pick from")
    corner = pick(values, key=values.get)
    return corner, values[corner]


class Runs:
    """The sp and stab run folders of every corner, and the copies that a design point is run in."""

    def __init__(self, sp, stab, work, jobs, sizes):
        self.sp, self.stab = corners(sp), corners(stab)
        if sorted(self.sp) != sorted(self.stab):
            raise RetuneError(f"the sp corners {sorted(self.sp)} are not the stab corners {sorted(self.stab)}")
        self.work, self.jobs, self.sizes = Path(work), jobs, sizes
        self.cells = {(bench, corner): (folder / "cells.spice").read_text()
                      for bench, runs in (("sp", self.sp), ("stab", self.stab)) for corner, folder in runs.items()}

    def evaluate(self, point):
        """Every corner of both benches at one design point, and the worst of each figure."""
        tasks = [(bench, corner, runs[corner]) for bench, runs in (("sp", self.sp), ("stab", self.stab))
                 for corner in sorted(runs)]
        texts = {(bench, corner): changed(self.cells[(bench, corner)], point, self.sizes)
                 for bench, corner, _ in tasks}
        with ThreadPoolExecutor(self.jobs) as pool:
            results = list(pool.map(lambda task: simulate(task[0], task[2], self.work / task[0] / task[1],
                                                          texts[(task[0], task[1])]), tasks))
        found = {}
        for (bench, corner, _), values in zip(tasks, results):
            for name, value in values.items():
                found.setdefault(name, {})[corner] = value
        return summary(found)


def summary(found):
    """The worst of each figure over the corners, from figures by name and corner."""
    return {"s21": found["s21_db"], "gain": worst(found["s21_db"], min), "s11": worst(found["s11_db"], max),
            "nf": worst(found["nf_db"], max), "mu": worst(found["mu_min"], min)}


def shortfall(result, least_mu=MU_LIMIT):
    """How far a result lies past the constraints, in dB, with mu weighted by MU_WEIGHT; 0 when it meets them."""
    return (max(0.0, result["s11"][1] - S11_LIMIT) + max(0.0, result["nf"][1] - NF_LIMIT)
            + MU_WEIGHT * max(0.0, least_mu - result["mu"][1]))


def misses(result, least_mu=MU_LIMIT):
    """The constraints that a result misses."""
    missed = []
    if result["s11"][1] > S11_LIMIT:
        missed.append("S11")
    if result["mu"][1] < least_mu:
        missed.append("mu")
    if result["nf"][1] > NF_LIMIT:
        missed.append("NF")
    return missed


def better(first, second, least_mu=MU_LIMIT):
    """Whether the first result beats the second: less shortfall, then more of the least S21."""
    return (shortfall(first, least_mu), -first["gain"][1]) < (shortfall(second, least_mu), -second["gain"][1])


def described(point):
    return " ".join(f"{key} {point[key]:.3f}" for key in VARIABLES)


def reported(result, least_mu=MU_LIMIT):
    missed = misses(result, least_mu)
    return (f"S21 {result['gain'][1]:.3f} dB ({result['gain'][0]})  "
            f"S11 {result['s11'][1]:.3f} dB ({result['s11'][0]})  "
            f"NF {result['nf'][1]:.3f} dB ({result['nf'][0]})  mu {result['mu'][1]:.4f} ({result['mu'][0]})  "
            + (f"misses {', '.join(missed)}" if missed else "meets every constraint"))


def snapped(key, value):
    low, high = BOUNDS[key]
    return round(round(min(high, max(low, value)) / GRID[key]) * GRID[key], 6)


def search(runs, start, evaluations, steps, least_mu=MU_LIMIT):
    """A coordinate search over VARIABLES of at most `evaluations` design points; the best point and result."""
    steps = dict(steps)
    seen = {}

    def run(point):
        key = tuple(round(point[name] / GRID[name]) for name in VARIABLES)
        if key not in seen:
            seen[key] = runs.evaluate(point)
            print(f"{len(seen):4d} {described(point)}  {reported(seen[key], least_mu)}", flush=True)
        return seen[key]

    best_point = {key: snapped(key, value) for key, value in start.items()}
    best = run(best_point)
    while len(seen) < evaluations:
        improved = False
        for key in VARIABLES:
            for sign in (1, -1):

                # Step on in one direction while it gains
                moved = False
                while len(seen) < evaluations:
                    point = dict(best_point, **{key: snapped(key, best_point[key] + sign * steps[key])})
                    if point == best_point:
                        break
                    result = run(point)
                    if not better(result, best, least_mu):
                        break
                    best_point, best, improved, moved = point, result, True, True
                if moved:
                    break
        if not improved:
            if all(steps[key] / 2 < GRID[key] for key in VARIABLES):
                print("search: every step is under its grid, so the search stops early", flush=True)
                break
            steps = {key: max(steps[key] / 2, GRID[key]) for key in VARIABLES}
    return best_point, best, len(seen)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run the sp and stab benches of every corner again on copies of the LNA with CEX, CS and CP "
                    "resized and Lg and Ld scaled, and print the worst figures. CEX, CS and CP are the cap_cmim "
                    "instances of the lna subcircuit with the sizes that the schematic gives them. A spiral's "
                    "factor scales ls and rs of its inductor2 line alike, a stand-in for a resized spiral with the "
                    "same Q. Its capacitances, its substrate branch and its coupling coefficients stay as they are.",
        epilog=f"The search maximises the least S21 over the corners with S11 at most {S11_LIMIT} dB at every "
               f"corner, the least mu at least {MU_LIMIT} (--least-mu) and NF at most {NF_LIMIT} dB. Where no "
               "point meets them, the point with the least shortfall wins (dB past the S11 and NF limits, plus "
               f"{MU_WEIGHT:g} dB for every unit of mu under its limit).")
    parser.add_argument("sp", help="the sp bench's folder of corners from a sign-off or 'signoff sim' run")
    parser.add_argument("stab", help="the stab bench's folder of corners from the same view")
    parser.add_argument("--cex", type=float, help="side of CEX in um (default: the schematic's)")
    parser.add_argument("--cs", type=float, help="side of CS in um (default: the schematic's)")
    parser.add_argument("--cp", type=float, help="side of CP in um (default: the schematic's)")
    parser.add_argument("--lg", type=float, default=1.0, help="factor on ls and rs of lg")
    parser.add_argument("--ld", type=float, default=1.0, help="factor on ls and rs of ld")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    parser.add_argument("--least-mu", type=float, default=MU_LIMIT, help="the search's limit on the least mu")
    parser.add_argument("--search", type=int, metavar="N", help="run a coordinate search of N design points")
    parser.add_argument("--work", default=str(ROOT / "build" / "retune"), help="folder for the copies")
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="the LNA's schematic, for the MIMs' sizes")
    arguments = parser.parse_args(argv)
    try:
        if arguments.jobs < 1:
            raise RetuneError("--jobs must be at least 1")
        if arguments.search is not None and arguments.search < 1:
            raise RetuneError("--search must be at least 1")
        sizes = schematic_sizes(Path(arguments.schematic).read_text())
        for key in MIMS:
            if getattr(arguments, key) is None and not same(*sizes[key]):
                raise RetuneError(f"{MIMS[key]} is not square in the schematic, so give its side")
        point = {key: getattr(arguments, key) if getattr(arguments, key) is not None else sizes[key][0]
                 for key in MIMS}
        point.update(lg=arguments.lg, ld=arguments.ld)
        runs = Runs(arguments.sp, arguments.stab, arguments.work, arguments.jobs, sizes)
        print(f"retune: {len(runs.sp)} corners of sp and stab, {arguments.jobs} workers", flush=True)

        # Run one design point
        if arguments.search is None:
            result = runs.evaluate(point)
            print(described(point))
            for corner, value in sorted(result["s21"].items()):
                print(f"S21 at worst at {corner:18s} {value:.3f} dB")
            print(reported(result, arguments.least_mu))
            return

        # Search from the given point
        best_point, best, count = search(runs, point, arguments.search, STEPS, arguments.least_mu)
        print(f"best of {count} points: {described(best_point)}")
        print(f"best: {reported(best, arguments.least_mu)}")
    except (RetuneError, ProbeError, OSError) as error:
        sys.exit(f"retune: {error}")


if __name__ == "__main__":
    main()
