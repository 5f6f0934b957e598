from __future__ import annotations

import tomllib
from pathlib import Path

from .. import kit as kits
from . import DesignError, Placement, Unit, nm, read_design, snap
from . import route
from .hbt_array import SCHEMA as ARRAY_SCHEMA, check as check_array

PORTS = ("VDD", "VSS", "VREF", "IBIAS")
MIRRORS = (("I1", "A"), ("I2", "B"), ("I3", "VREF"))

# role: (kind, keys, nets as the sizing writes them)
MOS = ("kind", "w_um", "l_um", "atoms", "count", "nets")
SINGLE = ("kind", "w_um", "l_um", "nets")
ROLES = {
    "q1": ("npn13G2", ("kind", "units", "nets"), "A A VSS"),
    "q2": ("npn13G2", ("kind", "units", "nets"), "E E VSS"),
    "mirror": ("sg13_lv_pmos", MOS, "out G VDD VDD"),
    "load": ("sg13_lv_pmos", MOS, "D1 D1 VDD VDD and C D1 VDD VDD"),
    "second_p": ("sg13_lv_pmos", MOS, "G C VDD VDD"),
    "pair": ("sg13_lv_nmos", MOS, "D1 A T VSS and C B T VSS"),
    "tail": ("sg13_lv_nmos", MOS, "T NS VSS VSS"),
    "second_n": ("sg13_lv_nmos", MOS, "G NS VSS VSS"),
    "second_diode": ("sg13_lv_nmos", MOS, "NS NS VSS VSS"),
    "second_bias": ("rppd", ("kind", "w_um", "l_um", "units", "nets"), "VDD NS VSS"),
    "filter": ("sg13_lv_pmos", MOS, "VSS VREF VSS VSS"),
    "miller": ("cap_cmim", ("kind", "w_um", "l_um", "units", "nets"), "G C"),
    "sense": ("npn13G2", ("kind", "units", "nets"), "S A VSS"),
    "pull_up": ("sg13_lv_pmos", ("kind", "w_um", "l_um", "stack", "nets"), "S VSS VDD VDD"),
    "inverter_n": ("sg13_lv_nmos", SINGLE, "K S VSS VSS"),
    "inverter_p": ("sg13_lv_pmos", SINGLE, "K S VDD VDD"),
    "kick": ("sg13_lv_pmos", SINGLE, "A K VDD VDD"),
}
RESISTORS = ("device", "unit_w_um", "unit_l_um", "n1", "p", "n2", "r2_own", "r2_shared", "n4")
STRAP = "E"
DESIGN = "designs/bandgap.sized.toml"
DRAWN = True

# The drawn cells, each instance's nets in its cell's port order. ngspice deals mismatch per instance in
# netlist order, so the cells whose unit counts follow k come last: the matched groups keep their draws when
# an HBT or a resistor unit is added.
SUBCELLS = (
    ("Xmirror", "quad_mirror", ("A", "B", "G", "IBIAS", "VREF", "VDD")),
    ("Xpair", "quad_pair", ("A", "B", "C", "D1", "T", "VSS")),
    ("Xload", "quad_load", ("C", "D1", "VDD")),
    ("Xtail", "quad_tail", ("G", "NS", "T", "VSS")),
    ("Xsecond", "second_stage", ("C", "G", "VDD")),
    ("Xfilter", "filter", ("VREF", "VSS")),
    ("Xmiller", "miller", ("G", "C")),
    ("Xstartup", "startup", ("A", "VDD", "VSS")),
    ("Xbias", "bias_string", ("VDD", "NS", "VSS")),
    ("Xres", "res_array", ("A", "B", "E", "VREF", "VSS")),
    ("Xarray", "hbt_array", ("A", "E", "VSS")),
)


# The floorplan: columns left to right, each a stack of rows from the bottom, each row's cells left to
# right. hbt_array sits over res_array so that Q2, on its bottom edge, faces E on res_array's top edge.
# The Miller capacitor (Metal5 and the top metals) lies over the filter, which is wired on Metal1 to Metal4.
FLOOR = ((("Xres",), ("Xarray",)),
         (("Xfilter",), ("Xpair", "Xmirror"), ("Xtail", "Xsecond", "Xload")),
         (("Xbias",), ("Xstartup",)))
OVER = {"Xmiller": "Xfilter"}
# Metal2 and Metal3 tracks across each channel
TRACKS = 16


def kit_name(record: dict) -> str:
    return record["design"]["kit"]


def read(path: str | Path) -> dict:
    path = Path(path)
    try:
        record = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such sized record (run `make size`)") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path}: not readable as TOML: {error}") from None
    for section in ("design", "resistors", "devices"):
        if not isinstance(record.get(section), dict):
            raise DesignError(f"{path}: no [{section}] section")
    design = record["design"]
    for key, kind in (("cell", str), ("kit", str), ("array", str), ("q1_units", int), ("q2_units", int), ("ratio", int)):
        _typed(path, "design", design, key, kind)
    resistors = record["resistors"]
    for key in RESISTORS:
        _typed(path, "resistors", resistors, key, str if key == "device" else float if key.startswith("unit") else int)
    if resistors["device"] != "rppd":
        raise DesignError(f"{path}: [resistors] device = {resistors['device']!r}: the reference's resistors are rppd units")
    for key in RESISTORS[3:]:
        least = 0 if key == "r2_shared" else 1
        if resistors[key] < least:
            raise DesignError(f"{path}: [resistors] {key} = {resistors[key]} is below {least}")
    if resistors["r2_own"] + 2 * resistors["r2_shared"] != resistors["n2"]:
        raise DesignError(f"{path}: [resistors] n2 = {resistors['n2']} is not r2_own + 2 r2_shared "
                          f"({resistors['r2_own']} + 2 x {resistors['r2_shared']})")
    devices = record["devices"]
    missing = [role for role in ROLES if role not in devices]
    unknown = [role for role in devices if role not in ROLES]
    if missing:
        raise DesignError(f"{path}: [devices] lacks {', '.join(missing)}")
    if unknown:
        raise DesignError(f"{path}: [devices] has unknown role(s) {', '.join(unknown)}")
    for role, (kind, keys, nets) in ROLES.items():
        row = devices[role]
        if not isinstance(row, dict):
            raise DesignError(f"{path}: devices.{role} is not a table")
        for key in keys:
            _typed(path, f"devices.{role}", row, key, str if key in ("kind", "nets") else float if key.endswith("_um") else int)
        if row["kind"] != kind:
            raise DesignError(f"{path}: devices.{role} kind = {row['kind']!r}, not {kind}")
        if row["nets"] != nets:
            raise DesignError(f"{path}: devices.{role} nets = {row['nets']!r}: the netlister wires {nets!r}")
        for key in keys:
            if key not in ("kind", "nets") and row[key] <= 0:
                raise DesignError(f"{path}: devices.{role} {key} = {row[key]} must be positive")
    if devices["mirror"]["count"] < 4:
        raise DesignError(f"{path}: devices.mirror count = {devices['mirror']['count']}: I1, I2, I3 and at least one IBIAS copy")
    for role, count in (("load", 2), ("pair", 2)):
        if devices[role]["count"] != count:
            raise DesignError(f"{path}: devices.{role} count = {devices[role]['count']}, not {count}")
    for role in ("second_p", "tail", "second_n", "second_diode", "filter"):
        if devices[role]["count"] != 1:
            raise DesignError(f"{path}: devices.{role} count = {devices[role]['count']}, not 1")
    if (devices["second_bias"]["w_um"], devices["second_bias"]["l_um"]) != (resistors["unit_w_um"], resistors["unit_l_um"]):
        raise DesignError(f"{path}: devices.second_bias is not drawn in the core's rppd unit")
    if devices["q1"]["units"] != design["q1_units"] or devices["q2"]["units"] != design["q2_units"]:
        raise DesignError(f"{path}: devices.q1 and q2 units disagree with [design] q1_units and q2_units")
    if design["q2_units"] != design["ratio"] * design["q1_units"]:
        raise DesignError(f"{path}: q2_units = {design['q2_units']} is not ratio x q1_units ({design['ratio']} x {design['q1_units']})")
    array = read_design(design["array"], ARRAY_SCHEMA)
    check_array(array, design["array"])
    if array["m"] ** 2 != design["q1_units"] or array["ratio"] != design["ratio"]:
        raise DesignError(f"{path}: {design['array']} draws {array['m'] ** 2} Q1 units at ratio {array['ratio']}, "
                          f"the sizing {design['q1_units']} at ratio {design['ratio']}")
    return record


# a cell's design input and the sized record that it names, of the same kit
def read_input(path, schema: dict) -> tuple[dict, dict]:
    design = read_design(path, schema)
    record = read(design["sized"])
    if record["design"]["kit"] != design["kit"]:
        raise DesignError(f"{path}: kit {design['kit']!r}, but {design['sized']} is sized for {record['design']['kit']!r}")
    return design, record


def _typed(path, section: str, table: dict, key: str, kind) -> None:
    if key not in table:
        raise DesignError(f"{path}: [{section}] lacks {key}")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        table[key] = value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise DesignError(f"{path}: [{section}] {key} = {value!r} is not {'an integer' if kind is int else 'a ' + kind.__name__}")


def _um(value: float) -> str:
    return f"{value:g}u"


def _mos(row: dict) -> tuple:
    return (("w", _um(row["w_um"])), ("l", _um(row["l_um"])), ("ng", 1))


def unit_params(res: dict) -> tuple:
    return (("w", _um(res["unit_w_um"])), ("l", _um(res["unit_l_um"])), ("b", 0))


# (prefix, role, start, end, units); res_array draws the same strings
def strings(res: dict) -> list[tuple[str, str, str, str, int]]:
    middle = "J" if res["r2_shared"] else "VREF"
    found = [(f"R1S{s}", "r1", "B", STRAP, res["n1"]) for s in range(res["p"])]
    found += [("R2", "r2", "A", middle, res["r2_own"]), ("R3", "r3", "B", middle, res["r2_own"])]
    if res["r2_shared"]:
        found.append(("RJ", "shared", "J", "VREF", res["r2_shared"]))
    found.append(("R4", "r4", "VREF", "VSS", res["n4"]))
    return found


def string_units(prefix: str, start: str, end: str, count: int) -> list[tuple[str, str, str]]:
    nodes = [start] + [f"{prefix}_{j}" for j in range(1, count)] + [end]
    return [(f"X{prefix}_{j}", nodes[j], nodes[j + 1]) for j in range(count)]


# every device of the reference at its top, in the sizing's atoms; each drawn cell takes its own from here
def flat(record: dict, kit: kits.Kit | None = None, path="design") -> Placement:
    design, res, dev = record["design"], record["resistors"], record["devices"]
    units: list[Unit] = []

    def add(name, role, model, params, *nets):
        units.append(Unit(name, role, model, params, 0, 0, 0, 0, tuple(nets)))

    def atoms(prefix, role, nets):
        row = dev[role]
        for j in range(row["atoms"]):
            add(f"X{prefix}_{j}", role, row["kind"], _mos(row), *nets)

    # core
    add("Xarray", "array", "hbt_array", (), "A", "E", "VSS")
    unit = unit_params(res)

    def string(prefix, role, start, end, count):
        for name, a, b in string_units(prefix, start, end, count):
            add(name, role, "rppd", unit, a, b, "VSS")

    for found in strings(res):
        string(*found)

    # mirrors
    for name, out in MIRRORS:
        atoms(f"M{name}", "mirror", (out, "G", "VDD", "VDD"))
    for copy in range(dev["mirror"]["count"] - len(MIRRORS)):
        atoms(f"MIB{copy}", "mirror", ("IBIAS", "G", "VDD", "VDD"))

    # amplifier
    atoms("MLD", "load", ("D1", "D1", "VDD", "VDD"))
    atoms("MLC", "load", ("C", "D1", "VDD", "VDD"))
    atoms("MPA", "pair", ("D1", "A", "T", "VSS"))
    atoms("MPB", "pair", ("C", "B", "T", "VSS"))
    atoms("MT", "tail", ("T", "NS", "VSS", "VSS"))
    atoms("MSP", "second_p", ("G", "C", "VDD", "VDD"))
    atoms("MSN", "second_n", ("G", "NS", "VSS", "VSS"))
    atoms("MSD", "second_diode", ("NS", "NS", "VSS", "VSS"))
    bias = dev["second_bias"]
    string("RS", "second_bias", "VDD", "NS", bias["units"])
    # top plate on G: with it on C, ngspice finds no operating point at -40 C (the plate's 55 mOhm)
    cap = dev["miller"]
    for j in range(cap["units"]):
        add(f"XCC_{j}", "miller", "cap_cmim", (("w", _um(cap["w_um"])), ("l", _um(cap["l_um"]))), "G", "C")

    # filter
    atoms("MCF", "filter", ("VSS", "VREF", "VSS", "VSS"))

    # start-up
    for j in range(dev["sense"]["units"]):
        add(f"XQS_{j}", "sense", "npn13G2", (("Nx", 1),), "S", "A", "VSS", "VSS")
    pull = dev["pull_up"]
    nodes = ["VDD"] + [f"P_{j}" for j in range(1, pull["stack"])] + ["S"]
    for j in range(pull["stack"]):
        add(f"XMPU_{j}", "pull_up", pull["kind"], _mos(pull), nodes[j + 1], "VSS", nodes[j], "VDD")
    for role, prefix, nets in (("inverter_n", "MKN", ("K", "S", "VSS", "VSS")), ("inverter_p", "MKP", ("K", "S", "VDD", "VDD")),
                               ("kick", "MKICK", ("A", "K", "VDD", "VDD"))):
        add(f"X{prefix}", role, dev[role]["kind"], _mos(dev[role]), *nets)

    summary = (f"{design['q1_units']} Q1 and {design['q2_units']} Q2 units in hbt_array; R1 {res['p']} strings of {res['n1']} rppd units "
               f"strapped at {STRAP}; R2 and R3 {res['r2_own']} own units each and {res['r2_shared']} shared; R4 {res['n4']} units; one instance an atom.")
    return Placement(design["cell"], design["kit"], PORTS, units, [], [], [], design=dict(design), summary=summary)


# the channel between two cells: TRACKS at the kit's Metal2 pitch, and a space on each side
def channel(kit: kits.Kit) -> int:
    width, space = nm(kit.rule("Mn_a")), nm(kit.rule("Mn_b"))
    return snap(TRACKS * (width + space) + space, nm(kit.rule("grid")) * 2)


# each drawn cell placed by its own placer from the design input beside the sized record
def subcells(kit: kits.Kit, path) -> dict:
    import importlib
    from ..cli import CELLS
    folder = Path(path).parent
    found = {}
    for _, cell, _ in SUBCELLS:
        module = importlib.import_module(CELLS[cell])
        source = folder / f"{cell}.toml"
        found[cell] = module.place(module.read(source), kit, str(source))
    return found


# lower-left corner of each instance, nm, from the cells' drawn extents
def floorplan(extents: dict[str, tuple[int, int, int, int]], gap: int) -> dict[str, tuple[int, int]]:
    cells = {name: cell for name, cell, _ in SUBCELLS}
    placed = [name for column in FLOOR for row in column for name in row]
    missing = sorted(set(cells) - set(placed) - set(OVER))
    if missing or len(placed) != len(set(placed)):
        raise DesignError(f"the floorplan places {', '.join(missing) or 'an instance twice'} wrongly")
    size = {name: (extents[cells[name]][2] - extents[cells[name]][0], extents[cells[name]][3] - extents[cells[name]][1]) for name in cells}
    corner, x = {}, 0
    for column in FLOOR:
        y = 0
        for row in column:
            left = x
            for name in row:
                corner[name] = (left - extents[cells[name]][0], y - extents[cells[name]][1])
                left += size[name][0] + gap
            y += max(size[name][1] for name in row) + gap
        x += max(sum(size[name][0] for name in row) + gap * (len(row) - 1) for row in column) + gap
    for name, under in OVER.items():
        left, bottom = corner[under][0] + extents[cells[under]][0], corner[under][1] + extents[cells[under]][1]
        corner[name] = (left + (size[under][0] - size[name][0]) // 2 - extents[cells[name]][0],
                        bottom + (size[under][1] - size[name][1]) // 2 - extents[cells[name]][1])
    return corner


# the schematic of drawn cells: no device at its top. With the kit, each instance takes its place on the floorplan.
def place(record: dict, kit: kits.Kit | None = None, path="design", floor: bool = DRAWN) -> Placement:
    design = record["design"]
    corner, cells = {}, {}
    if kit is not None and floor:
        from .. import tile
        cells = subcells(kit, path)
        extents = {}
        for cell, placement in cells.items():
            _, top = tile.layout(placement, kit)
            box = top.bbox()
            extents[cell] = (box.left, box.bottom, box.right, box.top)
        corner = floorplan(extents, channel(kit))
    units = [Unit(name, "cell", cell, (), 0, 0, *corner.get(name, (0, 0)), nets) for name, cell, nets in SUBCELLS]
    summary = f"{len(units)} drawn cells, {', '.join(cell for _, cell, _ in SUBCELLS)}; no device at the top."
    placement = Placement(design["cell"], design["kit"], PORTS, units, [], [], [], design={**design, "_cells": cells}, summary=summary)
    if cells:
        route.wire(placement, kit)
    return placement
