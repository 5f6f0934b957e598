from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from aubry import dveb as constants


class SizingError(ValueError):
    pass


def thermal_voltage(temp: float) -> float:
    return constants.BOLTZMANN * (temp + 273.15) / constants.CHARGE


# thesis, section 4.7, equations 4.6 to 4.9
def vref(b: float, m: float, dveb: float, veb1: float) -> float:
    return (b * dveb + 3 * veb1) / (b / m + 3)


def zero_slope_b(dveb1_dt: float, ddveb_dt: float) -> float:
    if not ddveb_dt > 0:
        raise SizingError(f"d dVEB/dT = {ddveb_dt * 1e6:.4g} uV/K is not PTAT")
    if not dveb1_dt < 0:
        raise SizingError(f"dVEB1/dT = {dveb1_dt * 1e3:.4g} mV/K is not CTAT")
    return -3 * dveb1_dt / ddveb_dt


def m_for(b: float, vref_v: float, dveb: float, veb1: float) -> float:
    rest = b * dveb + 3 * veb1 - 3 * vref_v
    if not rest > 0:
        raise SizingError(f"no M gives VREF = {vref_v:.4f} V with B = {b:.4g}")
    return b * vref_v / rest


def offset_gain(b: float, m: float) -> float:
    return b / (b / m + 3)


def veb1_gain(b: float, m: float) -> float:
    return (b + 3) / (b / m + 3)


def box_tc_ppm(temps, values) -> float:
    values = np.asarray(values, dtype=float)
    temps = np.asarray(temps, dtype=float)
    if values.size < 2 or values.size != temps.size or not np.all(np.isfinite(values)):
        raise SizingError("a box TC needs two or more finite VREF values, one a temperature")
    high, low = values.max(), values.min()
    return float((high - low) / ((high + low) / 2) / (temps.max() - temps.min()) * 1e6)


class Hbt:
    def __init__(self, table, units: int, ratio: int):
        self.table, self.units, self.ratio = table, int(units), int(ratio)
        self.temps = np.array(table.temps, dtype=float)
        self.logs = np.log(np.array(table.currents, dtype=float))
        self.grid = np.array(table.veb, dtype=float)
        if self.grid.shape != (self.temps.size, self.logs.size):
            raise SizingError(f"VEB table of shape {self.grid.shape}, not {(self.temps.size, self.logs.size)}")
        if not np.all(np.diff(self.grid, axis=1) > 0):
            raise SizingError("VEB does not rise with current everywhere in the table")

    def _row(self, temp: float) -> np.ndarray:
        if not self.temps[0] - 1e-9 <= temp <= self.temps[-1] + 1e-9:
            raise SizingError(f"VEB at {temp:g} C: the table spans {self.temps[0]:g}...{self.temps[-1]:g} C")
        i = int(np.clip(np.searchsorted(self.temps, temp, side="right") - 1, 0, self.temps.size - 2))
        a = (temp - self.temps[i]) / (self.temps[i + 1] - self.temps[i])
        return (1 - a) * self.grid[i] + a * self.grid[i + 1]

    def veb(self, temp: float, current: float) -> float:
        if not current > 0 or not self.logs[0] - 1e-9 <= math.log(current) <= self.logs[-1] + 1e-9:
            raise SizingError(f"VEB at {current:.3g} A a unit: the table spans "
                              f"{math.exp(self.logs[0]):.3g}...{math.exp(self.logs[-1]):.3g} A")
        return float(np.interp(math.log(current), self.logs, self._row(temp)))

    def veb1(self, temp: float, current: float) -> float:
        return self.veb(temp, current / self.units)

    def veb2(self, temp: float, current: float) -> float:
        return self.veb(temp, current / (self.ratio * self.units))

    def dveb(self, temp: float, current: float) -> float:
        return self.veb1(temp, current) - self.veb2(temp, current)

    def current(self, temp: float, veb: float, units: int) -> float:
        # linear in ln I between the table's points and beyond its ends, so Newton steps may leave the table;
        # the converged point is checked against it
        row = self._row(temp)
        if veb < row[0] or veb > row[-1]:
            end = 0 if veb < row[0] else -1
            slope = (row[-1] - row[0]) / (self.logs[-1] - self.logs[0])
            return units * math.exp(self.logs[end] + (veb - row[end]) / slope)
        return units * math.exp(float(np.interp(veb, row, self.logs)))


@dataclass(frozen=True)
class Network:
    r1: float
    own: float
    shared: float
    r4: float
    scale: object = field(default=lambda temp: 1.0, compare=False)

    @property
    def r2(self) -> float:
        return self.own + 2 * self.shared

    @property
    def b(self) -> float:
        return self.r2 / self.r1

    @property
    def m(self) -> float:
        return self.r4 / self.r1


@dataclass(frozen=True)
class Errors:
    vos: float = 0.0
    veb1: float = 0.0
    veb2: float = 0.0
    mirror: tuple = (0.0, 0.0, 0.0)
    # injected currents at A, B, the Q2 emitter E, the shared node X and VREF
    inject: tuple = (0.0, 0.0, 0.0, 0.0, 0.0)


@dataclass(frozen=True)
class Point:
    temp: float
    va: float
    vb: float
    ve: float
    vx: float
    vref: float
    current: float
    q1: float
    q2: float

    @property
    def r2_current(self) -> float:
        return self.current - self.q1


NODES = ("va", "vb", "ve", "vx", "vref", "current")


def solve(hbt: Hbt, network: Network, temp: float, errors: Errors = Errors(), start: Point | None = None,
          hold: float | None = None) -> Point:
    s = network.scale(temp)
    r1, own, shared, r4 = network.r1 * s, network.own * s, network.shared * s, network.r4 * s
    e1, e2, e3 = errors.mirror
    ja, jb, je, jx, jr = errors.inject
    k = hbt.units

    def residual(x):
        va, vb, ve, vx, vr, i = x
        q1 = hbt.current(temp, va - errors.veb1, k)
        q2 = hbt.current(temp, ve - errors.veb2, hbt.ratio * k)
        arms = (va - vx) / own + (vb - vx) / own + jx
        return np.array([
            (i * (1 + e1) + ja - q1 - (va - vx) / own) / i,
            (i * (1 + e2) + jb - (vb - ve) / r1 - (vb - vx) / own) / i,
            ((vb - ve) / r1 + je - q2) / i,
            ((vx - vr) - shared * arms) / r1 / i,
            (i * (1 + e3) + jr + arms - vr / r4) / i,
            (va - vb - errors.vos) / thermal_voltage(temp) if hold is None else (i - hold) / hold,
        ])

    x = np.array([getattr(start, name) for name in NODES]) if start else _guess(hbt, network, temp, s)
    for _ in range(60):
        f = residual(x)
        jacobian = np.empty((6, 6))
        for j in range(6):
            step = 1e-7 if j < 5 else 1e-7 * x[5]
            shifted = x.copy()
            shifted[j] += step
            jacobian[:, j] = (residual(shifted) - f) / step
        try:
            move = np.linalg.solve(jacobian, -f)
        except np.linalg.LinAlgError:
            raise SizingError(f"the core has no unique operating point at {temp:g} C") from None
        limit = max(1.0, np.max(np.abs(move[:5])) / 0.05, abs(move[5]) / (0.5 * x[5]))
        x = x + move / limit
        if np.max(np.abs(move[:5])) < 1e-11 and abs(move[5]) < 1e-11 * x[5]:
            break
    else:
        raise SizingError(f"the core's operating point does not converge at {temp:g} C")
    va, vb, ve, vx, vr, i = x
    if not i > 0:
        raise SizingError(f"the core settles at no current at {temp:g} C")
    q1, q2 = hbt.current(temp, va - errors.veb1, k), hbt.current(temp, ve - errors.veb2, hbt.ratio * k)
    hbt.veb(temp, q1 / k)
    hbt.veb(temp, q2 / (hbt.ratio * k))
    return Point(temp, va, vb, ve, vx, vr, i, q1, q2)


def _guess(hbt: Hbt, network: Network, temp: float, s: float) -> np.ndarray:
    r1 = network.r1 * s
    current = 2 * thermal_voltage(temp) * math.log(hbt.ratio) / r1
    for _ in range(40):
        current = max(hbt.dveb(temp, current), 1e-3) / r1
    va = hbt.veb1(temp, current)
    vr = vref(network.b, network.m, va - hbt.veb2(temp, current), va)
    return np.array([va, va, va - current * r1, vr, vr, current])


def response(hbt: Hbt, network: Network, temp: float, build, step: float, hold: bool = False) -> float:
    # dVREF per unit of a perturbation; with hold, the mirror current stays put as above the loop's bandwidth
    base = solve(hbt, network, temp)
    held = base.current if hold else None
    plus = solve(hbt, network, temp, build(step), start=base, hold=held).vref
    minus = solve(hbt, network, temp, build(-step), start=base, hold=held).vref
    return (plus - minus) / (2 * step)


def sweep(hbt: Hbt, network: Network, temps) -> list[Point]:
    points, start = [], None
    for temp in temps:
        start = solve(hbt, network, temp, start=start)
        points.append(start)
    return points
