# Quality factor and self-resonance

import math
from numbers import Real

HIGHEST = 1e12  # Hz, where the search for the self-resonance ends
LOWEST = 1e6  # Hz, where it starts
STEPS = 60  # a decade


class QualityError(ValueError):
    pass


class NoResonance(QualityError):
    pass


def _inputs(**values):
    """The inputs as floats: every one a finite number, freq, ls, rs and cox positive, the rest not negative."""
    checked = {}
    for name, value in values.items():
        if value is None:
            raise QualityError(f"{name} is missing")
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise QualityError(f"{name} must be a finite number, not {value!r}")
        if name in ("freq", "ls", "rs", "cox") and not value > 0:
            raise QualityError(f"{name} must be positive, not {value!r}")
        if value < 0:
            raise QualityError(f"{name} must not be negative, not {value!r}")
        checked[name] = float(value)
    return checked


def port_branch(freq, cox, rsi, csi):
    """Rp and Cp of one port's shunt branch by equations (3) and (4) of Yue and Wong.

    The figures are those of the whole spiral, so one port's branch is Cox/2 in series with 2 RSi in
    parallel with CSi/2, and these are the paper's Cox, RSi and CSi. Rp is infinite when RSi is 0, and
    also when the frequency is so low that w^2 Cox^2 RSi underflows.
    """
    values = _inputs(freq=freq, cox=cox, rsi=rsi, csi=csi)
    omega = 2 * math.pi * values["freq"]
    oxide, resistance, silicon = values["cox"] / 2, 2 * values["rsi"], values["csi"] / 2
    conductance = omega ** 2 * oxide ** 2 * resistance
    if conductance == 0:
        return math.inf, oxide
    rp = 1 / conductance + resistance * (oxide + silicon) ** 2 / oxide ** 2
    cp = (oxide * (1 + omega ** 2 * (oxide + silicon) * silicon * resistance ** 2)
          / (1 + omega ** 2 * (oxide + silicon) ** 2 * resistance ** 2))
    return rp, cp


def resonance_factor(freq, ls, rs, cs, cox, rsi, csi):
    """The last factor of equation (2), 1 - Rs^2 (Cs + Cp) / Ls - w^2 Ls (Cs + Cp), which is 0 at the self-resonance."""
    values = _inputs(freq=freq, ls=ls, rs=rs, cs=cs, cox=cox, rsi=rsi, csi=csi)
    _, cp = port_branch(freq, cox, rsi, csi)
    omega = 2 * math.pi * values["freq"]
    total = values["cs"] + cp
    return 1 - values["rs"] ** 2 * total / values["ls"] - omega ** 2 * values["ls"] * total


def q(freq, ls, rs, cs, cox, rsi, csi):
    """Q of the spiral with one port grounded, by equation (2) of Yue and Wong (SI units).

    Q = wLs/Rs * Rp / (Rp + ((wLs/Rs)^2 + 1) Rs) * (1 - Rs^2 (Cs + Cp) / Ls - w^2 Ls (Cs + Cp)),
    with Rp and Cp of one port's branch from `port_branch`.
    """
    values = _inputs(freq=freq, ls=ls, rs=rs, cs=cs, cox=cox, rsi=rsi, csi=csi)
    rp, _ = port_branch(freq, cox, rsi, csi)
    ratio = 2 * math.pi * values["freq"] * values["ls"] / values["rs"]
    substrate = 1 / (1 + (ratio ** 2 + 1) * values["rs"] / rp)
    return ratio * substrate * resonance_factor(freq, ls, rs, cs, cox, rsi, csi)


def srf(ls, rs, cs, cox, rsi, csi):
    """The self-resonance in Hz, the lowest frequency at which the factor of equation (2) falls to 0.

    Cp falls with frequency, so the zero is found numerically: a sweep of 60 points a decade from 1 MHz
    to 1 THz finds the first change of sign, and bisection narrows it down. Rs is held at its given value.
    """
    _inputs(ls=ls, rs=rs, cs=cs, cox=cox, rsi=rsi, csi=csi)

    def factor(freq):
        return resonance_factor(freq, ls, rs, cs, cox, rsi, csi)

    # Sweep for the first change of sign
    if factor(LOWEST) <= 0:
        raise QualityError(f"the self-resonance factor is not positive even at {LOWEST:g} Hz")
    decades = round(math.log10(HIGHEST / LOWEST))
    low = LOWEST
    for step in range(1, decades * STEPS + 1):
        high = LOWEST * 10 ** (step / STEPS)
        if factor(high) <= 0:
            break
        low = high
    else:
        raise NoResonance(f"no self-resonance below {HIGHEST / 1e12:g} THz")

    # Bisect in log frequency
    for _ in range(100):
        middle = math.sqrt(low * high)
        if factor(middle) > 0:
            low = middle
        else:
            high = middle
        if high - low <= 1e-12 * high:
            break
    return (low + high) / 2
