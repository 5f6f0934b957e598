from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import core
from .core import Hbt, Network, SizingError

SPAN = 15.0
REACH = 40.0
STEP = 5.0
BISECTIONS = 40


@dataclass(frozen=True)
class DesignPoint:
    t0: float
    vref: float
    veb1: float
    dveb: float
    dveb1_dt: float
    ddveb_dt: float
    b0: float
    m0: float
    r1: float
    current: float
    reason: str

    def network(self, scale) -> Network:
        r1 = self.r1 / scale(self.t0)
        return Network(r1, self.b0 * r1, 0.0, self.m0 * r1, scale)


def ptat_current(hbt: Hbt, r1: float, scale, temp: float, start: float) -> float:
    resistance, current = r1 * scale(temp), start
    for _ in range(60):
        following = hbt.dveb(temp, current) / resistance
        if abs(following - current) < 1e-12 * current:
            return following
        current = following
    raise SizingError(f"the PTAT current in R1 does not settle at {temp:g} C")


def slopes(hbt: Hbt, r1: float, scale, t0: float, current: float, limits: tuple) -> tuple[float, float]:
    # the table is linear between its 5 K rows, so a local quadratic over 30 K gives a smooth slope
    low, high = max(limits[0], t0 - SPAN), min(limits[1], t0 + SPAN)
    temps = np.linspace(low, high, int(round((high - low) / STEP)) + 1)
    if temps.size < 3:
        raise SizingError(f"no slope at {t0:g} C: the range {limits[0]:g}...{limits[1]:g} C is too short")
    veb1, dveb = [], []
    for temp in temps:
        i = ptat_current(hbt, r1, scale, temp, current)
        veb1.append(hbt.veb1(temp, i))
        dveb.append(hbt.dveb(temp, i))
    x = temps - t0
    return (float(np.polyfit(x, veb1, 2)[1]), float(np.polyfit(x, dveb, 2)[1]))


def at(hbt: Hbt, scale, t0: float, current: float, limits: tuple, vref: float | None = None,
       reason: str = "") -> DesignPoint:
    veb1, dveb = hbt.veb1(t0, current), hbt.dveb(t0, current)
    r1 = dveb / current
    dveb1_dt, ddveb_dt = slopes(hbt, r1, scale, t0, current, limits)
    b0 = core.zero_slope_b(dveb1_dt, ddveb_dt)
    target = veb1 if vref is None else vref
    m0 = veb1 / dveb if vref is None else core.m_for(b0, vref, dveb, veb1)
    return DesignPoint(t0, target, veb1, dveb, dveb1_dt, ddveb_dt, b0, m0, r1, current, reason)


def ends(hbt: Hbt, scale, point: DesignPoint, limits: tuple) -> float:
    network = point.network(scale)
    return core.solve(hbt, network, limits[1]).vref - core.solve(hbt, network, limits[0]).vref


def pick(hbt: Hbt, scale, current: float, window: tuple, limits: tuple) -> DesignPoint:
    low, high = limits
    if not low < high:
        raise SizingError(f"temperature range {low:g}...{high:g} C is empty")
    if not window[0] < window[1]:
        raise SizingError(f"VREF window {window[0]:g}...{window[1]:g} V is empty")
    middle = (low + high) / 2
    a, b = max(low + SPAN, middle - REACH), min(high - SPAN, middle + REACH)
    fa, fb = ends(hbt, scale, at(hbt, scale, a, current, limits), limits), \
        ends(hbt, scale, at(hbt, scale, b, current, limits), limits)
    if fa * fb > 0:
        raise SizingError(f"no null temperature in {a:g}...{b:g} C balances VREF at {low:g} and {high:g} C")
    for _ in range(BISECTIONS):
        middle = (a + b) / 2
        fm = ends(hbt, scale, at(hbt, scale, middle, current, limits), limits)
        if fm * fa > 0:
            a, fa = middle, fm
        else:
            b, fb = middle, fm
    balanced = at(hbt, scale, (a + b) / 2, current, limits,
                  reason=f"VREF = VEB1(T0), with T0 set where VREF is equal at {low:g} and {high:g} C")
    if window[0] <= balanced.vref <= window[1]:
        return balanced
    edge = window[0] if balanced.vref < window[0] else window[1]
    return edge_point(hbt, scale, current, edge, balanced, limits)


def edge_point(hbt: Hbt, scale, current: float, edge: float, balanced: DesignPoint, limits: tuple) -> DesignPoint:
    # VEB1(T0) falls with T0, so the edge is reached by moving T0 and the slope is nulled there
    a, b = limits
    if not hbt.veb1(b, current) <= edge <= hbt.veb1(a, current):
        raise SizingError(f"VEB1 never reaches {edge:g} V within {a:g}...{b:g} C")
    for _ in range(BISECTIONS):
        middle = (a + b) / 2
        if hbt.veb1(middle, current) > edge:
            a = middle
        else:
            b = middle
    t0 = (a + b) / 2
    side = "below" if balanced.vref < edge else "above"
    reason = (f"VEB1 at the balanced T0 of {balanced.t0:.1f} C is {balanced.vref:.4f} V, {side} the window "
              f"edge {edge:g} V, so T0 moves to {t0:.1f} C where VEB1 = {edge:g} V")
    return at(hbt, scale, t0, current, limits, reason=reason)


def check_window(vref: float, window: tuple) -> None:
    if not window[0] <= vref <= window[1]:
        raise SizingError(f"VREF = {vref:.4f} V lies outside the window {window[0]:g}...{window[1]:g} V")
