# Budgets of a block's RF routes

import dataclasses
import math
import re

from . import placement

FILE = "budgets.csv"
COLUMNS = ("instance", "port", "route", "inductance_nh", "wiring_ff")
PORTS = ("LA", "LB")
CAPACITOR = re.compile(r"^C\d+ (\S+) (\S+) (\S+)\s*$")


class BudgetError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Budget:
    instance: str
    port: str
    route: str
    inductance: float  # H
    wiring: float  # F


def _limit(text, what, scale):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BudgetError(f"{what} must be a number, not {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise BudgetError(f"{what} must be above zero, not {text!r}")
    return value * scale


def load(path):
    """The budgets of a block's routes from its table, in the order given."""
    found = []
    for where, row in placement.table(path, COLUMNS, BudgetError, "budget table"):
        if row["port"] not in PORTS:
            raise BudgetError(f"{where}: the port must be one of {', '.join(PORTS)}, not {row['port']!r}")
        found.append(Budget(row["instance"], row["port"], row["route"],
                            _limit(row["inductance_nh"], f"{where}: the inductance", 1e-9),
                            _limit(row["wiring_ff"], f"{where}: the wiring capacitance", 1e-15)))
    if not found:
        raise BudgetError(f"{path} holds no budget")
    return found


def _farad(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnu]?)", text.strip().lower())
    if not match:
        raise BudgetError(f"{text!r} is not a capacitance")
    return float(match.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}[match.group(2)]


def wiring(elements, net):
    """Magic's wiring capacitance on a net in F: every capacitor of Magic's with the net on one side."""
    total = 0.0
    for line in elements:
        match = CAPACITOR.match(line.strip())
        if match and net in match.group(1, 2) and match.group(1) != match.group(2):
            total += _farad(match.group(3))
    return total


def report(budget, net, inductance, capacitance):
    """One budget's line: the route's inductance and the net's wiring, each against its limit."""
    def verdict(value, limit):
        return "within" if value <= limit else "over"

    return (f"budget {budget.route} ({budget.instance} {budget.port}, net {net}): "
            f"{inductance * 1e9:.3f} nH against {budget.inductance * 1e9:g} nH, "
            f"{verdict(inductance, budget.inductance)}; Magic's wiring {capacitance * 1e15:.1f} fF against "
            f"{budget.wiring * 1e15:g} fF, {verdict(capacitance, budget.wiring)}")
