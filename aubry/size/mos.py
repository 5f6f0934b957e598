from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from .core import SizingError

TOP = 1.2
BISECTIONS = 32
REFINE = 6
KNEE = 0.9
# a mirror's current must stay within 1.5 % of its line; this knee lies within 20 mV of the psp model's vdss
MIRROR_KNEE = 0.985
VSB_TOP = 0.3
WIDTHS = (1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0)
LARGEST_AREA = 64.0


@dataclass(frozen=True)
class Bias:
    vgs: float
    gm: float
    gds: float
    current: float

    @property
    def gm_id(self) -> float:
        return self.gm / self.current


def _invert(values, target: float, axis) -> float:
    # values rise along axis; linear in log current between the table's points
    logs = np.log(np.maximum(values, 1e-30))
    if not np.all(np.diff(logs) > 0):
        raise SizingError("the current does not rise along the sweep")
    return float(np.interp(math.log(target), logs, axis))


def bias(table, current: float, w: float, l: float, vds: float, vsb: float = 0.0) -> Bias:
    if not current > 0:
        raise SizingError(f"{table.name}: no bias for a current of {current:.3g} A")
    per_um = current / w
    sweep = table.lookup(table.vgs, vds, vsb, l)[0]
    if sweep[-1] < per_um:
        raise SizingError(f"{table.name}: W/L = {w:g}/{l:g} um cannot carry {current * 1e6:.3g} uA below VGS = {TOP:g} V")
    if sweep[0] > per_um:
        raise SizingError(f"{table.name}: W/L = {w:g}/{l:g} um carries more than {current * 1e6:.3g} uA at VGS = 0")
    vgs = _invert(sweep, per_um, table.vgs)
    found, gm, gds = table.lookup(vgs, vds, vsb, l)
    return Bias(vgs, gm * w, gds * w, found * w)


def diode(table, current: float, w: float, l: float, vsb: float = 0.0) -> Bias:
    if not current > 0:
        raise SizingError(f"{table.name}: no bias for a current of {current:.3g} A")
    per_um = current / w
    axis = table.vgs[table.vgs >= table.vds[0] - 1e-12]
    sweep = table.lookup(axis, axis, vsb, l)[0]
    if sweep[-1] < per_um:
        raise SizingError(f"{table.name}: the diode W/L = {w:g}/{l:g} um cannot carry {current * 1e6:.3g} uA")
    if sweep[0] > per_um:
        raise SizingError(f"{table.name}: the diode W/L = {w:g}/{l:g} um carries more than {current * 1e6:.3g} uA "
                          f"at {axis[0]:g} V")
    j = int(np.clip(np.searchsorted(sweep, per_um) - 1, 0, axis.size - 2))
    low, high = float(axis[j]), float(axis[j + 1])
    # the diagonal is not log-linear between the grid's points, so the bracket is closed by false position
    f_low, f_high = math.log(sweep[j] / per_um), math.log(sweep[j + 1] / per_um)
    for _ in range(REFINE):
        vgs = low - f_low * (high - low) / (f_high - f_low)
        found = math.log(table.lookup(vgs, vgs, vsb, l)[0] / per_um)
        if found < 0:
            low, f_low = vgs, found
        else:
            high, f_high = vgs, found
    vgs = low - f_low * (high - low) / (f_high - f_low)
    found, gm, gds = table.lookup(vgs, vgs, vsb, l)
    return Bias(vgs, gm * w, gds * w, found * w)


def knee(table, vgs: float, w: float, l: float, vsb: float = 0.0, reference: float = 0.6, fraction: float = KNEE) -> float:
    # the drain voltage where the current falls to KNEE of the saturated line through the reference point
    current, _, gds = table.lookup(vgs, reference, vsb, l)
    axis = table.vds[table.vds <= reference + 1e-12]
    sweep = table.lookup(vgs, axis, vsb, l)[0]
    ratio = sweep / (fraction * (current - gds * (reference - axis)))
    if ratio[0] >= 1:
        return float(axis[0])
    above = np.flatnonzero(ratio >= 1)
    if above.size == 0:
        raise SizingError(f"{table.name}: no knee below {reference:g} V at VGS = {vgs:.3f} V")
    j = int(above[0])
    low, high = float(axis[j - 1]), float(axis[j])
    for _ in range(REFINE):
        middle = (low + high) / 2
        found = table.lookup(vgs, middle, vsb, l)[0] / (fraction * (current - gds * (reference - middle)))
        low, high = (middle, high) if found < 1 else (low, middle)
    return (low + high) / 2


def tail_node(table, current: float, w: float, l: float, gate: float) -> tuple[float, bool]:
    # with the source at VSB_TOP or above, VSB_TOP stands in: it is a lower bound of the source voltage
    if gate - bias(table, current, w, l, 0.6, VSB_TOP).vgs >= VSB_TOP:
        return VSB_TOP, True
    low, high = 0.0, VSB_TOP
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if gate - bias(table, current, w, l, 0.6, middle).vgs > middle:
            low = middle
        else:
            high = middle
    return (low + high) / 2, False


def pair_sigma(pelgrom, w: float, l: float, count: int, gm_id: float) -> tuple[float, float]:
    # thesis, equation 3.20, with ID/gm in place of (VGS - VT)/2, which is its square-law value
    area = w * l
    if area > LARGEST_AREA + 1e-9:
        raise SizingError(f"a unit of {area:g} um^2 is above the fitted {LARGEST_AREA:g} um^2")
    overdrive = 2 / gm_id
    dvgs = pelgrom.sigma_dvgs(w * 1e-6, l * 1e-6, overdrive) / math.sqrt(count)
    current = math.hypot(gm_id * pelgrom.sigma_dvt(w * 1e-6, l * 1e-6), pelgrom.sigma_dbeta(w * 1e-6, l * 1e-6)) / math.sqrt(count)
    return dvgs, current


def candidates(lengths, smallest: float = 0.0):
    for l in lengths:
        for w in WIDTHS:
            if w * l <= LARGEST_AREA + 1e-9 and w * l >= smallest and l >= 0.5:
                yield w, l


def check_margin(name: str, margin: float, least: float, where: str) -> None:
    if margin < least - 1e-12:
        raise SizingError(f"{name} headroom is {margin * 1e3:.1f} mV at {where}, below {least * 1e3:g} mV")


def check_current(total: float, budget: float, where: str) -> None:
    if total > budget + 1e-12:
        raise SizingError(f"supply current {total * 1e6:.2f} uA at {where} is over its budget of {budget * 1e6:g} uA")


def least(rows: list, what: str):
    if not rows:
        raise SizingError(f"no rows to take the least {what} from")
    return min(rows, key=lambda row: row[1])
