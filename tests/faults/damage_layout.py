# deliberate test bug: takes the guard ring (its tie diffusion, implant, contacts and marker) or the
# left end dummy of the lowest row out of a built layout, in place, for signoff's command faults.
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
else:
    sys.exit(f"damage_layout: no such damage {what!r} (ring or dummy)")
layout.write(path)
