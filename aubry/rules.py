from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kits

UNITS = ("npn13G2", "rppd", "pmos", "nmos")  # array units, by the cell names that the kit's PCells give
GATED = ("pmos", "nmos")  # the kit's MOS PCells draw no gate contact: a dummy's gate is traced in the top cell
# GatPoly under these is a resistor body, not a gate: traced, it would join both heads of an rppd. The kit's
# LVS takes PolyRes and RES; the blocks that stand over a resistor are taken too, to be safe.
RESISTORS = ("PolyRes", "RES", "SalBlock", "EXTBlock")
CONDUCTORS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")


class RulesError(RuntimeError):
    pass


@dataclass
class Report:
    cell: str
    units: int = 0
    rows: int = 0
    findings: list = field(default_factory=list)
    centroids: list = field(default_factory=list)
    matched: bool = True

    @property
    def ok(self) -> bool:
        return not self.findings

    def lines(self) -> list[str]:
        if self.ok and not self.matched:
            return [f"{self.cell}: guard ring closed around {self.units} units; unmatched, so no end dummies or centroids are asked"]
        if self.ok:
            rows = f"{self.rows} row" + ("s, each" if self.rows != 1 else ",")
            found = [f"{self.cell}: guard ring closed around {self.units} units; {rows} with a dummy at both ends"]
            if self.centroids:
                found.append(f"{self.cell}: centroid of each device from the centre of its group (x, y um): "
                             + "; ".join(f"{name} {dx:+.3f}, {dy:+.3f}" for name, dx, dy in self.centroids))
            return found
        return [f"{self.cell}: {finding}" for finding in self.findings]


def _read(gds: Path):
    import klayout.db as db
    if not gds.is_file():
        raise RulesError(f"{gds}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RulesError(f"{gds}: not readable as a layout: {str(error).splitlines()[0]}") from None
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise RulesError(f"{gds}: {len(tops)} top cells, not one")
    return layout, layout.cell(tops[0])


def _um(value: int) -> str:
    return f"{value / 1000:.3f}"


def unit_kind(name: str) -> str | None:
    base = re.sub(r"\$\d+$", "", name)
    return base if base in UNITS else None


def check(gds: str | Path, kit: kits.Kit, matched: bool = True) -> Report:
    import klayout.db as db
    gds = Path(gds)
    layout, top = _read(gds)
    report = Report(top.name, matched=matched)

    def region(name, cell=top):
        found = layout.find_layer(*kit.layer(f"{name}.drawing").pair)
        return db.Region(cell.begin_shapes_rec(found)) if found is not None else db.Region()

    def gates(cell):
        poly = region("GatPoly", cell)
        for name in RESISTORS:
            poly -= region(name, cell)
        return poly

    # a unit's extent but its NWell, which may reach on under its well ring
    well_layer = layout.find_layer(*kit.layer("NWell.drawing").pair)

    def extent(cell):
        box = db.Box()
        for index in layout.layer_indexes():
            if index != well_layer:
                box += cell.bbox(index)
        return box

    # an array instance counts element by element; units with Activ in NWell need a well ring, the others a ptap ring
    nwell = region("NWell").merged()
    units = []
    for inst in top.each_inst():
        kind = unit_kind(inst.cell.name)
        if kind:
            activ, box = region("Activ", inst.cell), extent(inst.cell)
            for trans in inst.cell_inst.each_cplx_trans():
                own = activ.transformed(trans)
                units.append(Unit(kind, inst.cell, trans, box.transformed(trans), own, not (own & nwell).is_empty()))
    if not units:
        raise RulesError(f"{gds}: cell {top.name} places no array unit ({', '.join(UNITS)})")
    report.units = len(units)

    # nets on metal, and on gates through their contacts; never Activ, which would join source and drain
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    index = lambda name: layout.layer(*kit.layer(f"{name}.drawing").pair)  # noqa: E731
    layers = [l2n.make_layer(index(name), name) for name in CONDUCTORS]
    poly = l2n.make_layer(index("GatPoly"), "GatPoly")
    for name in RESISTORS:
        poly -= l2n.make_layer(index(name), name)
    l2n.register(poly, "gate")
    contact = l2n.make_layer(index("Cont"), "Cont")
    for layer in layers + [poly, contact]:
        l2n.connect(layer)
    for lower, upper in zip([poly, contact] + layers, [contact] + layers):
        l2n.connect(lower, upper)
    # port labels name the nets
    for name, layer in zip(CONDUCTORS, layers):
        if "Via" not in name and f"{name}.text" in kit.layers:
            l2n.connect(layer, l2n.make_text_layer(layout.layer(*kit.layer(f"{name}.text").pair), f"{name}.text"))
    l2n.extract_netlist()
    metal1 = layers[0]

    def ring_and_rows(units, well):
        boxes = db.Region([unit.box for unit in units])
        field_box = boxes.bbox()

        # guard ring: substrate tie, or well tie (N+ Activ in NWell), with a hole that holds every unit
        if well:
            tie = ((region("Activ") & nwell) - region("pSD")) - region("GatPoly")
        else:
            tie = (region("Activ") & region("pSD")) - nwell
        ring = None
        for polygon in tie.merged().each():
            for hole in range(polygon.holes()):
                inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
                if (boxes - inside).is_empty():
                    ring = polygon
        if ring is None:
            report.findings.append(_no_ring(tie, field_box, well, db))
            return
        if well:
            apart = db.Region()
            for unit in units:
                apart += unit.activ
            apart -= nwell.interacting(db.Region(ring))
            if not apart.is_empty():
                box = apart.bbox()
                report.findings.append(f"the units at {_um(box.left)}, {_um(box.bottom)} to {_um(box.right)}, {_um(box.top)} um "
                                       "are not in the NWell of their well ring")

        # the ring's net
        tied = region("Metal1") & db.Region(ring)
        if tied.is_empty():
            report.findings.append(f"the guard ring around {_um(field_box.left)}, {_um(field_box.bottom)} um has no Metal1: its net is unknown")
            return
        probe = _inside(tied, db)
        net = l2n.probe_net(metal1, probe)
        if net is None:
            raise RulesError(f"{gds}: no net found on the ring's Metal1 at {_um(probe.x)}, {_um(probe.y)} um")
        ring_metal, ring_poly = l2n.shapes_of_net(net, metal1, True), l2n.shapes_of_net(net, poly, True)
        if not matched:
            return

        # rows: units of one kind at one height; both ends dummies, which have all their Metal1 on the ring's
        # net, and a MOS dummy its gate too
        rows: dict[tuple, list] = {}
        for unit in units:
            rows.setdefault((unit.kind, unit.box.bottom, unit.box.top), []).append(unit)
        report.rows += len(rows)
        ends = [unit for members in rows.values() for unit in (min(members, key=lambda u: u.box.left), max(members, key=lambda u: u.box.left))]
        for (kind, bottom, _), members in sorted(rows.items(), key=lambda item: (item[0][1], item[0][0])):
            members.sort(key=lambda unit: unit.box.left)
            for end, unit in (("left", members[0]), ("right", members[-1])):
                reasons = []
                own = region("Metal1", unit.cell).transformed(unit.trans)
                if own.is_empty() or not (own - ring_metal).is_empty():
                    reasons.append("its Metal1 is not all on the guard ring's net")
                if kind in GATED:
                    gate = gates(unit.cell).transformed(unit.trans)
                    if gate.is_empty():
                        reasons.append("it has no GatPoly to trace its gate by")
                    elif not (gate - ring_poly).is_empty():
                        reasons.append(_gate(gate - ring_poly, l2n, metal1, poly, db))
                if reasons:
                    report.findings.append(f"row of {kind} at y = {_um(bottom)} um: the {end} end unit at x = {_um(unit.box.left)} um "
                                           f"is no dummy ({'; '.join(reasons)})")
                if len(members) == 1:
                    break

        # devices of live MOS units, by the nets of their source, drain and gate; each centroid on the group's centre
        live: dict[tuple, list] = {}
        for unit in units:
            if unit.kind in GATED:
                sides = [l2n.probe_net(metal1, _inside(db.Region(piece), db))
                         for piece in region("Metal1", unit.cell).transformed(unit.trans).merged().each()]
                gate = gates(unit.cell).transformed(unit.trans)
                if gate.is_empty():
                    if unit not in ends:
                        report.findings.append(f"the {unit.kind} at {_um(unit.box.left)}, {_um(unit.box.bottom)} um has no GatPoly: "
                                               "no device can be read from it")
                    continue
                nets = sides + [l2n.probe_net(poly, _inside(gate, db))]
                if any(found is None for found in nets):
                    raise RulesError(f"{gds}: a terminal of the {unit.kind} at {_um(unit.box.left)}, {_um(unit.box.bottom)} um has no net")
                ids = [found.cluster_id for found in nets]
                # a unit with source and drain on the ring carries no current, whatever its gate
                if any(found != net.cluster_id for found in ids[:-1]):
                    live.setdefault((tuple(sorted(set(ids[:-1]))), ids[-1]), []).append((unit, nets))
        if live:
            everything = [unit.box.center() for members in live.values() for unit, _ in members]
            centre = (sum(p.x for p in everything) / len(everything), sum(p.y for p in everything) / len(everything))
            step = round(kit.rule("grid") * 1000)
            for members in sorted(live.values(), key=lambda members: _device(members[0][1], l2n)):
                name = _device(members[0][1], l2n)
                dx = sum(unit.box.center().x for unit, _ in members) / len(members) - centre[0]
                dy = sum(unit.box.center().y for unit, _ in members) / len(members) - centre[1]
                report.centroids.append((name, dx / 1000, dy / 1000))
                if abs(dx) > step or abs(dy) > step:
                    report.findings.append(f"device {name}: its {len(members)} atoms' centroid lies {dx / 1000:+.3f}, {dy / 1000:+.3f} um "
                                           "from the centre of its group, more than one grid step")

    for well in (False, True):
        group = [unit for unit in units if unit.well == well]
        if group:
            ring_and_rows(group, well)
    return report


@dataclass
class Unit:
    kind: str
    cell: object
    trans: object
    box: object
    activ: object
    well: bool


# by its nets: source and drain, then the gate
def _device(nets, l2n) -> str:
    def label(net):
        return net.name or f"net{net.cluster_id}"
    sides = sorted({label(net) for net in nets[:-1]})
    return f"{'/'.join(sides)} gate {label(nets[-1])}"


def _inside(region, db):
    points = list(next(region.decompose_convex_to_region().each()).each_point_hull())
    return db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def _gate(loose, l2n, metal1, poly, db) -> str:
    for polygon in loose.merged().each():
        net = l2n.probe_net(poly, _inside(db.Region(polygon), db))
        if net is None or l2n.shapes_of_net(net, metal1, True).is_empty():
            return "its gate floats: no Metal1 reaches it"
    return "its gate is not on the guard ring's net"


def _no_ring(tie, field_box, well, db) -> str:
    around = [polygon for polygon in tie.merged().each() if field_box.inside(polygon.bbox())]
    if not around:
        need = ": units in NWell need a well ring, N+ Activ in their NWell" if well else ""
        return (f"no guard ring around the units in {_um(field_box.left)}, {_um(field_box.bottom)} to "
                f"{_um(field_box.right)}, {_um(field_box.top)} um{need}")
    polygon = max(around, key=lambda p: p.bbox().area())
    box = polygon.bbox()
    inside = (db.Region(box) - db.Region(polygon)).merged().interacting(db.Region(field_box))
    frame = db.Region(box) - db.Region(box.enlarged(-1, -1))
    openings = (inside & frame).merged()
    if openings.is_empty():
        return f"the guard ring around {_um(box.left)}, {_um(box.bottom)} um does not close around every unit" + (" (well ring)" if well else "")
    gap = openings.bbox()
    return f"the guard ring is open at {_um(gap.left)}, {_um(gap.bottom)} to {_um(gap.right)}, {_um(gap.top)} um" + (" (well ring)" if well else "")


def run(paths: list, kit: kits.Kit, unmatched: list = (), passive: list = (), top: list = ()) -> tuple[bool, list[str]]:
    lines, ok = [], True
    for path, matched in [(path, True) for path in paths] + [(path, False) for path in unmatched]:
        report = check(path, kit, matched)
        ok &= report.ok
        lines += report.lines()
        # a measure that can't be taken fails here, after the findings above are printed
        try:
            figures = measure(path, kit)
        except RulesError as error:
            ok = False
            lines.append(f"{report.cell}: {error}")
            continue
        for figure in figures:
            ok &= figure.ok
            lines.append(f"{figure.cell}: {figure.text}")
    for path, taken in [(path, passive_measure) for path in passive] + [(path, top_measure) for path in top]:
        figures = taken(path, kit)
        for figure in figures:
            ok &= figure.ok
            lines.append(f"{figure.cell}: {figure.text}")
    return ok, lines


# a cell of metal and MIM alone: no ring, dummy or tie is asked, and any Activ fails
def passive_measure(gds: str | Path, kit: kits.Kit) -> list:
    gds = Path(gds)
    layout, top = _read(gds)
    activ = _regions(layout, top, kit)("Activ.drawing")
    if not activ.is_empty():
        box = activ.bbox()
        return [Figure(top.name, "passive", False, f"Activ at {_um(box.left)}, {_um(box.bottom)} um: a passive cell holds "
                                                   "no device in the substrate, so its ring and LU.b are not checked")]
    return [Figure(top.name, "passive", True, "no Activ, so no ring, dummy or LU.b is asked"), *metal_space(layout, top, kit, gds)]


def top_measure(gds: str | Path, kit: kits.Kit) -> list:
    gds = Path(gds)
    layout, top = _read(gds)
    return [Figure(top.name, "top", True, "a top cell, so its rings and dummies are its cells', each checked on its own"),
            latchup(layout, top, kit, gds), *metal_space(layout, top, kit, gds)]


# the kit's two measures that its deck takes per shape or leaves to the recommended run
METALS = (("Metal1", "M1", ("e", "f")), ("Metal2", "Mn", ("e", "f")), ("Metal3", "Mn", ("e", "f")), ("Metal4", "Mn", ("e", "f")),
          ("Metal5", "Mn", ("e", "f")), ("TopMetal2", "TM2", ("bR",)))
NODES = 200_000  # branch-and-bound cells for the LU.b distance, over all N+ parts of one layout
TOLERANCE = 0.25  # nm, on the largest distance


@dataclass
class Figure:
    cell: str
    rule: str
    ok: bool
    text: str
    value: float | None = None  # um: the largest LU.b distance, or the least space margin
    place: tuple | None = None  # um


def measure(gds: str | Path, kit: kits.Kit) -> list[Figure]:
    gds = Path(gds)
    layout, top = _read(gds)
    return [latchup(layout, top, kit, gds), *metal_space(layout, top, kit, gds)]


def _regions(layout, top, kit):
    import klayout.db as db

    def region(name):
        found = layout.find_layer(*kit.layer(name).pair)
        return db.Region(top.begin_shapes_rec(found)) if found is not None else db.Region()
    return region


# A tie is pSD Activ outside NWell that carries a contact: the kit's npn13G2 draws an uncontacted pSD Activ ring
# round each unit, which holds the substrate under the device but drains no current to VSS.
def latchup(layout, top, kit, gds=Path("layout")) -> Figure:
    import klayout.db as db
    import numpy as np
    limit = kit.rule("LU_b")
    region = _regions(layout, top, kit)
    activ = region("Activ.drawing")
    if activ.is_empty():
        raise RulesError(f"{gds}: cell {top.name} has no Activ: LU.b has nothing to measure")
    pwell = db.Region(top.bbox()) - region("NWell.drawing") - region("PWell.block")
    psd = region("pSD.drawing")
    ties = (activ & psd & pwell).merged().interacting(region("Cont.drawing"))
    nplus = ((activ - psd - region("nSD.block")) & pwell).merged()
    if nplus.is_empty():
        return Figure(top.name, "LU.b", True, "LU.b: no N+ Activ outside NWell, so nothing to measure")
    if ties.is_empty():
        box = nplus.bbox()
        return Figure(top.name, "LU.b", False, f"LU.b: N+ Activ outside NWell at {_um(box.left)}, {_um(box.bottom)} um "
                      "and no contacted substrate tie in the cell", float("inf"), (box.left / 1000, box.bottom / 1000))
    edges = np.array([(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for polygon in ties.each() for e in polygon.each_edge()], dtype=float)
    budget, worst, beyond, high = [NODES], None, 0, 0.0
    for part in nplus.decompose_convex_to_region().each():
        points = [(p.x, p.y) for p in part.each_point_hull()]
        found, upper, place = _farthest(points, edges, budget, gds)
        high = max(high, upper)
        beyond += found > limit * 1000
        if worst is None or found > worst[0]:
            worst = (found, place)
    found, place = worst
    where = f"at {place[0] / 1000:.3f}, {place[1] / 1000:.3f} um"
    if found > limit * 1000:
        return Figure(top.name, "LU.b", False, f"LU.b: {beyond} N+ Activ part(s) outside NWell lie beyond {limit:g} um of a contacted "
                      f"substrate tie; the farthest point is {found / 1000:.3f} um away, {where}", found / 1000, (place[0] / 1000, place[1] / 1000))
    if high > limit * 1000:
        return Figure(top.name, "LU.b", False, f"LU.b: undecided: the farthest N+ Activ point lies {found / 1000:.4f} to {high / 1000:.4f} um "
                      f"from a contacted substrate tie, against {limit:g} um, {where}", found / 1000, (place[0] / 1000, place[1] / 1000))
    return Figure(top.name, "LU.b", True, f"LU.b: every part of the N+ Activ outside NWell within {found / 1000:.3f} um of a contacted "
                  f"substrate tie (limit {limit:g} um), farthest {where}", found / 1000, (place[0] / 1000, place[1] / 1000))


def _distances(points, edges):
    import numpy as np
    px, py = points[:, :1], points[:, 1:]
    ax, ay, bx, by = edges[:, 0], edges[:, 1], edges[:, 2], edges[:, 3]
    dx, dy = bx - ax, by - ay
    t = np.clip(((px - ax) * dx + (py - ay) * dy) / np.maximum(dx * dx + dy * dy, 1e-12), 0.0, 1.0)
    return np.hypot(px - ax - t * dx, py - ay - t * dy)


def _clip(points, axis, cut, keep_low):
    inside = (lambda p: p[axis] <= cut) if keep_low else (lambda p: p[axis] >= cut)
    out = []
    for a, b in zip(points, points[1:] + points[:1]):
        if inside(a):
            out.append(a)
        if inside(a) != inside(b):
            t = (cut - a[axis]) / (b[axis] - a[axis])
            out.append(tuple(a[k] + t * (b[k] - a[k]) if k != axis else cut for k in (0, 1)))
    return out


# Largest distance from a convex part to the tie edges, by branch and bound. The distance to one edge is convex,
# so over a cell it peaks at a corner: the least over the edges of that peak bounds the cell. Each cell is cut
# across x or y, whichever lowers the bounds of its halves more, the larger first. Returns the best point found,
# the largest bound of any cell not searched further, and the point's place (nm).
def _farthest(points, edges, budget, gds):
    import heapq
    import numpy as np

    def bound(polygon, near):
        corners = np.array(polygon, dtype=float)
        probes = np.vstack([corners.mean(axis=0), corners])
        found = _distances(probes, near)
        nearest = found.min(axis=1)
        best = int(nearest.argmax())
        return found[1:].max(axis=0).min(), nearest[best], tuple(probes[best])

    def halves(polygon, axis):
        values = [p[axis] for p in polygon]
        cut = (min(values) + max(values)) / 2
        found = [_clip(polygon, axis, cut, keep_low) for keep_low in (True, False)]
        return [(half, *bound(half, near)) for half in found if len(half) >= 3]

    upper = bound(points, edges)[0]
    box = np.array(points, dtype=float)
    low, high = box.min(axis=0) - upper, box.max(axis=0) + upper
    near = edges[(np.minimum(edges[:, 0], edges[:, 2]) <= high[0]) & (np.maximum(edges[:, 0], edges[:, 2]) >= low[0])
                 & (np.minimum(edges[:, 1], edges[:, 3]) <= high[1]) & (np.maximum(edges[:, 1], edges[:, 3]) >= low[1])]
    upper, best, place = bound(points, near)
    heap, count, dropped = [(-upper, 0, points)], 1, best
    while heap and -heap[0][0] > best + TOLERANCE:
        _, _, polygon = heapq.heappop(heap)
        budget[0] -= 1
        if budget[0] < 0:
            raise RulesError(f"{gds}: LU.b undecided: the distance search used its {NODES} cells")
        spans = np.ptp(np.array(polygon, dtype=float), axis=0)
        cuts = [halves(polygon, axis) for axis in (0, 1)]
        chosen = min(cuts, key=lambda cut: (max((half[1] for half in cut), default=0.0), min((half[1] for half in cut), default=0.0),
                                            -spans[cuts.index(cut)]))
        for half, top, found, at in chosen:
            if found > best:
                best, place = found, at
            if top > best + TOLERANCE:
                heapq.heappush(heap, (-top, count, half))
                count += 1
            else:
                dropped = max(dropped, top)
    return best, max([dropped, best] + [-cell[0] for cell in heap]), place


def metal_space(layout, top, kit, gds=Path("layout")) -> list[Figure]:
    import klayout.db as db
    region = _regions(layout, top, kit)
    rules = {(layer, cls): tuple(kit.rule(f"{prefix}_{cls}{key}") for key in ("", "_w", "_cr"))
             for layer, prefix, classes in METALS for cls in classes}
    figures, empty = [], []
    for layer, prefix, classes in METALS:
        metal = region(f"{layer}.drawing")
        if layer == "TopMetal2":
            metal -= region("IND.drawing")
        metal = metal.merged()
        if metal.is_empty():
            empty.append(layer)
            continue
        least, seen = None, []
        for cls in classes:
            space, width, run = rules[(layer, cls)]
            name = f"M{layer[-1]}.{cls}" if layer.startswith("Metal") else f"TM2.{cls}"
            half = round(width * 500)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            seen.append(name)
            # The layer's own space check, kept where a wide line's edge faces the other over the run. A check of the
            # metal against its wide lines alone, as the kit's deck makes, finds the wide line's own metal edge
            # between the two and so misses two wide lines side by side.
            length = round(run * 1000)
            pairs = metal.space_check(round(space * 1000) + 1000, whole_edges=False, metrics=db.Metrics.Projection,
                                      min_projection=length + 1)
            for pair in pairs.each():
                if not any(piece.length() > length for edge in (pair.first, pair.second) for piece in (db.Edges([edge]) & wide).each()):
                    continue
                margin = pair.distance() / 1000 - space
                if least is None or margin < least[0]:
                    box = pair.bbox()
                    least = (margin, name, space, width, run, (box.center().x / 1000, box.center().y / 1000))
        if least is None:
            what = (f"no neighbour within 1 um of the space that {', '.join(seen)} asks" if seen
                    else "no line wide enough for the rule")
            figures.append(Figure(top.name, layer, True, f"{layer} wide-metal space: {what}"))
            continue
        margin, name, space, width, run, place = least
        figures.append(Figure(top.name, layer, margin >= -1e-9,
                              f"{layer} wide-metal space: least margin {margin:+.3f} um ({name}: {space:g} um beside a line wider than "
                              f"{width:g} um over a run above {run:g} um) at {place[0]:.3f}, {place[1]:.3f} um", margin, place))
    if len(empty) == len(METALS):
        raise RulesError(f"{gds}: cell {top.name} has no metal from Metal1 to TopMetal2: the wide-metal space has nothing to measure")
    if empty:
        figures.append(Figure(top.name, "metal", True, f"wide-metal space: no shape on {', '.join(empty)}"))
    return figures
