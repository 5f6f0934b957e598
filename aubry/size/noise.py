from __future__ import annotations

import math

import numpy as np

from . import core
from .core import Errors

FREQUENCIES = 400


def band(low: float, high: float) -> np.ndarray:
    return np.geomspace(low, high, FREQUENCIES)


def transfer(f, closed: float, held: float, bandwidth: float) -> np.ndarray:
    # first-order loop: the closed-loop gain inside the bandwidth, the gain with the mirrors held above it
    h = held + (closed - held) / (1 + 1j * np.asarray(f) / bandwidth)
    return np.abs(h) ** 2


def integrate(f, density) -> float:
    return float(math.sqrt(np.trapezoid(density, f)))


def gains(hbt, network, temp, build, step) -> tuple[float, float]:
    return (core.response(hbt, network, temp, build, step),
            core.response(hbt, network, temp, build, step, hold=True))


def core_sources(hbt, network, temp) -> dict:
    op = core.solve(hbt, network, temp)
    s = network.scale(temp)
    kt4 = 4 * core.constants.BOLTZMANN * (temp + 273.15)
    sources = {"R1": ((0, 1, -1, 0, 0), kt4 / (network.r1 * s)),
               "R2 own": ((1, 0, 0, -1, 0), kt4 / (network.own * s)),
               "R3 own": ((0, 1, 0, -1, 0), kt4 / (network.own * s)),
               "R4": ((0, 0, 0, 0, 1), kt4 / (network.r4 * s)),
               "Q1": ((1, 0, 0, 0, 0), 2 * core.constants.CHARGE * op.q1),
               "Q2": ((0, 0, 1, 0, 0), 2 * core.constants.CHARGE * op.q2)}
    if network.shared > 0:
        sources["R2, R3 shared"] = ((0, 0, 0, 1, -1), kt4 / (network.shared * s))
    step = 1e-3 * op.current
    found = {}
    for name, (vector, density) in sources.items():
        def build(x, vector=vector):
            return Errors(inject=tuple(x * e for e in vector))
        found[name] = (density, *gains(hbt, network, temp, build, step))
    return found


def core_noise(hbt, network, temp, f, bandwidth) -> dict:
    return {name: integrate(f, density * transfer(f, closed, held, bandwidth))
            for name, (density, closed, held) in core_sources(hbt, network, temp).items()}


def mirror_gains(hbt, network, temp, step: float = 1e-4) -> list[tuple[float, float]]:
    found = []
    for index in range(3):
        def build(x, index=index):
            vector = [0.0, 0.0, 0.0]
            vector[index] = x
            return Errors(mirror=tuple(vector))
        found.append(gains(hbt, network, temp, build, step))
    return found
