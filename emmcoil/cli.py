# emmcoil command line

import argparse
import json
import math
import os
import sys
from pathlib import Path

from . import stack as stackmodule
from .draw import guard, inductor
from .draw import shield as shielding
from .draw import spiral as spiral_drawing
from .model import capacitance, figures, finite_difference, greenhouse, neumann, quality, resistance, substrate
from .segments import Spiral

NANO = 1e9
FEMTO = 1e15


def _positive(text, what):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{what} must be positive and finite, not {text}")
    return value


def _length(text):
    return _positive(text, "a length")


def _frequency(text):
    return _positive(text, "the frequency")


def _turns(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of turns") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"a spiral needs at least 1 turn, not {value}")
    return value


def spiral_figures(kit, turns, width, space, inner, strap=False, freq=spiral_drawing.DEFAULT_FREQ, shield=False):
    """The model figures of the spiral that the library draws, in nH, ohm, fF and GHz."""
    segments, vias, outer, edge = spiral_drawing.path(kit, turns, width, space, inner, strap=strap, freq=freq)
    record = Spiral("spiral", turns, width, space, inner, freq, segments, vias, {}, strap)
    marker = (-outer, edge, outer, outer)
    record.ring = inductor.ring_taps(marker)
    if shield:
        record.shield = shielding.layout(segments, outer, edge, ring=guard.inner_box(marker)).record()
    values = figures(record, kit, freq)
    return {
        "l_greenhouse_nh": values["ls"] * NANO,
        "l_neumann_nh": neumann.inductance(segments) * NANO,
        "terms": greenhouse.counts(greenhouse.terms(segments)),
        "rs_ohm": values["rs"],
        "cox_ff": values["cox"] * FEMTO,
        "wl_over_r": values["wl_over_r"],
        "q": values["q"],
        "srf_ghz": values["srf"] / NANO if math.isfinite(values["srf"]) else None,
    }, 2 * outer


def _table(values, side):
    terms = values["terms"]
    rows = [
        ("L, Greenhouse", f"{values['l_greenhouse_nh']:.3f}", "nH"),
        ("L, Neumann", f"{values['l_neumann_nh']:.3f}", "nH"),
        ("self terms", f"{terms['self']}", ""),
        ("positive terms", f"{terms['positive']}", ""),
        ("negative terms", f"{terms['negative']}", ""),
        ("Rs", f"{values['rs_ohm']:.3f}", "ohm"),
        ("Cox", f"{values['cox_ff']:.1f}", "fF"),
        ("wL/Rs", f"{values['wl_over_r']:.2f}", ""),
        ("Q", f"{values['q']:.2f}", ""),
        ("self-resonance", "over 1000" if values["srf_ghz"] is None else f"{values['srf_ghz']:.2f}", "GHz"),
        ("outer side", f"{side:g}", "um"),
    ]
    return "\n".join(f"{name:<16}{value:>10}  {unit}".rstrip() for name, value, unit in rows)


def _spiral(arguments):
    kit = stackmodule.load()
    values, side = spiral_figures(kit, arguments.turns, arguments.width, arguments.space, arguments.inner,
                                  arguments.strap, arguments.freq, arguments.shield)
    if arguments.json:
        print(json.dumps(values))
    else:
        print(_table(values, side))


def parser():
    top = argparse.ArgumentParser(prog="emmcoil", description="Draw and model square spirals for IHP SG13G2")
    commands = top.add_subparsers(dest="command", metavar="command", required=True)

    # Add the spiral command
    spiral = commands.add_parser("spiral", help="model figures of one spiral",
                                 description="Print the model figures of the spiral that emmcoil draws.")
    spiral.add_argument("--turns", type=_turns, required=True, help="number of turns")
    spiral.add_argument("--width", type=_length, required=True, help="turn width in um")
    spiral.add_argument("--space", type=_length, required=True, help="space between turns in um")
    spiral.add_argument("--inner", type=_length, required=True, help="inner diameter in um")
    spiral.add_argument("--strap", action="store_true", help="strap every turn with TopMetal1")
    spiral.add_argument("--shield", action="store_true", help="model the spiral over the library's GatPoly shield")
    spiral.add_argument("--freq", type=_frequency, default=spiral_drawing.DEFAULT_FREQ,
                        help=f"frequency in Hz (default {spiral_drawing.DEFAULT_FREQ:g})")
    spiral.add_argument("--json", action="store_true", help="print one JSON object")
    spiral.set_defaults(run=_spiral)
    return top


def cache_folder():
    """Where the command keeps its substrate solves between runs: the user's cache folder."""
    base = os.environ.get("XDG_CACHE_HOME") or os.path.join(os.path.expanduser("~"), ".cache")
    return Path(base) / "emmcoil" / "substrate"


def main(argv=None):
    arguments = parser().parse_args(argv)
    finite_difference.CACHE = cache_folder()

    # Stop on a bad input with the library's own message
    try:
        arguments.run(arguments)
    except (spiral_drawing.GeometryError, stackmodule.StackError, resistance.ResistanceError,
            capacitance.CapacitanceError, greenhouse.InductanceError, neumann.NeumannError,
            shielding.ShieldError, substrate.SubstrateError, quality.QualityError) as error:
        print(f"emmcoil {arguments.command}: {error}", file=sys.stderr)
        return 1
    except ArithmeticError as error:
        # Only extreme inputs reach a float overflow or a zero division, such as a frequency of 1e-300 Hz.
        print(f"emmcoil {arguments.command}: the model cannot be evaluated at these values ({error})", file=sys.stderr)
        return 1
    return 0
