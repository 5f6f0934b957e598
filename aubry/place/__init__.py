from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path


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
