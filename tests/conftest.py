import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def kit():
    from aubry import kit as kits
    return kits.load("ihp-sg13g2")


@pytest.fixture(scope="session")
def placement(kit):
    from aubry.place import hbt_array
    return hbt_array.load(ROOT / "designs/hbt_array.toml", kit)


# GDS and the kit's KLayout netlist of a placement
def draw(folder, placement, kit, source):
    from aubry import netlist, tile
    gds = tile.write(placement, kit, folder / f"{placement.cell}.gds")
    cdl = folder / f"{placement.cell}.cdl"
    cdl.write_text(netlist.klayout_cdl(placement, source, "test"))
    return folder, gds, cdl


@pytest.fixture
def fake_ngspice(tmp_path):
    def make(script):
        path = tmp_path / "ngspice"
        path.write_text("#!/bin/sh\n" + script + "\n")
        path.chmod(0o755)
        return str(path)
    return make


class FakeKit:
    name = "nokit"

    def __init__(self, folder):
        self.folder = folder

    def path(self, key):
        return self.folder


def plain(value):
    if isinstance(value, dict):
        return all(isinstance(key, str) and plain(item) for key, item in value.items())
    if isinstance(value, list):
        return all(plain(item) for item in value)
    if isinstance(value, float):
        return math.isfinite(value)
    return isinstance(value, (str, int))
