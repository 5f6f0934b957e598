import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from aubry import kit as kits  # noqa: E402

GRID = 5  # nm, the kit's grid
PITCH, LENGTH, COLUMNS, ROWS = 2000, 10000, 6, 2
RING, WIDTH = 1000, 600  # ring's inner edge from the units, and its width


def draw(folder, name, gap=0, drop=None, arrays=False):
    kit = kits.load("ihp-sg13g2")
    layout = db.Layout()
    layout.dbu = 0.001
    layer = lambda text: layout.layer(*kit.layer(f"{text}.drawing").pair)  # noqa: E731
    unit = layout.create_cell("rppd")
    unit.shapes(layer("GatPoly")).insert(db.Box(0, -430, 1000, LENGTH + 430))
    for y in (-430, LENGTH + 130):
        unit.shapes(layer("Metal1")).insert(db.Box(20, y, 980, y + 300))
    top = layout.create_cell("planted")
    height = LENGTH + 3000
    for row in range(ROWS):
        if arrays:  # one array instance a row
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(0, row * height), db.Vector(PITCH, 0), db.Vector(0, 1), COLUMNS, 1))
        for col in range(COLUMNS * (not arrays)):
            if (row, col) != drop:
                top.insert(db.CellInstArray(unit.cell_index(), db.Trans(col * PITCH, row * height)))
        for y in (-430, LENGTH + 130):  # end dummies strapped to the ring
            y += row * height
            top.shapes(layer("Metal1")).insert(db.Box(-RING - WIDTH // 2, y, 980, y + 300))
            top.shapes(layer("Metal1")).insert(db.Box((COLUMNS - 1) * PITCH + 20, y, (COLUMNS - 1) * PITCH + 1000 + RING + WIDTH // 2, y + 300))
    inner = db.Box(-RING, -430 - RING, (COLUMNS - 1) * PITCH + 1000 + RING, (ROWS - 1) * height + LENGTH + 430 + RING)
    ring = db.Region(inner.enlarged(WIDTH, WIDTH)) - db.Region(inner)
    if gap:
        x = inner.center().x
        ring -= db.Region(db.Box(x, inner.top - 1, x + gap, inner.top + WIDTH + 1))
    for text in ("Activ", "Metal1"):
        top.shapes(layer(text)).insert(ring)
    top.shapes(layer("pSD")).insert(ring.sized(180))
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    return path


def main(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return {"ring_closed": draw(folder, "ring_closed"), "ring_gap": draw(folder, "ring_gap", gap=GRID),
            "row_without_dummy": draw(folder, "row_without_dummy", drop=(1, COLUMNS - 1))}


if __name__ == "__main__":
    for name, path in main(sys.argv[1] if len(sys.argv) > 1 else "build/planted").items():
        print(name, path)
