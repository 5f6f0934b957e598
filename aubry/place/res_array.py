from __future__ import annotations

from pathlib import Path

from .. import kit as kits
from . import Box, DesignError, Label, Placement, Unit, extent, guard_ring, nm, via
from .bandgap import STRAP, read_input, string_units, strings, unit_params

SCHEMA = {"cell": str, "kit": str, "sized": str, "rows": int, "pitch_um": float, "ring_width_um": float}
DESIGN = "designs/res_array.toml"
DRAWN = True
PORTS = ("A", "B", "E", "VREF", "VSS")
SUBSTRATE = "VSS"

TRACK = 300  # metal2 stubs and columns, metal3 tracks
MARGIN = 600  # first track from the row's blocks or the ring


def kit_name(design: dict) -> str:
    return design["kit"]


def read(path: str | Path = DESIGN) -> dict:
    design, record = read_input(path, SCHEMA)
    design["resistors"] = dict(record["resistors"])
    check(design, path)
    return design


def check(design: dict, path="design", found: list | None = None) -> None:
    if design["rows"] < 1:
        raise DesignError(f"{path}: rows = {design['rows']}: the array needs at least one row")
    for key in ("pitch_um", "ring_width_um"):
        if design[key] <= 0:
            raise DesignError(f"{path}: {key} = {design[key]} must be positive")
    longest = max(string[4] for string in (found or strings(design["resistors"])))
    if design["rows"] > longest:
        raise DesignError(f"{path}: rows = {design['rows']} is more than the longest string's {longest} units")


# Units of each string in each row: even shares, the odd ones to the row that has fewest so far. A string
# as long as the one before it takes its shares, so that R2 and R3 sit alike.
def split(found: list, rows: int) -> list[list[int]]:
    totals, shares = [0] * rows, []
    for k, (*_, units) in enumerate(found):
        share = [units // rows] * rows
        if k and found[k - 1][-1] == units:
            share = list(shares[-1])
        else:
            for row in sorted(range(rows), key=lambda r: (totals[r], r))[: units % rows]:
                share[row] += 1
        totals = [t + s for t, s in zip(totals, share)]
        shares.append(share)
    return shares


# Each resistor (a group of strings of one role) spread evenly along the row, its strings in turn; odd
# rows mirrored.
def interleave(shares: list[list[int]], row: int, groups: list | None = None) -> list[int]:
    groups = groups if groups is not None else list(range(len(shares)))
    slots = []
    for rank, group in enumerate(dict.fromkeys(groups)):
        members = [s for s in range(len(shares)) if groups[s] == group]
        left, turn = {s: shares[s][row] for s in members}, []
        while any(left.values()):
            for s in members:
                if left[s]:
                    turn.append(s)
                    left[s] -= 1
        slots += [((k + 0.5) / len(turn), rank, s) for k, s in enumerate(turn)]
    order = [s for *_, s in sorted(slots)]
    return order[::-1] if row % 2 else order


# a string runs left to right in even rows and back in odd ones; each new row starts at the bottom
def arrange(found: list, rows: int, params: tuple) -> tuple[list, list, int]:
    shares = split(found, rows)
    orders = [interleave(shares, row, [role for _, role, *_ in found]) for row in range(rows)]
    slots = max(len(order) for order in orders) + 2
    cols = [[[1 + k for k, s in enumerate(orders[row]) if s == index] for row in range(rows)] for index in range(len(found))]
    units, ends = [], []
    for index, (prefix, role, start, end, count) in enumerate(found):
        visits = [(row, col) for row in range(rows) for col in (cols[index][row] if row % 2 == 0 else cols[index][row][::-1])]
        side, last_row = 0, None
        for (name, a, b), (row, col) in zip(string_units(prefix, start, end, count), visits):
            if row != last_row:
                side, last_row = 0, row
            units.append(Unit(name, role, "rppd", params, col, row, 0, 0, (a, b, SUBSTRATE)))
            ends += [(a, row, side, col), (b, row, 1 - side, col)]
            side = 1 - side
    dummies = 0
    for row in range(rows):
        for col in [0] + list(range(len(orders[row]) + 1, slots)):
            units.append(Unit(f"XRD_{dummies}", "dummy", "rppd", params, col, row, 0, 0, ("VSS", "VSS", SUBSTRATE)))
            dummies += 1
    return units, ends, slots


# left edge: each net a span, packed into the fewest lanes
def lanes(spans: dict[str, tuple[int, int]], space: int) -> dict[str, int]:
    ends, found = [], {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        lane = next((k for k, end in enumerate(ends) if left >= end + space), None)
        if lane is None:
            lane = len(ends)
            ends.append(right)
        ends[lane] = right
        found[net] = lane
    return found


def place(design: dict, kit: kits.Kit, path="design") -> Placement:
    res = design["resistors"]
    placement = draw(design, kit, strings(res), PORTS, path)
    placement.summary = (f"R1 {res['p']} strings of {res['n1']} rppd units strapped at {STRAP}; R2 and R3 {res['r2_own']} own units "
                         f"each and {res['r2_shared']} shared; R4 {res['n4']} units; {len(placement.by_role('dummy'))} dummies; "
                         "one instance a unit, strings in order, then the dummies.")
    return placement


# strings of rppd units in rows, with a dummy at both ends of each row and a ptap ring
def draw(design: dict, kit: kits.Kit, found: list, ports: tuple, path="design") -> Placement:
    check(design, path, found)
    res, rows = design["resistors"], design["rows"]
    params = unit_params(res)
    shapes = {layer: [tuple(nm(v) for v in box) for box in boxes] for layer, boxes in kit.device_shapes("rppd", params).items()}
    rule = lambda name: nm(kit.rule(name))  # noqa: E731
    block = extent(shapes, "EXTBlock.drawing", "rppd")
    salblock = extent(shapes, "SalBlock.drawing", "rppd")
    heads = sorted(shapes.get("Metal1.drawing", []), key=lambda box: box[1])
    if len(heads) != 2:
        raise kits.KitError(f"the kit's rppd draws {len(heads)} Metal1 boxes, not its two heads")
    pitch = nm(design["pitch_um"])
    for name, (low, high), space in (("SalBlock", (salblock[0], salblock[2]), "Sal_b"), ("EXTBlock", (block[0], block[2]), "EXTB_b")):
        if pitch - (high - low) < rule(space):
            raise DesignError(f"{path}: pitch_um = {design['pitch_um']} leaves {(pitch - high + low) / 1000:g} um between the units' "
                              f"{name}, under {space.replace('_', '.')} ({kit.rule(space):g} um)")
    width = nm(design["ring_width_um"])
    if width < rule("Cnt_a") + 2 * rule("Cnt_c"):
        raise DesignError(f"{path}: ring_width_um = {design['ring_width_um']} can't hold a contact inside Activ (Cnt.a + 2 Cnt.c)")

    units, ends, slots = arrange(found, rows, params)
    dummies = len([u for u in units if u.role == "dummy"])

    # tracks by left edge, in each channel (row, side)
    centre = (heads[0][0] + heads[0][2]) // 2
    channels: dict[tuple, dict[str, list[int]]] = {}
    for net, row, side, col in ends:
        channels.setdefault((row, side), {}).setdefault(net, []).append(col * pitch + centre)
    seen: dict[str, set] = {}
    for key, nets in channels.items():
        for net in nets:
            seen.setdefault(net, set()).add(key)
    columns = ["VSS"] + sorted(net for net in seen if net != "VSS" and (net in ports or len(seen[net]) > 1))
    missing = [port for port in ports if port not in seen and port != SUBSTRATE]
    if missing:
        raise DesignError(f"{path}: no unit reaches port(s) {', '.join(missing)}")

    gap = rule("EXTB_c") + rule("pSD_c")  # ring pSD at EXTB.c from the units' EXTBlock
    field = (block[0], (slots - 1) * pitch + block[2])
    inner_x = (field[0] - gap, field[1] + gap)
    step = TRACK + rule("Mn_b") + 30  # track pitch, 30 nm over Mn.b
    column_x = {net: inner_x[1] + width + MARGIN + k * step for k, net in enumerate(columns)}
    pad = TRACK // 2
    spans = {key: {net: (min(xs) - pad, max(xs + [column_x.get(net, 0)]) + pad) for net, xs in nets.items()}
             for key, nets in channels.items()}
    tracks = {key: lanes(found, rule("Mn_b") + 30) for key, found in spans.items()}

    # rows and tracks upwards
    count = lambda key: 1 + max(tracks.get(key, {}).values(), default=-1)  # noqa: E731
    row_y = [0]
    for row in range(1, rows):
        below, above = count((row - 1, 1)), count((row, 0))
        band = 2 * MARGIN + (below + above - 1) * step if below + above else rule("EXTB_b")
        row_y.append(row_y[-1] + block[3] - block[1] + band)
    inner = (inner_x[0], row_y[0] + block[1] - gap, inner_x[1], row_y[-1] + block[3] + gap)
    outer = (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width)
    level = {}
    for (row, side), taken in tracks.items():
        for net, lane in taken.items():
            if side == 0 and row == 0:
                y = outer[1] - MARGIN - lane * step
            elif side == 0:
                y = row_y[row] + block[1] - MARGIN - lane * step
            elif row == rows - 1:
                y = outer[3] + MARGIN + lane * step
            else:
                y = row_y[row] + block[3] + MARGIN + lane * step
            level[(row, side, net)] = y

    placed = [Unit(u.name, u.role, u.model, u.params, u.col, u.row, u.col * pitch, row_y[u.row], u.nets) for u in units]
    placement = Placement(design["cell"], design["kit"], ports, placed, [], [], [], design=dict(design))
    guard_ring(placement, inner, width, gap, rule)

    half, via1, via2 = TRACK // 2, rule("V1_a"), rule("Vn_a")
    wires = placement.wires
    # head stubs
    for net, row, side, col in ends:
        x = col * pitch + centre
        head = heads[side]
        y_head = row_y[row] + (head[1] + head[3]) // 2
        y = level[(row, side, net)]
        low, high = sorted((y_head, y))
        wires += [via("Via1.drawing", x, y_head, via1, net), Box("Metal2.drawing", x - half, low - half, x + half, high + half, net),
                  via("Via2.drawing", x, y, via2, net)]
    # channel tracks
    for (row, side), found_spans in spans.items():
        for net, (left, right) in found_spans.items():
            y = level[(row, side, net)]
            wires.append(Box("Metal3.drawing", left, y - half, right, y + half, net))
            if net in column_x:
                wires.append(via("Via2.drawing", column_x[net], y, via2, net))
    # columns, ports at the top
    top = max([outer[3]] + list(level.values())) + MARGIN + TRACK
    ring_x = inner[2] + width // 2
    strap_y = row_y[0] + (block[1] + block[3]) // 2
    for net, x in column_x.items():
        ys = [y for (_, _, name), y in level.items() if name == net] + [strap_y] * (net == "VSS")
        if net in ports and net != "VSS":
            ys.append(top + 2 * TRACK)
        box = Box("Metal2.drawing", x - half, min(ys) - half, x + half, max(ys) + half, net)
        wires.append(box)
        if net in ports and net != "VSS":
            placement.labels.append(Label(net, "Metal2", Box("Metal2.drawing", x - half, top, x + half, top + 2 * TRACK, net)))
    # vss column to the ring's right side
    strap = 2 * via1 + rule("V1_b") + 2 * 50
    wires.append(Box("Metal2.drawing", ring_x - half, strap_y - strap // 2, column_x["VSS"] + half, strap_y + strap // 2, "VSS"))
    for dy in (-(via1 + rule("V1_b")) // 2, (via1 + rule("V1_b")) // 2):
        wires.append(via("Via1.drawing", ring_x, strap_y + dy, via1, "VSS"))
    # dummies to the ring
    for row in range(rows):
        right = min(u.col for u in placed if u.row == row and u.role == "dummy" and u.col > 0) * pitch
        for head in heads:
            y0, y1 = row_y[row] + head[1], row_y[row] + head[3]
            wires += [Box("Metal1.drawing", inner[0] - width // 2, y0, head[2], y1, "VSS"),
                      Box("Metal1.drawing", right + head[0], y0, inner[2] + width // 2, y1, "VSS")]
    placement.labels.append(Label("VSS", "Metal1", Box("Metal1.drawing", outer[0], inner[1], inner[0], inner[3], "VSS")))
    placement.notes.append(f"{len(placed) - dummies} units and {dummies} dummies in {rows} row(s) of {slots} at {design['pitch_um']:g} um; "
                           f"{sum(count(key) for key in tracks)} tracks; field {(outer[2] - outer[0]) / 1000:g} x {(outer[3] - outer[1]) / 1000:g} um inside its columns")
    return placement


def load(path: str | Path = DESIGN, kit: kits.Kit | None = None) -> Placement:
    design = read(path)
    return place(design, kit or kits.load(design["kit"]), path)
