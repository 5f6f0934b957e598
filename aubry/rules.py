from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kits

UNITS = ("npn13G2", "rppd")  # array units, by the cell names that the kit's PCells give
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

    @property
    def ok(self) -> bool:
        return not self.findings

    def lines(self) -> list[str]:
        if self.ok:
            rows = f"{self.rows} row" + ("s, each" if self.rows != 1 else ",")
            return [f"{self.cell}: guard ring closed around {self.units} units; {rows} with a dummy at both ends"]
        return [f"{self.cell}: {finding}" for finding in self.findings]


def _um(value: int) -> str:
    return f"{value / 1000:.3f}"


def unit_kind(name: str) -> str | None:
    base = re.sub(r"\$\d+$", "", name)
    return base if base in UNITS else None


def check(gds: str | Path, kit: kits.Kit) -> Report:
    import klayout.db as db
    gds = Path(gds)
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
    top = layout.cell(tops[0])
    report = Report(top.name)

    # an array instance counts element by element
    units = []
    for inst in top.each_inst():
        kind = unit_kind(inst.cell.name)
        if kind:
            units += [(kind, inst.cell, trans, inst.cell.bbox().transformed(trans)) for trans in inst.cell_inst.each_cplx_trans()]
    if not units:
        raise RulesError(f"{gds}: cell {top.name} places no array unit ({', '.join(UNITS)})")
    report.units = len(units)

    def region(name, cell=top):
        found = layout.find_layer(*kit.layer(f"{name}.drawing").pair)
        return db.Region(cell.begin_shapes_rec(found)) if found is not None else db.Region()

    boxes = db.Region([box for *_, box in units])
    field_box = boxes.bbox()

    # guard ring: substrate tie diffusion with a hole that holds every unit
    tie = (region("Activ") & region("pSD")) - region("NWell")
    ring = None
    for polygon in tie.merged().each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (boxes - inside).is_empty():
                ring = polygon
    if ring is None:
        report.findings.append(_no_ring(tie, field_box, db))
        return report

    # nets on metal, and the ring's own
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = [l2n.make_layer(layout.layer(*kit.layer(f"{name}.drawing").pair), name) for name in CONDUCTORS]
    for layer in layers:
        l2n.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    metal1 = region("Metal1")
    tied = (metal1 & db.Region(ring)).decompose_convex_to_region()
    if tied.is_empty():
        report.findings.append(f"the guard ring around {_um(field_box.left)}, {_um(field_box.bottom)} um has no Metal1: its net is unknown")
        return report
    piece = next(tied.each())
    points = list(piece.each_point_hull())
    probe = db.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))
    net = l2n.probe_net(layers[0], probe)
    if net is None:
        raise RulesError(f"{gds}: no net found on the ring's Metal1 at {_um(probe.x)}, {_um(probe.y)} um")
    ring_metal = l2n.shapes_of_net(net, layers[0], True)

    # rows: units of one kind at one height; both ends dummies, which have all their Metal1 on the ring's net
    rows: dict[tuple, list] = {}
    for kind, cell, trans, box in units:
        rows.setdefault((kind, box.bottom, box.top), []).append((box.left, cell, trans))
    report.rows = len(rows)
    for (kind, bottom, _), members in sorted(rows.items(), key=lambda item: (item[0][1], item[0][0])):
        members.sort(key=lambda member: member[0])
        for end, (left, cell, trans) in (("left", members[0]), ("right", members[-1])):
            own = region("Metal1", cell).transformed(trans)
            if own.is_empty() or not (own - ring_metal).is_empty():
                report.findings.append(f"row of {kind} at y = {_um(bottom)} um: the {end} end unit at x = {_um(left)} um "
                                       "is no dummy (its Metal1 is not all on the guard ring's net)")
            if len(members) == 1:
                break
    return report


def _no_ring(tie, field_box, db) -> str:
    around = [polygon for polygon in tie.merged().each() if field_box.inside(polygon.bbox())]
    if not around:
        return f"no guard ring around the units in {_um(field_box.left)}, {_um(field_box.bottom)} to {_um(field_box.right)}, {_um(field_box.top)} um"
    polygon = max(around, key=lambda p: p.bbox().area())
    box = polygon.bbox()
    inside = (db.Region(box) - db.Region(polygon)).merged().interacting(db.Region(field_box))
    frame = db.Region(box) - db.Region(box.enlarged(-1, -1))
    openings = (inside & frame).merged()
    if openings.is_empty():
        return f"the guard ring around {_um(box.left)}, {_um(box.bottom)} um does not close around every unit"
    gap = openings.bbox()
    return f"the guard ring is open at {_um(gap.left)}, {_um(gap.bottom)} to {_um(gap.right)}, {_um(gap.top)} um"


def run(paths: list, kit: kits.Kit) -> tuple[bool, list[str]]:
    lines, ok = [], True
    for path in paths:
        report = check(path, kit)
        ok &= report.ok
        lines += report.lines()
    return ok, lines
