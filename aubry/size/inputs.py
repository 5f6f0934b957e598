from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from aubry.devices import hbt, noise, pelgrom, res, tables
from aubry.devices.spice import DeviceError

from .core import Hbt, SizingError

TEMPS = (-40.0, 27.0, 125.0)
GATE_TEMPS = (27.0, 125.0)


@dataclass
class Inputs:
    hbt: dict
    rppd: dict
    rppd_mismatch: object
    pelgrom: dict
    tables: dict
    gates: dict
    noise: dict
    hbt_sigma: float
    hbt_samples: int

    def table(self, kind: str, corner: str, temp: float):
        key = (kind, corner, float(temp))
        if key not in self.tables:
            raise SizingError(f"no {kind} table at {corner}, {temp:g} C in the device data")
        return self.tables[key]

    def gate(self, kind: str, temp: float):
        key = (kind, float(temp))
        if key not in self.gates:
            raise SizingError(f"no {kind} gate-current table at {temp:g} C in the device data")
        return self.gates[key]

    def flicker(self, kind: str, temp: float):
        key = (kind, float(temp))
        if key not in self.noise:
            raise SizingError(f"no {kind} noise fit at {temp:g} C in the device data")
        return self.noise[key]


def load(data: dict, jobs: dict, design) -> Inputs:
    every = [job for group in jobs.values() for job in group]
    corners, temps = design.corners, TEMPS
    try:
        hbts = {corner: Hbt(hbt.veb_table(_data(data, f"veb-{corner}")), design.units, design.ratio)
                for corner in corners}
        rppd = {corner: res.load_table(data, every, corner) for corner in corners}
        mismatch = res.load_mismatch(data, every)
        fitted = pelgrom.models(data, every)
        found = {(kind, corner, temp): tables.load_table(data, every, kind, corner, temp)
                 for kind in tables.MODELS for corner in design.mos_corners for temp in temps}
        gates = {(kind, temp): tables.load_gate(data, every, kind, temp)
                 for kind in tables.MODELS for temp in temps if temp in GATE_TEMPS}
        fits = {(kind, temp): noise.load_noise(data, every, kind, "tt", temp)
                for kind in tables.MODELS for temp in temps if temp in noise.TEMPS}
        spread_job = next((job for job in every if job.name == "hbt-mismatch"), None)
        if spread_job is None:
            raise SizingError("the device data has no hbt-mismatch run")
        samples = spread_job.meta["samples"]
        unit = hbt.spreads(_data(data, "hbt-mismatch"), samples)[1]
    except DeviceError as error:
        raise SizingError(f"device data: {error}") from None
    return Inputs(hbts, rppd, mismatch, fitted, found, gates, fits, unit.sigma, samples)


def _data(data: dict, name: str) -> np.ndarray:
    if name not in data:
        raise SizingError(f"the device data has no {name} run")
    return data[name]
