# Spiral model figures

import argparse
import json
import math
from pathlib import Path

from .. import segments as segmentfile
from .. import stack as stackmodule
from . import capacitance, finite_difference, greenhouse, quality, resistance, spice, substrate


def _strapped(series, name):
    """The part of a metal's resistance that lies in strapped segments."""
    share = series.share if name == "TopMetal2" else 1 - series.share
    return series.strap * share


def figures(spiral, kit, freq=None):
    """The model figures of a drawn spiral at its design frequency and the typical corner (SI units).

    The shunt branch is taken over the spiral's shield when it has one. Q is equation (2) with port m
    grounded, and srf is the self-resonance in Hz, infinite when it lies above the 1 THz that the search
    covers. A shield tied to LA returns the shunt branch to LA, so there Q and srf are those with LA
    grounded, which equation (2) gives alike, and the shield's own branch to the substrate (plate,
    rsub, csub) lies across LA and the ring.
    """
    freq = spiral.freq if freq is None else freq
    inductance = greenhouse.inductance(spiral.segments)
    series = resistance.series(spiral, kit, freq)
    branch = substrate.branch(spiral.segments, kit, spiral.shield, spiral.ring)
    plane = None if spiral.shield is None else substrate.plane(spiral.shield, kit)
    values = {
        "ls": inductance,
        "rs": series.total,
        "rs1": series.parts.get("TopMetal1", 0.0) - _strapped(series, "TopMetal1"),
        "rsv": series.parts.get("vias", 0.0),
        "rsp": series.strap,
        "share": series.share,
        "cs": capacitance.cs(spiral.segments, kit),
        "cox": capacitance.cox(spiral.segments, kit, plane),
        "rsi": branch.rsi,
        "csi": branch.csi,
        "bulk": branch.bulk,
        "cover": branch.cover,
        "turns": spiral.turns,
        "din": spiral.inner,
        "freq": freq,
    }
    values["wl_over_r"] = 2 * math.pi * freq * inductance / series.total

    # Add the shield's own branch when it is tied to LA
    values.update(tie=0, plate=0.0, rsub=0.0, csub=0.0, subbulk=0.0)
    if spiral.shield is not None and spiral.shield.get("tie", "ring") == "LA":
        found = substrate.plate(spiral.shield, kit, spiral.ring)
        values.update(tie=1, plate=found.c, rsub=found.substrate.rsi, csub=found.substrate.csi,
                      subbulk=found.substrate.bulk)

    # Add Q and the self-resonance
    shunt = {name: values[name] for name in ("ls", "rs", "cs", "cox", "rsi", "csi")}
    values["q"] = quality.q(freq, **shunt)
    try:
        values["srf"] = quality.srf(**shunt)
    except quality.NoResonance:
        values["srf"] = math.inf
    return values


def build(build_dir, names):
    build_dir = Path(build_dir)
    kit = stackmodule.cached(build_dir)
    finite_difference.CACHE = build_dir / "substrate"
    written = []
    for name in names:
        spiral = segmentfile.load(build_dir / "spirals" / f"{name}.json")
        values = figures(spiral, kit)
        (build_dir / "models").mkdir(parents=True, exist_ok=True)
        (build_dir / "models" / f"{name}.json").write_text(
            json.dumps({"figures": values, "readings": spiral.readings}, indent=1) + "\n")
        written.append((name, values, spiral.readings))
        print(f"{name}: Ls {values['ls'] * 1e9:.3f} nH, Rs {values['rs']:.3f} ohm, Cs {values['cs'] * 1e15:.2f} fF, "
              f"Cox {values['cox'] * 1e15:.1f} fF, RSi {values['rsi']:.4g} ohm, CSi {values['csi'] * 1e15:.1f} fF, "
              f"wL/Rs {values['wl_over_r']:.2f} and Q {values['q']:.2f} at {values['freq'] / 1e9:g} GHz, "
              f"self-resonance {values['srf'] / 1e9:.2f} GHz")
        if spiral.shield is not None:
            print(f"{name}: {values['cover']:.1%} of the footprint lies over the shield; "
                  "the substrate loss of the rest is left out")
        if values["tie"]:
            print(f"{name}: the shield is tied to LA, and reaches the substrate through {values['plate'] * 1e12:.2f} pF "
                  f"of oxide and {values['rsub']:.4g} ohm with {values['csub'] * 1e15:.1f} fF under it")
    folder = spice.write(build_dir, kit, written)
    print(f"wrote {folder / 'inductor2.lib'} and {len(written)} standalone subcircuits")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model the drawn spirals and write their ngspice library")
    parser.add_argument("--build", default="build")
    parser.add_argument("names", nargs="+", help="spirals under build/spirals")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.build, arguments.names)
    except (segmentfile.SegmentError, stackmodule.StackError, ValueError) as error:
        raise SystemExit(f"emmcoil.model: {error}")
