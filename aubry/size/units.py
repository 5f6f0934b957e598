from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from . import core
from .core import Network, SizingError
from .point import DesignPoint

GRID_UM = 0.01
BISECTIONS = 40


@dataclass(frozen=True)
class Limits:
    b_tolerance: float
    strings: int
    series: int
    units: int
    share_rise: float
    width: float
    shortest: float
    longest: float


@dataclass(frozen=True)
class Strings:
    n1: int
    p: int
    n2: int
    own: int
    shared: int
    n4: int
    width: float
    length: float
    unit: float
    unit_t0: float

    @property
    def b(self) -> float:
        return self.n2 * self.p / self.n1

    @property
    def m(self) -> float:
        return self.n4 * self.p / self.n1

    @property
    def count(self) -> int:
        return self.n1 * self.p + 2 * self.own + self.shared + self.n4

    def network(self, scale) -> Network:
        return Network(self.unit * self.n1 / self.p, self.own * self.unit, self.shared * self.unit,
                       self.n4 * self.unit, scale)


@dataclass(frozen=True)
class Search:
    strings: Strings
    b0: float
    m0: float
    least_own: float
    tried: int
    met: int


def candidates(b0: float, m0: float, limits: Limits):
    for n1 in range(1, limits.series + 1):
        for p in range(1, limits.strings + 1):
            if math.gcd(n1, p) != 1:
                continue
            n2 = round(b0 * n1 / p)
            n4 = round(m0 * n1 / p)
            if n2 < 1 or n4 < 1:
                continue
            yield n1, p, n2, n4


def least_own(hbt, point: DesignPoint, scale, rise: float) -> float:
    r1 = point.r1 / scale(point.t0)
    r2, r4 = point.b0 * r1, point.m0 * r1

    def gain(own: float) -> float:
        network = Network(r1, own, (r2 - own) / 2, r4, scale)
        return abs(core.response(hbt, network, point.t0, lambda step: core.Errors(vos=step), 1e-4))

    whole = gain(r2)
    low, high = 1e-3 * r2, r2
    if gain(low) <= whole * (1 + rise):
        return low
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if gain(middle) > whole * (1 + rise):
            low = middle
        else:
            high = middle
    return high


def split(n2: int, unit: float, least: float) -> tuple[int, int]:
    own = max(1, math.ceil(least / unit - 1e-9))
    if (n2 - own) % 2:
        own += 1
    if own >= n2:
        return n2, 0
    return own, (n2 - own) // 2


def search(hbt, point: DesignPoint, rppd, limits: Limits, scale) -> Search:
    least = least_own(hbt, point, scale, limits.share_rise)
    best, tried, met = None, 0, 0
    for n1, p, n2, n4 in candidates(point.b0, point.m0, limits):
        tried += 1
        if abs(n2 * p / n1 - point.b0) > limits.b_tolerance:
            continue
        unit = point.r1 * p / n1
        try:
            length = rppd.length(unit, point.t0, limits.width)
        except ValueError:
            continue
        length = round(length / GRID_UM) * GRID_UM
        if not limits.shortest <= length <= limits.longest:
            continue
        unit = rppd.resistance(27.0, limits.width, length)
        own, shared = split(n2, unit, least)
        found = Strings(n1, p, n2, own, shared, n4, limits.width, length, unit,
                        rppd.resistance(point.t0, limits.width, length))
        if found.count > limits.units:
            continue
        met += 1
        rank = (found.count, abs(found.b - point.b0), abs(found.m - point.m0), n1 + p)
        if best is None or rank < best[0]:
            best = (rank, found)
    if best is None:
        raise SizingError(f"no (n1, p, n2, n4) of at most {limits.series} series units, {limits.strings} strings "
                          f"and {limits.units} units in all gives |B - B0| <= {limits.b_tolerance:g} "
                          f"(B0 = {point.b0:.4f}) with a unit of {limits.shortest:g} to {limits.longest:g} um")
    return Search(best[1], point.b0, point.m0, least, tried, met)


def rounding_cost(hbt, point: DesignPoint, strings: Strings, scale, temps) -> dict:
    ideal = [p.vref for p in core.sweep(hbt, point.network(scale), temps)]
    drawn = [p.vref for p in core.sweep(hbt, strings.network(scale), temps)]
    return {"tc_b0_ppm": core.box_tc_ppm(temps, ideal), "tc_units_ppm": core.box_tc_ppm(temps, drawn),
            "vref_b0_v": float(np.interp(point.t0, temps, ideal)), "vref_units_v": float(np.interp(point.t0, temps, drawn))}


def check_b(b: float, b0: float, tolerance: float) -> None:
    if abs(b - b0) > tolerance + 1e-12:
        raise SizingError(f"B = {b:.4f} is {abs(b - b0):.3f} from B0 = {b0:.4f}, more than {tolerance:g}")
