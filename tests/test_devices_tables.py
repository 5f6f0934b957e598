import math

import numpy as np
import pytest

from aubry.devices import spice, tables
from aubry.devices.spice import DeviceError, Job
from conftest import FakeKit, plain

GRID = tables.SHORT_GRID
DIRECT = """direct: {model} devices each at its own bias, {corner}, {temp} C
{libraries}
.temp {temp}
Vsweep sweep 0 0
{devices}
.control
set num_threads=1
{osdi}
dc vsweep 0 0 1
set wr_singlescale
set wr_vecnames
wrdata direct.txt {vectors}
.endc
.end
"""


# synthetic data
def known(vgs, vds, vsb, length, temp=27.0):
    ut = 8.617333262e-5 * (temp + 273.15)
    current = 1e-7 * length ** -0.5 * np.exp(vgs / 0.05 - vsb / 0.2 + 0.3 * vds + 0.4 * vgs * vds) * -np.expm1(-vds / ut)
    gds = 2e-6 * np.exp(3 * vgs - 2 * vds + vsb)
    gm = (20 - 10 * vgs + 2 * vds * vsb) * current
    gmb = (4 - vgs) * current
    vth = 0.3 + 0.1 * vsb - 0.05 * vds + 0.01 * length
    return current, gm, gds, gmb, vth


def synthetic_data(job, kind="nmos"):
    vgs, vds, vsb = (np.array(job.meta[key]) for key in ("vgs", "vds", "vsb"))
    sign = tables.SIGN[kind]
    blocks = []
    for bulk in vsb:
        drain, gate = np.meshgrid(vds, vgs, indexing="ij")
        columns = [gate.ravel(), sign * drain.ravel(), np.full(gate.size, -sign * bulk)]
        for length in job.meta["lengths"]:
            values = known(gate.ravel(), drain.ravel(), bulk, length)
            columns += [value * tables.WIDTH if n < 4 else np.broadcast_to(value, gate.size)
                        for n, value in enumerate(values)]
        blocks.append(np.stack(columns, axis=-1))
    return np.array(blocks)


@pytest.fixture(scope="module")
def synthetic(kit):
    job = tables.table_job(kit, "nmos", "tt", 27.0, GRID)
    return job, tables.Table(job, synthetic_data(job))


def test_interpolation_matches_a_multilinear_answer(synthetic):
    _, table = synthetic
    vgs, vds, vsb = np.array([0.1234, 0.777, 1.2]), np.array([0.0613, 0.5, 1.1999]), np.array([0.08, 0.0, 0.2999])
    for length in GRID.lengths:
        current, gm, gds, gmb, vth = known(vgs, vds, vsb, length)
        found = table.lookup(vgs, vds, vsb, length)
        for got, want in zip(found + table.body(vgs, vds, vsb, length), (current, gm, gds, gmb, vth)):
            assert np.allclose(got, want, rtol=1e-9, atol=0)


def test_one_point_and_an_array_agree(synthetic):
    _, table = synthetic
    for point in [(0.1234, 0.0613, 0.08, 1.25), (0.777, 0.5, 0.0, 0.13), (1.2, 1.2, 0.3, 10.0), (0.0, 0.05, 0.1, 1.25)]:
        vgs, vds, vsb, length = point
        single = table.lookup(*point) + table.body(*point)
        array = table.lookup(np.array([vgs, 0.5]), vds, vsb, length) + table.body(np.array([vgs, 0.5]), vds, vsb, length)
        for got, want in zip(single, array):
            assert got == pytest.approx(float(want[0]), rel=1e-12)


def test_scalar_lookup_gives_floats(synthetic):
    _, table = synthetic
    current, gm, gds = table.lookup(0.5, 0.6, 0.0, 1.25)
    assert all(isinstance(value, float) for value in (current, gm, gds))
    assert current == pytest.approx(known(0.5, 0.6, 0.0, 1.25)[0], rel=1e-9)


@pytest.mark.parametrize("point", [
    (-1e-3, 0.6, 0.0, 1.25), (GRID.stop + 1e-3, 0.6, 0.0, 1.25),
    (0.6, GRID.vds_step - 1e-3, 0.0, 1.25), (0.6, GRID.stop + 1e-3, 0.0, 1.25),
    (0.6, 0.6, -1e-3, 1.25), (0.6, 0.6, 0.3 + 1e-3, 1.25),
    (0.6, 0.6, 0.0, 0.129), (0.6, 0.6, 0.0, 10.01), (0.6, 0.6, 0.0, 1.0), (math.nan, 0.6, 0.0, 1.25)])
def test_points_past_the_grid_are_refused(synthetic, point):
    _, table = synthetic
    with pytest.raises(DeviceError):
        table.lookup(*point)
    with pytest.raises(DeviceError):
        table.body(*point)


def test_one_bad_point_in_an_array_is_refused(synthetic):
    _, table = synthetic
    with pytest.raises(DeviceError, match="VGS = 1.36"):
        table.lookup(np.array([0.2, 0.4, 1.36]), 0.6, 0.0, 1.25)


def test_a_table_in_the_wrong_order_is_refused(synthetic):
    job, _ = synthetic
    data = synthetic_data(job)
    blocks, rows, columns = data.shape
    swapped = data.reshape(blocks, len(job.meta["vds"]), len(job.meta["vgs"]), columns).swapaxes(1, 2).reshape(data.shape)
    with pytest.raises(DeviceError, match="VGS"):
        tables.Table(job, swapped)
    with pytest.raises(DeviceError, match="VSB"):
        tables.Table(job, data[::-1])
    with pytest.raises(DeviceError, match="shape"):
        tables.Table(job, data[:, :-1])


def test_a_pmos_table_with_nmos_signs_is_refused(kit):
    job = tables.table_job(kit, "pmos", "tt", 27.0, GRID)
    with pytest.raises(DeviceError, match="VDS"):
        tables.Table(job, synthetic_data(job, "nmos"))


def test_a_negative_current_is_refused(synthetic):
    job, _ = synthetic
    data = synthetic_data(job)
    data[1, 300, 3] = -1e-12
    with pytest.raises(DeviceError, match="ID is not positive"):
        tables.Table(job, data)


@pytest.mark.parametrize("script", [
    "printf ' v-sweep v(d) v(b)\\n 0.0 0.0 0.0\\n' > table.txt",
    "printf 'garbled text\\n 1.0 x\\n' > table.txt",
    ": > table.txt",
    "exit 0"], ids=["short", "garbled", "empty", "missing"])
def test_bad_ngspice_output_fails(kit, tmp_path, fake_ngspice, script):
    job = tables.table_job(kit, "nmos", "tt", 27.0, GRID)
    with pytest.raises(DeviceError):
        spice.run(job, tmp_path / "run", "digest", ngspice=fake_ngspice(script))


def test_a_kit_without_the_models_is_refused(tmp_path):
    with pytest.raises(DeviceError, match="nokit"):
        tables.jobs(FakeKit(tmp_path), spice.SHORT)


def test_the_plans_jobs(kit):
    short, full = tables.jobs(kit, spice.SHORT), tables.jobs(kit, spice.FULL)
    assert sorted(job.name for job in short) == ["gate-nmos-tt-27c", "gate-pmos-tt-27c", "table-nmos-tt-27c", "table-pmos-tt-27c"]
    # two kinds at five mos corners and three temperatures; sf and fs carry tables only
    assert len([job for job in full if job.name.startswith("table-")]) == 2 * 5 * 3
    assert {"table-pmos-sf-125c", "table-nmos-fs-m40c"} <= {job.name for job in full}
    assert "mos_fs" in next(job for job in full if job.name == "table-pmos-fs-125c").deck
    assert sorted(job.name for job in full if job.name.startswith("gate-")) == [
        "gate-nmos-tt-125c", "gate-nmos-tt-27c", "gate-pmos-tt-125c", "gate-pmos-tt-27c"]
    assert len({job.name for job in full}) == len(full)
    for job in full:
        assert "set num_threads=1" in job.deck and "pre_osdi" in job.deck
        assert "{" not in job.deck and "}" not in job.deck


# ngspice runs
@pytest.fixture(scope="module")
def short(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("tables")
    found = tables.jobs(kit, spice.SHORT)
    kit_hash = spice.kit_digest(kit)
    data = {job.name: spice.run(job, folder / job.name, kit_hash) for job in found}
    return found, data


def direct(kit, folder, kind, corner, temp, probes):
    sign, model = tables.SIGN[kind], tables.MODELS[kind]
    devices, vectors = [], []
    for k, probe in enumerate(probes):
        devices += [f"Vg{k} g{k} 0 dc {sign * probe['vgs']:g}", f"Vd{k} d{k} 0 dc {sign * probe['vds']:g}",
                    f"Vb{k} b{k} 0 dc {-sign * probe.get('vsb', 0.0):g}",
                    f"X{k} d{k} g{k} 0 b{k} {model} w={probe['w']:g}u l={probe['l']:g}u ng={probe.get('ng', 1)}"]
        vectors += [f"i(vd{k})", f"i(vg{k})"]
    text = DIRECT.format(model=model, corner=corner, temp=f"{temp:g}", devices="\n".join(devices), vectors=" ".join(vectors),
                         osdi=spice.osdi(kit), libraries=spice.libraries(kit, ("cornerMOSlv.lib", spice.CORNERS[corner]["mos"])))
    job = Job(f"direct-{kind}", text, "direct.txt", tuple(vectors), 1, 1)
    data = spice.run(job, folder, spice.kit_digest(kit))[0, 0, 1:].reshape(len(probes), 2)
    return -sign * data[:, 0], -sign * data[:, 1]


@pytest.fixture(scope="module")
def probes(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("direct")
    found = {}
    for kind in tables.MODELS:
        found[kind] = direct(kit, folder / kind, kind, "tt", 27.0, [
            {"w": 40, "l": 1.25, "ng": 4, "vgs": 0.2, "vds": 0.5, "vsb": 0.0},
            {"w": 40, "l": 1.25, "ng": 4, "vgs": 0.2, "vds": 0.5, "vsb": 0.08},
            {"w": 40, "l": 1.25, "ng": 4, "vgs": 0.6, "vds": 0.6},
            {"w": 5, "l": 1.25, "vgs": 0.6, "vds": 0.6},
            {"w": 5, "l": 10, "vgs": 0.6, "vds": 0.6},
            {"w": 10, "l": 10, "vgs": 0.6, "vds": 0.6}])
    return found


def test_short_runs_hold_the_planned_jobs(short):
    found, data = short
    assert sorted(data) == ["gate-nmos-tt-27c", "gate-pmos-tt-27c", "table-nmos-tt-27c", "table-pmos-tt-27c"]
    for job in found:
        assert data[job.name].shape == (job.blocks, job.rows, len(job.names) + 1), job.name


@pytest.mark.parametrize("kind", tables.MODELS)
def test_table_at_the_known_point(short, kind):
    found, data = short
    table = tables.load_table(data, found, kind, "tt", 27.0)
    current = table.lookup(0.6, 0.6, 0.0, 10.0)[0] * 10
    if kind == "nmos":
        assert current == pytest.approx(32.6e-6, rel=0.01)
    assert table.lookup(0.6, 0.6, 0.0, 0.13)[0] > table.lookup(0.6, 0.6, 0.0, 1.25)[0] > table.lookup(0.6, 0.6, 0.0, 10)[0]
    assert table.lookup(0.6, 0.6, 0.1, 1.25)[0] < table.lookup(0.6, 0.6, 0.0, 1.25)[0]


@pytest.mark.parametrize("kind", tables.MODELS)
@pytest.mark.parametrize("vgs", [0.1, 0.4, 0.8])
def test_gm_is_the_slope_of_id_over_vgs(short, kind, vgs):
    found, data = short
    table = tables.load_table(data, found, kind, "tt", 27.0)
    step = GRID.vgs_step
    low, high = (table.lookup(vgs + delta, 0.6, 0.0, 1.25)[0] for delta in (-step, step))
    current, gm, _ = table.lookup(vgs, 0.6, 0.0, 1.25)
    slope = math.log(high / low) / (2 * step) * current
    print(f"{kind} VGS {vgs}: gm {gm:.4g}, slope {slope:.4g}")
    assert gm == pytest.approx(slope, rel=0.05)


@pytest.mark.parametrize("kind", tables.MODELS)
@pytest.mark.parametrize("vgs, vds", [(0.8, 0.1), (0.8, 0.6), (0.4, 0.6)])
def test_gds_is_the_slope_of_id_over_vds(short, kind, vgs, vds):
    found, data = short
    table = tables.load_table(data, found, kind, "tt", 27.0)
    step = GRID.vds_step
    low, high = (table.lookup(vgs, vds + delta, 0.0, 1.25)[0] for delta in (-step, step))
    gds = table.lookup(vgs, vds, 0.0, 1.25)[2]
    slope = (high - low) / (2 * step)
    print(f"{kind} VGS {vgs}, VDS {vds}: gds {gds:.4g}, slope {slope:.4g}")
    assert gds == pytest.approx(slope, rel=0.1)


@pytest.mark.parametrize("kind", tables.MODELS)
def test_vsb_of_80_mv_against_a_40_by_1_25_device(short, probes, kind):
    found, data = short
    table = tables.load_table(data, found, kind, "tt", 27.0)
    current = probes[kind][0]
    bottom, top = (table.lookup(0.2, 0.5, vsb, 1.25)[0] * 40 for vsb in (0.0, 0.08))
    print(f"{kind} 40/1.25 at VGS 0.2, VDS 0.5: direct {current[0] * 1e6:.4g} and {current[1] * 1e6:.4g} uA,"
          f" table {bottom * 1e6:.4g} and {top * 1e6:.4g} uA, ratio {top / bottom:.4f} against {current[1] / current[0]:.4f}")
    assert bottom == pytest.approx(current[0], rel=0.005)
    assert top == pytest.approx(current[1], rel=0.01)
    assert top / bottom == pytest.approx(current[1] / current[0], rel=0.01)


@pytest.mark.parametrize("kind", tables.MODELS)
def test_per_um_scaling_against_other_widths(short, probes, kind):
    found, data = short
    table = tables.load_table(data, found, kind, "tt", 27.0)
    current = probes[kind][0]
    fingers = table.lookup(0.6, 0.6, 0.0, 1.25)[0] * 40
    narrow = table.lookup(0.6, 0.6, 0.0, 1.25)[0] * 5
    print(f"{kind} 1.25 um at VGS = VDS = 0.6 V: 40 um as 4 fingers {fingers / current[2] - 1:+.2%}, 5 um {narrow / current[3] - 1:+.2%}")
    assert fingers == pytest.approx(current[2], rel=0.002)
    assert narrow == pytest.approx(current[3], rel=0.15)


@pytest.mark.parametrize("kind", tables.MODELS)
def test_gate_fraction_against_a_direct_op(short, probes, kind):
    found, data = short
    gate = tables.load_gate(data, found, kind, 27.0)
    drain, ig = probes[kind]
    fraction = gate.fraction(0.6, 5.0, 10.0)
    print(f"{kind} 5/10 at VGS = VDS = 0.6 V: IG/ID {fraction:.4g} from the table, {ig[4] / drain[4]:.4g} direct;"
          f" 10/10: IG {gate.current(0.6, 10.0, 10.0) * 1e9:.4g} nA, direct {ig[5] * 1e9:.4g} nA")
    assert fraction == pytest.approx(ig[4] / drain[4], rel=0.05)
    assert gate.current(0.6, 5.0, 10.0) == pytest.approx(ig[4], rel=0.05)
    assert gate.current(0.6, 10.0, 10.0) == pytest.approx(ig[5], rel=1e-4)
    if kind == "nmos":
        assert ig[5] == pytest.approx(0.356e-9, rel=0.01)


@pytest.mark.parametrize("kind", tables.MODELS)
def test_gate_current_follows_the_gate_area(short, kind):
    found, data = short
    gate = tables.load_gate(data, found, kind, 27.0)
    big = gate.current(0.8, 10.0, 10.0)
    for w, l in ((1.0, 10.0), (10.0, 1.25), (3.0, 1.25)):
        ratio = big / gate.current(0.8, w, l) / (100 / (w * l))
        print(f"{kind}: IG of 10/10 over IG of {w:g}/{l:g}, against the area ratio: {ratio:.3f}")
        assert 0.7 < ratio < 1.3


def test_loaders_refuse_what_was_not_run(short):
    found, data = short
    with pytest.raises(DeviceError):
        tables.load_table(data, found, "nmos", "ss", 27.0)
    with pytest.raises(DeviceError):
        tables.load_gate(data, found, "nmos", 125.0)
    with pytest.raises(DeviceError, match="no data"):
        tables.load_table({}, found, "nmos", "tt", 27.0)


def test_facts_are_plain_values(kit, short):
    found, data = short
    facts = tables.facts(data, found, kit, spice.SHORT)

    assert plain(facts)
    assert facts["nmos"]["tt"]["27c"]["cascode_id_ratio"] == pytest.approx(0.78, abs=0.02)
    assert facts["gate"]["nmos"]["27c"]["ig_na_10x10_vgs600mv"] == pytest.approx(0.356, rel=0.01)
    assert facts["l_um"] == list(GRID.lengths)


@pytest.mark.parametrize("point", [(-1e-3, 3.0, 10.0), (GRID.stop + 1e-3, 3.0, 10.0), (0.6, 0.99, 10.0), (0.6, 10.01, 10.0),
                                   (0.6, 3.0, 9.9), (0.6, 0.0, 10.0)])
def test_gate_points_past_the_grid_are_refused(short, point):
    found, data = short
    gate = tables.load_gate(data, found, "nmos", 27.0)
    with pytest.raises(DeviceError):
        gate.fraction(*point)
    with pytest.raises(DeviceError):
        gate.current(*point)
