from __future__ import annotations

import math
import re
from dataclasses import dataclass

import numpy as np

from .. import dveb as slopes
from .spice import CORNERS, DeviceError, Job, deck, libraries

T_STEP = 5.0
T_NOMINAL = 27.0
CURRENTS = tuple(round(1e-9 * 10 ** (j / 4), 15) for j in range(17))
RATIO = 8
UNITS = (1, 9, 16, 25)
BRANCHES = (0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6)
DESIGN_UNITS, DESIGN_BRANCH = 16, 2e-6
PARALLEL = (1, 2, 4, 8)
UNIT_CURRENT = 0.125e-6
SEED = 11
MIN_SAMPLES = 20


def _temps():
    count = round((slopes.T_HIGH - slopes.T_LOW) / T_STEP)
    return tuple(slopes.T_LOW + T_STEP * i for i in range(count + 1))


def _pairs():
    return [(k, branch) for k in UNITS for branch in BRANCHES]


def veb_job(kit, corner: str) -> Job:
    lines, names = [], []
    for i, current in enumerate(CURRENTS):
        lines += [f"I{i} 0 u{i} {current:.6g}", f"Xu{i} u{i} u{i} 0 0 npn13G2 Nx=1"]
        names.append(f"v(u{i})")
    for i, (k, branch) in enumerate(_pairs()):
        for side, current in (("a", branch / k), ("b", branch / (RATIO * k))):
            lines += [f"I{i}{side} 0 p{i}{side} {current:.6g}", f"Xp{i}{side} p{i}{side} p{i}{side} 0 0 npn13G2 Nx=1"]
            names.append(f"v(p{i}{side})")
    text = deck("veb", libraries=libraries(kit, ("cornerHBT.lib", CORNERS[corner]["hbt"])), units="\n".join(lines),
                t_low=slopes.T_LOW, t_high=slopes.T_HIGH, t_step=T_STEP, vectors=" ".join(names))
    return Job(f"veb-{corner}", text, "veb.txt", tuple(names), 1, len(_temps()), {"corner": corner})


def mismatch_job(kit, samples: int) -> Job:
    lines, names = [], []
    for n in PARALLEL:
        for s in range(samples):
            node = f"g{n}_{s}"
            lines.append(f"I{node} 0 {node} {n * UNIT_CURRENT:.6g}")
            lines += [f"X{node}_{j} {node} {node} 0 0 npn13G2 Nx=1" for j in range(n)]
            names.append(f"v({node})")
    text = deck("hbt_mismatch", libraries=libraries(kit, ("cornerHBT.lib", "hbt_typ_mismatch")), seed=SEED,
                temp=T_NOMINAL, groups="\n".join(lines), vectors=" ".join(names))
    return Job("hbt-mismatch", text, "hbt_mismatch.txt", tuple(names), 1, 1, {"samples": samples})


def jobs(kit, plan) -> list[Job]:
    return [veb_job(kit, corner) for corner in plan.corners] + [mismatch_job(kit, plan.samples)]


@dataclass(frozen=True)
class VebTable:
    temps: tuple
    currents: tuple
    veb: tuple

    def __call__(self, temp: float, current: float) -> float:
        temps, currents = np.array(self.temps), np.log(np.array(self.currents))
        if not temps[0] - 1e-9 <= temp <= temps[-1] + 1e-9:
            raise DeviceError(f"VEB at {temp:g} C: the table spans {temps[0]:g}...{temps[-1]:g} C")
        if not current > 0 or not currents[0] - 1e-9 <= math.log(current) <= currents[-1] + 1e-9:
            raise DeviceError(f"VEB at {current:.3g} A: the table spans {self.currents[0]:.3g}...{self.currents[-1]:.3g} A a unit")
        values = np.array(self.veb)
        row = np.array([np.interp(math.log(current), currents, values[i]) for i in range(len(temps))])
        return float(np.interp(temp, temps, row))

    def slope(self, temp: float, current: float, step: float = 1.0) -> float:
        low, high = max(temp - step, self.temps[0]), min(temp + step, self.temps[-1])
        return (self(high, current) - self(low, current)) / (high - low)


@dataclass(frozen=True)
class DvebFit:
    slope: float
    ideal: float
    ideality: float
    ideality_tc: float
    points: int
    t_low: float
    t_high: float

    @property
    def error_pct(self) -> float:
        return abs(self.slope / self.ideal - 1.0) * 100.0

    def ideality_at(self, temp: float) -> float:
        if not self.t_low - 1e-9 <= temp <= self.t_high + 1e-9:
            raise DeviceError(f"n at {temp:g} C: the fit spans {self.t_low:g}...{self.t_high:g} C")
        return self.ideality * (1.0 + self.ideality_tc * (temp - T_NOMINAL))

    def dveb(self, temp: float, ratio: float = RATIO) -> float:
        return self.ideality_at(temp) * thermal_voltage(temp) * math.log(ratio)


def thermal_voltage(temp: float) -> float:
    return slopes.BOLTZMANN * (temp + 273.15) / slopes.CHARGE


def fit_dveb(temps, dvebs, ratio: float = RATIO) -> DvebFit:
    temps, dvebs = [float(t) for t in temps], [float(v) for v in dvebs]
    try:
        slopes.check_sweep(temps, dvebs, "dVEB fit")
    except slopes.TableError as error:
        raise DeviceError(str(error)) from None
    ideal = slopes.ideal_slope(ratio)
    ideality = [v / (thermal_voltage(t) * math.log(ratio)) for t, v in zip(temps, dvebs)]
    offset = slopes.least_squares_slope([t - T_NOMINAL for t in temps], ideality)
    mean_t = sum(temps) / len(temps) - T_NOMINAL
    at_nominal = sum(ideality) / len(ideality) - offset * mean_t
    return DvebFit(slopes.least_squares_slope(temps, dvebs), ideal, at_nominal, offset / at_nominal, len(temps),
                   min(temps), max(temps))


def hand_slope(nf: float, tnf: float, temps, ratio: float = RATIO) -> float:
    values = [nf * (1.0 + tnf * (t - T_NOMINAL)) * thermal_voltage(t) * math.log(ratio) for t in temps]
    return slopes.least_squares_slope(list(temps), values)


@dataclass(frozen=True)
class Spread:
    parallel: int
    samples: int
    mean: float
    sigma: float


def spread(values, parallel: int) -> Spread:
    values = np.asarray(values, dtype=float)
    if values.size < MIN_SAMPLES:
        raise DeviceError(f"VEB spread of {parallel} in parallel: {values.size} samples, fewer than {MIN_SAMPLES}")
    if not np.all(np.isfinite(values)):
        raise DeviceError(f"VEB spread of {parallel} in parallel: a sample is not finite")
    return Spread(parallel, int(values.size), float(values.mean()), float(values.std(ddof=1)))


def model_ideality(kit) -> tuple[float, float]:
    path = kit.path("models") / "sg13g2_hbt_mod.lib"
    card = _section(path, r"\.model\s+npn13G2_NX_vbic\b")
    return _value(card, "nf", path), _value(card, "tnf", path)


def model_area_sigma(kit) -> float:
    path = kit.path("models") / "sg13g2_hbt_mod_mismatch.lib"
    text = _section(path, r"\.subckt\s+npn13G2\s")
    match = re.search(r"qarea\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", text)
    if not match:
        raise DeviceError(f"{path}: no agauss draw of the npn13G2 area")
    return float(match[1])


def _section(path, start: str) -> str:
    if not path.is_file():
        raise DeviceError(f"the kit lacks {path}")
    text = path.read_text(errors="replace")
    match = re.search(start, text, re.I)
    if not match:
        raise DeviceError(f"{path}: no {start!r}")
    end = re.search(r"^\s*\.(model|ends)\b", text[match.end():], re.I | re.M)
    return text[match.start(): match.end() + (end.start() if end else len(text))]


def _value(card: str, name: str, path) -> float:
    match = re.search(rf"^\+\s*{name}\s*=\s*([0-9.eE+-]+)\s*$", card, re.I | re.M)
    if not match:
        raise DeviceError(f"{path}: npn13G2 model has no plain {name}")
    return float(match[1])


def veb_table(data) -> VebTable:
    block = np.asarray(data)[0]
    count = len(CURRENTS)
    return VebTable(tuple(block[:, 0]), CURRENTS, tuple(tuple(row) for row in block[:, 1:1 + count]))


def dveb_fits(data) -> dict:
    block = np.asarray(data)[0]
    temps, base, fits = block[:, 0], 1 + len(CURRENTS), {}
    for i, pair in enumerate(_pairs()):
        fits[pair] = fit_dveb(temps, block[:, base + 2 * i] - block[:, base + 2 * i + 1])
    return fits


def spreads(data, samples: int) -> dict:
    row = np.asarray(data)[0, 0, 1:]
    if row.size != len(PARALLEL) * samples:
        raise DeviceError(f"hbt mismatch: {row.size} samples, not {len(PARALLEL) * samples}")
    return {n: spread(row[i * samples:(i + 1) * samples], n) for i, n in enumerate(PARALLEL)}


def facts(data: dict, jobs, kit, plan) -> dict:
    nf, tnf = model_ideality(kit)
    result = {"model_nf": nf, "model_tnf_per_k": tnf, "model_area_sigma": model_area_sigma(kit)}
    for job in jobs:
        if job.name not in data:
            raise DeviceError(f"no result for {job.name}")
        if job.name.startswith("veb-"):
            corner = job.meta["corner"]
            table, fits = veb_table(data[job.name]), dveb_fits(data[job.name])
            design = fits[(DESIGN_UNITS, DESIGN_BRANCH)]
            unit = DESIGN_BRANCH / DESIGN_UNITS
            result[corner] = {
                "veb_currents_ua": [round(current * 1e6, 4) for current in CURRENTS[::4]],
                "veb_27c_v": [round(table(T_NOMINAL, current), 5) for current in CURRENTS[::4]],
                "veb1_27c_v": round(table(T_NOMINAL, unit), 5),
                "dveb1_dt_27c_mv_per_k": round(table.slope(T_NOMINAL, unit) * 1e3, 4),
                "dveb_slope_uv_per_k": round(design.slope * 1e6, 3),
                "dveb_ideal_uv_per_k": round(design.ideal * 1e6, 3),
                "dveb_slope_err_pct": round(design.error_pct, 3),
                "dveb_hand_uv_per_k": round(float(hand_slope(nf, tnf, table.temps)) * 1e6, 3),
                "ideality_27c": round(design.ideality, 5),
                "ideality_tc_ppm_per_k": round(design.ideality_tc * 1e6, 2),
                "units": list(UNITS),
                "branch_ua": [b * 1e6 for b in BRANCHES],
                "slope_err_pct": [[round(fits[(k, b)].error_pct, 3) for b in BRANCHES] for k in UNITS],
            }
        elif job.name == "hbt-mismatch":
            found = spreads(data[job.name], job.meta["samples"])
            result["mismatch"] = {"unit_ua": UNIT_CURRENT * 1e6, "samples": job.meta["samples"], "seed": SEED,
                                  "parallel": list(PARALLEL),
                                  "sigma_veb_mv": [round(found[n].sigma * 1e3, 4) for n in PARALLEL]}
    return result
