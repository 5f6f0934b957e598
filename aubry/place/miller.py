from __future__ import annotations

from pathlib import Path

from .. import kit as kits
from . import Box, DesignError, Label, Placement, Unit, extent, nm, snap
from .bandgap import flat as place_reference, read_input
from .quad import kit_name  # noqa: F401

SCHEMA = {"cell": str, "kit": str, "sized": str, "columns": int, "gap_um": float, "vias": int}
DESIGN = "designs/miller.toml"
DRAWN = True
PORTS = ("G", "C")  # top plate first


def read(path: str | Path = DESIGN) -> dict:
    design, record = read_input(path, SCHEMA)
    design["units"] = place_reference(record).by_role("miller")
    check(design, path)
    return design


def check(design: dict, path="design") -> None:
    units = design["units"]
    if not units:
        raise DesignError(f"{path}: the reference has no Miller capacitor units")
    if any(unit.nets != PORTS for unit in units):
        raise DesignError(f"{path}: a Miller unit is not wired top plate to {PORTS[0]}, bottom plate to {PORTS[1]}")
    columns = design["columns"]
    if columns < 1 or len(units) % columns:
        raise DesignError(f"{path}: columns = {columns} does not divide the {len(units)} units into full rows")
    if design["gap_um"] <= 0 or design["vias"] < 1:
        raise DesignError(f"{path}: gap_um must be positive and vias one or more")


# cap_cmim units with their Metal5 bottom plates merged into one sheet on C, and a TopMetal2 mesh joining
# the TopMetal1 top plates on G through TopVia2; nothing below Metal5, so the cell may stand over another.
def place(design: dict, kit: kits.Kit, path="design") -> Placement:
    check(design, path)
    units, columns = design["units"], design["columns"]
    rows = len(units) // columns
    params = units[0].params
    rule = lambda name: nm(kit.rule(name))  # noqa: E731
    grid = rule("grid")
    shapes = {layer: [tuple(nm(v) for v in box) for box in boxes] for layer, boxes in kit.device_shapes("cap_cmim", params).items()}
    mim = extent(shapes, "MIM.drawing", "cap_cmim")
    plate = extent(shapes, "TopMetal1.drawing", "cap_cmim")
    sheet = extent(shapes, "Metal5.drawing", "cap_cmim")

    gap = nm(design["gap_um"])
    # MIM.b between MIMs, TM1.b between top plates, MIM.e from a top plate to the next MIM
    spaces = (("MIM.b", gap, rule("Mim_b")), ("TM1.b", gap + (mim[2] - plate[2]) + (plate[0] - mim[0]), rule("TM1_b")),
              ("MIM.e", gap + mim[2] - plate[2], rule("Mim_e")))
    for name, found, least in spaces:
        if found < least:
            raise DesignError(f"{path}: gap_um = {design['gap_um']} leaves {found / 1000:g} um under {name} ({least / 1000:g} um)")
    pitch_x, pitch_y = mim[2] - mim[0] + gap, mim[3] - mim[1] + gap
    placed = [Unit(unit.name, unit.role, unit.model, unit.params, k % columns, k // columns,
                   (k % columns) * pitch_x, (k // columns) * pitch_y, unit.nets) for k, unit in enumerate(units)]
    summary = (f"{len(units)} cap_cmim units {dict(params)['w']} x {dict(params)['l']} from G (top plate) to C in {rows} row(s) "
               f"of {columns}; one instance a unit.")
    placement = Placement(design["cell"], design["kit"], PORTS, placed, [], [], [], design=dict(design), summary=summary)
    right, top = (columns - 1) * pitch_x + sheet[2], (rows - 1) * pitch_y + sheet[3]
    placement.wires.append(Box("Metal5.drawing", sheet[0], sheet[1], right, top, "C"))

    # topvia2 in a square on each top plate, and a topmetal2 mesh through them: a sheet would need slits (Slt.c)
    size, space, inside = rule("TV2_a"), rule("TV2_b"), max(rule("TV2_c"), rule("TV2_d"))
    span = (plate[0] + inside, plate[2] - inside)
    count = min(design["vias"], (span[1] - span[0] + space) // (size + space))
    if count < 1:
        raise DesignError(f"{path}: a top plate holds no TopVia2")
    step = (span[1] - span[0] - size) // max(count - 1, 1)
    offsets = [snap(span[0] + k * step, grid) for k in range(count)] if count > 1 else [snap((span[0] + span[1] - size) // 2, grid)]
    for unit in placed:
        for x in offsets:
            for y in offsets:
                placement.wires.append(Box("TopVia2.drawing", unit.x + x, unit.y + y, unit.x + x + size, unit.y + y + size, "G"))
    line = max(rule("TM2_a"), size + 2 * rule("TV2_d"))
    low = (plate[0], plate[1])
    high = ((columns - 1) * pitch_x + plate[2], (rows - 1) * pitch_y + plate[3])
    xs = _lines(sorted({unit.x + x for unit in placed for x in offsets}), size, line, rule("TM2_b"), grid)
    ys = _lines(sorted({unit.y + y for unit in placed for y in offsets}), size, line, rule("TM2_b"), grid)
    for low_x, high_x in xs:
        placement.wires.append(Box("TopMetal2.drawing", low_x, low[1], high_x, high[1], "G"))
    for low_y, high_y in ys:
        placement.wires.append(Box("TopMetal2.drawing", low[0], low_y, high[0], high_y, "G"))

    # ports on the edges: C on the bottom plate's rim left, G on the mesh's last line right
    rim = mim[0] - sheet[0]
    placement.labels.append(Label("C", "Metal5", Box("Metal5.drawing", sheet[0], sheet[1], sheet[0] + rim, top, "C")))
    placement.labels.append(Label("G", "TopMetal2", Box("TopMetal2.drawing", xs[-1][0], low[1], xs[-1][1], high[1], "G")))
    placement.notes.append(f"{len(placed)} units in {rows} row(s) of {columns} at {pitch_x / 1000:g} um; {count * count} TopVia2 a unit; "
                           f"Metal5 {(right - sheet[0]) / 1000:g} x {(top - sheet[1]) / 1000:g} um")
    return placement


# a line over each row of vias; lines under TM2.b apart become one
def _lines(starts: list, size: int, line: int, space: int, grid: int) -> list:
    found = []
    for start in starts:
        low = snap(start + (size - line) // 2, grid)
        if found and low - found[-1][1] < space:
            found[-1] = (found[-1][0], low + line)
        else:
            found.append((low, low + line))
    return found


def load(path: str | Path = DESIGN, kit: kits.Kit | None = None) -> Placement:
    design = read(path)
    return place(design, kit or kits.load(design["kit"]), path)
