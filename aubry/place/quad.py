from __future__ import annotations

import string
from dataclasses import dataclass
from pathlib import Path

from .. import kit as kits
from . import Box, DesignError, Label, Placement, Unit, extent, guard_ring, nm, snap, via
from .bandgap import flat as place_reference, read_input

SCHEMA = {"cell": str, "kit": str, "sized": str, "devices": list, "pattern": list, "parts": int,
          "gap_um": float, "ring_width_um": float}
DRAWN = True
RINGS = {"sg13_lv_pmos": ("ntap", "VDD"), "sg13_lv_nmos": ("ptap", "VSS")}

TRACK = 300  # metal2 tracks, metal3 columns
MARGIN = 600  # first track from a row's activ or the ring
PAD = 290  # metal1 under a via1
CONTACT_GAP = 160  # gate contacts above the channel, over Cnt.e


def kit_name(design: dict) -> str:
    return design["kit"]


def read(path: str | Path) -> dict:
    design, record = read_input(path, SCHEMA)
    design["atoms"] = atoms(place_reference(record), design, path)
    check(design, path)
    return design


# the reference's atoms of each device, each split into parts of w/parts side by side
def atoms(reference: Placement, design: dict, path="design") -> dict[str, list[Unit]]:
    parts = design["parts"]
    if parts < 1:
        raise DesignError(f"{path}: parts = {parts} must be one or more")
    found = {}
    for device in design["devices"]:
        own = [u for u in reference.units if u.name.rsplit("_", 1)[0] == f"X{device}"]
        if not own:
            raise DesignError(f"{path}: the reference has no device {device}")
        split = []
        for unit in own:
            values = dict(unit.params)
            width = nm(float(values["w"].rstrip("u")))
            if width % (parts * 5):
                raise DesignError(f"{path}: {device} of w = {values['w']} does not split into {parts} parts on the 5 nm grid")
            params = tuple((key, f"{width // parts / 1000:g}u" if key == "w" else value) for key, value in unit.params)
            split += [Unit(f"X{device}_{len(split) + k}", device, unit.model, params, 0, 0, 0, 0, unit.nets) for k in range(parts)]
        found[device] = split
    return found


def check(design: dict, path="design") -> None:
    found = design["atoms"]
    kinds = {(u.model, u.params) for units in found.values() for u in units}
    if len(kinds) != 1:
        raise DesignError(f"{path}: the devices of a quad must share one atom, not {len(kinds)} kinds")
    model = next(iter(kinds))[0]
    if model not in RINGS:
        raise DesignError(f"{path}: {model} is no MOS that a quad draws ({', '.join(RINGS)})")
    letters = dict(zip(string.ascii_uppercase, design["devices"]))
    rows = design["pattern"]
    if not rows or any(not isinstance(row, str) or len(row) != len(rows[0]) for row in rows):
        raise DesignError(f"{path}: pattern must be rows of equal length")
    unknown = sorted({c for row in rows for c in row} - set(letters))
    if unknown:
        raise DesignError(f"{path}: pattern letter(s) {', '.join(unknown)} name no device")
    for letter, device in letters.items():
        count = sum(row.count(letter) for row in rows)
        if count != len(found[device]):
            raise DesignError(f"{path}: pattern places {count} atoms of {device} ({letter}), which has {len(found[device])}")
    # every device's centroid on the centre of the pattern, in units of the pitch
    centre = ((len(rows[0]) - 1) / 2, (len(rows) - 1) / 2)
    for letter, device in letters.items():
        spots = [(c, r) for r, row in enumerate(rows) for c, mark in enumerate(row) if mark == letter]
        x, y = (sum(s[0] for s in spots) / len(spots), sum(s[1] for s in spots) / len(spots))
        if abs(x - centre[0]) > 1e-9 or abs(y - centre[1]) > 1e-9:
            raise DesignError(f"{path}: pattern puts the centroid of {device} ({letter}) at column {x:g}, row {y:g}, "
                              f"off the centre {centre[0]:g}, {centre[1]:g}: no common centroid")
    for key in ("gap_um", "ring_width_um"):
        if design[key] <= 0:
            raise DesignError(f"{path}: {key} = {design[key]} must be positive")


@dataclass(frozen=True)
class Atom:
    active: tuple
    poly: tuple
    strips: list  # source and drain metal1, left and right
    implant: tuple
    cont_y: int
    poly_top: int
    bar: tuple
    cont_x: list


# one MOS atom of the kit's PCell, with gate contacts above its channel on a metal1 bar clear of the strips' tops
def mos_atom(kit: kits.Kit, model: str, params: tuple, path="design") -> Atom:
    rule = lambda name: nm(kit.rule(name))  # noqa: E731
    grid = rule("grid")
    shapes = {layer: [tuple(nm(v) for v in box) for box in boxes] for layer, boxes in kit.device_shapes(model, params).items()}
    active = extent(shapes, "Activ.drawing", model)
    poly = extent(shapes, "GatPoly.drawing", model)
    strips = sorted((b for b in shapes.get("Metal1.drawing", []) if b[1] <= active[1] and b[3] >= active[3]), key=lambda b: b[0])
    strips = [strips[0], strips[-1]] if len(strips) >= 2 and strips[0][0] != strips[-1][0] else []
    if not strips:
        raise kits.KitError(f"the kit's {model} draws no source and drain Metal1 across its channel")
    implant = extent(shapes, "pSD.drawing", model) if shapes.get("pSD.drawing") else active

    size, space = rule("Cnt_a"), rule("Cnt_b") + 40
    cont_y = active[3] + CONTACT_GAP
    if CONTACT_GAP < rule("Cnt_e"):
        raise kits.KitError("gate contacts under Cnt.e from the channel")
    poly_top = cont_y + size + rule("Cnt_d")
    bar = (strips[0][2] + rule("M1_b"), cont_y - 50, strips[1][0] - rule("M1_b"), cont_y + size + 50)
    span = (max(bar[0], poly[0] + rule("Cnt_d")), min(bar[2], poly[2] - rule("Cnt_d")))
    count = (span[1] - span[0] + space) // (size + space)
    if count < 1:
        raise DesignError(f"{path}: a gate of {(poly[2] - poly[0]) / 1000:g} um is too short for a contact")
    used = count * size + (count - 1) * space
    cont_x = [snap(span[0] + (span[1] - span[0] - used) // 2, grid) + k * (size + space) for k in range(count)]
    return Atom(active, poly, strips, implant, cont_y, poly_top, bar, cont_x)


# gate poly up to its contacts, the contacts, and the metal1 bar where the gate has a net
def gate_contacts(geometry: Atom, size: int, net: str | None) -> list[Box]:
    poly, active = geometry.poly, geometry.active
    found = [Box("GatPoly.drawing", poly[0], active[3], poly[2], geometry.poly_top)]
    found += [Box("Cont.drawing", x, geometry.cont_y, x + size, geometry.cont_y + size) for x in geometry.cont_x]
    if net is not None:
        found.append(Box("Metal1.drawing", *geometry.bar, net))
    return found


def _lanes(nets: list) -> dict:
    return {net: k for k, net in enumerate(sorted(set(nets)))}


def place(design: dict, kit: kits.Kit, path="design") -> Placement:
    check(design, path)
    found, rows = design["atoms"], design["pattern"]
    letters = dict(zip(string.ascii_uppercase, design["devices"]))
    first = next(iter(found.values()))[0]
    model, params = first.model, first.params
    ring_kind, ring_net = RINGS[model]
    rule = lambda name: nm(kit.rule(name))  # noqa: E731
    grid = rule("grid")
    geometry = mos_atom(kit, model, params, path)
    active, strips, implant, poly_top, bar = geometry.active, geometry.strips, geometry.implant, geometry.poly_top, geometry.bar
    size = rule("Cnt_a")

    gap = nm(design["gap_um"])
    pitch = active[2] - active[0] + gap
    centres = [snap((strip[0] + strip[2]) // 2, grid) for strip in strips]
    if gap < rule("Act_b") or pitch + centres[0] - centres[1] - PAD < rule("M1_b"):
        raise DesignError(f"{path}: gap_um = {design['gap_um']} leaves the atoms' Activ under Act.b or their via pads under M1.b")
    width = nm(design["ring_width_um"])
    if width < rule("Cnt_a") + 2 * rule("Cnt_c"):
        raise DesignError(f"{path}: ring_width_um = {design['ring_width_um']} can't hold a contact inside Activ (Cnt.a + 2 Cnt.c)")

    # atoms in the pattern, dummies at both ends of each row
    columns = len(rows[0]) + 2
    queue = {device: list(units) for device, units in found.items()}
    units, dummies = [], 0
    for r, row in enumerate(rows):
        for c in range(columns):
            if 0 < c < columns - 1:
                atom = queue[letters[row[c - 1]]].pop(0)
                units.append(Unit(atom.name, atom.role, model, params, c, r, 0, 0, atom.nets))
            else:
                units.append(Unit(f"XMD_{dummies}", "dummy", model, params, c, r, 0, 0, (ring_net,) * 4))
                dummies += 1

    # tracks: source and drain below each row, gates above
    step = TRACK + rule("Mn_b") + 30
    below = [_lanes([n for u in units if u.row == r and u.role != "dummy" for n in (u.nets[0], u.nets[2])]) for r in range(len(rows))]
    above = [_lanes([u.nets[1] for u in units if u.row == r and u.role != "dummy"]) for r in range(len(rows))]
    row_y = [0]
    for r in range(1, len(rows)):
        row_y.append(row_y[-1] + poly_top + 2 * MARGIN - 150 - active[1] + (len(above[r - 1]) + len(below[r]) - 1) * step + step)
    level = {}
    for r in range(len(rows)):
        for net, lane in below[r].items():
            level[("sd", r, net)] = snap(row_y[r] + active[1] - MARGIN - lane * step, grid)
        for net, lane in above[r].items():
            level[("gate", r, net)] = snap(row_y[r] + poly_top + MARGIN - 150 + lane * step, grid)

    # ring at its rule from the end atoms: Act.b, and pSD.d1 from their pSD in a well or pSD.d from the
    # ring's own pSD outside one
    edge = max(rule("Act_b"), active[0] - implant[0] + rule("pSD_d1") if ring_kind == "ntap" else rule("pSD_c") + rule("pSD_d"))
    inner = (active[0] - edge, min(level.values()) - TRACK // 2 - MARGIN,
             (columns - 1) * pitch + active[2] + edge, max(level.values()) + TRACK // 2 + MARGIN)
    inner = tuple(snap(v, grid) for v in inner)
    placed = [Unit(u.name, u.role, u.model, u.params, u.col, u.row, u.col * pitch, row_y[u.row], u.nets) for u in units]
    summary = (f"{', '.join(f'{d} {len(found[d])}' for d in design['devices'])} atoms of {model} "
               f"{dict(params)['w']}/{dict(params)['l']} in a common centroid of {len(rows)} row(s); {dummies} dummies; "
               "one instance an atom, rows in order.")
    ports = tuple(sorted({n for u in placed if u.role != "dummy" for n in u.nets} - {ring_net})) + (ring_net,)
    placement = Placement(design["cell"], design["kit"], ports, placed, [], [], [], design=dict(design), summary=summary)
    guard_ring(placement, inner, width, edge, rule, ring_net, ring_kind)
    outer = placement.design["_ring"]["outer"]

    wires = placement.wires
    half, via1, via2 = TRACK // 2, rule("V1_a"), rule("Vn_a")
    spans: dict[tuple, list] = {}
    for unit in placed:
        dx, dy = unit.x, unit.y
        drain, gate, source = unit.nets[0], unit.nets[1], unit.nets[2]
        wires += [box.moved(dx, dy) for box in gate_contacts(geometry, size, None if unit.role == "dummy" else gate)]
        if unit.role == "dummy":
            wires += _dummy(unit, strips, bar, inner, width, ring_net)
            continue
        x = snap((bar[0] + bar[2]) // 2, grid)
        y = level[("gate", unit.row, gate)] - dy
        wires += [Box("Metal1.drawing", x - PAD // 2, bar[1], x + PAD // 2, y + PAD // 2, gate).moved(dx, dy),
                  via("Via1.drawing", x, y, via1, gate).moved(dx, dy)]
        spans.setdefault(("gate", unit.row, gate), []).append(x + dx)
        # source left, drain right, down to their tracks
        for strip, x, net in ((strips[0], centres[0], source), (strips[1], centres[1], drain)):
            y = level[("sd", unit.row, net)] - dy
            wires += [Box("Metal1.drawing", strip[0], y + PAD // 2, strip[2], strip[3], net).moved(dx, dy),
                      Box("Metal1.drawing", x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2, net).moved(dx, dy),
                      via("Via1.drawing", x, y, via1, net).moved(dx, dy)]
            spans.setdefault(("sd", unit.row, net), []).append(x + dx)

    # columns right of the ring, one a net but the ring's
    nets = sorted({key[2] for key in spans} - {ring_net})
    column_x = {net: outer[2] + MARGIN + k * step for k, net in enumerate(nets)}
    ring_x = inner[2] + width // 2
    for key, xs in spans.items():
        net, y = key[2], level[key]
        right = ring_x + PAD // 2 if net == ring_net else column_x[net] + half
        wires.append(Box("Metal2.drawing", min(xs) - half, y - half, right, y + half, net))
        if net == ring_net:
            wires.append(via("Via1.drawing", ring_x, y, via1, net))
        else:
            wires.append(via("Via2.drawing", column_x[net], y, via2, net))
    top = outer[3] + MARGIN + TRACK
    for net, x in column_x.items():
        ys = [level[key] for key in spans if key[2] == net]
        wires.append(Box("Metal3.drawing", x - half, min(ys) - half, x + half, top + 2 * TRACK, net))
        placement.labels.append(Label(net, "Metal3", Box("Metal3.drawing", x - half, top, x + half, top + 2 * TRACK, net)))
    placement.labels.append(Label(ring_net, "Metal1", Box("Metal1.drawing", outer[0], inner[1], inner[0], inner[3], ring_net)))
    if ring_kind == "ntap":
        # one implant a row, since the atoms' own pSD would stand under pSD.b apart
        for y in row_y:
            wires.append(Box("pSD.drawing", implant[0], y + implant[1], (columns - 1) * pitch + implant[2], y + implant[3]))
        grow = rule("NW_e")
        placement.ring.append(Box("NWell.drawing", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow, ring_net))
    placement.notes.append(f"{len(placed) - dummies} atoms and {dummies} dummies in {len(rows)} row(s) of {columns} at "
                           f"{pitch / 1000:g} um; {sum(len(a) for a in above) + sum(len(b) for b in below)} tracks; "
                           f"ring {(outer[2] - outer[0]) / 1000:g} x {(outer[3] - outer[1]) / 1000:g} um")
    return placement


# source, drain and gate of an end dummy on metal1 into the ring beside it
def _dummy(unit, strips, bar, inner, width, net) -> list:
    dx, dy = unit.x, unit.y
    left = unit.col == 0
    foot = (-500, -200)
    ring_edge = inner[0] - width // 2 - dx if left else inner[2] + width // 2 - dx
    low, high = (ring_edge, strips[1][2]) if left else (strips[0][0], ring_edge)
    near = strips[0] if left else strips[1]
    shapes = [Box("Metal1.drawing", strip[0], foot[0], strip[2], strip[3], net) for strip in strips]
    shapes += [Box("Metal1.drawing", low, foot[0], high, foot[1], net),
               Box("Metal1.drawing", near[0], near[3], near[2], bar[3], net),
               Box("Metal1.drawing", min(near[0], bar[0]), bar[1], max(near[2], bar[2]), bar[3], net)]
    return [box.moved(dx, dy) for box in shapes]


def load(path: str | Path, kit: kits.Kit | None = None) -> Placement:
    design = read(path)
    return place(design, kit or kits.load(design["kit"]), path)
