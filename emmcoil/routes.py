# RF routes of a block, in series with its spirals' leads

import dataclasses
import itertools
import json
import math
from pathlib import Path

import numpy as np

from . import placement
from .model import greenhouse, resistance
from .segments import SegmentError, _segment

FOLDER = "routes"  # build/routes/CELL.json, written by the cell's layout script
# Each port's parameters of inductor2 and the inductor that carries them
PORTS = {"LA": ("la", "ra2", "ra1", "L8"), "LB": ("lb", "rb2", "rb1", "L9")}
METALS = {"TopMetal2": 1, "TopMetal1": 2}  # where a route may run, and its resistance parameter's place


class RouteError(ValueError):
    pass


@dataclasses.dataclass
class Lead:
    """The routes joined to one port of a placed spiral, as segments whose direction runs toward the lead."""

    instance: str
    port: str
    names: list
    segments: list

    @property
    def inductor(self):
        return ".".join(("L", placement.BENCH, self.instance, placement.INDUCTOR, PORTS[self.port][3]))

    @property
    def name(self):
        return f"{self.instance}.{self.port}"


def _reverse(segment):
    return dataclasses.replace(segment, start=segment.end, end=segment.start)


def load(path, instances):
    """The leads of a block's route record, for the placed spirals named in `instances`."""
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"the route record {path} does not exist")
    try:
        routes = json.loads(path.read_text())["routes"]
    except (ValueError, KeyError, TypeError) as error:
        raise RouteError(f"{path} is no route record: {error}") from None
    if not isinstance(routes, list) or not routes:
        raise RouteError(f"{path} holds no route")
    leads = {}
    for number, route in enumerate(routes):
        try:
            name, instance, port = route["name"], route["lead"]["instance"], route["lead"]["port"]
            records = route["segments"]
            segments = [_segment(dict(record)) for record in records]
        except (KeyError, TypeError, ValueError, SegmentError) as error:
            raise RouteError(f"route {number} of {path} is garbled: {error}") from None
        if instance not in instances:
            raise RouteError(f"route {name} of {path} joins {instance}, which is no placed spiral")
        if port not in PORTS:
            raise RouteError(f"route {name} of {path} joins the port {port} of {instance}; a lead is LA or LB")
        if not segments:
            raise RouteError(f"route {name} of {path} has no segment")
        for segment in segments:
            if len(segment.layers) != 1 or segment.layers[0].name not in METALS:
                raise RouteError(f"route {name} of {path} runs on {[layer.name for layer in segment.layers]}, "
                                 f"not on one of {', '.join(METALS)}")
        lead = leads.setdefault((instance, port), Lead(instance, port, [], []))
        lead.names.append(name)
        # The record runs outward from the lead; the current of L8 and L9 flows toward it
        lead.segments.extend(_reverse(segment) for segment in segments)
    return list(leads.values())


def figures(kit, lead, freq):
    """The route's inductance in H and its resistance in ohm on TopMetal2 and on TopMetal1 at freq."""
    try:
        inductance = greenhouse.inductance(lead.segments)
    except greenhouse.InductanceError as error:
        raise RouteError(f"the routes of {lead.name} are no path: {error}") from None
    resistances = [0.0, 0.0]
    for segment in lead.segments:
        layer = segment.layers[0]
        rho = resistance.resistivity(kit, layer.name)
        resistances[METALS[layer.name] - 1] += resistance.equation1(
            rho, segment.length * 1e-6, layer.width * 1e-6, layer.thickness * 1e-6, freq)
    return {"inductance": inductance, "TopMetal2": resistances[0], "TopMetal1": resistances[1]}


def parameters(kit, leads, instance, freq):
    """The inductor2 parameters of one placed spiral's routes, {name: value}; a port with no route gets none."""
    values = {}
    for lead in leads:
        if lead.instance != instance:
            continue
        found = figures(kit, lead, freq)
        inductance, metal2, metal1, _ = PORTS[lead.port]
        values.update({inductance: found["inductance"], metal2: found["TopMetal2"], metal1: found["TopMetal1"]})
    return values


def mutual(first, second):
    """M in H of two paths, summed over every pair of their segments."""
    return sum(greenhouse.mutual(one, other) for one in first for other in second)


@dataclasses.dataclass
class Coupling:
    first: str  # an inductor's name in a bench
    second: str
    mutual: float  # H
    k: float


def couplings(placed, leads, pairs=None):
    """The coupling of every route to every placed spiral and to every other route, checked with the spirals'
    own couplings (`pairs`, computed here if not given): every k inside -1 to 1 and the whole inductance matrix
    positive definite."""
    spirals = [(item.inductor, placement.inductance(item), item.segments) for item in placed]
    routes = [(lead.inductor, greenhouse.inductance(lead.segments), lead.segments) for lead in leads]
    found = []
    for route, spiral in itertools.product(routes, spirals):
        value = mutual(route[2], spiral[2])
        found.append(Coupling(route[0], spiral[0], value, value / math.sqrt(route[1] * spiral[1])))
    for route, other in itertools.combinations(routes, 2):
        value = mutual(route[2], other[2])
        found.append(Coupling(route[0], other[0], value, value / math.sqrt(route[1] * other[1])))

    # Check the whole matrix, the spirals' own pairs included
    names = [name for name, _, _ in spirals + routes]
    matrix = np.diag([value for _, value, _ in spirals + routes])
    for pair in placement.couplings(placed) if pairs is None else pairs:
        first = names.index(next(item.inductor for item in placed if item.name == pair.first))
        second = names.index(next(item.inductor for item in placed if item.name == pair.second))
        matrix[first, second] = matrix[second, first] = pair.mutual
    for pair in found:
        if not math.isfinite(pair.k) or abs(pair.k) >= 1:
            raise RouteError(f"k of {pair.first} and {pair.second} is {pair.k:g}; a coupling must lie inside -1 to 1")
        first, second = names.index(pair.first), names.index(pair.second)
        matrix[first, second] = matrix[second, first] = pair.mutual
    if np.linalg.eigvalsh(matrix).min() <= 0:
        raise RouteError("the inductance matrix of the spirals and routes is not positive definite")
    return found


def coupling_lines(found, first_number):
    """K lines of the route couplings, numbered on from the spirals' own."""
    lines = ["* the block's RF routes, each the L8 (LA) or L9 (LB) of the spiral whose lead it joins"]
    for number, pair in enumerate(found, first_number):
        written = f"{pair.k:.12g}"
        if abs(float(written)) >= 1:
            raise RouteError(f"k of {pair.first} and {pair.second} is written as {written}")
        lines.append(f"K{number} {pair.first} {pair.second} {written}")
    return lines
