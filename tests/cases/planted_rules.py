import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from aubry import kit as kits  # noqa: E402

GRID = 5  # nm, the kit's grid
PITCH, LENGTH, COLUMNS, ROWS = 2000, 10000, 6, 2
RING, WIDTH = 1000, 600  # ring's inner edge from the units, and its width
MOS_PITCH, MOS_HEIGHT, MOS_COLUMNS, MOS_ROWS = 2500, 4000, 4, 2  # atoms of w = l = 1 um
TIE = 600  # a dummy's source and drain strap, below its atom


def _layout(kit):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = kit.spec["technology"]
    return layout, lambda text: layout.layer(*kit.layer(f"{text}.drawing").pair)


def _pcell(kit, layout, name, params):
    kit.pcells()
    cell = layout.create_cell(name, kit.spec["pcells"], params)
    if cell is None:
        raise kits.KitError(f"the kit's PCell library has no {name}")
    return cell


# the ring's Activ and Metal1, open by gap at the middle of its top side
def _frame(top, layer, inner, gap):
    frame = db.Region(inner.enlarged(WIDTH, WIDTH)) - db.Region(inner)
    if gap:
        x = inner.center().x
        frame -= db.Region(db.Box(x, inner.top - 1, x + gap, inner.top + WIDTH + 1))
    for text in ("Activ", "Metal1"):
        top.shapes(layer(text)).insert(frame)
    for x in (inner.left - WIDTH // 2, inner.right + WIDTH // 2):  # a contact in each corner
        for y in (inner.bottom - WIDTH // 2, inner.top + WIDTH // 2):
            top.shapes(layer("Cont")).insert(db.Box(x - 80, y - 80, x + 80, y + 80))
    return frame


# The unit: an rppd drawn with its body on GatPoly under PolyRes and its heads contacted, so that traced
# through the body both heads would be one net. half: (row, end), that end's unit strapped by its lower head only.
def draw(folder, name, gap=0, drop=None, arrays=False, half=None):
    kit = kits.load("ihp-sg13g2")
    layout, layer = _layout(kit)
    unit = layout.create_cell("rppd")
    unit.shapes(layer("GatPoly")).insert(db.Box(0, -430, 1000, LENGTH + 430))
    unit.shapes(layer("PolyRes")).insert(db.Box(0, 0, 1000, LENGTH))
    for y in (-430, LENGTH + 130):
        unit.shapes(layer("Metal1")).insert(db.Box(20, y, 980, y + 300))
        unit.shapes(layer("Cont")).insert(db.Box(70, y + 70, 930, y + 230))
    top = layout.create_cell("planted")
    height = LENGTH + 3000
    for row in range(ROWS):
        if arrays:  # one array instance a row
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(0, row * height), db.Vector(PITCH, 0), db.Vector(0, 1), COLUMNS, 1))
        for col in range(COLUMNS * (not arrays)):
            if (row, col) != drop:
                top.insert(db.CellInstArray(unit.cell_index(), db.Trans(col * PITCH, row * height)))
        for y, upper in ((-430, False), (LENGTH + 130, True)):  # end dummies strapped to the ring
            y += row * height
            straps = {"left": db.Box(-RING - WIDTH // 2, y, 980, y + 300),
                      "right": db.Box((COLUMNS - 1) * PITCH + 20, y, (COLUMNS - 1) * PITCH + 1000 + RING + WIDTH // 2, y + 300)}
            for end, strap in straps.items():
                if not (upper and half == (row, end)):
                    top.shapes(layer("Metal1")).insert(strap)
    inner = db.Box(-RING, -430 - RING, (COLUMNS - 1) * PITCH + 1000 + RING, (ROWS - 1) * height + LENGTH + 430 + RING)
    top.shapes(layer("pSD")).insert(_frame(top, layer, inner, gap).sized(180))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


# A MOS array of the kit's pmos or nmos, its gates contacted above the channel as the PCell draws no gate
# contact, dummies at both ends of both rows strapped on Metal1 to a well ring (pmos) or a ptap ring.
# fault: (row, end, what), that dummy's gate on a live gate's net ("apart") or without its contact ("floating"),
# or its drain left off the ring ("drain"). wells "apart": the ring in an NWell frame of its own, the atoms
# only in the PCell's wells. margin: the ring's inner edge from the atoms' Activ.
def draw_mos(folder, name, model="pmos", ring=None, gap=0, fault=None, wells="one", margin=RING):
    kit = kits.load("ihp-sg13g2")
    ring = ring or ("well" if model == "pmos" else "ptap")
    layout, layer = _layout(kit)
    unit = _pcell(kit, layout, model, {"model": f"sg13_lv_{model}", "w": "1u", "l": "1u", "ng": 1})
    activ = db.Region(unit.begin_shapes_rec(layer("Activ"))).bbox()
    gate = db.Region(unit.begin_shapes_rec(layer("GatPoly"))).bbox()
    strips = list(db.Region(unit.begin_shapes_rec(layer("Metal1"))).merged().each())
    top = layout.create_cell("planted")
    pad = db.Box(gate.left, gate.top - 80, gate.right, gate.top + 520)
    contact = db.Box(pad.center().x - 80, pad.top - 280, pad.center().x + 80, pad.top - 120)
    metal = contact.enlarged(70, 70)
    inner = db.Box(-margin, -TIE - margin, (MOS_COLUMNS - 1) * MOS_PITCH + activ.right + margin, (MOS_ROWS - 1) * MOS_HEIGHT + metal.top + margin)
    for row in range(MOS_ROWS):
        for col in range(MOS_COLUMNS):
            shift = db.Trans(col * MOS_PITCH, row * MOS_HEIGHT)
            top.insert(db.CellInstArray(unit.cell_index(), shift))
            end = "left" if col == 0 else "right" if col == MOS_COLUMNS - 1 else None
            broken = fault[2] if fault and fault[:2] == (row, end) else None
            shapes = {"GatPoly": [pad], "Cont": [contact] * (broken != "floating"), "Metal1": [metal]}
            if end:
                # source and drain down to a bar, the bar and the gate's Metal1 out to the ring
                reach = inner.left - WIDTH // 2 if end == "left" else inner.right + WIDTH // 2
                reach -= col * MOS_PITCH
                bar = db.Box(strips[0].bbox().left, -TIE, strips[-1].bbox().right, -TIE + 260)
                for strip in strips[: 1 if broken == "drain" else None]:
                    shapes["Metal1"].append(db.Box(strip.bbox().left, -TIE, strip.bbox().right, activ.bottom))
                shapes["Metal1"].append(bar + db.Point(reach, bar.bottom))
                if broken == "apart":
                    toward = MOS_PITCH if end == "left" else -MOS_PITCH
                    shapes["Metal1"].append(metal + metal.moved(db.Vector(toward, 0)))
                else:
                    shapes["Metal1"].append(metal + db.Point(reach, metal.bottom))
            else:
                # live atoms: source and drain down to one bar, gates along another
                for strip in strips:
                    shapes["Metal1"].append(db.Box(strip.bbox().left, -TIE, strip.bbox().right, activ.bottom))
                shapes["Metal1"] += [db.Box(strips[0].bbox().left, -TIE, strips[-1].bbox().right + MOS_PITCH * (col == 1), -TIE + 260),
                                     db.Box(metal.left, metal.bottom, metal.right + MOS_PITCH * (col == 1), metal.top)]
            for text, boxes in shapes.items():
                for box in boxes:
                    top.shapes(layer(text)).insert(box.transformed(shift))
    # rows joined on Metal2
    for x, y in ((MOS_PITCH + 1000, -TIE + 130), (2 * MOS_PITCH + 400, metal.center().y)):
        top.shapes(layer("Metal2")).insert(db.Box(x - 150, y - 150, x + 150, y + (MOS_ROWS - 1) * MOS_HEIGHT + 150))
        for row in range(MOS_ROWS):
            top.shapes(layer("Via1")).insert(db.Box(x - 95, y + row * MOS_HEIGHT - 95, x + 95, y + row * MOS_HEIGHT + 95))
    frame = _frame(top, layer, inner, gap)
    if ring == "ptap":
        top.shapes(layer("pSD")).insert(frame.sized(180))
    if model == "pmos" and wells == "apart":
        top.shapes(layer("NWell")).insert(frame.sized(400))
    elif model == "pmos":
        # a ptap ring stays outside the atoms' well
        top.shapes(layer("NWell")).insert(inner.enlarged(WIDTH + 400, WIDTH + 400) if ring == "well" else inner.enlarged(-500, -500))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def main(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return {"ring_closed": draw(folder, "ring_closed"), "ring_gap": draw(folder, "ring_gap", gap=GRID),
            "row_without_dummy": draw(folder, "row_without_dummy", drop=(1, COLUMNS - 1)),
            "well_closed": draw_mos(folder, "well_closed"), "well_gap": draw_mos(folder, "well_gap", gap=GRID),
            "ptap_closed": draw_mos(folder, "ptap_closed", model="nmos"),
            "gate_apart": draw_mos(folder, "gate_apart", fault=(1, "right", "apart")),
            "gate_floating": draw_mos(folder, "gate_floating", fault=(0, "left", "floating")),
            "pmos_in_ptap_ring": draw_mos(folder, "pmos_in_ptap_ring", ring="ptap")}


if __name__ == "__main__":
    for name, path in main(sys.argv[1] if len(sys.argv) > 1 else "build/planted").items():
        print(name, path)
