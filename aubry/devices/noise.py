from __future__ import annotations

import math
import re
from dataclasses import dataclass

import numpy as np

from aubry import dveb

from . import spice
from .spice import DeviceError, Job
from .tables import MODELS, SIGN, label

CORNER = "tt"
TEMPS = (27.0, 125.0)
VDS = 0.6
REFERENCE_CURRENT = 1e-6
# W um, L um, ID A
DEVICES = ((2.0, 2.0, 1e-6), (4.0, 4.0, 1e-6), (10.0, 10.0, 1e-6), (10.0, 10.0, 0.25e-6), (10.0, 10.0, 4e-6))
START, STOP, POINTS = 1.0, 1e6, 10
OUTPUT = "noise.txt"
COLUMNS = ("inoise_spectrum", "onoise_spectrum", "gm", "gmb", "ids", "vgs")
PARAMETERS = "sg13g2_moslv_parm.lib"
# Without the nodeset the op left a 10/10 nmos replica with its gate at -6.3 V, nowhere near its bias.
GATE_GUESS = 0.5
CURRENT_SLACK = 0.01
GAIN_SLACK = 0.01
AF_SPAN = (0.5, 2.0)
# The form holds to 0.3 % below 250 kHz; at 1 MHz the drain noise of the 10/10 at 0.25 uA falls up to
# 2 % under the fitted form.
FIT_RESIDUAL = 0.05
# The 1 uA squares spread by up to 4.4 % (nmos) and 0.9 % (pmos) about their mean Kf at 27 and 125 C;
# any other law over 4 to 100 um², 1/W, 1/L or 1/sqrt(W·L), would spread them fivefold.
AREA_TOLERANCE = 0.10
SLACK = 1e-9

# facts
REPORT_SIZE = (10.0, 10.0)
REPORT_FREQUENCIES = (10.0, 1e3, 1e5)
REPORT_BAND = (10.0, 1e5)


def frequencies() -> np.ndarray:
    decades = round(math.log10(STOP / START))
    return START * 10 ** (np.arange(decades * POINTS + 1) / POINTS)


def noise_job(kit, kind: str, corner: str, temp: float) -> Job:
    model, sign = MODELS[kind], SIGN[kind]
    devices, gates, runs = [], [], []
    for k, (width, length, current) in enumerate(DEVICES):
        # replica, device under test
        size = f"w={width:g}u l={length:g}u"
        feed = f"0 rgate{k}" if sign > 0 else f"rgate{k} 0"
        devices += [f"Ir{k} {feed} {current:.6g}", f"Vr{k} rdrain{k} 0 dc {sign * VDS:g}",
                    f"Xr{k} rdrain{k} rgate{k} 0 0 {model} {size}", f"Fr{k} 0 rgate{k} Vr{k} 1",
                    f".nodeset v(rgate{k})={sign * GATE_GUESS:g}",
                    f"Vg{k} gate{k} 0 dc 0 ac 1", f"Vd{k} drain{k} 0 dc {sign * VDS:g}",
                    f"X{k} drain{k} gate{k} 0 0 {model} {size}", f"H{k} out{k} 0 Vd{k} 1"]
        gates += [f"let gate{k} = v(rgate{k})", f"alter vg{k} dc = gate{k}"]
        runs += [f"noise v(out{k}) vg{k} dec {POINTS} {START:g} {STOP:g}", "setplot noise1"]
        runs += [f"let {name} = {probe} * unitvec(length(frequency))" for name, probe in (
            ("gm", f"@n.x{k}.n{model}[gm]"), ("gmb", f"@n.x{k}.n{model}[gmb]"), ("ids", f"@n.x{k}.n{model}[ids]"),
            ("vgs", f"@vg{k}[dc]"))]
        runs += [f"wrdata {OUTPUT} {' '.join(COLUMNS)}", "destroy all"]
    text = spice.deck("mos_noise", model=model, corner=corner, temp=f"{temp:g}", vds=f"{VDS:g}",
                      libraries=spice.libraries(kit, ("cornerMOSlv.lib", spice.CORNERS[corner]["mos"])),
                      osdi=spice.osdi(kit), devices="\n".join(devices), gates="\n".join(gates), runs="\n".join(runs))
    meta = {"kind": kind, "corner": corner, "temp": temp, "vds": VDS,
            "devices": [list(device) for device in DEVICES], "frequencies": frequencies().tolist()}
    return Job(f"noise-{kind}-{corner}-{label(temp)}", text, OUTPUT, COLUMNS, len(DEVICES), len(frequencies()), meta)


def jobs(kit, plan) -> list[Job]:
    if CORNER not in plan.corners:
        return []
    return [noise_job(kit, kind, CORNER, temp) for kind in MODELS for temp in plan.temps if temp in TEMPS]


@dataclass(frozen=True)
class Device:
    width: float
    length: float
    current: float
    gm: float
    gmb: float
    vgs: float
    kf: float
    white: float
    gamma: float

    @property
    def area(self) -> float:
        return self.width * self.length

    @property
    def slope_factor(self) -> float:
        return 1 + self.gmb / self.gm


@dataclass(frozen=True)
class Noise:
    kind: str
    corner: str
    temp: float
    kf: float
    af: float
    gamma: float
    smallest: float
    largest: float
    residual: float
    devices: tuple

    @property
    def thermal(self) -> float:
        return 4 * dveb.BOLTZMANN * (self.temp + 273.15)

    def _area(self, w: float, l: float) -> float:
        if not (w > 0 and l > 0):
            raise DeviceError(f"{self.kind}: W = {w} um, L = {l} um is no device")
        area = w * l
        if area < self.smallest * (1 - SLACK) or area > self.largest * (1 + SLACK):
            raise DeviceError(f"{self.kind}: W·L = {area:.4g} um² is outside the fitted "
                              f"{self.smallest:.4g} to {self.largest:.4g} um²")
        return area

    def _frequency(self, f):
        f = np.asarray(f, dtype=float)
        outside = ~np.isfinite(f) | (f < START * (1 - SLACK)) | (f > STOP * (1 + SLACK))
        if np.any(outside):
            bad = float(np.atleast_1d(f)[np.atleast_1d(outside)][0])
            raise DeviceError(f"{self.kind}: f = {bad:g} Hz is outside the fitted {START:g} to {STOP:g} Hz")
        return f

    def reference_gm(self, w: float, l: float) -> float:
        if not math.isclose(w, l, rel_tol=1e-9):
            raise DeviceError(f"{self.kind}: the reference gm/ID holds for square devices only, not W/L = {w:g}/{l:g}")
        references = sorted((device.area, device.gm) for device in self.devices if device.current == REFERENCE_CURRENT)
        areas, gms = (np.array(values) for values in zip(*references))
        return float(np.exp(np.interp(math.log(self._area(w, l)), np.log(areas), np.log(gms))))

    def flicker(self, f, w: float, l: float):
        found = self.kf / (self._area(w, l) * self._frequency(f) ** self.af)
        return float(found) if np.ndim(found) == 0 else found

    def white(self, gm: float) -> float:
        if not gm > 0:
            raise DeviceError(f"{self.kind}: gm = {gm} S gives no white level")
        return self.thermal * self.gamma / gm

    def density(self, f, w: float, l: float, gm_id: float | None = None, current: float | None = None):
        if (gm_id is None) != (current is None):
            raise DeviceError(f"{self.kind}: give both gm/ID and ID, or neither for the reference bias")
        gm = self.reference_gm(w, l) if gm_id is None else gm_id * current
        return self.flicker(f, w, l) + self.white(gm)

    def integrated(self, f_low: float, f_high: float, w: float, l: float, gm: float) -> float:
        low, high = (float(value) for value in self._frequency([f_low, f_high]))
        if not low < high:
            raise DeviceError(f"{self.kind}: {low:g} to {high:g} Hz is no band")
        span = math.log(high / low)
        exponent = 1 - self.af
        # integral of f^-af
        shape = span if abs(exponent * span) < 1e-12 else low ** exponent * math.expm1(exponent * span) / exponent
        return math.sqrt(self.kf / self._area(w, l) * shape + self.white(gm) * (high - low))


def _solve(f, densities, af: float):
    coefficients, residuals = [], []
    for density in densities:
        basis = np.column_stack([f ** -af, np.ones_like(f)]) / density[:, None]
        found = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)[0]
        coefficients.append(found)
        residuals.append(basis @ found - 1)
    return np.array(coefficients), np.array(residuals)


def fit_densities(f, densities) -> tuple[float, np.ndarray, np.ndarray]:
    f, densities = np.asarray(f, dtype=float), np.atleast_2d(np.asarray(densities, dtype=float))

    def cost(af):
        return float(np.sum(_solve(f, densities, af)[1] ** 2))

    # golden section on af
    low, high = AF_SPAN
    ratio = (math.sqrt(5) - 1) / 2
    a, b = high - ratio * (high - low), low + ratio * (high - low)
    cost_a, cost_b = cost(a), cost(b)
    for _ in range(80):
        if cost_a < cost_b:
            high, b, cost_b = b, a, cost_a
            a = high - ratio * (high - low)
            cost_a = cost(a)
        else:
            low, a, cost_a = a, b, cost_b
            b = low + ratio * (high - low)
            cost_b = cost(b)
    af = (low + high) / 2
    if min(af - AF_SPAN[0], AF_SPAN[1] - af) < 1e-3:
        raise DeviceError(f"the flicker exponent runs to the end of its search span, {AF_SPAN[0]:g} to {AF_SPAN[1]:g}")
    coefficients, residuals = _solve(f, densities, af)
    return af, coefficients, residuals


def fit_noise(job: Job, data) -> Noise:
    meta = job.meta
    kind, corner, temp = meta["kind"], meta["corner"], float(meta["temp"])
    planned = np.array(meta["devices"], dtype=float)
    f = np.array(meta["frequencies"], dtype=float)
    data = np.asarray(data, dtype=float)
    shape = (len(planned), len(f), 1 + len(COLUMNS))
    if data.shape != shape:
        raise DeviceError(f"{job.name}: data of shape {data.shape}, not {shape}")
    if not np.all(np.isfinite(data)):
        raise DeviceError(f"{job.name}: the noise table holds a value that is not finite")
    if not np.allclose(data[:, :, 0], f[None, :], rtol=1e-6, atol=0):
        raise DeviceError(f"{job.name}: the frequency column is not the planned sweep")
    # operating point
    inputs, outputs = data[:, :, 1], data[:, :, 2]
    operating = data[:, :, 3:]
    if not np.allclose(operating, operating[:, :1], rtol=1e-9, atol=0):
        raise DeviceError(f"{job.name}: an operating-point column changes along the sweep")
    gm, gmb, current, vgs = operating[:, 0].T
    vgs = SIGN[kind] * vgs
    if not (np.all(inputs > 0) and np.all(outputs > 0) and np.all(gm > 0) and np.all(gmb > 0)):
        raise DeviceError(f"{job.name}: a noise density, gm or gmb is not positive")
    if not np.allclose(current, planned[:, 2], rtol=CURRENT_SLACK, atol=0):
        raise DeviceError(f"{job.name}: drain currents {current.tolist()} A, not the planned {planned[:, 2].tolist()} A")
    # At the lowest frequency the gate-to-drain gain is gm alone. Higher up a capacitive term adds to its
    # square as f², and ngspice's input noise falls below S_id/gm², by up to 7 % at 1 MHz for the 10/10 pmos
    # at 0.25 uA; the fit takes the drain noise over gm² instead.
    if not np.allclose(outputs[:, 0] / inputs[:, 0], gm ** 2, rtol=GAIN_SLACK, atol=0):
        raise DeviceError(f"{job.name}: output over input noise is not gm² at {f[0]:g} Hz")
    densities = outputs / gm[:, None] ** 2

    # fit
    af, coefficients, residuals = fit_densities(f, densities)
    largest = float(np.max(np.abs(residuals)))
    if largest > FIT_RESIDUAL:
        raise DeviceError(f"{job.name}: Kf/(W·L·f^af) + white misses the simulated density by {largest:.1%}")
    if not (np.all(coefficients[:, 0] > 0) and np.all(coefficients[:, 1] > 0)):
        raise DeviceError(f"{job.name}: a device's fit has no positive flicker or white term")
    thermal = 4 * dveb.BOLTZMANN * (temp + 273.15)
    devices = tuple(Device(float(w), float(l), float(i), float(g), float(b), float(v), float(flicker * w * l),
                           float(white), float(white * g / thermal))
                    for (w, l, i), g, b, v, (flicker, white) in zip(planned, gm, gmb, vgs, coefficients))
    # area law
    references = [device for device in devices if device.current == REFERENCE_CURRENT]
    if len({device.area for device in references}) < 2:
        raise DeviceError(f"{job.name}: the flicker fit needs two or more areas at {REFERENCE_CURRENT * 1e6:g} uA")
    kf = float(np.exp(np.mean([math.log(device.kf) for device in references])))
    spread = max(abs(device.kf / kf - 1) for device in references)
    if spread > AREA_TOLERANCE:
        raise DeviceError(f"{job.name}: the flicker term does not scale as 1/(W·L): Kf spreads by {spread:.1%} "
                          f"over {', '.join(f'{device.area:g}' for device in references)} um²")
    gamma = float(np.mean([device.gamma for device in references]))
    areas = [device.area for device in references]
    return Noise(kind, corner, temp, kf, af, gamma, min(areas), max(areas), largest, devices)


def _job(jobs, kind: str, corner: str, temp: float) -> Job:
    for job in jobs:
        if (job.name.startswith("noise-") and job.meta["kind"] == kind and job.meta["corner"] == corner
                and abs(job.meta["temp"] - temp) < 1e-9):
            return job
    raise DeviceError(f"no noise job for {kind} at {corner}, {temp:g} C")


def load_noise(data, jobs, kind: str, corner: str, temp: float) -> Noise:
    job = _job(jobs, kind, corner, temp)
    if job.name not in data:
        raise DeviceError(f"no result for {job.name}")
    return fit_noise(job, data[job.name])


def model_thermal_factor(kit) -> dict[str, float]:
    path = kit.path("models") / PARAMETERS
    if not path.is_file():
        raise DeviceError(f"kit {kit.name!r} lacks the model parameters {path}")
    text = path.read_text(errors="replace")
    found = {}
    for kind in MODELS:
        name = f"sg13g2_lv_{kind}_psp"
        card = re.search(rf"^\.model\s+{name}\s.*?(?=^\.model\b|\Z)", text, re.I | re.M | re.S)
        value = re.search(r"\bfnto\s*=\s*([-+0-9.eE]+)", card[0], re.I) if card else None
        if not value:
            raise DeviceError(f"{path}: no fnto on the model {name}")
        found[kind] = float(value[1])
    return found


def _round(value, digits: int = 4):
    return float(f"{float(value):.{digits}g}")


def facts(data, jobs, kit, plan) -> dict:
    result = {"model_library": "cornerMOSlv.lib", "corner": CORNER, "vds_v": VDS,
              "sizes_um": [[w, l] for w, l, _ in DEVICES], "currents_ua": [i * 1e6 for _, _, i in DEVICES],
              "frequency_hz": [START, STOP], "points_per_decade": POINTS,
              "form": "Kf/(W·L·f^af) + 4kT·gamma/gm, Kf and gamma at 1 uA",
              "area_tolerance_pct": AREA_TOLERANCE * 100,
              "report": {"w_um": REPORT_SIZE[0], "l_um": REPORT_SIZE[1], "current_ua": REFERENCE_CURRENT * 1e6,
                         "frequency_hz": list(REPORT_FREQUENCIES), "band_hz": list(REPORT_BAND)}}
    factors = model_thermal_factor(kit)
    w, l = REPORT_SIZE
    for kind in MODELS:
        result[kind] = {"model_fnto": factors[kind]}
        for temp in plan.temps:
            if temp not in TEMPS or CORNER not in plan.corners:
                continue
            fitted = load_noise(data, jobs, kind, CORNER, temp)
            references = [device for device in fitted.devices if device.current == REFERENCE_CURRENT]
            biased = [device for device in fitted.devices if device.current != REFERENCE_CURRENT]
            density = fitted.density(np.array(REPORT_FREQUENCIES), w, l)
            result[kind][label(temp)] = {
                "kf_v2_um2": _round(fitted.kf),
                "af": _round(fitted.af),
                "gamma": _round(fitted.gamma),
                "density_nv_rthz": [_round(math.sqrt(value) * 1e9) for value in density],
                "integrated_uv": _round(fitted.integrated(*REPORT_BAND, w, l, fitted.reference_gm(w, l)) * 1e6),
                "kf_area_spread_pct": _round(max(abs(device.kf / fitted.kf - 1) for device in references) * 100, 3),
                "kf_bias_currents_ua": [_round(device.current * 1e6) for device in biased],
                "kf_bias_ratio": [_round(device.kf / fitted.kf, 3) for device in biased],
                "fit_residual_pct": _round(fitted.residual * 100, 3)}
    return result
