# Plots of the LNA for its datasheet

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rerun  # noqa: E402
from nf290 import refer_to_290  # noqa: E402

RUNS = ROOT / "build" / "signoff" / "lna" / "spec"
BAND = (2.4e9, 2.4835e9)
BOND = 1e-9  # H on every pin, as the part would be bonded
PINS = ("in", "out", "vdd", "0", "iref")


class PlotError(RuntimeError):
    pass


def control(deck, lines):
    """A deck with its control section replaced."""
    if ".control" not in deck or ".endc" not in deck:
        raise PlotError("the run deck has no control section")
    head, rest = deck.split(".control", 1)
    return head + ".control\n" + "\n".join(lines) + "\n.endc" + rest.split(".endc", 1)[1]


def bonded(deck):
    """A deck whose DUT reaches every bench node through BOND henry."""
    found = re.search(r"^XDUT (\S+) (\S+) (\S+) (\S+) (\S+) lna$", deck, re.M)
    if not found or found.groups() != PINS:
        raise PlotError("the run deck places no XDUT on in, out, vdd, 0 and iref")
    inner = [f"{pin}_bond" if pin != "0" else "vss_bond" for pin in PINS]
    wires = [f"Lbond{number} {pin} {node} {BOND:g}" for number, (pin, node) in enumerate(zip(PINS, inner), 1)]
    return deck.replace(found.group(0), "\n".join([f"XDUT {' '.join(inner)} lna", *wires]))


def read(path, columns):
    """Rows of a wrdata file with `columns` (value, pair) columns: frequency then each value."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise PlotError(f"{path} line {number} does not parse: {line!r}") from None
        if len(values) != 2 * columns:
            raise PlotError(f"{path} line {number} has {len(values)} numbers, not {2 * columns}")
        rows.append([values[0]] + values[1::2])
    if not rows:
        raise PlotError(f"{path} holds no row")
    return rows


def temperature(deck):
    found = re.search(r"^\.temp\s+(\S+)", deck, re.M)
    if not found:
        raise PlotError("the run deck sets no temperature")
    return float(found.group(1))


def sweep_sp(runs, corner, bond=False, points=101):
    """S11, S21 and NF at 290 K from 2 to 3 GHz at one corner of the sign-off's sp runs."""
    folder = Path(runs) / "sp" / corner
    if not (folder / "run.sp").is_file():
        raise PlotError(f"no sp run at {corner} in {runs}; run signoff run signoff/lna.toml first")
    copy = rerun.copied(folder, "bonded" if bond else "plot", lambda cells: cells)
    deck = (copy / "run.sp").read_text()
    if bond:
        deck = bonded(deck)
    deck = control(deck, [f"sp lin {points} 2e9 3e9 1", "let s11 = db(s_1_1)", "let s21 = db(s_2_1)",
                          "let noise = real(nf)", "wrdata sweep.txt s11 s21 noise"])
    (copy / "plot.sp").write_text(deck)
    result = rerun.ngspice(copy, "plot.sp")
    if result.returncode != 0 or not (copy / "sweep.txt").is_file():
        raise PlotError(f"ngspice failed in {copy}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    hot = temperature(deck)
    return [(freq, s11, s21, refer_to_290(noise, hot)) for freq, s11, s21, noise in read(copy / "sweep.txt", 3)]


def sweep_mu(runs, corner, points=200):
    """The least of mu and mu' from 0.1 to 20 GHz at one corner of the sign-off's stab runs."""
    folder = Path(runs) / "stab" / corner
    if not (folder / "run.sp").is_file():
        raise PlotError(f"no stab run at {corner} in {runs}")
    copy = rerun.copied(folder, "plot", lambda cells: cells)
    deck = (copy / "run.sp").read_text()
    head = deck.split(".control", 1)[1].split(".endc", 1)[0]
    lets = [line.strip() for line in head.splitlines() if line.strip().startswith(("let det", "let mu1", "let mu2"))]
    if len(lets) != 3:
        raise PlotError("the stab deck does not compute mu and mu' as det, mu1 and mu2")
    deck = control(deck, [f"sp dec {points // 2} 1e8 2e10 1", *lets,
                          "let mu_least = real((mu1 + mu2 - abs(mu1 - mu2))/2)", "wrdata mu.txt mu_least"])
    (copy / "plot.sp").write_text(deck)
    result = rerun.ngspice(copy, "plot.sp")
    if result.returncode != 0 or not (copy / "mu.txt").is_file():
        raise PlotError(f"ngspice failed in {copy}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return read(copy / "mu.txt", 1)


def worst_corner(runs, row):
    """The corner where the sign-off found a row's worst figure, from its table."""
    path = Path(runs) / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} does not exist; run signoff run signoff/lna.toml first")
    table = path.read_text().splitlines()
    values = [line.split(",") for line in table[1:] if line.startswith(f"{row},")]
    values = [(where, float(value)) for _, where, value, *_ in values if "sample" not in where]
    if not values:
        raise PlotError(f"the sign-off's values hold no row {row}")
    return min(values, key=lambda item: item[1] if row in ("gain", "stability") else -item[1])[0]


def plot_sp(curves, path):
    import matplotlib
    matplotlib.use("agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(3, 1, figsize=(6.5, 7.5), sharex=True)
    for label, rows in curves.items():
        freqs = [row[0] / 1e9 for row in rows]
        for axis, index in zip(axes, (1, 2, 3)):
            axis.plot(freqs, [row[index] for row in rows], label=label)
    for axis, title, limit in zip(axes, ("S11 (dB)", "S21 (dB)", "NF at 290 K (dB)"), (-10, 15, 3)):
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9")
        axis.axhline(limit, color="0.4", linestyle="--", linewidth=0.8)
        axis.set_ylabel(title)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8)
    axes[-1].set_xlabel("frequency (GHz)")
    figure.text(0.01, 0.005, "generated by doc/lna_plots.py", fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def plot_mu(curves, path):
    import matplotlib
    matplotlib.use("agg")
    from matplotlib import pyplot
    figure, axis = pyplot.subplots(figsize=(6.5, 3.2))
    for label, rows in curves.items():
        axis.semilogx([row[0] / 1e9 for row in rows], [row[1] for row in rows], label=label)
    axis.axhline(1.05, color="0.4", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("least of mu and mu'")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.text(0.01, 0.01, "generated by doc/lna_plots.py", fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def picture(gds, path):
    """A picture of the layout by KLayout, top metals and devices."""
    import klayout.db as db
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    colours = {(1, 0): 0x3cb44b, (5, 0): 0xe6194b, (8, 0): 0x4363d8, (10, 0): 0xf032e6, (30, 0): 0x911eb4,
               (67, 0): 0x42d4f4, (36, 0): 0x800000, (126, 0): 0xf58231, (134, 0): 0x808000}
    for (number, datatype), colour in colours.items():
        properties = lay.LayerProperties()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 5
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.zoom_box(db.DBox(-430, -355, 1210, 225))
    view.save_image(str(path), 1600, 560)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the LNA's S-parameters, noise figure and stability, and "
                                                 "picture its layout, from the last sign-off run")
    parser.add_argument("--output", default=str(ROOT / "doc"))
    parser.add_argument("--runs", default=str(RUNS), help="the spec folder of a signoff run of signoff/lna.toml")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "lna.gds"))
    arguments = parser.parse_args(argv)
    output, runs = Path(arguments.output), Path(arguments.runs)
    try:
        worst = worst_corner(runs, "gain")
        curves = {"tt": sweep_sp(runs, "tt"), f"{worst} (worst gain)": sweep_sp(runs, worst),
                  "tt, 1 nH on every pin": sweep_sp(runs, "tt", bond=True)}
        plot_sp(curves, output / "lna_sp.png")
        unstable = worst_corner(runs, "stability")
        plot_mu({"tt": sweep_mu(runs, "tt"), f"{unstable} (least mu)": sweep_mu(runs, unstable)},
                output / "lna_mu.png")
        picture(arguments.gds, output / "lna_layout.png")
    except PlotError as error:
        sys.exit(f"lna_plots: {error}")
    for label, rows in curves.items():
        inside = [row for row in rows if BAND[0] - 1e6 <= row[0] <= BAND[1] + 1e6]
        print(f"{label}: in the band S11 at worst {max(row[1] for row in inside):.2f} dB, S21 at worst "
              f"{min(row[2] for row in inside):.2f} dB, NF at worst {max(row[3] for row in inside):.2f} dB; "
              f"S21 peaks at {max(rows, key=lambda row: row[2])[0] / 1e9:.3f} GHz")
    print(f"wrote {output / 'lna_sp.png'}, {output / 'lna_mu.png'} and {output / 'lna_layout.png'}")


if __name__ == "__main__":
    main()
