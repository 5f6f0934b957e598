from __future__ import annotations

import bisect
import math
from dataclasses import dataclass

import numpy as np

from aubry import dveb

from . import spice
from .spice import DeviceError, Job

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
SIGN = {"nmos": 1.0, "pmos": -1.0}
FIELDS = ("ids", "gm", "gds", "gmb", "vth")
WIDTH = 10.0
GATE_VDS = 0.6
GATE_TEMPS = (27.0, 125.0)
SLACK = 1e-9

# facts
REFERENCE_L = 1.25
REFERENCE_VDS = 0.6
REFERENCE_VGS = (0.2, 0.4, 0.6, 0.8)
CASCODE_VGS = 0.2
CASCODE_VDS = 0.5
CASCODE_VSB = 0.08


@dataclass(frozen=True)
class Grid:
    vgs_step: float
    vds_step: float
    vsb: tuple
    lengths: tuple
    widths: tuple
    stop: float = 1.35  # over the supply's top, 1.32 V

    def sweep(self, step: float) -> list:
        count = round(self.stop / step)
        return [round(i * step, 9) for i in range(count + 1)]


FULL_GRID = Grid(vgs_step=0.025, vds_step=0.025, vsb=(0.0, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3),
                 lengths=(0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 3.0, 5.0, 7.5, 10.0),
                 widths=(1.0, 3.0, 10.0))
SHORT_GRID = Grid(vgs_step=0.05, vds_step=0.05, vsb=(0.0, 0.1, 0.2, 0.3), lengths=(0.13, 1.25, 10.0),
                  widths=(1.0, 3.0, 10.0))


def plan_grid(plan) -> Grid:
    return SHORT_GRID if plan.short else FULL_GRID


def label(temp: float) -> str:
    return f"{temp:g}c".replace("-", "m")


def _pair(plus: str, minus: str, kind: str) -> str:
    # a pmos deck has its sources and ammeters turned round, so its sweeps and currents read as magnitudes
    return f"{plus} {minus}" if SIGN[kind] > 0 else f"{minus} {plus}"


def _common(kit, kind, corner, temp) -> dict:
    return {"model": MODELS[kind], "corner": corner, "temp": f"{temp:g}", "osdi": spice.osdi(kit),
            "libraries": spice.libraries(kit, ("cornerMOSlv.lib", spice.CORNERS[corner]["mos"]))}


def table_job(kit, kind: str, corner: str, temp: float, grid: Grid) -> Job:
    model = MODELS[kind]
    devices = "\n".join(f"X{k} d g 0 b {model} w={WIDTH:g}u l={length:g}u" for k, length in enumerate(grid.lengths))
    names = ("v(d)", "v(b)") + tuple(f"@n.x{k}.n{model}[{field}]" for k in range(len(grid.lengths)) for field in FIELDS)
    vgs, vds = grid.sweep(grid.vgs_step), grid.sweep(grid.vds_step)
    text = spice.deck("mos_table", **_common(kit, kind, corner, temp), devices=devices, vectors=" ".join(names),
                      gate=_pair("g", "0", kind), drain=_pair("d", "0", kind), bulk=_pair("0", "b", kind),
                      vsb=" ".join(f"{value:g}" for value in grid.vsb), output="table.txt",
                      vgs_stop=f"{grid.stop:g}", vgs_step=f"{grid.vgs_step:g}",
                      vds_stop=f"{grid.stop:g}", vds_step=f"{grid.vds_step:g}")
    meta = {"kind": kind, "corner": corner, "temp": temp, "width": WIDTH, "vgs": vgs, "vds": vds,
            "vsb": list(grid.vsb), "lengths": list(grid.lengths)}
    return Job(f"table-{kind}-{corner}-{label(temp)}", text, "table.txt", names, len(grid.vsb), len(vgs) * len(vds), meta)


def gate_job(kit, kind: str, corner: str, temp: float, grid: Grid) -> Job:
    model = MODELS[kind]
    shapes = [(width, length) for width in grid.widths for length in grid.lengths]
    devices, names = [], []
    for k, (width, length) in enumerate(shapes):
        devices += [f"Vg{k} {_pair('g', f'g{k}', kind)} dc 0", f"Vd{k} {_pair('d', f'd{k}', kind)} dc 0",
                    f"X{k} d{k} g{k} 0 0 {model} w={width:g}u l={length:g}u"]
        names += [f"i(vg{k})", f"i(vd{k})"]
    vgs = grid.sweep(grid.vgs_step)
    text = spice.deck("mos_gate", **_common(kit, kind, corner, temp), devices="\n".join(devices),
                      vectors=" ".join(names), gate=_pair("g", "0", kind), drain=_pair("d", "0", kind),
                      vds=f"{GATE_VDS:g}", output="gate.txt", vgs_stop=f"{grid.stop:g}", vgs_step=f"{grid.vgs_step:g}")
    meta = {"kind": kind, "corner": corner, "temp": temp, "vds": GATE_VDS, "vgs": vgs,
            "widths": list(grid.widths), "lengths": list(grid.lengths)}
    return Job(f"gate-{kind}-{corner}-{label(temp)}", text, "gate.txt", tuple(names), 1, len(vgs), meta)


def jobs(kit, plan) -> list[Job]:
    chosen = plan_grid(plan)
    found = [table_job(kit, kind, corner, temp, chosen) for kind in MODELS for corner in plan.mos_corners for temp in plan.temps]
    if "tt" in plan.corners:
        found += [gate_job(kit, kind, "tt", temp, chosen) for kind in MODELS for temp in plan.temps if temp in GATE_TEMPS]
    return found


def _axis(values, x, name: str, unit: str):
    x = np.asarray(x, dtype=float)
    outside = (x < values[0] - SLACK) | (x > values[-1] + SLACK) | ~np.isfinite(x)
    if np.any(outside):
        bad = float(np.atleast_1d(x)[np.atleast_1d(outside)][0])
        raise DeviceError(f"{name} = {bad:g} {unit} is outside the table's {values[0]:g} to {values[-1]:g} {unit}")
    index = np.clip(np.searchsorted(values, x, side="right") - 1, 0, len(values) - 2)
    fraction = np.clip((x - values[index]) / (values[index + 1] - values[index]), 0.0, 1.0)
    return index, fraction


def _step(values: list, x: float, name: str, unit: str) -> tuple[int, float]:
    if not values[0] - SLACK <= x <= values[-1] + SLACK:
        raise DeviceError(f"{name} = {x:g} {unit} is outside the table's {values[0]:g} to {values[-1]:g} {unit}")
    index = min(max(bisect.bisect_right(values, x) - 1, 0), len(values) - 2)
    fraction = min(max((x - values[index]) / (values[index + 1] - values[index]), 0.0), 1.0)
    return index, fraction


def _on_grid(values, x, name: str) -> int:
    matches = np.flatnonzero(np.isclose(values, float(x), rtol=1e-9, atol=1e-12))
    if len(matches) != 1:
        raise DeviceError(f"{name} = {float(x):g} um is not on the table's grid ({', '.join(f'{v:g}' for v in values)} um)")
    return int(matches[0])


def _plain(value):
    return float(value) if np.ndim(value) == 0 else value


def _grid_check(found, expected, what: str, job: Job) -> None:
    if not np.allclose(found, expected, rtol=0, atol=1e-6):
        raise DeviceError(f"{job.name}: the {what} column of the ngspice table is not the planned sweep")


class Table:
    def __init__(self, job: Job, data):
        meta = job.meta
        self.name, self.kind, self.corner, self.temp = job.name, meta["kind"], meta["corner"], float(meta["temp"])
        self.width = float(meta["width"])
        vgs, vds, vsb = (np.array(meta[key], dtype=float) for key in ("vgs", "vds", "vsb"))
        self.lengths = np.array(meta["lengths"], dtype=float)
        data = np.asarray(data, dtype=float)
        shape = (len(vsb), len(vds) * len(vgs), 3 + len(FIELDS) * len(self.lengths))
        if data.shape != shape:
            raise DeviceError(f"{job.name}: data of shape {data.shape}, not {shape}")
        data = data.reshape(len(vsb), len(vds), len(vgs), -1)
        sign = SIGN[self.kind]
        _grid_check(data[..., 0], vgs[None, None, :], "VGS", job)
        _grid_check(sign * data[..., 1], vds[None, :, None], "VDS", job)
        _grid_check(-sign * data[..., 2], vsb[:, None, None], "VSB", job)

        # VDS = 0 is dropped, where ID and gm vanish. PSP gives a pmos's ids, gm, gds, gmb and vth as
        # magnitudes already, so they keep their sign.
        values = data[:, 1:, :, 3:].reshape(len(vsb), len(vds) - 1, len(vgs), len(self.lengths), len(FIELDS))
        values = np.moveaxis(values, 3, 0)
        self.vgs, self.vds, self.vsb = vgs, vds[1:], vsb
        current, gm, gds, gmb, vth = (values[..., n] for n in range(len(FIELDS)))
        for quantity, array in (("ID", current), ("gds", gds)):
            if not np.all(array > 0):
                raise DeviceError(f"{job.name}: {quantity} is not positive at {np.count_nonzero(array <= 0)} points")

        # ID is divided by 1 - exp(-VDS/Ut) before the log; that takes out its subthreshold VDS dependence,
        # which a log-linear step of 25 mV would miss by up to 5 % at the bottom of the VDS axis.
        self.ut = dveb.BOLTZMANN * (self.temp + 273.15) / dveb.CHARGE
        scale = -np.expm1(-self.vds / self.ut)[None, None, :, None]
        self._values = np.stack([np.log(current / scale / self.width), np.log(gds / self.width),
                                 gm / current, gmb / current, vth], axis=-1)
        self._axes = {"VSB": [float(v) for v in self.vsb], "VDS": [float(v) for v in self.vds],
                      "VGS": [float(v) for v in self.vgs]}
        self._lengths = {}

    def _interpolate(self, vgs, vds, vsb, l):
        table = self._values[_on_grid(self.lengths, l, "L")]
        i, a = _axis(self.vsb, vsb, "VSB", "V")
        j, b = _axis(self.vds, vds, "VDS", "V")
        k, c = _axis(self.vgs, vgs, "VGS", "V")
        i, a, j, b, k, c = np.broadcast_arrays(i, a, j, b, k, c)
        found = 0.0
        for p in (0, 1):
            for q in (0, 1):
                for r in (0, 1):
                    weight = (a if p else 1 - a) * (b if q else 1 - b) * (c if r else 1 - c)
                    found = found + weight[..., None] * table[i + p, j + q, k + r]
        current = np.exp(found[..., 0]) * -np.expm1(-np.asarray(vds, dtype=float) / self.ut)
        return current, found

    def _scalar(self, vgs, vds, vsb, l):
        # one point, without numpy's broadcasting, which costs more than the arithmetic
        table = self._lengths.get(float(l))
        if table is None:
            table = self._values[_on_grid(self.lengths, l, "L")]
            self._lengths[float(l)] = table
        found = 0.0
        (i, a), (j, b), (k, c) = (_step(self._axes[name], value, name, "V")
                                  for name, value in (("VSB", vsb), ("VDS", vds), ("VGS", vgs)))
        for p, wp in ((0, 1 - a), (1, a)):
            for q, wq in ((0, 1 - b), (1, b)):
                for r, wr in ((0, 1 - c), (1, c)):
                    weight = wp * wq * wr
                    if weight:
                        found = found + weight * table[i + p, j + q, k + r]
        return math.exp(found[0]) * -math.expm1(-vds / self.ut), found

    def _point(self, vgs, vds, vsb, l):
        if all(np.ndim(value) == 0 for value in (vgs, vds, vsb)) and all(map(math.isfinite, (vgs, vds, vsb))):
            return self._scalar(float(vgs), float(vds), float(vsb), l)
        return self._interpolate(vgs, vds, vsb, l)

    def lookup(self, vgs, vds, vsb, l):
        current, found = self._point(vgs, vds, vsb, l)
        return _plain(current), _plain(found[..., 2] * current), _plain(np.exp(found[..., 1]))

    def body(self, vgs, vds, vsb, l):
        current, found = self._point(vgs, vds, vsb, l)
        return _plain(found[..., 3] * current), _plain(found[..., 4])


class GateTable:
    def __init__(self, job: Job, data):
        meta = job.meta
        self.name, self.kind, self.corner, self.temp = job.name, meta["kind"], meta["corner"], float(meta["temp"])
        self.vds = float(meta["vds"])
        self.vgs = np.array(meta["vgs"], dtype=float)
        self.widths = np.array(meta["widths"], dtype=float)
        self.lengths = np.array(meta["lengths"], dtype=float)
        data = np.asarray(data, dtype=float)
        shape = (1, len(self.vgs), 1 + 2 * len(self.widths) * len(self.lengths))
        if data.shape != shape:
            raise DeviceError(f"{job.name}: data of shape {data.shape}, not {shape}")
        _grid_check(data[0, :, 0], self.vgs, "VGS", job)
        currents = data[0, :, 1:].reshape(len(self.vgs), len(self.widths), len(self.lengths), 2)
        currents = currents.transpose(1, 2, 0, 3)
        gate, drain = currents[..., 0], currents[..., 1]
        if not np.all(drain > 0):
            raise DeviceError(f"{job.name}: ID is not positive at {np.count_nonzero(drain <= 0)} points")
        self._fraction = gate / drain
        self._per_width = gate / self.widths[:, None, None]

    def _interpolate(self, array, vgs, w, l):
        index = _on_grid(self.lengths, l, "L")
        i, _ = _axis(self.widths, w, "W", "um")
        logs = np.log(self.widths)
        a = np.clip((np.log(np.asarray(w, dtype=float)) - logs[i]) / (logs[i + 1] - logs[i]), 0.0, 1.0)
        k, c = _axis(self.vgs, vgs, "VGS", "V")
        i, a, k, c = np.broadcast_arrays(i, a, k, c)
        rows = array[:, index]
        return ((1 - a) * ((1 - c) * rows[i, k] + c * rows[i, k + 1])
                + a * ((1 - c) * rows[i + 1, k] + c * rows[i + 1, k + 1]))

    def fraction(self, vgs, w, l):
        return _plain(self._interpolate(self._fraction, vgs, w, l))

    def current(self, vgs, w, l):
        return _plain(self._interpolate(self._per_width, vgs, w, l) * np.asarray(w, dtype=float))


def _job(jobs, prefix: str, kind: str, corner: str, temp: float) -> Job:
    for job in jobs:
        if (job.name.startswith(prefix + "-") and job.meta["kind"] == kind and job.meta["corner"] == corner
                and abs(job.meta["temp"] - temp) < 1e-9):
            return job
    raise DeviceError(f"no {prefix} job for {kind} at {corner}, {temp:g} C")


def _data(data, job: Job):
    if job.name not in data:
        raise DeviceError(f"no data for {job.name}")
    return data[job.name]


def load_table(data, jobs, kind: str, corner: str, temp: float) -> Table:
    job = _job(jobs, "table", kind, corner, temp)
    return Table(job, _data(data, job))


def load_gate(data, jobs, kind: str, temp: float, corner: str = "tt") -> GateTable:
    job = _job(jobs, "gate", kind, corner, temp)
    return GateTable(job, _data(data, job))


def _round(value, digits: int = 4):
    return float(f"{float(value):.{digits}g}")


def facts(data, jobs, kit, plan) -> dict:
    chosen = plan_grid(plan)
    result = {"model_library": "cornerMOSlv.lib", "width_um": WIDTH,
              "vgs_v": [0.0, chosen.stop, chosen.vgs_step], "vds_v": [chosen.vds_step, chosen.stop, chosen.vds_step],
              "vsb_v": list(chosen.vsb), "l_um": list(chosen.lengths),
              "interpolation": "multilinear over VGS, VDS and VSB in log ID, log gds, gm/ID, gmb/ID and VTH; L only on the grid",
              "reference": {"l_um": REFERENCE_L, "vds_v": REFERENCE_VDS, "vsb_v": 0.0, "vgs_v": list(REFERENCE_VGS)},
              "cascode": {"l_um": REFERENCE_L, "vgs_v": CASCODE_VGS, "vds_v": CASCODE_VDS, "vsb_v": CASCODE_VSB}}
    for kind in MODELS:
        result[kind] = {}
        for corner in plan.mos_corners:
            result[kind][corner] = {}
            for temp in plan.temps:
                table = load_table(data, jobs, kind, corner, temp)
                vgs = np.array(REFERENCE_VGS)
                current, gm, _ = table.lookup(vgs, REFERENCE_VDS, 0.0, REFERENCE_L)
                _, vth = table.body(REFERENCE_VGS[-1], REFERENCE_VDS, 0.0, REFERENCE_L)
                top = table.lookup(CASCODE_VGS, CASCODE_VDS, CASCODE_VSB, REFERENCE_L)[0]
                bottom = table.lookup(CASCODE_VGS, CASCODE_VDS, 0.0, REFERENCE_L)[0]
                result[kind][corner][label(temp)] = {
                    "id_ua_per_um": [_round(value * 1e6) for value in current],
                    "gm_id_per_v": [_round(value) for value in gm / current],
                    "vth_v": _round(vth),
                    "cascode_id_ratio": _round(top / bottom)}
    gates = [job for job in jobs if job.name.startswith("gate-")]
    if gates:
        result["gate"] = {"corner": "tt", "vds_v": GATE_VDS, "vsb_v": 0.0, "w_um": list(chosen.widths), "l_um": list(chosen.lengths)}
        for kind in MODELS:
            result["gate"][kind] = {}
            for job in gates:
                if job.meta["kind"] == kind:
                    table = GateTable(job, _data(data, job))
                    result["gate"][kind][label(table.temp)] = {
                        "fraction_10x10_vgs600mv": _round(table.fraction(0.6, 10.0, 10.0), 3),
                        "ig_na_10x10_vgs600mv": _round(table.current(0.6, 10.0, 10.0) * 1e9, 3)}
    return result
