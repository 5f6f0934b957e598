# deliberate test bug: takes the guard ring (its tie diffusion, implant, contacts and marker), the left end
# dummy of the lowest row or every contact off the guard ring out of a built layout, or sets a Metal1 line one
# grid step too near the ring's wide Metal1, in place, for signoff's command faults.
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path.cwd()))
from aubry import kit as kits  # noqa: E402
from aubry.rules import UNITS, unit_kind  # noqa: E402

what, path = sys.argv[1], sys.argv[2]
kit = kits.load("ihp-sg13g2")
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
if what == "ring":
    for name in ("Activ", "pSD", "Cont", "Substrate"):
        index = layout.find_layer(*kit.layer(f"{name}.drawing").pair)
        if index is not None:
            top.shapes(index).clear()
elif what == "dummy":
    units = [inst for inst in top.each_inst() if unit_kind(inst.cell.name) in UNITS]
    lowest = min(inst.bbox().bottom for inst in units)
    min((inst for inst in units if inst.bbox().bottom == lowest), key=lambda inst: inst.bbox().left).delete()
elif what in ("ties", "space"):
    index = {name: layout.find_layer(*kit.layer(f"{name}.drawing").pair) for name in ("Activ", "pSD", "Cont", "Metal1")}
    ring = max((db.Region(top.begin_shapes_rec(index["Activ"])) & db.Region(top.begin_shapes_rec(index["pSD"]))).merged().each(),
               key=lambda polygon: polygon.bbox().area())
    if what == "ties":
        contacts = top.shapes(index["Cont"])
        keep = db.Region(contacts).interacting(db.Region(ring))
        contacts.clear()
        contacts.insert(keep)
    else:
        box = ring.bbox()
        gap = round((kit.rule("M1_e") - kit.rule("grid")) * 1000)
        top.shapes(index["Metal1"]).insert(db.Box(box.left - gap - 200, box.bottom + 5000, box.left - gap, box.bottom + 7000))
else:
    sys.exit(f"damage_layout: no such damage {what!r} (ring, dummy, ties or space)")
layout.write(path)
