from __future__ import annotations

import math
from pathlib import Path

from .. import kit as kits
from . import Box, DesignError, Label, Placement, Unit, contact_row, extent, guard_ring, nm, read_design, snap, via

SCHEMA = {"cell": str, "kit": str, "device": str, "nx": int, "m": int, "ratio": int, "dummy_rings": int,
          "pitch_um": float, "ring_width_um": float}

NM = 1000
DESIGN = "designs/hbt_array.toml"
DRAWN = True


# The core is s*m units square, with N = s^2 - 1 (s = 3 for N = 8): Q1 is the centre m x m block.
def check(design: dict, path="design") -> int:
    if design["device"] != "npn13G2":
        raise DesignError(f"{path}: device {design['device']!r}: hbt_array places npn13G2 units only")
    if design["nx"] != 1:
        raise DesignError(f"{path}: nx = {design['nx']}: each unit is one npn13G2 with Nx = 1 (a separate mismatch draw a unit)")
    if design["m"] < 1:
        raise DesignError(f"{path}: m = {design['m']}: Q1 needs at least one unit (m >= 1)")
    if design["dummy_rings"] < 1:
        raise DesignError(f"{path}: dummy_rings = {design['dummy_rings']}: the array needs at least one ring of dummies")
    s = math.isqrt(design["ratio"] + 1)
    if design["ratio"] < 1 or s * s != design["ratio"] + 1 or s % 2 == 0:
        raise DesignError(f"{path}: ratio = {design['ratio']} does not fill the ring around Q1: N must be s^2 - 1 for an odd s "
                          "(8, 24, 48, ...), so that the N*k Q2 units fill an s*m x s*m core")
    for key in ("pitch_um", "ring_width_um"):
        if design[key] <= 0:
            raise DesignError(f"{path}: {key} = {design[key]} must be positive")
    return s


def place(design: dict, kit: kits.Kit, path="design") -> Placement:
    s = check(design, path)
    m, rings = design["m"], design["dummy_rings"]
    core, side = s * m, s * m + 2 * rings
    pitch = nm(design["pitch_um"])
    rule = lambda name: nm(kit.rule(name))  # noqa: E731
    params = (("Nx", design["nx"]),)
    shapes = {layer: [tuple(nm(v) for v in box) for box in boxes] for layer, boxes in kit.device_shapes("npn13G2", params).items()}
    active = extent(shapes, "Activ.drawing", "npn13G2")
    implant = extent(shapes, "pSD.drawing", "npn13G2")

    # pitch against act.b, m1.e for the units' Metal1 frames over their Activ, and psd.b
    for axis, (low, high) in enumerate(((active[0], active[2]), (active[1], active[3]))):
        if pitch - (high - low) < max(rule("Act_b"), rule("M1_e")):
            raise DesignError(f"{path}: pitch_um = {design['pitch_um']} leaves {(pitch - high + low) / NM:g} um of space between "
                              f"the units' Activ {'xy'[axis]}-wise, under Act.b ({kit.rule('Act_b'):g} um) or, between their "
                              f"Metal1 frames, M1.e ({kit.rule('M1_e'):g} um)")
    for axis, (low, high) in enumerate(((implant[0], implant[2]), (implant[1], implant[3]))):
        if 0 < pitch - (high - low) < rule("pSD_b"):
            raise DesignError(f"{path}: pitch_um = {design['pitch_um']} leaves a pSD gap under pSD.b ({kit.rule('pSD_b'):g} um)")
    width = nm(design["ring_width_um"])
    if width < rule("Cnt_a") + 2 * rule("Cnt_c"):
        raise DesignError(f"{path}: ring_width_um = {design['ring_width_um']} can't hold a contact inside Activ (Cnt.a + 2 Cnt.c)")

    pins = terminals(shapes)

    # q1 centre block, q2 around it, dummies outside
    units = []
    counters = {"Q1": 0, "Q2": 0, "dummy": 0}
    low, high = rings + (core - m) // 2, rings + (core - m) // 2 + m
    for row in range(side):
        for col in range(side):
            inside = rings <= col < rings + core and rings <= row < rings + core
            role = ("Q1" if low <= col < high and low <= row < high else "Q2") if inside else "dummy"
            net = {"Q1": "Q1", "Q2": "Q2", "dummy": "VSS"}[role]
            prefix = {"Q1": "XQ1_", "Q2": "XQ2_", "dummy": "XD_"}[role]
            name = f"{prefix}{counters[role]}"
            counters[role] += 1
            units.append(Unit(name, role, "npn13G2", params, col, row, col * pitch, row * pitch, (net, net, "VSS", "VSS")))

    placement = Placement(design["cell"], design["kit"], ("Q1", "Q2", "VSS"), units, [], [], [], design=dict(design),
                          summary=f"{m * m} Q1 units, {counters['Q2']} Q2 units and {counters['dummy']} dummies, one instance a unit, in placement order.")
    _wire_units(placement, pins, rule)
    _ring(placement, active, pitch, side, width, rule)
    _rails_and_buses(placement, pins, pitch, side, rule)
    _unit_ties(placement, kit, params, active, rule)
    placement.notes.append(f"k = {m * m} Q1 units, {counters['Q2']} Q2 units, {counters['dummy']} dummies; "
                           f"{side} x {side} field at {design['pitch_um']:g} um")
    return placement


def terminals(shapes):
    # base bar below the emitter, collector bar above
    bars = sorted(shapes.get("Metal1.pin", []), key=lambda box: box[1])
    if len(bars) != 2:
        raise kits.KitError(f"the kit's npn13G2 has {len(bars)} Metal1 pins, not the base and collector bars")
    emitter1 = [box for box in shapes.get("Metal1.drawing", []) if box[0] < 0 < box[2] and box[1] < 0 < box[3]]
    emitter2 = [box for box in shapes.get("Metal2.drawing", []) if box[0] < 0 < box[2] and box[1] < 0 < box[3]]
    if len(emitter1) != 1 or len(emitter2) != 1:
        raise kits.KitError("the kit's npn13G2 has no single emitter on Metal1 and Metal2 at its origin")
    base, collector = bars
    # The drawing boxes of the bars can be wider than their pins; take the drawn ones that hold each pin.
    drawn = shapes.get("Metal1.drawing", [])

    def holding(pin):
        found = [box for box in drawn if box[0] <= pin[0] and box[2] >= pin[2] and box[1] <= pin[1] and box[3] >= pin[3]]
        return min(found, key=lambda box: (box[2] - box[0]) * (box[3] - box[1])) if found else pin

    return {"base": holding(base), "collector": holding(collector), "emitter1": emitter1[0], "emitter2": emitter2[0]}


def _wire_units(placement, pins, rule):
    base, collector, e1, e2 = pins["base"], pins["collector"], pins["emitter1"], pins["emitter2"]
    strap_w = 300
    strap_right = min(base[2], collector[2]) - 25
    strap_left = strap_right - strap_w
    if strap_left - e1[2] < rule("M1_b"):
        raise kits.KitError("the npn13G2's bars leave no room for a base-collector strap beside the emitter")
    via1, via2 = rule("V1_a"), rule("Vn_a")
    track = 500  # Metal3 track centres at -500 (Q1) and +500 (Q2) nm from the unit's centre
    y1 = snap((collector[1] + collector[3]) // 2, rule("grid"))
    pad_bottom = y1 - via1 // 2 - rule("Vn_c")
    y2 = pad_bottom + (via1 + 2 * rule("Vn_c")) + rule("V1_b") + via2 // 2  # Via2 above Via1, no stack
    pad_top = y2 + via2 // 2 + rule("Vn_c1")
    pad_half = via1 // 2 + rule("Vn_c1")
    if pad_bottom - e2[3] < rule("Mn_e"):
        raise kits.KitError("the npn13G2's collector bar is too near its emitter Metal2 for a Via1 pad")
    for unit in placement.units:
        dx, dy = unit.x, unit.y
        net = unit.nets[0]

        # base-collector strap
        placement.wires.append(Box("Metal1.drawing", strap_left, base[1], strap_right, collector[3], net).moved(dx, dy))
        if unit.role == "dummy":
            # strap to emitter
            placement.wires.append(Box("Metal1.drawing", e1[2] - 50, -150, strap_left + 50, 150, "VSS").moved(dx, dy))
            continue

        # collector up to its metal3 track
        x = -track if unit.role == "Q1" else track
        placement.wires += [
            via("Via1.drawing", x, y1, via1, net).moved(dx, dy),
            Box("Metal2.drawing", x - pad_half, pad_bottom, x + pad_half, pad_top, net).moved(dx, dy),
            via("Via2.drawing", x, y2, via2, net).moved(dx, dy),
        ]
    placement.design["_track"] = track
    placement.design["_via2_y"] = y2


def _ring(placement, active, pitch, side, width, rule):
    # ptap ring at act.b from the outer units, or at m1.e where that is wider: the ring's and the units' Metal1
    # frames both lie over their Activ and are wider than M1_e_w
    gap = max(rule("Act_b"), rule("M1_e"))
    inner = (active[0] - gap, active[1] - gap, (side - 1) * pitch + active[2] + gap, (side - 1) * pitch + active[3] + gap)
    guard_ring(placement, inner, width, gap, rule)


def _rails_and_buses(placement, pins, pitch, side, rule):
    e2 = pins["emitter2"]
    ring = placement.design["_ring"]
    inner, outer, width = ring["inner"], ring["outer"], ring["width"]

    # emitter rails, metal2 to the ring
    half = min(500, (e2[3] - e2[1]) // 2)
    centre = snap((e2[1] + e2[3]) // 2, rule("grid"))
    placement.design["_rail"] = centre
    via1 = rule("V1_a")
    for row in range(side):
        y = row * pitch + centre
        placement.wires.append(Box("Metal2.drawing", outer[0], y - half, outer[2], y + half, "VSS"))
        for x in (outer[0] + width // 2, inner[2] + width // 2):
            for dy in (-(via1 + rule("V1_b")) // 2, (via1 + rule("V1_b")) // 2):
                placement.wires.append(via("Via1.drawing", x, y + dy, via1, "VSS"))

    # q1 and q2 tracks and buses
    track, y2 = placement.design["_track"], placement.design["_via2_y"]
    tw = 300
    bus_w, bus_gap = 1000, rule("Mn_e") + 260
    via2 = rule("Vn_a")
    top_bus = (outer[3] + bus_gap, outer[3] + bus_gap + bus_w)
    bottom_bus = (outer[1] - bus_gap - bus_w, outer[1] - bus_gap)
    columns = {}
    for unit in placement.units:
        if unit.role in ("Q1", "Q2"):
            columns.setdefault((unit.role, unit.col), []).append(unit)
    xs = {"Q1": [], "Q2": []}
    for (role, col), units in sorted(columns.items()):
        x = col * pitch + (-track if role == "Q1" else track)
        xs[role].append(x)
        if role == "Q1":
            start, stop = min(u.y for u in units) + y2 - via2 // 2 - rule("Vn_c1"), top_bus[1]
        else:
            start, stop = bottom_bus[0], max(u.y for u in units) + y2 + via2 // 2 + rule("Vn_c1")
        placement.wires.append(Box("Metal3.drawing", x - tw // 2, start, x + tw // 2, stop, role))
        bus = top_bus if role == "Q1" else bottom_bus
        for dy in (-(via2 + rule("Vn_b")) // 2, (via2 + rule("Vn_b")) // 2):
            placement.wires.append(via("Via2.drawing", x, (bus[0] + bus[1]) // 2 + dy, via2, role))
    for role, bus in (("Q1", top_bus), ("Q2", bottom_bus)):
        box = Box("Metal2.drawing", min(xs[role]) - tw // 2 - 200, bus[0], max(xs[role]) + tw // 2 + 200, bus[1], role)
        placement.wires.append(box)
        placement.labels.append(Label(role, "Metal2", box))
    side_box = Box("Metal1.drawing", outer[0], inner[1], inner[0], inner[3], "VSS")
    placement.labels.append(Label("VSS", "Metal1", side_box))


# The kit's npn13G2 draws a pSD Activ ring round each unit with no contact: it holds the substrate under the
# device but drains nothing, so LU.b would find the array's inner N+ far from any tie. Each ring is contacted,
# strapped on Metal1 and taken to the emitter rail (VSS) by Via1, and marked as the kit's ptap1.
def _unit_ties(placement, kit, params, active, rule):
    holes = [tuple(nm(v) for v in box) for box in kit.device_holes("npn13G2", "Activ.drawing", params)]
    if len(holes) != 1:
        raise kits.KitError(f"the kit's npn13G2 draws {len(holes)} holes in its Activ, not one substrate ring")
    inner = holes[0]
    sides = (inner[0] - active[0], inner[1] - active[1], active[2] - inner[2], active[3] - inner[3])
    size = rule("Cnt_a")
    if min(sides) < size + 2 * rule("Cnt_c"):
        raise kits.KitError(f"the npn13G2's substrate ring is {min(sides) / NM:g} um wide: no contact fits in it")
    row = lambda start, stop: contact_row(start, stop, rule)  # noqa: E731

    rail, via1 = placement.design["_rail"], rule("V1_a")
    frame = [(active[0], active[1], active[2], inner[1]), (active[0], inner[3], active[2], active[3]),
             (active[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], active[2], inner[3])]
    shapes = []
    for left, bottom, right, top in frame[:2]:
        y = (bottom + top) // 2 - size // 2
        shapes += [Box("Cont.drawing", x, y, x + size, y + size, "VSS") for x in row(left, right)]
    for left, bottom, right, top in frame[2:]:
        x = (left + right) // 2 - size // 2
        shapes += [Box("Cont.drawing", x, y, x + size, y + size, "VSS") for y in row(bottom + rule("Cnt_b"), top - rule("Cnt_b"))]
        shapes += [via("Via1.drawing", (left + right) // 2, rail + dy, via1, "VSS") for dy in (-(via1 + rule("V1_b")) // 2, (via1 + rule("V1_b")) // 2)]
    for layer in ("Metal1.drawing", "Substrate.drawing"):
        shapes += [Box(layer, *side, "VSS") for side in frame]
    ties = []
    for unit in placement.units:
        placement.wires += [shape.moved(unit.x, unit.y) for shape in shapes]
        placement.marks.append(("sub!", "TEXT.drawing", unit.x + (frame[2][0] + frame[2][2]) // 2, unit.y + (inner[1] + inner[3]) // 2))
        ties.append((active[0] + unit.x, active[1] + unit.y, active[2] + unit.x, active[3] + unit.y,
                     inner[0] + unit.x, inner[1] + unit.y, inner[2] + unit.x, inner[3] + unit.y))
    placement.design["_ties"] = ties


def kit_name(design: dict) -> str:
    return design["kit"]


def read(path: str | Path = DESIGN) -> dict:
    design = read_design(path, SCHEMA)
    check(design, path)
    return design


def load(path: str | Path = "designs/hbt_array.toml", kit: kits.Kit | None = None) -> Placement:
    design = read(path)
    return place(design, kit or kits.load(design["kit"]), path)
