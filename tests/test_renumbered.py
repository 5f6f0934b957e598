from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import BENCHES, ROOT, figures, renumbered, run_bench, schematic as with_cells

# The same circuit in another device order: ngspice's pivots and time steps move, its answers hardly. A
# difference of two VREFs moves by their own error, near 0.2 uV: 0.01 ppm/C in tc and 5 uV in line are about 1 uV.
BOUND = {"rel": 1e-4, "abs": 1e-9}
# VREF's top is flat to 0.1 uV from 19 to 21 C at tt, so its place moves by one step of the sweep.
SMALL = {"tc.tc_ppm": 0.01, "line.dv_signed_mv": 0.005, "line.dv_mv": 0.005, "startup.t_inside_us": 0.2,
         "startup.t_settle_us": 0.2, "tc.turning_c": 1}


# every bench on the schematic (the session's runs) and on the renumbered copy
@pytest.fixture(scope="module")
def both(tmp_path_factory, on_schematic):
    folder = tmp_path_factory.mktemp("renumbered")
    copy = folder / "copy.spice"
    copy.write_text(renumbered(with_cells(ROOT / "cells/bandgap.spice")))
    schematic, renamed = {}, {}
    with ThreadPoolExecutor(2) as pool:
        runs = {name: pool.submit(run_bench, folder / name, name, copy) for name in BENCHES}
        for name in BENCHES:
            schematic |= figures(name, on_schematic(name))
        for name, run in runs.items():
            renamed |= figures(name, run.result())
    return schematic, renamed, copy.read_text()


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
