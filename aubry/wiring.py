from __future__ import annotations

from pathlib import Path

from . import kit as kits, netlist
from .place import DesignError, bandgap, route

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


# The netlist's side of the loop, each device found by its nets: the Q2 units (collector and base on E) and
# the R1 strings' ends on E, which must be those of the sized record, or the metal is counted for another circuit.
def loop_devices(text: str, record: dict) -> dict[str, float]:
    try:
        flat = netlist.flatten(text, "bandgap")
    except ValueError as error:
        raise DesignError(f"the netlist can't be read: {error}") from None
    q2 = strings = 0
    for card in flat.splitlines()[1:-1]:
        fields = [field.lower() for field in card.split()]
        if "npn13g2" in fields and fields[1:3] == ["e", "e"]:
            q2 += 1
        elif "rppd" in fields and "e" in fields[1:3]:
            strings += 1
    design, res = record["design"], record["resistors"]
    if (q2, strings) != (design["q2_units"], res["p"]):
        raise DesignError(f"E joins {q2} Q2 units and {strings} R1 strings in the netlist, not the sized {design['q2_units']} and {res['p']}")
    return {"q2_units": q2, "r1_strings": strings}
