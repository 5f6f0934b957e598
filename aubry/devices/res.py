from __future__ import annotations

import math
import re
from dataclasses import dataclass

import numpy as np

from .. import dveb as slopes
from .pelgrom import fit
from .spice import CORNERS, DeviceError, Job, deck, libraries
from .tables import label

LIBRARY = "cornerRES.lib"
MODELS = "resistors_mod.lib"
MISMATCH_MODELS = "resistors_mod_mismatch.lib"
MISMATCH = (LIBRARY, "res_typ_mismatch")
COMPILED = "r3_cmc.osdi"
WIDTHS = (0.5, 1.0, 2.0)
LENGTHS = (5.0, 10.0, 20.0, 40.0, 80.0)
CURRENT = 1e-6
T_STEP = 5.0
T_NOMINAL = 27.0
AFFINE = 1e-3
UNIT = (1.0, 20.0)
FACT_TEMPS = (-40.0, 27.0, 125.0)
SIZES = ((0.5, 10.0), (1.0, 20.0), (2.0, 40.0))
SEED = 8101
MIN_PAIRS = 20
STANDARD_ERRORS = 3.0
SLACK = 1e-9
TERMS = ("rzspec", "xw", "tc1", "tc2", "tc1rc", "smm_rsh", "smm_w", "smm_l")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _temps():
    count = round((slopes.T_HIGH - slopes.T_LOW) / T_STEP)
    return tuple(slopes.T_LOW + T_STEP * i for i in range(count + 1))


def _units():
    return [(w, l) for w in WIDTHS for l in LENGTHS]


def _compiled(kit) -> str:
    path = kit.path("osdi") / COMPILED
    if not path.is_file():
        raise DeviceError(f"kit {kit.name!r} lacks the compiled model {path}")
    return f"pre_osdi {path}"


def _unit(node: str, w: float, l: float) -> list[str]:
    return [f"I{node} 0 {node} {CURRENT:g}", f"X{node} {node} 0 0 rppd w={w:g}u l={l:g}u b=0"]


# decks
def temperature_job(kit, corner: str) -> Job:
    lines, names = [], []
    for k, (w, l) in enumerate(_units()):
        lines += _unit(f"r{k}", w, l)
        names.append(f"v(r{k})")
    text = deck("rppd", libraries=libraries(kit, (LIBRARY, CORNERS[corner]["res"])), osdi=_compiled(kit),
                corner=corner, current=f"{CURRENT:g}", units="\n".join(lines), t_low=slopes.T_LOW,
                t_high=slopes.T_HIGH, t_step=T_STEP, vectors=" ".join(names))
    return Job(f"res-{corner}", text, "rppd.txt", tuple(names), 1, len(_temps()), {"corner": corner})


def mismatch_job(kit, samples: int) -> Job:
    lines, names = [], []
    for k, (w, l) in enumerate(SIZES):
        for s in range(2 * samples):
            lines += _unit(f"m{k}_{s}", w, l)
            names.append(f"v(m{k}_{s})")
    text = deck("rppd_mismatch", libraries=libraries(kit, MISMATCH), osdi=_compiled(kit), current=f"{CURRENT:g}",
                seed=SEED, temp=T_NOMINAL, units="\n".join(lines), vectors=" ".join(names))
    return Job("res-mismatch", text, "rppd_mismatch.txt", tuple(names), 1, 1, {"samples": samples, "seed": SEED})


def jobs(kit, plan) -> list[Job]:
    return [temperature_job(kit, corner) for corner in plan.corners] + [mismatch_job(kit, plan.samples)]


# temperature table
@dataclass(frozen=True)
class RppdTable:
    corner: str
    temps: tuple
    widths: tuple
    lengths: tuple
    # R = slope·L + offset, in ohm/um and ohm, by temperature then width
    slope: tuple
    offset: tuple
    largest_residual: float

    def _width(self, w: float) -> int:
        for i, value in enumerate(self.widths):
            if math.isclose(w, value, rel_tol=SLACK, abs_tol=SLACK):
                return i
        raise DeviceError(f"rppd {self.corner}: w = {w:g} um is not a table width "
                          f"({', '.join(f'{value:g}' for value in self.widths)} um)")

    def _inside(self, value: float, span, name: str, unit: str) -> None:
        if not (math.isfinite(value) and span[0] - SLACK <= value <= span[-1] + SLACK):
            raise DeviceError(f"rppd {self.corner}: {name} = {value:g} {unit} is outside the table's "
                              f"{span[0]:g} to {span[-1]:g} {unit}")

    def terms(self, temp: float, w: float) -> tuple[float, float]:
        temp, w = float(temp), float(w)
        self._inside(temp, self.temps, "T", "C")
        i = self._width(w)
        slope = np.interp(temp, self.temps, [row[i] for row in self.slope])
        offset = np.interp(temp, self.temps, [row[i] for row in self.offset])
        return float(slope), float(offset)

    def resistance(self, temp: float, w: float, l: float) -> float:
        l = float(l)
        self._inside(l, self.lengths, "L", "um")
        slope, offset = self.terms(temp, w)
        return slope * l + offset

    def length(self, resistance: float, temp: float, w: float) -> float:
        slope, offset = self.terms(temp, w)
        found = (float(resistance) - offset) / slope
        if not (math.isfinite(found) and self.lengths[0] - SLACK <= found <= self.lengths[-1] + SLACK):
            raise DeviceError(f"rppd {self.corner}: {float(resistance):g} ohm at w = {float(w):g} um, {float(temp):g} C "
                              f"needs L = {found:g} um, outside the table's {self.lengths[0]:g} to {self.lengths[-1]:g} um")
        return found

    def tc(self, w: float, l: float, temp: float = T_NOMINAL) -> float:
        centre = self.resistance(temp, w, l)
        low, high = max(temp - T_STEP, self.temps[0]), min(temp + T_STEP, self.temps[-1])
        return (self.resistance(high, w, l) - self.resistance(low, w, l)) / (high - low) / centre

    def sheet_fit(self, temp: float = T_NOMINAL) -> tuple[float, float]:
        # 1/slope = (w + width offset)/rsh, a line in w
        inverse = [1 / self.terms(temp, w)[0] for w in self.widths]
        gradient, intercept = np.polyfit(self.widths, inverse, 1)
        return float(1 / gradient), float(intercept / gradient)


def affine(lengths, resistances) -> tuple[float, float, float]:
    x, y = np.asarray(lengths, dtype=float), np.asarray(resistances, dtype=float)
    matrix = np.column_stack([x, np.ones_like(x)])
    (slope, offset), *_ = np.linalg.lstsq(matrix, y, rcond=None)
    return float(slope), float(offset), float(np.max(np.abs(matrix @ (slope, offset) / y - 1)))


def _job(jobs, name: str) -> Job:
    for job in jobs:
        if job.name == name:
            return job
    raise DeviceError(f"no {name} job among the jobs")


def _block(data, job: Job) -> np.ndarray:
    if job.name not in data:
        raise DeviceError(f"no result for {job.name}")
    table = np.asarray(data[job.name], dtype=float)
    shape = (job.blocks, job.rows, len(job.names) + 1)
    if table.shape != shape:
        raise DeviceError(f"{job.name}: result of shape {table.shape}, not {shape}")
    if not np.all(np.isfinite(table)):
        raise DeviceError(f"{job.name}: the result holds a value that is not finite")
    return table[0]


def load_table(data, jobs, corner: str) -> RppdTable:
    job = _job(jobs, f"res-{corner}")
    block, temps = _block(data, job), _temps()
    if not np.allclose(block[:, 0], temps, rtol=0, atol=1e-6):
        raise DeviceError(f"{job.name}: the temperature column is not the planned sweep")
    resistance = block[:, 1:] / CURRENT
    if not np.all(resistance > 0):
        raise DeviceError(f"{job.name}: {np.count_nonzero(resistance <= 0)} readings show no positive resistance")
    resistance = resistance.reshape(len(temps), len(WIDTHS), len(LENGTHS))
    slope, offset, largest = [], [], 0.0
    for t, temp in enumerate(temps):
        slope.append([])
        offset.append([])
        for i, w in enumerate(WIDTHS):
            a, c, residual = affine(LENGTHS, resistance[t, i])
            if residual > AFFINE:
                raise DeviceError(f"{job.name}: R of w = {w:g} um at {temp:g} C departs {residual:.3%} from a line "
                                  f"in L, more than {AFFINE:.1%}")
            if not a > 0:
                raise DeviceError(f"{job.name}: R of w = {w:g} um at {temp:g} C does not grow with L")
            slope[-1].append(a)
            offset[-1].append(c)
            largest = max(largest, residual)
    return RppdTable(corner, temps, WIDTHS, LENGTHS, tuple(map(tuple, slope)), tuple(map(tuple, offset)), largest)


# mismatch
@dataclass(frozen=True)
class Size:
    w: float
    l: float
    sigma: float
    samples: int

    @property
    def area(self) -> float:
        return self.w * self.l


@dataclass(frozen=True)
class RppdMismatch:
    # fraction·um
    coefficient: float
    smallest: float
    largest: float
    residuals: tuple

    def sigma_ratio(self, w: float, l: float) -> float:
        w, l = float(w), float(l)
        if not (w > 0 and l > 0 and math.isfinite(w * l)):
            raise DeviceError(f"rppd: w = {w:g} um, l = {l:g} um is no unit")
        area = w * l
        if area < self.smallest * (1 - SLACK) or area > self.largest * (1 + SLACK):
            raise DeviceError(f"rppd: w·l = {area:.4g} um² is outside the fitted {self.smallest:.4g} to "
                              f"{self.largest:.4g} um²")
        return self.coefficient / math.sqrt(area)


def pair_sigma(resistances) -> float:
    values = np.asarray(resistances, dtype=float)
    if values.ndim != 1 or values.size % 2:
        raise DeviceError(f"{values.shape} resistances are not a set of pairs")
    if values.size // 2 < MIN_PAIRS:
        raise DeviceError(f"rppd spread: {values.size // 2} pairs, fewer than {MIN_PAIRS}")
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise DeviceError("rppd spread: a resistance is not positive and finite")
    first, second = values[0::2], values[1::2]
    return float(np.std((first - second) / ((first + second) / 2), ddof=1))


def spreads(data, jobs) -> list[Size]:
    job = _job(jobs, "res-mismatch")
    row = _block(data, job)[0, 1:] / CURRENT
    count = 2 * job.meta["samples"]
    return [Size(w, l, pair_sigma(row[k * count:(k + 1) * count]), job.meta["samples"])
            for k, (w, l) in enumerate(SIZES)]


def fit_mismatch(sizes) -> RppdMismatch:
    found = fit([1 / math.sqrt(size.area) for size in sizes], [size.sigma for size in sizes])
    areas = [size.area for size in sizes]
    return RppdMismatch(found.slope, min(areas), max(areas), found.residuals)


def load_mismatch(data, jobs) -> RppdMismatch:
    return fit_mismatch(spreads(data, jobs))


def tolerance(samples: int, areas: int = 1) -> float:
    return STANDARD_ERRORS / math.sqrt(2 * (samples - 1) * areas)


# kit numbers
def kit_rsh(kit, section: str) -> float:
    path = kit.path("models") / LIBRARY
    if not path.is_file():
        raise DeviceError(f"kit {kit.name!r} lacks the model library {path}")
    text = path.read_text(errors="replace")
    body = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\s+{re.escape(section)}\s*$", text,
                     re.I | re.M | re.S)
    if not body:
        raise DeviceError(f"{path}: no section {section}")
    match = re.search(rf"^\s*\.param\s+rsh_rppd\s*=\s*({NUMBER})\s*$", body[1], re.I | re.M)
    if not match:
        raise DeviceError(f"{path}: section {section} sets no rsh_rppd")
    return float(match[1])


def model_terms(kit, library: str = MODELS) -> dict[str, float]:
    path = kit.path("models") / library
    if not path.is_file():
        raise DeviceError(f"kit {kit.name!r} lacks the model library {path}")
    text = path.read_text(errors="replace")
    match = re.search(r"^\s*\.subckt\s+rppd\s.*?^\s*\.ends\s+rppd\b", text, re.I | re.M | re.S)
    if not match:
        raise DeviceError(f"{path}: no subckt rppd")
    card = match[0]
    width = re.search(rf"^\+\s*weff\s*=\s*w\s*\+\s*({NUMBER})\s*$", card, re.I | re.M)
    if not width:
        raise DeviceError(f"{path}: rppd sets no weff = w + offset")
    found = {"weff": float(width[1])}
    for name in TERMS:
        value = re.search(rf"^\+\s*{name}\s*=\s*({NUMBER})\s*(;.*)?$", card, re.I | re.M)
        if not value:
            raise DeviceError(f"{path}: rppd has no plain {name}")
        found[name] = float(value[1])
    return found


def _hand_parts(terms: dict, rsh: float, w: float, l: float) -> tuple[float, float, float]:
    # The subckt hands r3_cmc w + weff, and r3_cmc widens that again by xw; the end resistance rzspec/w sees
    # the drawn w alone.
    drawn = w + terms["weff"] * 1e6
    return drawn, rsh * l / (drawn + terms["xw"]), 2 * terms["rzspec"] * 1e6 / w


def hand_resistance(terms: dict, rsh: float, w: float, l: float, temp: float = T_NOMINAL) -> float:
    _, body, ends = _hand_parts(terms, rsh, w, l)
    rise = temp - T_NOMINAL
    return body * (1 + terms["tc1"] * rise + terms["tc2"] * rise ** 2) + ends * (1 + terms["tc1rc"] * rise)


def hand_tc(terms: dict, rsh: float, w: float, l: float) -> float:
    _, body, ends = _hand_parts(terms, rsh, w, l)
    return (body * terms["tc1"] + ends * terms["tc1rc"]) / (body + ends)


def hand_sigma(terms: dict, rsh: float, w: float, l: float) -> float:
    # r3_cmc draws rsh by smm_rsh/sqrt(W·L) %, W by smm_w/sqrt(L) and L by smm_l/sqrt(W), with W and L as
    # the subckt hands them over; the ends don't vary.
    drawn, body, ends = _hand_parts(terms, rsh, w, l)
    relative = math.sqrt((terms["smm_rsh"] / 100) ** 2 / (drawn * l)
                         + terms["smm_w"] ** 2 / (l * (drawn + terms["xw"]) ** 2)
                         + terms["smm_l"] ** 2 / (drawn * l ** 2))
    return math.sqrt(2) * relative * body / (body + ends)


# facts
def _round(value, digits: int = 5) -> float:
    return float(f"{float(value):.{digits}g}")


def _corner_facts(table: RppdTable, terms: dict, rsh: float) -> dict:
    w, l = UNIT
    fitted, offset = table.sheet_fit()
    entry = {f"unit_{label(temp)}_ohm": _round(table.resistance(temp, w, l)) for temp in FACT_TEMPS}
    entry.update({
        "unit_tc_27c_ppm_per_k": _round(table.tc(w, l) * 1e6),
        "hand_unit_27c_ohm": _round(hand_resistance(terms, rsh, w, l)),
        "hand_tc_27c_ppm_per_k": _round(hand_tc(terms, rsh, w, l) * 1e6),
        "sheet_ohm_sq": [_round(table.terms(T_NOMINAL, width)[0] * width) for width in WIDTHS],
        "end_ohm_um": [_round(table.terms(T_NOMINAL, width)[1] * width) for width in WIDTHS],
        "kit_rsh_ohm_sq": rsh,
        "fitted_rsh_ohm_sq": _round(fitted),
        "width_offset_um": _round(offset, 4),
        "largest_affine_residual_pct": _round(table.largest_residual * 100, 3),
    })
    return entry


def _mismatch_facts(data, jobs, kit, plan) -> dict:
    sizes = spreads(data, jobs)
    if any(size.samples != plan.samples for size in sizes):
        raise DeviceError(f"rppd mismatch: {sizes[0].samples} pairs a size, not the plan's {plan.samples}")
    model = fit_mismatch(sizes)
    terms, rsh = model_terms(kit, MISMATCH_MODELS), kit_rsh(kit, MISMATCH[1])
    hand = [hand_sigma(terms, rsh, size.w, size.l) for size in sizes]
    return {
        "sizes_um": [[size.w, size.l] for size in sizes],
        "areas_um2": [size.area for size in sizes],
        "samples": plan.samples,
        "seed": SEED,
        "temp_c": T_NOMINAL,
        "sigma_pct": [_round(size.sigma * 100) for size in sizes],
        "a_r_pct_um": _round(model.coefficient * 100),
        "residual_pct": [_round(residual * 100) for residual in model.residuals],
        "hand_sigma_pct": [_round(value * 100) for value in hand],
        "hand_a_r_pct_um": _round(fit([1 / math.sqrt(size.area) for size in sizes], hand).slope * 100),
        "tolerance_pct": _round(tolerance(plan.samples, len(sizes)) * 100),
        "kit_smm_rsh_pct_um": terms["smm_rsh"],
    }


def facts(data: dict, jobs, kit, plan) -> dict:
    for job in jobs:
        if job.name not in data:
            raise DeviceError(f"no result for {job.name}")
    terms = model_terms(kit)
    result = {"model_library": LIBRARY, "current_ua": CURRENT * 1e6, "temps_c": [slopes.T_LOW, slopes.T_HIGH, T_STEP],
              "w_um": list(WIDTHS), "l_um": list(LENGTHS), "unit_w_um": UNIT[0], "unit_l_um": UNIT[1],
              "affine_limit_pct": AFFINE * 100}
    for job in jobs:
        if job.name == "res-mismatch":
            result["mismatch"] = _mismatch_facts(data, jobs, kit, plan)
        else:
            corner = job.meta["corner"]
            result[corner] = _corner_facts(load_table(data, jobs, corner), terms, kit_rsh(kit, CORNERS[corner]["res"]))
    return result
