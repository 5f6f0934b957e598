import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


# the drawn cells under a top netlist; a top file of a cell's name stands in for that cell
def library(top=None, cells=ROOT / "cells"):
    name = Path(top or "bandgap.spice").name
    return sorted(path for path in Path(cells).glob("*.spice") if path.name not in ("bandgap.spice", name))


# the reference's netlist as signoff hands it to a command bench
def schematic(top=None, cells=ROOT / "cells"):
    return "".join(path.read_text() for path in library(top, cells)) + Path(top or ROOT / "cells/bandgap.spice").read_text()


# heaviest groups first; the modules that read the schematic's runs share a worker
FIRST = ("test_study", "test_bandgap_benches", "test_renumbered")
SHARED = {"test_bandgap_benches": "schematic", "test_renumbered": "schematic"}


def pytest_collection_modifyitems(config, items):
    for item in items:
        name = item.module.__name__
        if not item.get_closest_marker("xdist_group"):
            item.add_marker(pytest.mark.xdist_group(SHARED.get(name, name)))
    rank = {name: k for k, name in enumerate(FIRST)}
    items.sort(key=lambda item: rank.get(item.module.__name__, len(FIRST)))


FIGURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)\s*$", re.I)
BENCHES = {bench["name"]: bench for bench in tomllib.loads((ROOT / "signoff/reference.toml").read_text())["bench"]}


def figures(bench, text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[f"{bench}.{match.group(1)}"] = float(match.group(2))
    return found


# one bench of signoff/reference.toml as signoff runs it, at tt and 27 C: a deck with its post, or a command
def run_bench(folder, name, cell):
    from test_bandgap_benches import command, deck
    bench = BENCHES[name]
    if "command" in bench:
        assert bench["command"].split()[:4] == ["python3", "-m", "aubry", name], bench
        return command(folder, name, cell=cell)
    assert bench["deck"] == f"benches/{name}.sp", bench
    folder.mkdir(parents=True, exist_ok=True)
    log = deck(folder, name, cell=cell)
    if "post" in bench:
        (folder / "cells.spice").write_text(schematic(cell))
        post = subprocess.run(["bash", "-c", bench["post"]], cwd=ROOT, capture_output=True, text=True, timeout=120,
                              env={**os.environ, "SIGNOFF_DIR": str(folder)})
        assert post.returncode == 0, post.stderr
        log += "\n" + post.stdout
    return log


# each bench's log on the schematic of drawn cells at tt and 27 C, run once for the tests that read it
@pytest.fixture(scope="session")
def on_schematic(tmp_path_factory):
    logs = {}

    def log(name):
        if name not in logs:
            logs[name] = run_bench(tmp_path_factory.mktemp(f"schematic_{name}"), name, ROOT / "cells/bandgap.spice")
        return logs[name]
    return log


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


# the kit's KLayout LVS of a drawing against its netlist as edited; the edit must change it
def edited_match(drawn, cell, edit, kit, name="wrong"):
    from aubry import klvs
    folder, gds, cdl = drawn
    text = cdl.read_text()
    wrong = folder / f"{name}.cdl"
    wrong.write_text(edit(text))
    assert wrong.read_text() != text
    return klvs.run(cell, gds, wrong, folder / name, kit).match


# layer and net pairs whose wires touch or overlap
def touching(placement):
    import klayout.db as db
    by_layer = {}
    for box in placement.ring + placement.wires:
        if box.net:
            by_layer.setdefault(box.layer, {}).setdefault(box.net, db.Region()).insert(db.Box(box.left, box.bottom, box.right, box.top))
    found = []
    for layer, nets in by_layer.items():
        names = sorted(nets)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                if not (nets[a].merged().sized(1) & nets[b].merged()).is_empty():
                    found.append((layer, a, b))
    return found


# a script of tests/cases, loaded as a module
def case_module(name):
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, ROOT / f"tests/cases/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# GDS of every drawn cell, for make rules
@pytest.fixture(scope="session")
def built(tmp_path_factory, kit, placement):
    from aubry import tile
    from aubry.place import bias_string, filter, miller, quad, res_array, startup
    folder = tmp_path_factory.mktemp("built")
    found = {"hbt_array": tile.write(placement, kit, folder / "hbt_array.gds")}
    for cell, module in (("res_array", res_array), ("bias_string", bias_string), ("startup", startup), ("filter", filter), ("miller", miller)):
        found[cell] = tile.write(module.load(ROOT / f"designs/{cell}.toml", kit), kit, folder / f"{cell}.gds")
    for cell in ("quad_mirror", "quad_pair", "quad_load", "quad_tail", "second_stage"):
        found[cell] = tile.write(quad.load(ROOT / f"designs/{cell}.toml", kit), kit, folder / f"{cell}.gds")
    return found


# aubry and designs copied into folder with a fault's patch applied
def patched_copy(folder, patch):
    import shutil
    import subprocess
    shutil.copytree(ROOT / "aubry", folder / "aubry")
    shutil.copytree(ROOT / "designs", folder / "designs")
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults" / patch)], cwd=folder, check=True, capture_output=True)
    return folder


# what a probe prints, run in such a copy
def patched_probe(folder, patch, probe, timeout=120):
    import subprocess
    import sys
    patched_copy(folder, patch)
    done = subprocess.run([sys.executable, "-c", probe], cwd=folder, capture_output=True, text=True, timeout=timeout)
    assert done.returncode == 0, done.stderr
    return done.stdout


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


# the schematic as extraction writes it: one flat cell, every device renamed X0, X1, ... in a shuffled order
def renumbered(text, cell="bandgap", seed=7):
    import random
    from aubry.netlist import flatten
    lines = flatten(text, cell).splitlines()
    cards = lines[1:-1]
    random.Random(seed).shuffle(cards)
    renamed = []
    for k, card in enumerate(cards):
        fields = card.split()
        fields[0] = f"X{k}" if fields[0][0] in "Xx" else f"{fields[0][0]}{k}"
        renamed.append(" ".join("npn13g2" if f == "npn13G2" else f.replace("Nx=", "nx=") for f in fields))
    return "\n".join([lines[0], *renamed, lines[-1]]) + "\n"
