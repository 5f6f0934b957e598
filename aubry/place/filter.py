from __future__ import annotations

from pathlib import Path

from .. import kit as kits
from . import Box, DesignError, Label, Placement, Unit, contact_row, guard_ring, nm, snap, via
from .bandgap import flat as place_reference, read_input
from .quad import MARGIN, TRACK, gate_contacts, kit_name, mos_atom  # noqa: F401

SCHEMA = {"cell": str, "kit": str, "sized": str, "columns": int, "row_gap_um": float, "tie_width_um": float,
          "ring_width_um": float}
DESIGN = "designs/filter.toml"
DRAWN = True
PORTS = ("VREF", "VSS")
NET = "VSS"  # sources, drains, bulk and the well
VIAS = 4  # via1 a gate bar


def read(path: str | Path = DESIGN) -> dict:
    design, record = read_input(path, SCHEMA)
    design["atoms"] = place_reference(record).by_role("filter")
    check(design, path)
    return design


def check(design: dict, path="design") -> None:
    atoms = design["atoms"]
    if not atoms:
        raise DesignError(f"{path}: the reference has no filter atoms")
    if any(unit.nets != (NET, "VREF", NET, NET) for unit in atoms):
        raise DesignError(f"{path}: a filter atom is not wired as a capacitor from VREF to {NET}")
    columns = design["columns"]
    if columns < 1 or len(atoms) % columns:
        raise DesignError(f"{path}: columns = {columns} does not divide the {len(atoms)} atoms into full rows")
    for key in ("row_gap_um", "tie_width_um", "ring_width_um"):
        if design[key] <= 0:
            raise DesignError(f"{path}: {key} = {design[key]} must be positive")


# Atoms in full rows in one NWell on VSS, a well ring around them and an n-tie between each two columns:
# LU.a asks every P+ Activ in an NWell within 20 um of an n-tie, and an atom is 20 um on a side.
def place(design: dict, kit: kits.Kit, path="design") -> Placement:
    check(design, path)
    atoms, columns = design["atoms"], design["columns"]
    rows = len(atoms) // columns
    model, params = atoms[0].model, atoms[0].params
    rule = lambda name: nm(kit.rule(name))  # noqa: E731
    grid, size = rule("grid"), rule("Cnt_a")
    geometry = mos_atom(kit, model, params, path)
    active, poly, strips, implant, bar = geometry.active, geometry.poly, geometry.strips, geometry.implant, geometry.bar

    tie = nm(design["tie_width_um"])
    width = nm(design["ring_width_um"])
    for key, value in (("tie_width_um", tie), ("ring_width_um", width)):
        if value < size + 2 * rule("Cnt_c"):
            raise DesignError(f"{path}: {key} = {design[key]} can't hold a contact inside Activ (Cnt.a + 2 Cnt.c)")
    # tie Activ at Act.b from the atoms' Activ and pSD.d1 from their pSD
    edge = snap(max(rule("Act_b"), active[0] - implant[0] + rule("pSD_d1")) + grid - 1, grid)
    pitch_x = active[2] - active[0] + 2 * edge + tie
    pitch_y = geometry.poly_top - active[1] + nm(design["row_gap_um"])
    least = max(geometry.poly_top + rule("Gat_b") - poly[1], bar[3] + rule("M1_e") - min(s[1] for s in strips),
                geometry.poly_top + rule("Gat_d") - active[1])
    if pitch_y < least:
        raise DesignError(f"{path}: row_gap_um = {design['row_gap_um']} puts the next row's gate or metal1 under Gat.b or M1.e "
                          f"from a gate's contacts (least {(least - geometry.poly_top + active[1]) / 1000:g} um)")

    placed = [Unit(unit.name, unit.role, model, params, k % columns, k // columns,
                   (k % columns) * pitch_x, (k // columns) * pitch_y, unit.nets) for k, unit in enumerate(atoms)]
    top_row = (rows - 1) * pitch_y
    # the ring clears the top gate bars by M1.e, the space beside a wide line
    inner = (active[0] - edge, min(active[1] - edge, implant[1] - rule("pSD_d1"), poly[1] - rule("Gat_d")),
             (columns - 1) * pitch_x + active[2] + edge,
             top_row + max(bar[3] + rule("M1_e"), geometry.poly_top + rule("Gat_d"), implant[3] + rule("pSD_d1")))
    inner = tuple(snap(v, grid) for v in inner)
    summary = (f"{len(atoms)} atoms of {model} {dict(params)['w']}/{dict(params)['l']} from VREF to {NET} in {rows} rows of "
               f"{columns}; no dummies; one instance an atom, rows in order.")
    placement = Placement(design["cell"], design["kit"], PORTS, placed, [], [], [], design=dict(design), summary=summary)
    guard_ring(placement, inner, width, edge, rule, NET, "ntap")
    outer = placement.design["_ring"]["outer"]
    wires = placement.wires

    # n-ties between columns, apart from the ring's Activ so that its hole holds every atom
    ties = [c * pitch_x + active[2] + edge for c in range(columns - 1)]
    low, high = inner[1] + rule("Act_b"), inner[3] - rule("Act_b")
    for x in ties:
        wires += [Box("Activ.drawing", x, low, x + tie, high, NET), Box("Metal1.drawing", x, inner[1] - width // 2, x + tie, inner[3] + width // 2, NET)]
        middle = snap(x + (tie - size) // 2, grid)
        wires += [Box("Cont.drawing", middle, y, middle + size, y + size, NET) for y in contact_row(low, high, rule)]

    # sources and drains on metal1 to the tie or the ring beside them
    sides = [inner[0] - width // 2] + ties + [None]
    for r in range(rows):
        y = r * pitch_y
        bottom, top = min(s[1] for s in strips) + y, max(s[3] for s in strips) + y
        for c in range(columns + 1):
            left = (c - 1) * pitch_x + strips[1][0] if c else inner[0] - width // 2
            right = c * pitch_x + strips[0][2] if c < columns else inner[2] + width // 2
            wires.append(Box("Metal1.drawing", left, bottom, right, top, NET))

    # gates: the bar of each atom, via1 onto a metal2 track a row, and a metal2 spine right of the ring
    half, via1 = TRACK // 2, rule("V1_a")
    track_y = snap((bar[1] + bar[3]) // 2, grid)
    spine = snap(outer[2] + MARGIN + half, grid)
    step = (bar[2] - bar[0]) // VIAS
    for unit in placed:
        wires += [box.moved(unit.x, unit.y) for box in gate_contacts(geometry, size, "VREF")]
        for k in range(VIAS):
            wires.append(via("Via1.drawing", snap(bar[0] + step // 2 + k * step, grid), track_y, via1, "VREF").moved(unit.x, unit.y))
    for r in range(rows):
        y = r * pitch_y + track_y
        wires.append(Box("Metal2.drawing", bar[0], y - half, spine + half, y + half, "VREF"))
    label_top = outer[3] + MARGIN + 2 * TRACK
    wires.append(Box("Metal2.drawing", spine - half, track_y - half, spine + half, label_top, "VREF"))
    placement.labels.append(Label("VREF", "Metal2", Box("Metal2.drawing", spine - half, outer[3] + MARGIN, spine + half, label_top, "VREF")))
    placement.labels.append(Label(NET, "Metal1", Box("Metal1.drawing", outer[0], inner[1], inner[0], inner[3], NET)))

    # one implant a column, the rows' own pSD standing apart under pSD.b; one NWell over all
    for c in range(columns):
        x = c * pitch_x
        wires.append(Box("pSD.drawing", x + implant[0], implant[1], x + implant[2], top_row + implant[3]))
    grow = rule("NW_e")
    placement.ring.append(Box("NWell.drawing", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow, NET))
    placement.notes.append(f"{len(placed)} atoms in {rows} rows of {columns} at {pitch_x / 1000:g} x {pitch_y / 1000:g} um; "
                           f"{len(ties)} n-ties; ring {(outer[2] - outer[0]) / 1000:g} x {(outer[3] - outer[1]) / 1000:g} um")
    return placement


def load(path: str | Path = DESIGN, kit: kits.Kit | None = None) -> Placement:
    design = read(path)
    return place(design, kit or kits.load(design["kit"]), path)
