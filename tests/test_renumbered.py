import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, renumbered, schematic as with_cells
from test_bandgap_benches import command, deck

BENCHES = tomllib.loads((ROOT / "signoff/reference.toml").read_text())["bench"]
FIGURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*(-?[\d.]+(?:e[-+]?\d+)?)\s*$", re.I)
# The same circuit in another device order: ngspice's pivots and time steps move, its answers hardly. A
# difference of two VREFs moves by their own error, near 0.2 uV: 0.01 ppm/C in tc and 5 uV in line are about 1 uV.
BOUND = {"rel": 1e-4, "abs": 1e-9}
# VREF's top is flat to 0.1 uV from 19 to 21 C at tt, so its place moves by one step of the sweep.
SMALL = {"tc.tc_ppm": 0.01, "line.dv_signed_mv": 0.005, "line.dv_mv": 0.005, "startup.t_inside_us": 0.2,
         "startup.t_settle_us": 0.2, "tc.turning_c": 1}


def _figures(bench, text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[f"{bench}.{match.group(1)}"] = float(match.group(2))
    return found


# each bench of signoff/reference.toml as signoff runs it: a deck with its post, or a command
def _every_bench(folder, cell):
    found = {}
    for bench in BENCHES:
        name, where = bench["name"], folder / bench["name"]
        if "command" in bench:
            assert bench["command"].split()[:4] == ["python3", "-m", "aubry", name], bench
            found |= _figures(name, command(where, name, cell=cell))
            continue
        assert bench["deck"] == f"benches/{name}.sp", bench
        where.mkdir()
        found |= _figures(name, deck(where, name, cell=cell))
        if "post" in bench:
            (where / "cells.spice").write_text(with_cells(cell))
            post = subprocess.run(["bash", "-c", bench["post"]], cwd=ROOT, capture_output=True, text=True, timeout=120,
                                  env={**os.environ, "SIGNOFF_DIR": str(where)})
            assert post.returncode == 0, post.stderr
            found |= _figures(name, post.stdout)
    return found


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    folder = tmp_path_factory.mktemp("renumbered")
    schematic = ROOT / "cells/bandgap.spice"
    copy = folder / "copy.spice"
    copy.write_text(renumbered(with_cells(schematic)))
    (folder / "a").mkdir()
    (folder / "b").mkdir()
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(_every_bench, folder / name, cell) for name, cell in (("a", schematic), ("b", copy))]
        return runs[0].result(), runs[1].result(), copy.read_text()


def test_the_copy_is_renumbered(both):
    copy = both[2]
    names = [line.split()[0] for line in copy.splitlines()[1:-1]]
    # every device card of the eleven cells, each placed once
    cells = [path for path in (ROOT / "cells").glob("*.spice") if path.name != "bandgap.spice"]
    count = sum(line.startswith("X") for path in cells for line in path.read_text().splitlines())
    assert len(cells) == 11 and names == [f"X{k}" for k in range(len(names))] and len(names) == count
    assert "XMSP_0" not in copy and "Xarray" not in copy


# every figure that the reference's benches print, at tt and 27 C, on the schematic and on the renumbered copy
def test_every_bench_gives_the_same_figures(both):
    schematic, copy, _ = both
    assert set(copy) == set(schematic)
    assert {"op.vref_v", "op.idd_ua", "tc.tc_ppm", "noise.vn_uvrms", "loop.pm_deg", "line.dv_mv", "psrr.psrr_db",
            "startup.t_settle_us", "bias.q1_ratio", "bias.mirror_margin_mv", "noise.core_uv"} <= set(copy)
    moved = {name: (schematic[name], copy[name]) for name in schematic
             if copy[name] != pytest.approx(schematic[name], abs=SMALL.get(name, BOUND["abs"]), rel=BOUND["rel"])}
    assert not moved
