from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit as kits
from . import Box, DesignError, Label, Placement, Unit, extent, guard_ring, nm, snap, via
from .bandgap import flat as place_reference, read_input
from .hbt_array import terminals
from .quad import MARGIN, PAD, TRACK, gate_contacts, kit_name, mos_atom  # noqa: F401

SCHEMA = {"cell": str, "kit": str, "sized": str, "stack_rows": int, "gap_um": float, "sense_pitch_um": float,
          "ring_width_um": float}
DESIGN = "designs/startup.toml"
DRAWN = True
PORTS = ("A", "VDD", "VSS")
ROLES = ("sense", "inverter_n", "inverter_p", "kick", "pull_up")
GROUP_GAP = 2000  # ptap ring to well ring, over NW.d from the well's edge


def read(path: str | Path = DESIGN) -> dict:
    design, record = read_input(path, SCHEMA)
    reference = place_reference(record)
    design["devices"] = {role: reference.by_role(role) for role in ROLES}
    check(design, path)
    return design


def check(design: dict, path="design") -> None:
    missing = [role for role in ROLES if not design["devices"].get(role)]
    if missing:
        raise DesignError(f"{path}: the reference has no {', '.join(missing)}")
    stack = len(design["devices"]["pull_up"])
    if not 1 <= design["stack_rows"] <= stack:
        raise DesignError(f"{path}: stack_rows = {design['stack_rows']} must be from 1 to the stack's {stack} devices")
    for key in ("gap_um", "sense_pitch_um", "ring_width_um"):
        if design[key] <= 0:
            raise DesignError(f"{path}: {key} = {design[key]} must be positive")


# a metal1 stem from a device terminal up or down to its net's metal2 track
@dataclass(frozen=True)
class Pin:
    net: str
    up: bool
    left: int
    right: int
    start: int
    x: int


@dataclass
class Row:
    pins: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    body: list = field(default_factory=list)  # left, bottom, right, top of each device
    implant: list = field(default_factory=list)
    units: list = field(default_factory=list)  # unit, x
    top: int = 0  # up tracks start above this
    bottom: int = 0  # down tracks start below this
    y: int = 0

    def lanes(self, up: bool) -> dict:
        return {net: k for k, net in enumerate(sorted({pin.net for pin in self.pins if pin.up == up}))}


def _mos(row: Row, unit: Unit, geometry, x: int, left: str, right: str, tied: set, rule) -> None:
    size, grid = rule("Cnt_a"), rule("grid")
    gate = unit.nets[1]
    row.shapes += [box.moved(x, 0) for box in gate_contacts(geometry, size, gate)]
    bar = geometry.bar
    centre = snap((bar[0] + bar[2]) // 2, grid) + x
    row.pins.append(Pin(gate, True, centre - PAD // 2, centre + PAD // 2, bar[1], centre))
    for strip, net in zip(geometry.strips, (left, right)):
        if net not in tied:
            middle = snap((strip[0] + strip[2]) // 2, grid) + x
            row.pins.append(Pin(net, False, strip[0] + x, strip[2] + x, strip[3], middle))
    active, poly, implant = geometry.active, geometry.poly, geometry.implant
    row.body.append((x + min(active[0], implant[0], poly[0]), min(implant[1], poly[1]),
                     x + max(active[2], implant[2], poly[2]), max(implant[3], geometry.poly_top, bar[3])))
    if unit.model.endswith("pmos"):
        row.implant.append((x + implant[0], implant[1], x + implant[2], implant[3]))
    row.top = max(row.top, geometry.poly_top)
    row.bottom = min(row.bottom, active[1])
    row.units.append((unit, x))


def place(design: dict, kit: kits.Kit, path="design") -> Placement:
    check(design, path)
    devices = design["devices"]
    rule = lambda name: nm(kit.rule(name))  # noqa: E731
    grid, gap = rule("grid"), nm(design["gap_um"])
    if gap < rule("Act_b"):
        raise DesignError(f"{path}: gap_um = {design['gap_um']} leaves the devices' Activ under Act.b ({kit.rule('Act_b'):g} um)")
    width = nm(design["ring_width_um"])
    if width < rule("Cnt_a") + 2 * rule("Cnt_c"):
        raise DesignError(f"{path}: ring_width_um = {design['ring_width_um']} can't hold a contact inside Activ (Cnt.a + 2 Cnt.c)")
    atoms = {}

    def geometry(unit):
        key = (unit.model, unit.params)
        if key not in atoms:
            atoms[key] = mos_atom(kit, unit.model, unit.params, path)
        return atoms[key]

    # sense units: collector up, base down, emitter on a metal2 rail to the ring
    sense = devices["sense"]
    params = sense[0].params
    shapes = {layer: [tuple(nm(v) for v in box) for box in boxes] for layer, boxes in kit.device_shapes("npn13G2", params).items()}
    npn_active = extent(shapes, "Activ.drawing", "npn13G2")
    pitch = nm(design["sense_pitch_um"])
    npn_implant = extent(shapes, "pSD.drawing", "npn13G2")
    if pitch - (npn_active[2] - npn_active[0]) < rule("Act_b"):
        raise DesignError(f"{path}: sense_pitch_um = {design['sense_pitch_um']} leaves the sense units' Activ under Act.b")
    if 0 < pitch - (npn_implant[2] - npn_implant[0]) < rule("pSD_b"):
        raise DesignError(f"{path}: sense_pitch_um = {design['sense_pitch_um']} leaves a pSD gap under pSD.b ({kit.rule('pSD_b'):g} um)")
    bars = terminals(shapes)
    body = tuple(f([box[k] for boxes in shapes.values() for box in boxes]) for k, f in ((0, min), (1, min), (2, max), (3, max)))
    bipolar = Row(top=bars["collector"][3], bottom=bars["base"][1])
    for k, unit in enumerate(sense):
        x = k * pitch - npn_active[0]
        collector, base, _, _ = unit.nets
        bipolar.pins += [Pin(collector, True, x - PAD // 2, x + PAD // 2, bars["collector"][1], x),
                         Pin(base, False, x - PAD // 2, x + PAD // 2, bars["base"][3], x)]
        bipolar.body.append((body[0] + x, body[1], body[2] + x, body[3]))
        bipolar.units.append((unit, x))

    # inverter pull-down
    inverter = Row()
    unit = devices["inverter_n"][0]
    _mos(inverter, unit, geometry(unit), 0, unit.nets[2], unit.nets[0], set(), rule)

    # inverter pull-up and kick side by side
    drivers, x = Row(), 0
    for role in ("inverter_p", "kick"):
        unit = devices[role][0]
        atom = geometry(unit)
        _mos(drivers, unit, atom, x - atom.active[0], unit.nets[2], unit.nets[0], set(), rule)
        x += atom.active[2] - atom.active[0] + gap

    # The pull-ups snake up in rows, so that each device's drain meets the next one's source: beside it on
    # metal1, or straight above at a row's end. The nodes between them get no track.
    stack = devices["pull_up"]
    per_row = math.ceil(len(stack) / design["stack_rows"])
    inner_nodes = {unit.nets[0] for unit in stack[:-1]}
    pulls = [Row() for _ in range((len(stack) + per_row - 1) // per_row)]
    atom = geometry(stack[0])
    step_x = atom.active[2] - atom.active[0] + gap
    spots = []
    for j, unit in enumerate(stack):
        r, p = divmod(j, per_row)
        col = p if r % 2 == 0 else per_row - 1 - p
        drain, source = unit.nets[0], unit.nets[2]
        left, right = (source, drain) if r % 2 == 0 else (drain, source)
        _mos(pulls[r], unit, geometry(unit), col * step_x - atom.active[0], left, right, inner_nodes, rule)
        spots.append((r, col))

    # rows up each group, tracks in the channels
    step = TRACK + rule("Mn_b") + 30
    # rings at Act.b from the devices, and the ptap ring's pSD at pSD.d from N+ Activ or pSD.b from the npn's pSD
    edge = max(rule("Act_b"), rule("pSD_c") + max(rule("pSD_d"), rule("pSD_b")))
    groups = [("ptap", "VSS", [bipolar, inverter]), ("ntap", "VDD", [drivers, *pulls])]
    level, rings, base = {}, [], 0
    for kind, net, rows in groups:
        y = None
        for row in rows:
            above, below = row.lanes(True), row.lanes(False)
            high = max([b[3] for b in row.body] + [row.top + MARGIN - 150 + (len(above) - 1) * step + TRACK // 2 + MARGIN] * bool(above))
            low = min([b[1] for b in row.body] + [row.bottom - MARGIN - (len(below) - 1) * step - TRACK // 2 - MARGIN] * bool(below))
            row.y = snap(base - low if y is None else y - low + MARGIN, grid)
            y = row.y + high
            for name, lane in above.items():
                level[(id(row), True, name)] = snap(row.y + row.top + MARGIN - 150 + lane * step, grid)
            for name, lane in below.items():
                level[(id(row), False, name)] = snap(row.y + row.bottom - MARGIN - lane * step, grid)
        left = min(b[0] for row in rows for b in row.body)
        right = max(b[2] for row in rows for b in row.body)
        inner = tuple(snap(v, grid) for v in (left - edge, base - edge, right + edge, y + edge))
        rings.append((kind, net, rows, inner))
        base = inner[3] + width + GROUP_GAP + width + edge

    units = [u for _, _, rows, _ in rings for row in rows for u, _ in row.units]
    order = {u.name: k for k, u in enumerate(u for role in ROLES for u in devices[role])}
    placed = {}
    for _, _, rows, _ in rings:
        for row in rows:
            for unit, x in row.units:
                placed[unit.name] = Unit(unit.name, unit.role, unit.model, unit.params, 0, 0, x, row.y, unit.nets)
    ordered = sorted(placed.values(), key=lambda u: order[u.name])
    summary = (f"{len(sense)} sense npn13G2 units, a stack of {len(stack)} pull-ups in {len(pulls)} rows, the inverter and the kick; "
               "one instance a device, no dummies.")
    placement = Placement(design["cell"], design["kit"], PORTS, ordered, [], [], [], design=dict(design), summary=summary)
    for kind, net, rows, inner in rings:
        guard_ring(placement, inner, width, edge, rule, net, kind)
        if kind == "ntap":
            outer = placement.design["_ring"]["outer"]
            grow = rule("NW_e")
            placement.ring.append(Box("NWell.drawing", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow, net))
    ring_boxes = {ring["net"]: ring for ring in placement.design["_rings"]}

    wires = placement.wires
    half, via1, via2 = TRACK // 2, rule("V1_a"), rule("Vn_a")
    for _, _, rows, _ in rings:
        for row in rows:
            wires += [box.moved(0, row.y) for box in row.shapes]
            if row.implant:
                # one implant a row, since the devices' own pSD would stand under pSD.b apart
                wires.append(Box("pSD.drawing", min(b[0] for b in row.implant), row.y + min(b[1] for b in row.implant),
                                 max(b[2] for b in row.implant), row.y + max(b[3] for b in row.implant)))

    # stems, and each track from its pins to its column or its ring
    spans: dict[tuple, list] = {}
    ring_of = {}
    for kind, net, rows, _ in rings:
        for row in rows:
            for pin in row.pins:
                key = (id(row), pin.up, pin.net)
                y, start = level[key], row.y + pin.start
                low, high = (start, y) if pin.up else (y, start)
                wires += [Box("Metal1.drawing", pin.left, low, pin.right, high, pin.net),
                          Box("Metal1.drawing", pin.x - PAD // 2, y - PAD // 2, pin.x + PAD // 2, y + PAD // 2, pin.net),
                          via("Via1.drawing", pin.x, y, via1, pin.net)]
                spans.setdefault(key, []).append(pin.x)
                ring_of[key] = net
    columns = sorted({key[2] for key in spans if key[2] != ring_of[key]}, key=lambda name: (name != "VSS", name))
    right_edge = max(ring["outer"][2] for ring in placement.design["_rings"])
    column_x = {name: right_edge + MARGIN + k * step for k, name in enumerate(columns)}
    for key, xs in spans.items():
        name, y = key[2], level[key]
        if name == ring_of[key]:
            ring = ring_boxes[name]
            ring_x = ring["inner"][2] + width // 2
            wires += [Box("Metal2.drawing", min(xs) - half, y - half, ring_x + PAD // 2, y + half, name),
                      via("Via1.drawing", ring_x, y, via1, name)]
        else:
            wires += [Box("Metal2.drawing", min(xs) - half, y - half, column_x[name] + half, y + half, name),
                      via("Via2.drawing", column_x[name], y, via2, name)]

    # a column of a ring's net taken to that ring's lower right corner
    straps = {}
    for name in columns:
        if name in ring_boxes:
            ring = ring_boxes[name]
            y = ring["outer"][1] + width // 2
            x = ring["inner"][2] + width // 2
            wires += [Box("Metal2.drawing", x - PAD // 2, y - half, column_x[name] + half, y + half, name),
                      via("Via1.drawing", x, y, via1, name), via("Via2.drawing", column_x[name], y, via2, name)]
            straps[name] = y
    top = max(ring["outer"][3] for ring in placement.design["_rings"]) + MARGIN + TRACK
    for name, x in column_x.items():
        ys = [level[key] for key in spans if key[2] == name] + ([straps[name]] if name in straps else [])
        high = top + 2 * TRACK if name in PORTS and name not in ring_boxes else max(ys) + half
        wires.append(Box("Metal3.drawing", x - half, min(ys) - half, x + half, high, name))
        if name in PORTS and name not in ring_boxes:
            placement.labels.append(Label(name, "Metal3", Box("Metal3.drawing", x - half, top, x + half, top + 2 * TRACK, name)))

    # emitter rail
    ring = ring_boxes["VSS"]
    inner, outer = ring["inner"], ring["outer"]
    emitter = bars["emitter2"]
    y = bipolar.y + snap((emitter[1] + emitter[3]) // 2, grid)
    rail = min(500, (emitter[3] - emitter[1]) // 2)
    wires.append(Box("Metal2.drawing", outer[0], y - rail, outer[2], y + rail, "VSS"))
    for x in (outer[0] + width // 2, inner[2] + width // 2):
        for dy in (-(via1 + rule("V1_b")) // 2, (via1 + rule("V1_b")) // 2):
            wires.append(via("Via1.drawing", x, y + dy, via1, "VSS"))

    # the stack's inner nodes
    strips = atom.strips
    for j in range(len(stack) - 1):
        (r0, c0), (r1, c1) = spots[j], spots[j + 1]
        if r0 == r1:
            low, high = sorted((c0, c1))
            left = low * step_x - atom.active[0] + strips[1][0]
            right = high * step_x - atom.active[0] + strips[0][2]
            wires.append(Box("Metal1.drawing", left, pulls[r0].y + strips[1][1], right, pulls[r0].y + strips[1][3], stack[j].nets[0]))
        else:
            strip = strips[1] if c0 == per_row - 1 and r0 % 2 == 0 else strips[0]
            x = c0 * step_x - atom.active[0]
            wires.append(Box("Metal1.drawing", x + strip[0], pulls[r0].y + strip[3], x + strip[2], pulls[r1].y + strip[1], stack[j].nets[0]))

    for name, ring in ring_boxes.items():
        inner, outer = ring["inner"], ring["outer"]
        placement.labels.append(Label(name, "Metal1", Box("Metal1.drawing", outer[0], inner[1], inner[0], inner[3], name)))
    bounds = [ring["outer"] for ring in placement.design["_rings"]]
    placement.notes.append(f"{len(units)} devices in {sum(len(rows) for _, _, rows, _ in rings)} rows; {len(level)} tracks; "
                           f"rings {', '.join(f'{(b[2] - b[0]) / 1000:g} x {(b[3] - b[1]) / 1000:g} um' for b in bounds)}")
    return placement


def load(path: str | Path = DESIGN, kit: kits.Kit | None = None) -> Placement:
    design = read(path)
    return place(design, kit or kits.load(design["kit"]), path)
