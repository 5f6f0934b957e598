from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import KitError


class DesignError(ValueError):
    pass


# nm, integers
@dataclass(frozen=True)
class Box:
    layer: str
    left: int
    bottom: int
    right: int
    top: int
    net: str = ""

    def __post_init__(self):
        if self.right <= self.left or self.top <= self.bottom:
            raise DesignError(f"an empty box on {self.layer}: {self.left},{self.bottom} {self.right},{self.top}")

    def moved(self, dx: int, dy: int) -> "Box":
        return Box(self.layer, self.left + dx, self.bottom + dy, self.right + dx, self.top + dy, self.net)

    @property
    def width(self) -> int:
        return self.right - self.left

    @property
    def height(self) -> int:
        return self.top - self.bottom


@dataclass(frozen=True)
class Unit:
    name: str
    role: str
    model: str
    params: tuple
    col: int
    row: int
    x: int
    y: int
    nets: tuple  # in the model's pin order


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    box: Box


@dataclass
class Placement:
    cell: str
    kit: str
    ports: tuple
    units: list
    ring: list
    wires: list
    labels: list
    marks: list = field(default_factory=list)
    design: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)
    summary: str = ""

    def by_role(self, role: str) -> list:
        return [unit for unit in self.units if unit.role == role]


def read_design(path: str | Path, schema: dict) -> dict:
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design input") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not readable as TOML: {error}") from None
    missing = [key for key in schema if key not in data]
    unknown = [key for key in data if key not in schema]
    if missing:
        raise DesignError(f"{path}: missing key(s) {', '.join(missing)}")
    if unknown:
        raise DesignError(f"{path}: unknown key(s) {', '.join(unknown)}")
    for key, kind in schema.items():
        value = data[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            data[key] = value = float(value)
        if not isinstance(value, kind) or isinstance(value, bool):
            raise DesignError(f"{path}: {key} = {value!r} is not {'an integer' if kind is int else 'a ' + kind.__name__}")
    return data


def nm(um: float) -> int:
    return int(round(um * 1000))


def via(layer: str, x: int, y: int, size: int, net: str) -> Box:
    half = size // 2
    return Box(layer, x - half, y - half, x - half + size, y - half + size, net)


# bounding box of a kit device's shapes on one layer, nm
def extent(shapes: dict, layer: str, model: str) -> tuple[int, int, int, int]:
    boxes = shapes.get(layer)
    if not boxes:
        raise KitError(f"the kit's {model} draws nothing on {layer}")
    return min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes)


# halves round down
def snap(value: int, grid: int) -> int:
    return grid * math.floor(value / grid + 0.5 - 1e-9)


# left edges of the contacts that fit, centred, between start and stop inside Activ
def contact_row(start: int, stop: int, rule) -> list[int]:
    size, space = rule("Cnt_a"), rule("Cnt_b") + 40
    count = (stop - start - rule("Cnt_c") * 2 + space) // (size + space)
    used = count * size + (count - 1) * space
    first = snap(start + (stop - start - used) // 2, rule("grid"))
    return [first + n * (size + space) for n in range(count)]


def guard_ring(placement: Placement, inner: tuple, width: int, gap: int, rule, net: str = "VSS", kind: str = "ptap") -> None:
    outer = (inner[0] - width, inner[1] - width, inner[2] + width, inner[3] + width)
    placement.design["_ring"] = {"inner": inner, "outer": outer, "gap": gap, "width": width, "kind": kind, "net": net}
    placement.design.setdefault("_rings", []).append(placement.design["_ring"])
    # Substrate.drawing over the ring's Activ with a 'sub!' text marks it as the kit's ptap1, as its ptap1
    # PCell does: the kit's KLayout LVS then extracts a ptap1 device and gives the substrate a net of its own.
    # A well ring carries no 'well' text, so that its n-well is the ring's own net there.
    layers = (("Activ.drawing", 0), ("Metal1.drawing", 0))
    if kind == "ptap":
        layers += (("Substrate.drawing", 0), ("pSD.drawing", rule("pSD_c")))
    for layer, grow in layers:
        o = (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        i = (inner[0] + grow, inner[1] + grow, inner[2] - grow, inner[3] - grow)
        placement.ring += [Box(layer, o[0], o[1], o[2], i[1], net), Box(layer, o[0], i[3], o[2], o[3], net),
                           Box(layer, o[0], i[1], i[0], i[3], net), Box(layer, i[2], i[1], o[2], i[3], net)]
    if kind == "ptap":
        placement.marks.append(("sub!", "TEXT.drawing", outer[0] + width // 2, (inner[1] + inner[3]) // 2))

    # contacts
    size, mid = rule("Cnt_a"), width // 2
    row = lambda start, stop: contact_row(start, stop, rule)  # noqa: E731

    for x in row(outer[0], outer[2]):  # bottom and top, with the corners
        for y in (outer[1] + mid, inner[3] + mid):
            placement.ring.append(Box("Cont.drawing", x, y - size // 2, x + size, y - size // 2 + size, net))
    for y in row(inner[1] + rule("Cnt_b"), inner[3] - rule("Cnt_b")):  # left and right
        for x in (outer[0] + mid, inner[2] + mid):
            placement.ring.append(Box("Cont.drawing", x - size // 2, y, x - size // 2 + size, y + size, net))
