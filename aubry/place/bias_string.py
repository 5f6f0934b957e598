from __future__ import annotations

from pathlib import Path

from .. import kit as kits
from . import Placement
from .bandgap import read_input
from .res_array import SCHEMA, check, draw, kit_name  # noqa: F401

DESIGN = "designs/bias_string.toml"
DRAWN = True
PORTS = ("VDD", "NS", "VSS")


def read(path: str | Path = DESIGN) -> dict:
    design, record = read_input(path, SCHEMA)
    design["resistors"] = dict(record["resistors"])
    design["units"] = record["devices"]["second_bias"]["units"]
    check(design, path, strings(design))
    return design


# the reference's string from VDD into the bias diode, its units named as there
def strings(design: dict) -> list:
    return [("RS", "second_bias", "VDD", "NS", design["units"])]


def place(design: dict, kit: kits.Kit, path="design") -> Placement:
    placement = draw(design, kit, strings(design), PORTS, path)
    placement.summary = (f"{design['units']} rppd units in series from VDD to NS; {len(placement.by_role('dummy'))} dummies; "
                         "one instance a unit, the string in order, then the dummies.")
    return placement


def load(path: str | Path = DESIGN, kit: kits.Kit | None = None) -> Placement:
    design = read(path)
    return place(design, kit or kits.load(design["kit"]), path)
