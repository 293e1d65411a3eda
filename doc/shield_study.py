# Q of lg with and without a ground shield

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells" / "lg"))

import layout as lg_layout  # noqa: E402
from emmcoil import stack  # noqa: E402
from emmcoil.draw import guard, inductor, shield, spiral  # noqa: E402
from emmcoil.model import capacitance, greenhouse, neumann, quality, resistance, substrate  # noqa: E402
from emmcoil.segments import Spiral  # noqa: E402

DESIGN = 2.4e9  # Hz
FREQUENCIES = sorted([0.25e9 * step for step in range(2, 41)] + [DESIGN])  # 0.5 to 10 GHz
RINGS = 12  # concentric loops that stand for the solid plate's eddy current
CASES = ("no shield", "patterned shield", "solid plate")
COLOURS = ("#c0392b", "#1f6fb2", "#7f7f7f")


def geometry(kit):
    """lg's spiral as the library draws it, and its marker box."""
    segments, arrays, outer, edge = spiral.path(kit, lg_layout.TURNS, lg_layout.WIDTH, lg_layout.SPACE,
                                                lg_layout.INNER, strap=lg_layout.STRAP)
    record = Spiral("lg", lg_layout.TURNS, lg_layout.WIDTH, lg_layout.SPACE, lg_layout.INNER,
                    spiral.DEFAULT_FREQ, segments, arrays, {}, lg_layout.STRAP)
    return record, outer, edge


def plate_loops(kit, half, rings=RINGS):
    """A solid GatPoly plate of half side `half` um as concentric closed rings, one loop each.

    The eddy current of a plate under a spiral circles the centre, so rings that carry no radial
    current stand for it.
    """
    poly = kit.conductor("GatPoly")
    step = half / rings
    loops = []
    for index in range(rings):
        middle = (index + 0.5) * step
        loops.append(neumann.rectangle((-middle, -middle, middle, middle), step, poly, poly.sheet))
    return loops


def sweep(kit):
    """{case: [(freq, Ls, Rs, Q)]} for lg over no shield, the library's shield and a solid plate."""
    record, outer, edge = geometry(kit)
    segments = record.segments
    ls = greenhouse.inductance(segments)
    cs = capacitance.cs(segments, kit)

    # Shunt branches of each case
    ring = guard.inner_box((-outer, edge, outer, outer), lg_layout.RING["distance"])
    patterned = shield.layout(segments, outer, edge, ring=ring).record()
    # Draw the plate as the widest strips with the least slot, which gives its resistance to the frame
    solid = shield.layout(segments, outer, edge, strip=shield.WIDEST_STRIP, slot=0.2, ring=ring).record()
    branches = {}
    for case, cover in zip(CASES, (None, patterned, solid)):
        found = substrate.branch(segments, kit, cover, inductor.ring_taps((-outer, edge, outer, outer), lg_layout.RING))
        plane = None if cover is None else substrate.plane(cover, kit)
        branches[case] = (capacitance.cox(segments, kit, plane), found.rsi, found.csi)

    # Eddy current of the plate, coupled through the Neumann integral
    loops = plate_loops(kit, outer + shield.OVERHANG)

    results = {case: [] for case in CASES}
    for freq in FREQUENCIES:
        rs = resistance.series(record, kit, freq).total
        eddy = neumann.reflected(segments, loops, freq)
        for case in CASES:
            cox, rsi, csi = branches[case]
            series_l, series_r = ls, rs
            if case == "solid plate":
                series_l += eddy.imag / (2 * math.pi * freq)
                series_r += eddy.real
            value = quality.q(freq, series_l, series_r, cs, cox, rsi, csi)
            results[case].append((freq, series_l, series_r, value))
        print(f"{freq / 1e9:5.1f} GHz: " + ", ".join(f"{case} Q {results[case][-1][3]:6.2f}" for case in CASES))
    return results, branches


def division(kit):
    """What the plate adds to Rs and Ls at the design frequency when it is cut into 6, 12 and 24 rings."""
    record, outer, _ = geometry(kit)
    rows = ["| rings | added Rs (ohm) | added Ls (pH) |", "|---|---|---|"]
    for rings in (6, RINGS, 24):
        added = neumann.reflected(record.segments, plate_loops(kit, outer + shield.OVERHANG, rings), DESIGN)
        rows.append(f"| {rings} | {added.real:.3f} | {added.imag / (2 * math.pi * DESIGN) * 1e12:.1f} |")
        print(f"plate as {rings} rings: adds {added.real:.3f} ohm at {DESIGN / 1e9:g} GHz")
    return "\n".join(rows)


def resonance(rows):
    """Where Q first falls through zero, by linear interpolation of the sweep, or None."""
    for (low, _, _, before), (high, _, _, after) in zip(rows, rows[1:]):
        if before > 0 >= after:
            return low + (high - low) * before / (before - after)
    return None


def table(results, branches):
    lines = ["| GHz | " + " | ".join(f"Q, {case}" for case in CASES) + " | Ls, solid plate (nH) | Rs, solid plate (ohm) |",
             "|---|" + "---|" * (len(CASES) + 2)]
    for row in zip(*(results[case] for case in CASES)):
        freq = row[0][0]
        # List the whole half gigahertz steps and the design frequency
        if abs(freq / 0.5e9 - round(freq / 0.5e9)) > 1e-6 and freq != DESIGN:
            continue
        cells = [f"{item[3]:.2f}" if item[3] > 0 else "past resonance" for item in row]
        lines.append(f"| {freq / 1e9:.1f} | " + " | ".join(cells) + f" | {row[-1][1] * 1e9:.3f} | {row[-1][2]:.2f} |")
    branch = ["| case | Cox (fF) | RSi (ohm) | CSi (fF) | Q at 2.4 GHz | self-resonance (GHz) |", "|---|---|---|---|---|---|"]
    for case in CASES:
        cox, rsi, csi = branches[case]
        at = next(item[3] for item in results[case] if item[0] == DESIGN)
        found = resonance(results[case])
        branch.append(f"| {case} | {cox * 1e15:.1f} | {rsi:.2f} | {csi * 1e15:.1f} | {at:.2f} | "
                      + (f"{found / 1e9:.2f} |" if found else "over 10 |"))
    return "\n".join(lines), "\n".join(branch)


def plot(results, path):
    """A plain SVG line plot of Q against frequency, up to each case's self-resonance."""
    width, height, left, bottom, top, right = 640, 400, 60, 50, 20, 170
    top_q = 5 * math.ceil(max(item[3] for rows in results.values() for item in rows) / 5)
    low_q = 0

    def x(freq):
        return left + (freq / 10e9) * (width - left - right)

    def y(value):
        return height - bottom - (value - low_q) / (top_q - low_q) * (height - bottom - top)

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" '
             f'font-size="12">', f'<rect width="{width}" height="{height}" fill="white"/>']

    # Draw the grid and the axes
    for step in range(0, 11):
        parts.append(f'<line x1="{x(step * 1e9):.1f}" y1="{y(low_q):.1f}" x2="{x(step * 1e9):.1f}" '
                     f'y2="{y(top_q):.1f}" stroke="#ddd"/>')
        parts.append(f'<text x="{x(step * 1e9):.1f}" y="{y(low_q) + 16:.1f}" text-anchor="middle">{step}</text>')
    for value in range(int(low_q), int(top_q) + 1, 5):
        parts.append(f'<line x1="{x(0):.1f}" y1="{y(value):.1f}" x2="{x(10e9):.1f}" y2="{y(value):.1f}" '
                     f'stroke="#ddd"/>')
        parts.append(f'<text x="{x(0) - 6:.1f}" y="{y(value) + 4:.1f}" text-anchor="end">{value}</text>')
    parts.append(f'<text x="{x(5e9):.1f}" y="{height - 12}" text-anchor="middle">frequency (GHz)</text>')
    parts.append(f'<text x="16" y="{y((top_q + low_q) / 2):.1f}" text-anchor="middle" '
                 f'transform="rotate(-90 16 {y((top_q + low_q) / 2):.1f})">Q</text>')

    # Draw one line a case, with its legend
    for index, (case, colour) in enumerate(zip(CASES, COLOURS)):
        # End each line where Q falls to zero, at the self-resonance
        found = resonance(results[case])
        kept = [(freq, value) for freq, _, _, value in results[case] if found is None or freq < found]
        if found is not None:
            kept.append((found, 0.0))
        points = " ".join(f"{x(freq):.1f},{y(value):.1f}" for freq, value in kept)
        parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="2"/>')
        legend = top + 20 + 20 * index
        parts.append(f'<line x1="{width - right + 15}" y1="{legend}" x2="{width - right + 40}" y2="{legend}" '
                     f'stroke="{colour}" stroke-width="2"/>')
        parts.append(f'<text x="{width - right + 46}" y="{legend + 4}">{case}</text>')
    parts.append("</svg>")
    Path(path).write_text("\n".join(parts) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Q of lg from 0.5 to 10 GHz over no shield, the shield and a plate")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv)
    kit = stack.load()
    results, branches = sweep(kit)
    folder = Path(arguments.out)
    plot(results, folder / "shield_study.svg")
    rows, branch = table(results, branches)
    rings = division(kit)
    (folder / "shield_study.table.md").write_text(
        "<!-- generated by doc/shield_study.py; do not edit -->\n\n" + branch + "\n\n" + rows + "\n\n" + rings + "\n")
    print(f"wrote {folder / 'shield_study.svg'} and {folder / 'shield_study.table.md'}")


if __name__ == "__main__":
    main()
