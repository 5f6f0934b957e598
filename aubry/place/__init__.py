"""Placements: unit devices on a grid with each terminal's net, dummies, rings and wires.

One Placement feeds both the netlister (aubry.netlist) and the tiler (aubry.tile), so the netlist
is written from the device list and the GDS from the same devices and wires. Coordinates are
integers in nm.
"""

from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class DesignError(ValueError):
    """A design input that can't be placed."""


@dataclass(frozen=True)
class Box:
    layer: str  # the kit's layer name, e.g. Metal2.drawing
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
    """One device instance: a kit PCell at (x, y), its terminals' nets in the model's pin order."""

    name: str
    role: str  # Q1, Q2 or dummy
    model: str
    params: tuple  # ((name, value), ...) for the PCell and the netlist
    col: int
    row: int
    x: int
    y: int
    nets: tuple  # (c, b, e, bn) for an npn13G2


@dataclass(frozen=True)
class Label:
    text: str
    layer: str  # Metal1 or Metal2: the text goes on NAME.text, the pin on NAME.pin
    box: Box


@dataclass
class Placement:
    cell: str
    kit: str
    ports: tuple
    units: list
    ring: list  # the guard ring's boxes, Activ, pSD, Cont and Metal1
    wires: list  # every other drawn box: straps, vias, rails, tracks, buses
    labels: list
    marks: list = field(default_factory=list)  # (text, layer, x, y): device marks such as the kit's 'sub!'
    design: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    def by_role(self, role: str) -> list:
        return [unit for unit in self.units if unit.role == role]


def read_design(path: str | Path, schema: dict) -> dict:
    """A design input (TOML) checked against {key: type}: every key present, none unknown, types exact."""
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
