from __future__ import annotations

import math
import re
from dataclasses import dataclass

import numpy as np

from aubry.devices import spice
from aubry.devices.spice import DeviceError, Job

MISMATCH = ("cornerMOSlv.lib", "mos_tt_mismatch")
KIT_SIGMAS = "sg13g2_moslv_mismatch.lib"
KINDS = {"nmos": ("sg13_lv_nmos", 1.0), "pmos": ("sg13_lv_pmos", -1.0)}
SIDES = (0.5, 1.0, 2.0, 4.0, 8.0)
CHECK_SIDE = 3.0
TEMP = 27.0
SEED = 7301
CHECK_SEED = 7401
VDS = 0.05
VGS_TOP = 1.2
STEP = 0.005
# forced current of a W/L = 1 diode, some 0.2 to 0.3 V of overdrive for either type
CHECK_CURRENT = {"nmos": 10e-6, "pmos": 3e-6}
CHECK_SPAN = 0.02
# bias allowed on top of sampling: dL roll-off, series resistance and factuo leaking into the extracted VT
EXTRACTION = 0.03
STANDARD_ERRORS = 3.0
SLACK = 1e-9


@dataclass(frozen=True)
class Fit:
    slope: float
    residuals: tuple

    @property
    def largest_residual(self) -> float:
        return max(abs(residual) for residual in self.residuals)


@dataclass(frozen=True)
class Area:
    side: float
    sigma_dvt: float
    sigma_dbeta: float
    samples: int
    seed: int


@dataclass(frozen=True)
class Pelgrom:
    kind: str
    avt: float
    abeta: float
    smallest: float
    largest: float
    points: int

    def _scale(self, w: float, l: float) -> float:
        if not (w > 0 and l > 0):
            raise DeviceError(f"{self.kind}: W = {w} m, L = {l} m is no device")
        area = w * l
        if area < self.smallest * (1 - SLACK) or area > self.largest * (1 + SLACK):
            raise DeviceError(f"{self.kind}: W·L = {area * 1e12:.4g} µm² is outside the fitted "
                              f"{self.smallest * 1e12:.4g} to {self.largest * 1e12:.4g} µm²")
        return 1 / math.sqrt(area)

    def sigma_dvt(self, w: float, l: float) -> float:
        return self.avt * self._scale(w, l)

    def sigma_dbeta(self, w: float, l: float) -> float:
        return self.abeta * self._scale(w, l)

    def sigma_dvgs(self, w: float, l: float, overdrive: float) -> float:
        return math.hypot(self.sigma_dvt(w, l), self.sigma_dbeta(w, l) * overdrive / 2)


def pair_jobs(kit, plan) -> list[Job]:
    libraries, compiled = spice.libraries(kit, MISMATCH), spice.osdi(kit)
    found = []
    for kind, (model, polarity) in KINDS.items():
        rows = round(VGS_TOP / STEP) + 1
        for side in SIDES:
            seed = SEED + len(found)
            lines, names = [], []
            for index in range(1, 2 * plan.samples + 1):
                lines.append(f"Vsense{index} drain drain{index} 0")
                lines.append(f"Xdevice{index} drain{index} gate 0 0 {model} w={side:g}u l={side:g}u")
                names.append(f"i(vsense{index})")
            name = f"pelgrom-{kind}-{side:g}u"
            text = spice.deck("mos_pairs", kind=kind, libraries=libraries, osdi=compiled, seed=seed, temp=TEMP,
                              vds=polarity * VDS, top=polarity * VGS_TOP, step=polarity * STEP,
                              devices="\n".join(lines), output=f"{name}.txt", vectors=" ".join(names))
            found.append(Job(name, text, f"{name}.txt", tuple(names), 1, rows,
                             {"bench": "mos_pairs", "kind": kind, "side": side, "seed": seed,
                              "samples": plan.samples, "polarity": polarity}))
    return found


def jobs(kit, plan) -> list[Job]:
    return pair_jobs(kit, plan) + direct_jobs(kit, plan)


def direct_jobs(kit, plan) -> list[Job]:
    libraries, compiled = spice.libraries(kit, MISMATCH), spice.osdi(kit)
    found = []
    for kind, (model, polarity) in KINDS.items():
        seed = CHECK_SEED + len(found)
        current = CHECK_CURRENT[kind]
        lines, names = [], []
        for index in range(1, 2 * plan.samples + 1):
            ends = f"0 node{index}" if polarity > 0 else f"node{index} 0"
            lines.append(f"Gforce{index} {ends} force 0 1")
            lines.append(f"Xdevice{index} node{index} node{index} 0 0 {model} "
                         f"w={CHECK_SIDE:g}u l={CHECK_SIDE:g}u")
            names.append(f"v(node{index})")
        name = f"pelgrom-direct-{kind}-{CHECK_SIDE:g}u"
        step = current * CHECK_SPAN
        text = spice.deck("mos_pair_vgs", kind=kind, libraries=libraries, osdi=compiled, seed=seed, temp=TEMP,
                          low=f"{current - step:.6e}", high=f"{current + step:.6e}", step=f"{step:.6e}",
                          devices="\n".join(lines), output=f"{name}.txt", vectors=" ".join(names))
        found.append(Job(name, text, f"{name}.txt", tuple(names), 1, 3,
                         {"bench": "mos_pair_vgs", "kind": kind, "side": CHECK_SIDE, "seed": seed,
                          "samples": plan.samples, "polarity": polarity, "current": current}))
    return found


def extract(vgs, currents, vds: float) -> tuple[np.ndarray, np.ndarray]:
    vgs = np.asarray(vgs, dtype=float)
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    if vgs.ndim != 1 or len(vgs) < 5 or currents.ndim != 2 or currents.shape[1] != len(vgs):
        raise DeviceError(f"{currents.shape} currents don't match a sweep of {vgs.shape} gate voltages")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(currents))):
        raise DeviceError("the gate sweep holds a value that is not finite")
    steps = np.diff(vgs)
    if not (steps[0] > 0 and np.allclose(steps, steps[0], rtol=1e-6, atol=0)):
        raise DeviceError("the gate sweep is not evenly stepped upward")
    if not vds > 0:
        raise DeviceError(f"VDS = {vds} V gives no linear-region gm")

    # gm peak
    h = steps[0]
    gm = np.gradient(currents, h, axis=1)
    peak = np.argmax(gm, axis=1)
    if np.any((peak == 0) | (peak == len(vgs) - 1)):
        raise DeviceError("gm peaks at an end of the gate sweep: the sweep does not hold the maximum")
    rows = np.arange(len(currents))
    g0, g1, g2 = gm[rows, peak - 1], gm[rows, peak], gm[rows, peak + 1]
    i0, i1, i2 = currents[rows, peak - 1], currents[rows, peak], currents[rows, peak + 1]

    # parabola through the three points
    curvature = g0 - 2 * g1 + g2
    offset = np.divide(0.5 * (g0 - g2), curvature, out=np.zeros_like(g1), where=curvature < 0)
    gm_max = g1 - 0.25 * (g0 - g2) * offset
    current = i1 + 0.5 * (i2 - i0) * offset + 0.5 * (i0 - 2 * i1 + i2) * offset ** 2
    if not np.all(gm_max > 0):
        raise DeviceError("a device shows no positive gm")
    vt = vgs[peak] + offset * h - current / gm_max - vds / 2
    return vt, gm_max / vds


def _round(value, digits: int = 5) -> float:
    return float(f"{float(value):.{digits}g}")


def pair_spread(vt, beta) -> tuple[np.ndarray, np.ndarray]:
    vt, beta = np.asarray(vt, dtype=float), np.asarray(beta, dtype=float)
    if vt.shape != beta.shape or vt.ndim != 1 or len(vt) % 2:
        raise DeviceError(f"{vt.shape} VT and {beta.shape} beta values are not a set of pairs")
    first, second = beta[0::2], beta[1::2]
    return vt[0::2] - vt[1::2], (first - second) / ((first + second) / 2)


def sigma(values) -> float:
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise DeviceError(f"a spread needs two or more pairs, not {values.size}")
    return float(np.std(values, ddof=1))


def fit(inverse_roots, sigmas) -> Fit:
    x, y = np.asarray(inverse_roots, dtype=float), np.asarray(sigmas, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 2 or len(set(x.tolist())) < 2:
        raise DeviceError("a Pelgrom fit needs two or more distinct areas")
    if not (np.all(x > 0) and np.all(np.isfinite(y))):
        raise DeviceError("a Pelgrom fit needs positive 1/sqrt(WL) and finite spreads")
    # Least squares weighted by 1/x², since the sampling error of each σ is proportional to σ.
    slope = float(np.mean(y / x))
    if not slope > 0:
        raise DeviceError("the spreads give no positive Pelgrom coefficient")
    return Fit(slope, tuple(float(value) for value in y / (slope * x) - 1))


def _table(data, job: Job) -> np.ndarray:
    if job.name not in data:
        raise DeviceError(f"no result for {job.name}")
    table = np.asarray(data[job.name], dtype=float)
    if table.shape != (job.blocks, job.rows, len(job.names) + 1):
        raise DeviceError(f"{job.name}: result of shape {table.shape}, not "
                          f"{(job.blocks, job.rows, len(job.names) + 1)}")
    return table[0]


def measure(data, jobs) -> dict[str, list[Area]]:
    found = {}
    for job in jobs:
        if job.meta.get("bench") != "mos_pairs":
            continue
        polarity = job.meta["polarity"]
        table = _table(data, job)
        vt, beta = extract(polarity * table[:, 0], polarity * table[:, 1:].T, VDS)
        dvt, dbeta = pair_spread(vt, beta)
        found.setdefault(job.meta["kind"], []).append(
            Area(job.meta["side"], sigma(dvt), sigma(dbeta), len(dvt), job.meta["seed"]))
    if not found:
        raise DeviceError("no mos_pairs sweep among the jobs")
    return {kind: sorted(areas, key=lambda area: area.side) for kind, areas in found.items()}


def _fits(areas: list[Area]) -> tuple[Fit, Fit]:
    inverse = [1 / area.side for area in areas]
    return fit(inverse, [area.sigma_dvt for area in areas]), fit(inverse, [area.sigma_dbeta for area in areas])


def models(data, jobs) -> dict[str, Pelgrom]:
    found = {}
    for kind, areas in measure(data, jobs).items():
        dvt, dbeta = _fits(areas)
        # slopes come in V·µm and µm, from sides in µm
        found[kind] = Pelgrom(kind, dvt.slope * 1e-6, dbeta.slope * 1e-6,
                              areas[0].side ** 2 * 1e-12, areas[-1].side ** 2 * 1e-12, len(areas))
    return found


def kit_sigmas(kit) -> dict[str, dict[str, float]]:
    path = kit.path("models") / KIT_SIGMAS
    if not path.is_file():
        raise DeviceError(f"kit {kit.name!r} lacks the mismatch library {path}")
    text = path.read_text(errors="replace")
    found = {}
    for kind in KINDS:
        found[kind] = {}
        for name in ("delvto", "factuo", "dw", "dl"):
            parameter = f"sg13g2_lv_{kind}_{name}_mm"
            match = re.search(rf"^\s*\.param\s+{parameter}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M | re.I)
            if not match:
                raise DeviceError(f"{path} sets no {parameter}")
            found[kind][name] = float(match[1])
    return found


def kit_avt(kit) -> dict[str, float]:
    return {kind: math.sqrt(2) * sigmas["delvto"] * 1e3 for kind, sigmas in kit_sigmas(kit).items()}


def kit_abeta(kit) -> dict[str, float]:
    # Square devices only: dW and dL are absolute, so they scale as 1/W and 1/L, here both 1/sqrt(WL).
    return {kind: math.sqrt(2) * math.hypot(sigmas["factuo"], sigmas["dw"] / 1e-6, sigmas["dl"] / 1e-6) * 100
            for kind, sigmas in kit_sigmas(kit).items()}


def kit_tolerance(samples: int, areas: int) -> float:
    return STANDARD_ERRORS / math.sqrt(2 * (samples - 1) * areas) + EXTRACTION


def direct_tolerance(samples: int, areas: int) -> float:
    return STANDARD_ERRORS * math.sqrt((1 + 1 / areas) / (2 * (samples - 1))) + EXTRACTION


def facts(data, jobs, kit, plan) -> dict:
    avt, abeta = kit_avt(kit), kit_abeta(kit)
    found = {}
    for kind, areas in measure(data, jobs).items():
        if any(area.samples != plan.samples for area in areas):
            raise DeviceError(f"{kind}: {[area.samples for area in areas]} pairs, not the plan's {plan.samples}")
        dvt, dbeta = _fits(areas)
        found[kind] = {
            "avt_mv_um": _round(dvt.slope * 1e3),
            "abeta_pct_um": _round(dbeta.slope * 100),
            "kit_avt_mv_um": _round(avt[kind]),
            "kit_abeta_pct_um": _round(abeta[kind]),
            "kit_tolerance_pct": _round(kit_tolerance(plan.samples, len(areas)) * 100),
            "sides_um": [area.side for area in areas],
            "areas_um2": [area.side ** 2 for area in areas],
            "sigma_dvt_mv": [_round(area.sigma_dvt * 1e3) for area in areas],
            "sigma_dbeta_pct": [_round(area.sigma_dbeta * 100) for area in areas],
            "residual_dvt_pct": [_round(residual * 100) for residual in dvt.residuals],
            "residual_dbeta_pct": [_round(residual * 100) for residual in dbeta.residuals],
            "largest_residual_pct": _round(max(dvt.largest_residual, dbeta.largest_residual) * 100),
            "samples": plan.samples,
            "seeds": [area.seed for area in areas],
            "vds_mv": VDS * 1e3,
            "temp_c": TEMP,
        }
    if any(job.meta.get("bench") == "mos_pair_vgs" for job in jobs):
        for kind, entry in direct(data, jobs, models(data, jobs)).items():
            found[kind]["direct"] = entry
    return found


def direct(data, jobs, fitted: dict[str, Pelgrom]) -> dict:
    found = {}
    for job in jobs:
        if job.meta.get("bench") != "mos_pair_vgs":
            continue
        kind, polarity, current = job.meta["kind"], job.meta["polarity"], job.meta["current"]
        if kind not in fitted:
            raise DeviceError(f"{job.name}: no fitted {kind} to compare with")
        table = _table(data, job)
        vgs = polarity * table[:, 1:]
        forced = table[:, 0]
        if not np.allclose(forced, [current * (1 - CHECK_SPAN), current, current * (1 + CHECK_SPAN)], rtol=1e-4):
            raise DeviceError(f"{job.name}: forced currents {forced.tolist()}, not {current} A ± {CHECK_SPAN:.0%}")
        rise = vgs[2] - vgs[0]
        if not np.all(rise > 0):
            raise DeviceError(f"{job.name}: a diode shows no positive gm")
        gm = (forced[2] - forced[0]) / rise
        # 2·ID/gm is the overdrive that a beta error sees, in or out of square law
        overdrive = float(np.mean(2 * current / gm))
        spread = sigma(vgs[1, 0::2] - vgs[1, 1::2])
        side = job.meta["side"] * 1e-6
        predicted = fitted[kind].sigma_dvgs(side, side, overdrive)
        found[kind] = {
            "side_um": job.meta["side"],
            "current_ua": current * 1e6,
            "overdrive_v": _round(overdrive),
            "vgs_v": _round(np.mean(vgs[1])),
            "sigma_dvgs_mv": _round(spread * 1e3),
            "predicted_mv": _round(predicted * 1e3),
            "error_pct": _round((spread / predicted - 1) * 100),
            "tolerance_pct": _round(direct_tolerance(job.meta["samples"], fitted[kind].points) * 100),
            "samples": job.meta["samples"],
            "seed": job.meta["seed"],
        }
    if not found:
        raise DeviceError("no mos_pair_vgs run among the jobs")
    return found
