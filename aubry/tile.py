from __future__ import annotations

from pathlib import Path

from . import kit as kits
from .place import Placement


def layout(placement: Placement, kit: kits.Kit, ly=None):
    import klayout.db as db
    kit.pcells()
    if ly is None:
        ly = db.Layout()
        ly.dbu = 0.001
        ly.technology_name = kit.spec["technology"]
    top = ly.create_cell(placement.cell)
    variants = {}
    # a drawn cell's instances, each cell drawn once into the same layout
    for cell, sub in placement.design.get("_cells", {}).items():
        variants[(cell, ())] = layout(sub, kit, ly)[1].cell_index()
    for unit in placement.units:
        key = (unit.model, unit.params)
        if key not in variants:
            name, params = kit.pcell(unit.model, unit.params)
            cell = ly.create_cell(name, kit.spec["pcells"], params)
            if cell is None:
                raise kits.KitError(f"the kit's PCell library has no {unit.model}")
            variants[key] = cell.cell_index()
        top.insert(db.CellInstArray(variants[key], db.Trans(unit.x, unit.y)))
    regions = {}
    for box in placement.ring + placement.wires:
        regions.setdefault(box.layer, db.Region()).insert(db.Box(box.left, box.bottom, box.right, box.top))
    for name, region in sorted(regions.items()):
        layer = kit.layer(name)
        top.shapes(ly.layer(layer.number, layer.datatype)).insert(region.merged())
    for label in placement.labels:
        box = label.box
        pin, text = kit.layer(f"{label.layer}.pin"), kit.layer(f"{label.layer}.text")
        top.shapes(ly.layer(pin.number, pin.datatype)).insert(db.Box(box.left, box.bottom, box.right, box.top))
        centre = db.Point((box.left + box.right) // 2, (box.bottom + box.top) // 2)
        top.shapes(ly.layer(text.number, text.datatype)).insert(db.Text(label.text, db.Trans(centre)))
    for text, name, x, y in placement.marks:
        layer = kit.layer(name)
        top.shapes(ly.layer(layer.number, layer.datatype)).insert(db.Text(text, db.Trans(db.Point(x, y))))
    return ly, top


def write(placement: Placement, kit: kits.Kit, path: str | Path) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly, _ = layout(placement, kit)
    ly.write(str(path))
    return path
