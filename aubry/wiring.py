from __future__ import annotations

from pathlib import Path

from . import kit as kits
from .place import bandgap, route

# the wires of the core loop, review L3: E in series with R1, and R2's wire from Q1's pin in series with R2
LOOP = {"E": "r1", "A.r2": "r2"}


def figures(sized: str | Path = bandgap.DESIGN) -> dict[str, float]:
    record = bandgap.read(sized)
    kit = kits.load(bandgap.kit_name(record))
    placement = bandgap.place(record, kit, str(sized), floor=True)
    values = {layer: kit.ohm(layer) for layer in ("Metal2", "Metal4", "Metal5", "Via2", "Via3", "Via4")}
    routes = placement.design["_routes"]
    e, r2 = (route.ohms(routes[net], values) for net in LOOP)
    res = record["resistors"]
    unit = res["unit_kohm_27c"] * 1e3
    r1_ohm, r2_ohm = res["n1"] * unit / res["p"], res["n2"] * unit
    wired = res["b"] * (1 + r2 / r2_ohm) / (1 + e / r1_ohm)
    return {"e_ohm": e, "r2_wire_ohm": r2, "b_wired": wired, "b_shift_ppm": (wired / res["b"] - 1) * 1e6}
