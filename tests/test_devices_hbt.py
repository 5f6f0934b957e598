import math
import os
import subprocess
import tomllib

import numpy as np
import pytest

from aubry import dveb
from aubry.devices import hbt, spice
from aubry.devices.spice import DeviceError
from conftest import ROOT, FakeKit

TEMPS = [-40.0 + 5.0 * i for i in range(34)]


def synthetic(n0, tn, ratio=8):
    return [n0 * (1 + tn * (t - 27)) * hbt.thermal_voltage(t) * math.log(ratio) for t in TEMPS]


def test_fit_recovers_a_known_ideality():
    fit = hbt.fit_dveb(TEMPS, synthetic(1.03, 2e-4))
    assert fit.ideality == pytest.approx(1.03, rel=1e-9)
    assert fit.ideality_tc == pytest.approx(2e-4, rel=1e-6)
    assert fit.slope == pytest.approx(hbt.hand_slope(1.03, 2e-4, TEMPS), rel=1e-9)
    assert fit.dveb(TEMPS[13]) == pytest.approx(synthetic(1.03, 2e-4)[13], rel=1e-9)


# an ideal junction: slope k/q ln 8 exactly
def test_ideal_junction_has_no_error():
    fit = hbt.fit_dveb(TEMPS, synthetic(1.0, 0.0))
    assert fit.error_pct == pytest.approx(0.0, abs=1e-9)
    assert fit.slope == pytest.approx(dveb.ideal_slope(8), rel=1e-12)


def test_hand_slope_of_the_records_model():
    assert hbt.hand_slope(1.018, 1.5e-4, TEMPS) * 1e6 == pytest.approx(191.5, abs=0.05)


@pytest.mark.parametrize("temp", [-40.01, 125.01])
def test_ideality_past_the_fit_is_refused(temp):
    fit = hbt.fit_dveb(TEMPS, synthetic(1.02, 1.5e-4))
    with pytest.raises(DeviceError, match="spans"):
        fit.ideality_at(temp)
    assert fit.ideality_at(125.0) > fit.ideality_at(-40.0)


@pytest.mark.parametrize("temps, values, why", [
    (TEMPS[:9], synthetic(1, 0)[:9], "fewer than"),
    (TEMPS[1:], synthetic(1, 0)[1:], "spans"),
    (TEMPS[:-1], synthetic(1, 0)[:-1], "spans"),
    (TEMPS, [-v for v in synthetic(1, 0)], "zero or less"),
    (TEMPS[:-1] + [TEMPS[-2]], synthetic(1, 0), "twice"),
    (TEMPS, synthetic(1, 0)[:-1] + [float("nan")], "finite"),
    (TEMPS, synthetic(1, 0)[:-1], "in number"),
])
def test_bad_sweep_is_refused(temps, values, why):
    with pytest.raises(DeviceError, match=why):
        hbt.fit_dveb(temps, values)


def plane(temp, current):
    return 0.7 - 1.6e-3 * (temp - 27) + 0.026 * math.log(current / 1e-7)


def synthetic_table():
    temps = tuple(TEMPS)
    return hbt.VebTable(temps, hbt.CURRENTS, tuple(tuple(plane(t, i) for i in hbt.CURRENTS) for t in temps))


def test_table_interpolates_between_points():
    table = synthetic_table()
    assert table(31.3, 0.125e-6) == pytest.approx(plane(31.3, 0.125e-6), abs=1e-12)
    assert table.slope(27.0, 0.125e-6) == pytest.approx(-1.6e-3, rel=1e-9)


@pytest.mark.parametrize("temp, current", [(-40.01, 1e-7), (125.01, 1e-7), (27, 0.999e-9), (27, 10.01e-6), (27, 0.0)])
def test_table_past_its_range_is_refused(temp, current):
    with pytest.raises(DeviceError, match="spans"):
        synthetic_table()(temp, current)


def test_spread_of_known_values():
    values = [1.0, 3.0] * 15
    found = hbt.spread(values, 2)
    assert found.sigma == pytest.approx(np.std(values, ddof=1)) and found.mean == 2.0 and found.samples == 30


@pytest.mark.parametrize("values", [[1.0, 2.0] * 9, [1.0] * 29 + [float("inf")]])
def test_short_or_broken_spread_is_refused(values):
    with pytest.raises(DeviceError):
        hbt.spread(values, 1)


def test_spreads_refuse_a_wrong_sample_count():
    with pytest.raises(DeviceError, match="samples"):
        hbt.spreads(np.zeros((1, 1, 1 + 4 * 30)), 31)


def test_model_card_is_read(kit):
    nf, tnf = hbt.model_ideality(kit)
    assert 1.0 < nf < 1.1 and 0 < tnf < 1e-3
    assert hbt.model_area_sigma(kit) == pytest.approx(0.1)


@pytest.mark.parametrize("text", ["", ".model npn13G2_NX_vbic npn\n+ nf = 1.018\n+ tnf = x\n.model other npn\n"])
def test_garbled_model_card_fails(tmp_path, text):
    (tmp_path / "sg13g2_hbt_mod.lib").write_text(text)
    with pytest.raises(DeviceError):
        hbt.model_ideality(FakeKit(tmp_path))


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(DeviceError, match="lacks"):
        hbt.model_area_sigma(FakeKit(tmp_path))


@pytest.fixture(scope="module")
def short(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("hbt")
    kit_hash = spice.kit_digest(kit)
    jobs = hbt.jobs(kit, spice.SHORT)
    data = {job.name: spice.run(job, folder / job.name, kit_hash) for job in jobs}
    return data, jobs


# The model's NF and TNF give 191.5 uV/K; the unit-level fit must agree within 3 %, which catches a factor
# of 2, a swapped Q1 and Q2 and a ratio of 4 (ln 4 / ln 8 = 0.67).
def test_slope_against_the_models_nf_and_tnf(short, kit):
    data, _ = short
    fit = hbt.dveb_fits(data["veb-tt"])[(16, 2e-6)]
    nf, tnf = hbt.model_ideality(kit)
    assert fit.slope == pytest.approx(hbt.hand_slope(nf, tnf, TEMPS), rel=0.03)
    assert fit.ideality == pytest.approx(nf, rel=0.015)
    assert 5 < fit.error_pct < 10


# second simulation: the drawn array in benches/dveb.sp at the same 2 uA a branch
def test_unit_fit_equals_the_array_bench(short, tmp_path):
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib")
    body = (ROOT / "benches/dveb.sp").read_text().split("\n", 1)[1]
    (tmp_path / "run.sp").write_text(f"dveb\n.lib {models} hbt_typ\n.include {ROOT / 'cells/hbt_array.spice'}\n{body}")
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, timeout=300, check=True)
    array = dveb.from_file(tmp_path / "dveb.txt")
    data, _ = short
    k = tomllib.loads((ROOT / "designs/hbt_array.toml").read_text())["m"] ** 2
    assert hbt.dveb_fits(data["veb-tt"])[(k, 2e-6)].slope == pytest.approx(array.slope, rel=1e-3)


def test_facts_refuse_a_missing_result(short, kit):
    data, jobs = short
    for job in jobs:
        with pytest.raises(DeviceError, match=f"no result for {job.name}"):
            hbt.facts({name: value for name, value in data.items() if name != job.name}, jobs, kit, spice.SHORT)


def test_veb1_at_the_design_point(short):
    data, _ = short
    assert hbt.veb_table(data["veb-tt"])(27.0, 0.125e-6) == pytest.approx(0.61, abs=0.01)


# The model draws each unit's area with sigma 10 %: sigma(VEB) = NF Vt 0.1 for one unit, and over sqrt(n)
# for n separate units in parallel. 100 samples put about 7 % of noise on a sigma, hence 15 % and 25 %;
# one draw shared by 8 units would give sqrt(8) = 2.8 times the expected.
def test_hbt_spread_against_the_hand_calculation(short, kit):
    data, jobs = short
    found = hbt.spreads(data["hbt-mismatch"], jobs[-1].meta["samples"])
    nf, _ = hbt.model_ideality(kit)
    one = nf * hbt.thermal_voltage(27.0) * hbt.model_area_sigma(kit)
    assert found[1].sigma == pytest.approx(one, rel=0.15)
    assert found[8].sigma * math.sqrt(8) == pytest.approx(found[1].sigma, rel=0.25)
    assert found[8].sigma < found[4].sigma < found[2].sigma < found[1].sigma
