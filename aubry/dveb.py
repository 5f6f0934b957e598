from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T_LOW, T_HIGH = -40.0, 125.0
MIN_POINTS = 10


class TableError(ValueError):
    pass


@dataclass(frozen=True)
class Slope:
    slope: float
    ideal: float
    points: int

    @property
    def error_pct(self) -> float:
        return abs(self.slope / self.ideal - 1.0) * 100.0


def ideal_slope(ratio: float = 8.0) -> float:
    if not ratio > 1:
        raise ValueError(f"an emitter ratio of {ratio} gives no PTAT voltage")
    return BOLTZMANN / CHARGE * math.log(ratio)


def least_squares_slope(xs, ys) -> float:
    n = len(xs)
    if n != len(ys) or n < 2:
        raise TableError("a slope needs two or more (T, dVEB) pairs")
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise TableError("every point is at one temperature")
    return sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx


def read_table(text: str, source="table") -> tuple[list, list]:
    temps, volts = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{source}, line {number}: not two numbers: {line.strip()[:60]!r}") from None
        if len(values) != 2 or not all(math.isfinite(v) for v in values):
            raise TableError(f"{source}, line {number}: not two finite numbers: {line.strip()[:60]!r}")
        temps.append(values[0])
        volts.append(values[1])
    check_sweep(temps, volts, source)
    return temps, volts


def check_sweep(temps, volts, source="table") -> None:
    if len(temps) != len(volts):
        raise TableError(f"{source}: temperatures and values differ in number")
    if len(temps) < MIN_POINTS:
        raise TableError(f"{source}: {len(temps)} points, fewer than {MIN_POINTS}")
    if not all(math.isfinite(v) for v in list(temps) + list(volts)):
        raise TableError(f"{source}: a value is not finite")
    if len(set(temps)) != len(temps):
        raise TableError(f"{source}: a temperature stands twice")
    if min(temps) > T_LOW + 1e-6 or max(temps) < T_HIGH - 1e-6:
        raise TableError(f"{source}: the sweep spans {min(temps):g}...{max(temps):g} C, not {T_LOW:g}...{T_HIGH:g} C")
    if any(v <= 0 for v in volts):
        raise TableError(f"{source}: a dVEB of zero or less: Q1 and Q2 are swapped or not biased")


def slope(temps, volts, ratio: float = 8.0) -> Slope:
    return Slope(least_squares_slope(temps, volts), ideal_slope(ratio), len(temps))


def from_file(path, ratio: float = 8.0) -> Slope:
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no dVEB table (did the deck run its sweep?)")
    return slope(*read_table(path.read_text(errors="replace"), str(path)), ratio)
