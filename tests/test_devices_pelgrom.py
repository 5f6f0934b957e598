import dataclasses
import math

import numpy as np
import pytest

from aubry.devices import pelgrom, spice
from aubry.devices.spice import DeviceError

GATE = np.linspace(0, 1.2, 241)


def device(vgs, vt, beta):
    soft = 0.03 * np.log1p(np.exp((vgs - vt) / 0.03))
    return beta * pelgrom.VDS * soft / (1 + soft)


def unit_spread(count, seed):
    values = np.random.default_rng(seed).standard_normal(count)
    values -= values.mean()
    return values / values.std(ddof=1)


def synthetic(job, avt, abeta):
    pairs = job.meta["samples"]
    dvt = avt / job.meta["side"] * unit_spread(pairs, job.meta["seed"])
    dbeta = abeta / job.meta["side"] * unit_spread(pairs, job.meta["seed"] + 1000)
    vt = np.column_stack([0.4 + dvt / 2, 0.4 - dvt / 2]).ravel()
    beta = 3e-4 * np.column_stack([1 + dbeta / 2, 1 - dbeta / 2]).ravel()
    currents = np.array([device(GATE, v, b) for v, b in zip(vt, beta)])
    polarity = job.meta["polarity"]
    return (polarity * np.column_stack([GATE, currents.T]))[np.newaxis]


class Stand:
    def __init__(self, root):
        self.name, self.root = "nokit", root

    def path(self, key):
        return self.root / key


def plain(value):
    if isinstance(value, dict):
        return all(isinstance(key, str) and plain(item) for key, item in value.items())
    if isinstance(value, list):
        return all(plain(item) for item in value)
    return type(value) in (float, int, str)


# extraction

def test_extraction_finds_the_threshold_of_a_known_curve():
    # gm peaks at 0.4321 V where the current is zero: VT = 0.4321 - VDS/2
    curve = 3e-4 * pelgrom.VDS * ((GATE - 0.4321) - (GATE - 0.4321) ** 3 / 0.27)
    vt, beta = pelgrom.extract(GATE, curve, pelgrom.VDS)
    assert vt[0] == pytest.approx(0.4321 - pelgrom.VDS / 2, abs=1e-6)
    assert beta[0] == pytest.approx(3e-4, rel=1e-3)


@pytest.mark.parametrize("shift", [0.0013, -0.0027, 0.01])
def test_extraction_recovers_a_shift_and_a_scale(shift):
    currents = np.array([device(GATE, 0.4, 1e-4), device(GATE, 0.4 + shift, 1.02e-4)])
    vt, beta = pelgrom.extract(GATE, currents, pelgrom.VDS)
    assert vt[1] - vt[0] == pytest.approx(shift, abs=1e-5)
    assert beta[1] / beta[0] == pytest.approx(1.02, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_pair_spread_keeps_the_sign_in_either_order(order):
    vt, beta = np.array([0.41, 0.40])[::order], np.array([1.1e-4, 0.9e-4])[::order]
    dvt, dbeta = pelgrom.pair_spread(vt, beta)
    assert dvt[0] == pytest.approx(order * 0.01)
    assert dbeta[0] == pytest.approx(order * 0.2)


def test_extraction_refuses_a_sweep_without_a_gm_peak():
    with pytest.raises(DeviceError, match="end of the gate sweep"):
        pelgrom.extract(GATE, 1e-5 * GATE ** 2, pelgrom.VDS)
    with pytest.raises(DeviceError, match="evenly"):
        pelgrom.extract(GATE[::-1], device(GATE, 0.4, 1e-4), pelgrom.VDS)
    with pytest.raises(DeviceError, match="finite"):
        pelgrom.extract(GATE, np.full_like(GATE, np.nan), pelgrom.VDS)


# fit

def test_fit_through_the_origin_returns_the_known_slope_and_residuals():
    inverse = np.array([2.0, 1.0, 0.5, 0.25])
    errors = np.array([0.04, -0.03, 0.01, -0.02])
    result = pelgrom.fit(inverse, 5e-3 * inverse * (1 + errors))
    assert result.slope == pytest.approx(5e-3, rel=1e-12)
    assert result.residuals == pytest.approx(tuple(errors), abs=1e-12)


@pytest.mark.parametrize("errors", [(0.05, -0.08, 0.03), (-0.05, 0.08, -0.03), (0.08, -0.05, -0.03)])
def test_largest_residual_is_the_largest_in_size(errors):
    inverse = np.array([2.0, 1.0, 0.5])
    assert pelgrom.fit(inverse, inverse * (1 + np.array(errors))).largest_residual == pytest.approx(0.08)


def test_fit_needs_two_areas():
    with pytest.raises(DeviceError):
        pelgrom.fit([1.0], [5e-3])
    with pytest.raises(DeviceError):
        pelgrom.fit([1.0, 1.0], [5e-3, 5e-3])


def test_sigma_dvgs_adds_the_beta_term_at_half_the_overdrive():
    model = pelgrom.Pelgrom("nmos", 5e-9, 1e-8, 0.25e-12, 64e-12, 5)
    assert model.sigma_dvt(1e-6, 1e-6) == pytest.approx(5e-3)
    assert model.sigma_dbeta(2e-6, 2e-6) == pytest.approx(5e-3)
    assert model.sigma_dvgs(1e-6, 1e-6, 0.2) == pytest.approx(math.sqrt(5e-3 ** 2 + 1e-3 ** 2))


@pytest.mark.parametrize("w, l", [(0.499e-6, 0.5e-6), (0.5e-6, 0.499e-6), (8.01e-6, 8e-6), (8e-6, 8.01e-6), (0, 1e-6)])
def test_an_area_past_the_fit_is_refused(w, l):
    model = pelgrom.Pelgrom("nmos", 5e-9, 1e-8, 0.25e-12, 64e-12, 5)
    assert model.sigma_dvt(0.5e-6, 0.5e-6) == pytest.approx(10e-3)
    assert model.sigma_dvt(8e-6, 8e-6) == pytest.approx(5e-3 / 8)
    with pytest.raises(DeviceError, match="outside the fitted|no device"):
        model.sigma_dvgs(w, l, 0.2)


# synthetic tables

@pytest.fixture(scope="module")
def short_jobs(kit):
    return pelgrom.pair_jobs(kit, spice.SHORT)


def test_jobs_hold_pairs_at_four_areas_or_more(short_jobs):
    names = [job.name for job in short_jobs]
    seeds = [job.meta["seed"] for job in short_jobs]
    assert all(name.startswith("pelgrom-") for name in names)
    assert len(set(names)) == len(names) and len(set(seeds)) == len(seeds)
    for kind in pelgrom.KINDS:
        sides = {job.meta["side"] for job in short_jobs if job.meta["kind"] == kind}
        assert len(sides) >= 4 and min(sides) >= 0.5 and max(sides) <= 10
        assert pelgrom.CHECK_SIDE not in sides and min(sides) < pelgrom.CHECK_SIDE < max(sides)
    for job in short_jobs:
        assert job.deck.count(" sg13_lv_") == 2 * spice.SHORT.samples
        assert f".option seed={job.meta['seed']}\n" in job.deck
        assert "mos_tt_mismatch" in job.deck and ".temp 27" in job.deck
        assert job.deck.index(".control") < job.deck.index("pre_osdi") < job.deck.index("set num_threads=1")


def test_synthetic_tables_give_the_known_coefficients(kit, short_jobs):
    known = {"nmos": (4e-3, 1e-2), "pmos": (3e-3, 0.6e-2)}
    data = {job.name: synthetic(job, *known[job.meta["kind"]]) for job in short_jobs}
    found = pelgrom.facts(data, short_jobs, kit, spice.SHORT)
    fitted = pelgrom.models(data, short_jobs)
    for kind, (avt, abeta) in known.items():
        assert found[kind]["avt_mv_um"] == pytest.approx(avt * 1e3, rel=1e-3)
        assert found[kind]["abeta_pct_um"] == pytest.approx(abeta * 100, rel=1e-3)
        assert found[kind]["largest_residual_pct"] < 0.5
        assert fitted[kind].sigma_dvt(1e-6, 1e-6) == pytest.approx(avt, rel=1e-3)
        assert fitted[kind].sigma_dbeta(2e-6, 2e-6) == pytest.approx(abeta / 2, rel=1e-3)
    assert plain(found)
    assert pelgrom.facts(data, short_jobs[::-1], kit, spice.SHORT) == found
    assert pelgrom.models(data, short_jobs[::-1]) == fitted


def test_a_missing_or_misshapen_result_is_refused(kit, short_jobs):
    data = {job.name: synthetic(job, 4e-3, 1e-2) for job in short_jobs}
    missing = dict(data)
    del missing[short_jobs[3].name]
    with pytest.raises(DeviceError, match="no result"):
        pelgrom.models(missing, short_jobs)
    cut = dict(data)
    cut[short_jobs[0].name] = data[short_jobs[0].name][:, :-1]
    with pytest.raises(DeviceError, match="shape"):
        pelgrom.models(cut, short_jobs)
    with pytest.raises(DeviceError, match="plan"):
        pelgrom.facts(data, short_jobs, kit, spice.FULL)


# ngspice output

@pytest.mark.parametrize("content", ["garbled", "truncated", "empty", None])
def test_a_bad_ngspice_table_fails(tmp_path, short_jobs, content):
    job = short_jobs[0]
    header = "v-sweep " + " ".join(job.names) + "\n"
    row = " ".join(["1e-3"] * (len(job.names) + 1)) + "\n"
    tables = {"garbled": header + row + "0.01 1e-6 ##garbage\n" + row * (job.rows - 2),
              "truncated": header + row * (job.rows - 1), "empty": ""}
    script = tmp_path / "ngspice"
    if content is None:
        script.write_text("#!/bin/sh\nexit 0\n")
    else:
        (tmp_path / "table").write_text(tables[content])
        script.write_text(f"#!/bin/sh\ncp {tmp_path / 'table'} {job.output}\n")
    script.chmod(0o755)
    with pytest.raises(DeviceError):
        spice.run(job, tmp_path / "run", "digest", ngspice=str(script))


def test_a_kit_without_the_mismatch_library_is_refused(tmp_path):
    stand = Stand(tmp_path)
    with pytest.raises(DeviceError, match="nokit"):
        pelgrom.jobs(stand, spice.SHORT)
    with pytest.raises(DeviceError, match="nokit"):
        pelgrom.kit_avt(stand)
    (tmp_path / "models").mkdir()
    lines = [f".param sg13g2_lv_{kind}_{name}_mm = {value}" for kind in pelgrom.KINDS
             for name, value in (("delvto", 0.001), ("factuo", 0.002), ("dw", 3e-9), ("dl", 4e-9))]
    (tmp_path / "models" / pelgrom.KIT_SIGMAS).write_text("\n".join(lines) + "\n")
    assert pelgrom.kit_avt(stand) == pytest.approx({"nmos": math.sqrt(2), "pmos": math.sqrt(2)})
    assert pelgrom.kit_abeta(stand)["pmos"] == pytest.approx(math.sqrt(2) * math.sqrt(29e-6) * 100)
    (tmp_path / "models" / pelgrom.KIT_SIGMAS).write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(DeviceError, match="sg13g2_lv_nmos_delvto_mm"):
        pelgrom.kit_avt(stand)


# ngspice runs

@pytest.fixture(scope="module")
def runs(kit, tmp_path_factory):
    base = tmp_path_factory.mktemp("pelgrom")
    digest = spice.kit_digest(kit)
    jobs = pelgrom.jobs(kit, spice.SHORT)
    data = {job.name: spice.run(job, base / job.name, digest) for job in jobs}
    return jobs, data


def test_short_runs_hold_every_pair(runs):
    jobs, data = runs
    assert sorted(data) == sorted(job.name for job in jobs)
    for job in jobs:
        assert data[job.name].shape == (1, job.rows, 2 * spice.SHORT.samples + 1), job.name


def test_avt_and_abeta_agree_with_the_kit(kit, runs):
    jobs, data = runs
    found = pelgrom.facts(data, jobs, kit, spice.SHORT)
    assert plain(found)
    for kind, entry in found.items():
        tolerance = entry["kit_tolerance_pct"] / 100
        assert entry["avt_mv_um"] == pytest.approx(entry["kit_avt_mv_um"], rel=tolerance), kind
        assert entry["abeta_pct_um"] == pytest.approx(entry["kit_abeta_pct_um"], rel=tolerance), kind
        assert entry["sigma_dvt_mv"] == sorted(entry["sigma_dvt_mv"], reverse=True)
        assert entry["largest_residual_pct"] < 25
        assert abs(entry["direct"]["error_pct"]) < entry["direct"]["tolerance_pct"], kind


def test_direct_pairs_in_saturation_agree_with_the_fit(runs):
    jobs, data = runs
    found = pelgrom.direct(data, jobs, pelgrom.models(data, jobs))
    for kind, entry in found.items():
        assert 0.15 < entry["overdrive_v"] < 0.4, kind
        assert abs(entry["error_pct"]) < entry["tolerance_pct"], kind


@pytest.mark.parametrize("change", ["double", "halve", "swap"])
def test_direct_pairs_catch_a_wrong_fit(runs, change):
    jobs, data = runs
    wrong = {}
    for kind, model in pelgrom.models(data, jobs).items():
        wrong[kind] = {"double": dataclasses.replace(model, avt=2 * model.avt),
                       "halve": dataclasses.replace(model, avt=model.avt / 2),
                       "swap": dataclasses.replace(model, avt=model.abeta, abeta=model.avt)}[change]
    for kind, entry in pelgrom.direct(data, jobs, wrong).items():
        assert abs(entry["error_pct"]) > entry["tolerance_pct"], kind
