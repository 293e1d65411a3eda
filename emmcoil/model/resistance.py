# Series resistance with skin effect

import dataclasses
import math

from ..segments import Segment, Spiral, ViaArray
from ..stack import TEMPERATURE0, Stack, StackError

MU0 = 4e-7 * math.pi  # H/m
METRE = 1e-6  # m in one um
CORNERS = (-1, 0, 1)


class ResistanceError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Series:
    """Rs in ohm and its parts: one for each metal and one for the via arrays.

    A strapped segment's value is split between its metals by conductance in the parts, and is also
    summed whole in strap, with TopMetal2's share of its current in share.
    """

    total: float
    parts: dict
    strap: float = 0.0
    share: float = 1.0


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ResistanceError(f"{name} must be a positive number, not {value!r}")


def skin_depth(rho, freq):
    """Skin depth in m of a metal of resistivity rho (ohm m) at freq (Hz)."""
    _positive("resistivity", rho)
    _positive("frequency", freq)
    return math.sqrt(rho / (math.pi * freq * MU0))


def equation1(rho, length, width, thickness, freq):
    """Resistance in ohm of a line at freq, in SI units (ohm m, m, Hz).

    This is equation (1) of "Design Strategy of On-Chip Inductors for Highly Integrated RF Systems"
    (Yue and Wong), section 3.2.
    """
    for name, value in (("length", length), ("width", width), ("thickness", thickness)):
        _positive(name, value)
    depth = skin_depth(rho, freq)
    return rho * length / (width * depth * -math.expm1(-thickness / depth))


def resistivity(stack, name, spiral=0, temperature=TEMPERATURE0):
    """Resistivity in ohm m of a top metal at a corner, from its sheet resistance and thickness."""
    try:
        sheet = stack.sheet(name, spiral, temperature)
    except KeyError as error:
        raise ResistanceError(f"the stack has no figure {error} for the sheet resistance of {name}") from None
    except StackError as error:
        raise ResistanceError(str(error)) from None
    if not sheet > 0:
        raise ResistanceError(f"the sheet resistance of {name} comes out at {sheet:g} ohm/sq at {temperature} C")
    try:
        thickness = stack.conductor(name).thickness
    except StackError as error:
        raise ResistanceError(str(error)) from None
    return sheet * thickness * METRE


def _inputs(drawn, vias):
    if isinstance(drawn, Spiral):
        if vias is not None:
            raise ResistanceError("give the via arrays either in the spiral or apart, not both")
        return list(drawn.segments), list(drawn.vias)
    if drawn is None or isinstance(drawn, (str, bytes)) or not hasattr(drawn, "__iter__"):
        raise ResistanceError(f"expected a spiral or a list of segments, not {type(drawn).__name__}")
    return list(drawn), list(vias or ())


def series(drawn, stack, freq, spiral=0, temperature=TEMPERATURE0, vias=None):
    """Rs in ohm of a spiral, or of segments and via arrays, at freq (Hz), a corner and a temperature (C).

    Each segment takes its centre-line length. A segment in several layers takes the parallel value of
    its layers, and that value is split between them by conductance. Each via array at an end of the
    underpass adds the resistance of one cut over the number of cuts. The rows that tie a strap to its
    turn add nothing, because the current shares its way between the two metals along the whole row.
    """
    segments, arrays = _inputs(drawn, vias)

    # Check the inputs
    if not isinstance(stack, Stack):
        raise ResistanceError(f"no layer stack given ({type(stack).__name__})")
    _positive("frequency", freq)
    if isinstance(spiral, bool) or spiral not in CORNERS:
        raise ResistanceError(f"the corner parameter spiral must be -1, 0 or 1, not {spiral!r}")
    if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) or not math.isfinite(temperature):
        raise ResistanceError(f"temperature must be a number in C, not {temperature!r}")
    if not segments:
        raise ResistanceError("the path has no segment")

    # Sum the metal
    parts = {}
    strap, shares = 0.0, set()
    for index, segment in enumerate(segments):
        if not isinstance(segment, Segment) or not segment.layers:
            raise ResistanceError(f"item {index} of the path is not a segment with layers")
        conductances = {}
        for layer in segment.layers:
            rho = resistivity(stack, layer.name, spiral, temperature)
            try:
                value = equation1(rho, segment.length * METRE, layer.width * METRE, layer.thickness * METRE, freq)
            except ResistanceError as error:
                raise ResistanceError(f"{segment.kind} segment {index}, {layer.name}: {error}") from None
            conductances[layer.name] = conductances.get(layer.name, 0.0) + 1 / value
        whole = sum(conductances.values())
        for name, conductance in conductances.items():
            parts[name] = parts.get(name, 0.0) + conductance / whole ** 2
        if len(conductances) > 1:
            if set(conductances) != {"TopMetal2", "TopMetal1"}:
                raise ResistanceError(f"{segment.kind} segment {index} is strapped with "
                                      f"{' and '.join(conductances)}, not TopMetal2 and TopMetal1")
            strap += 1 / whole
            shares.add(round(conductances["TopMetal2"] / whole, 9))
    if len(shares) > 1:
        raise ResistanceError(f"the strapped segments split their current {len(shares)} ways, not one")

    # Add the via arrays
    parts["vias"] = 0.0
    for array in arrays:
        if not isinstance(array, ViaArray):
            raise ResistanceError(f"expected a via array, not {type(array).__name__}")
        if array.layer not in stack.vias:
            raise ResistanceError(f"the stack has no via {array.layer}")
        if array.cuts < 1:
            raise ResistanceError(f"a {array.layer} array has {array.cuts} cuts")
        if array.joins == "strap":
            continue
        parts["vias"] += stack.vias[array.layer].resistance / array.cuts
    return Series(sum(parts.values()), parts, strap, shares.pop() if shares else 1.0)
