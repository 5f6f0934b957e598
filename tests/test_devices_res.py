import math
import tomllib

import numpy as np
import pytest

from aubry import devices
from aubry.devices import res, spice
from aubry.devices.spice import DeviceError
from conftest import FakeKit

TEMPS = [-40.0 + 5.0 * i for i in range(34)]


# synthetic data
def known(temp, w, l):
    rise = temp - 27.0
    return 260.0 / (w + 0.012) * (1 + 170e-6 * rise) * l + 70.0 / w * (1 - 950e-6 * rise)


def synthetic_block(values=known):
    columns = [TEMPS]
    for w, l in ((w, l) for w in res.WIDTHS for l in res.LENGTHS):
        columns.append([res.CURRENT * values(t, w, l) for t in TEMPS])
    return np.array(columns).T[np.newaxis]


@pytest.fixture(scope="module")
def tt_jobs(kit):
    return res.jobs(kit, spice.SHORT)


@pytest.fixture(scope="module")
def synthetic(tt_jobs):
    return res.load_table({"res-tt": synthetic_block()}, tt_jobs, "tt")


def test_a_known_affine_table_is_recovered(synthetic):
    for w in res.WIDTHS:
        for temp in (-40.0, 27.0, 31.3, 125.0):
            for l in (5.0, 13.7, 80.0):
                assert synthetic.resistance(temp, w, l) == pytest.approx(known(temp, w, l), rel=1e-9)
    slope, offset = synthetic.terms(27.0, 1.0)
    assert slope == pytest.approx(260.0 / 1.012, rel=1e-9) and offset == pytest.approx(70.0, rel=1e-9)
    assert synthetic.largest_residual < 1e-9


def test_length_inverts_resistance(synthetic):
    assert synthetic.length(known(60.0, 2.0, 33.3), 60.0, 2.0) == pytest.approx(33.3, rel=1e-9)


def test_tc_of_a_known_table(synthetic):
    body, ends = 260.0 / 1.012 * 20, 70.0
    assert synthetic.tc(1.0, 20.0) == pytest.approx((body * 170e-6 - ends * 950e-6) / (body + ends), rel=1e-6)
    assert synthetic.tc(1.0, 20.0, 125.0) > 0


def test_sheet_fit_of_a_known_table(synthetic):
    rsh, offset = synthetic.sheet_fit()
    assert rsh == pytest.approx(260.0, rel=1e-6) and offset == pytest.approx(0.012, rel=1e-6)


@pytest.mark.parametrize("temp, w, l, why", [
    (27.0, 0.7, 20.0, "not a table width"), (27.0, 4.0, 20.0, "not a table width"),
    (27.0, 1.0, 4.99, "outside"), (27.0, 1.0, 80.01, "outside"), (27.0, 1.0, math.nan, "outside"),
    (-40.01, 1.0, 20.0, "outside"), (125.01, 1.0, 20.0, "outside"), (math.nan, 1.0, 20.0, "outside")])
def test_a_point_off_the_table_is_refused(synthetic, temp, w, l, why):
    with pytest.raises(DeviceError, match=why):
        synthetic.resistance(temp, w, l)


@pytest.mark.parametrize("resistance", [known(27.0, 1.0, 4.9), known(27.0, 1.0, 80.1), math.nan])
def test_a_length_outside_the_span_is_refused(synthetic, resistance):
    with pytest.raises(DeviceError, match="outside"):
        synthetic.length(resistance, 27.0, 1.0)


@pytest.mark.parametrize("index", range(len(res.LENGTHS)))
def test_a_table_that_is_not_affine_in_l_is_refused(tt_jobs, index):
    def bent(temp, w, l):
        return known(temp, w, l) * (1.01 if (temp, w, l) == (60.0, 1.0, res.LENGTHS[index]) else 1.0)
    with pytest.raises(DeviceError, match="from a line in L"):
        res.load_table({"res-tt": synthetic_block(bent)}, tt_jobs, "tt")


@pytest.mark.parametrize("edit, why", [
    (lambda block: block[:, :-1], "shape"),
    (lambda block: block[:, :, :-1], "shape"),
    (lambda block: block[:, ::-1], "temperature column"),
    (lambda block: np.where(np.arange(block.shape[2]) == 3, -block, block), "no positive"),
    (lambda block: np.where(np.arange(block.shape[2]) == 3, np.nan, block), "not finite"),
    (lambda block: np.concatenate([block, block]), "shape")])
def test_a_truncated_or_garbled_block_is_refused(tt_jobs, edit, why):
    with pytest.raises(DeviceError, match=why):
        res.load_table({"res-tt": edit(synthetic_block())}, tt_jobs, "tt")


def test_a_missing_result_or_job_is_refused(tt_jobs):
    with pytest.raises(DeviceError, match="no result for res-tt"):
        res.load_table({}, tt_jobs, "tt")
    with pytest.raises(DeviceError, match="no res-ff job"):
        res.load_table({"res-tt": synthetic_block()}, tt_jobs, "ff")


def test_a_truncated_ngspice_table_fails(tmp_path, tt_jobs):
    job = tt_jobs[0]
    row = " ".join(["1e-3"] * (len(job.names) + 1)) + "\n"
    (tmp_path / "table").write_text("temp-sweep " + " ".join(job.names) + "\n" + row * (job.rows - 1))
    script = tmp_path / "ngspice"
    script.write_text(f"#!/bin/sh\ncp {tmp_path / 'table'} {job.output}\n")
    script.chmod(0o755)
    with pytest.raises(DeviceError, match="rows"):
        spice.run(job, tmp_path / "run", "digest", ngspice=str(script))


# decks
def test_jobs_follow_the_plan(kit):
    short, full = res.jobs(kit, spice.SHORT), res.jobs(kit, spice.FULL)
    assert [job.name for job in short] == ["res-tt", "res-mismatch"]
    assert [job.name for job in full] == ["res-tt", "res-ff", "res-ss", "res-mismatch"]
    for job, section in zip(full, ("res_typ", "res_bcs", "res_wcs", "res_typ_mismatch")):
        assert job.deck.startswith("rppd")
        assert f"cornerRES.lib {section}\n" in job.deck and "r3_cmc.osdi" in job.deck
        assert job.deck.index(".control") < job.deck.index("pre_osdi") < job.deck.index("set num_threads=1")
    assert full[0].deck.count(" 0 0 rppd w=") == len(res.WIDTHS) * len(res.LENGTHS)
    assert "dc temp -40.0 125.0 5.0" in full[0].deck and full[0].rows == len(TEMPS)
    assert short[-1].deck.count(" 0 0 rppd w=") == 2 * spice.SHORT.samples * len(res.SIZES)
    assert full[-1].deck.count(" 0 0 rppd w=") == 2 * spice.FULL.samples * len(res.SIZES)
    assert f".option seed={res.SEED}\n" in full[-1].deck and ".temp 27" in full[-1].deck
    names = [job.name for group in devices.plan_jobs(kit, spice.FULL).values() for job in group]
    assert len(set(names)) == len(names) and "res-mismatch" in names


# kit numbers
def test_the_kits_numbers_are_read(kit):
    assert [res.kit_rsh(kit, section) for section in ("res_typ", "res_bcs", "res_wcs", "res_typ_mismatch")] == \
        [260.0, 234.0, 286.0, 260.0]
    for library in (res.MODELS, res.MISMATCH_MODELS):
        assert res.model_terms(kit, library) == {"weff": 0.006e-6, "rzspec": 35e-6, "xw": 0.006, "tc1": 170e-6,
                                                 "tc2": 0.4e-6, "tc1rc": -950e-6, "smm_rsh": 1.5, "smm_w": 0.01,
                                                 "smm_l": 0.01}


@pytest.mark.parametrize("text, why", [
    ("", "no section"),
    (".LIB res_typ\n  .param rsh_rhigh = 1360\n.ENDL res_typ\n", "sets no rsh_rppd"),
    (".LIB res_typ\n  .param rsh_rppd = x260\n.ENDL res_typ\n", "sets no rsh_rppd"),
    (".LIB res_typ_mismatch\n  .param rsh_rppd = 260.0\n.ENDL res_typ_mismatch\n", "no section")])
def test_a_garbled_corner_library_fails(tmp_path, text, why):
    (tmp_path / res.LIBRARY).write_text(text)
    with pytest.raises(DeviceError, match=why):
        res.kit_rsh(FakeKit(tmp_path), "res_typ")


@pytest.mark.parametrize("edit", [("rzspec=35e-6", "rzspec=e"), ("+xw=0.006", "+xw=w"),
                                  ("weff=w+0.006e-6", "weff=w"), (".subckt rppd", ".subckt rppx")])
def test_a_garbled_model_card_fails(tmp_path, kit, edit):
    text = (kit.path("models") / res.MODELS).read_text()
    assert edit[0] in text
    (tmp_path / res.MODELS).write_text(text.replace(edit[0], edit[1]))
    with pytest.raises(DeviceError, match="rppd"):
        res.model_terms(FakeKit(tmp_path))


def test_missing_model_files_fail(tmp_path):
    for call in (lambda: res.kit_rsh(FakeKit(tmp_path), "res_typ"), lambda: res.model_terms(FakeKit(tmp_path))):
        with pytest.raises(DeviceError, match="nokit"):
            call()


# The subckt hands r3_cmc w + 0.006 um and the model adds its own xw = 0.006 um, so a 1 x 20 um unit at
# 27 C is 260·20/1.012 + 2·35/1 = 5208.3 ohm with 70 ohm of ends; tc = (5138.3·170 - 70·950)/5208.3 ppm/K.
def test_the_hand_values_of_the_kit(kit):
    terms, rsh = res.model_terms(kit), res.kit_rsh(kit, "res_typ")
    assert res.hand_resistance(terms, rsh, 1.0, 20.0) == pytest.approx(5208.34, abs=0.01)
    assert res.hand_tc(terms, rsh, 1.0, 20.0) * 1e6 == pytest.approx(154.95, abs=0.01)
    # rsh term 1.5/sqrt(20·1.006) %, width term 0.01/(sqrt(20)·1.012), length term 0.01/(sqrt(1.006)·20),
    # times the body's share 5138.3/5208.3 and sqrt(2) for a pair
    assert res.hand_sigma(terms, rsh, 1.0, 20.0) * 100 == pytest.approx(0.5635, abs=1e-4)


# mismatch, synthetic
def test_pair_sigma_of_known_pairs():
    spread = np.tile([0.01, -0.02, 0.03, 0.0], 10)
    values = np.column_stack([1e4 * (1 + spread / 2), 1e4 * (1 - spread / 2)]).ravel()
    assert res.pair_sigma(values) == pytest.approx(np.std(spread, ddof=1), rel=1e-9)


@pytest.mark.parametrize("values, why", [
    (np.ones(39), "not a set of pairs"), (np.ones(38), "fewer than"),
    (np.r_[np.ones(39), np.nan], "positive and finite"), (np.r_[np.ones(39), -1.0], "positive and finite")])
def test_a_short_or_broken_spread_is_refused(values, why):
    with pytest.raises(DeviceError, match=why):
        res.pair_sigma(values)


def mismatch_block(job, coefficient):
    samples, rows = job.meta["samples"], []
    for k, (w, l) in enumerate(res.SIZES):
        spread = np.random.default_rng(k).standard_normal(samples)
        spread = coefficient / math.sqrt(w * l) * (spread - spread.mean()) / spread.std(ddof=1)
        rows.append(np.column_stack([1 + spread / 2, 1 - spread / 2]).ravel() * 260 * l / w)
    return np.r_[0.0, res.CURRENT * np.concatenate(rows)][np.newaxis, np.newaxis]


def test_a_known_mismatch_coefficient_is_recovered(kit):
    job = res.mismatch_job(kit, 30)
    model = res.load_mismatch({job.name: mismatch_block(job, 0.025)}, [job])
    assert model.coefficient == pytest.approx(0.025, rel=1e-6)
    assert max(abs(residual) for residual in model.residuals) < 1e-6
    assert model.sigma_ratio(1.0, 20.0) == pytest.approx(0.025 / math.sqrt(20), rel=1e-6)


@pytest.mark.parametrize("w, l", [(0.5, 9.99), (2.0, 40.01), (0.0, 20.0), (1.0, math.nan)])
def test_an_area_past_the_fit_is_refused(kit, w, l):
    job = res.mismatch_job(kit, 30)
    model = res.load_mismatch({job.name: mismatch_block(job, 0.025)}, [job])
    assert model.sigma_ratio(0.5, 10.0) > model.sigma_ratio(2.0, 40.0)
    with pytest.raises(DeviceError, match="outside the fitted|no unit"):
        model.sigma_ratio(w, l)


def test_a_broken_mismatch_result_is_refused(kit):
    job = res.mismatch_job(kit, 30)
    block = mismatch_block(job, 0.025)
    with pytest.raises(DeviceError, match="no result for res-mismatch"):
        res.load_mismatch({}, [job])
    with pytest.raises(DeviceError, match="shape"):
        res.load_mismatch({job.name: block[:, :, :-2]}, [job])
    # one draw shared by both units of each pair leaves no spread at all
    with pytest.raises(DeviceError, match="no positive"):
        res.load_mismatch({job.name: mismatch_block(job, 0.0)}, [job])


# one real short run
@pytest.fixture(scope="module")
def short(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("res")
    kit_hash = spice.kit_digest(kit)
    jobs = res.jobs(kit, spice.SHORT)
    return {job.name: spice.run(job, folder / job.name, kit_hash) for job in jobs}, jobs


# 2 % catches a factor of 2 and the sheet resistance of ff or ss (10 %), not the ends counted twice (1.3 %);
# 20 ppm/K catches a factor of 2 and the wrong sign on tc1rc (181 ppm/K), not the ends' tc left out (168 ppm/K),
# which the split of the terms below does.
def test_the_unit_against_the_hand_calculation(short):
    data, jobs = short
    table = res.load_table(data, jobs, "tt")
    assert table.resistance(27.0, 1.0, 20.0) == pytest.approx(5208.34, rel=0.02)
    assert table.tc(1.0, 20.0) * 1e6 == pytest.approx(154.95, abs=20)
    assert table.largest_residual < res.AFFINE


def test_sheet_and_end_terms_against_the_kit(short, kit):
    data, jobs = short
    table = res.load_table(data, jobs, "tt")
    rsh, offset = table.sheet_fit()
    assert rsh == pytest.approx(res.kit_rsh(kit, "res_typ"), rel=0.005)
    assert offset == pytest.approx(0.012, abs=0.002)
    for w in res.WIDTHS:
        slope, offset = table.terms(27.0, w)
        assert offset * w == pytest.approx(70.0, rel=0.02)
        hot, cold = table.terms(32.0, w), table.terms(22.0, w)
        assert (hot[0] - cold[0]) / 10 / slope * 1e6 == pytest.approx(170.0, abs=5)
        assert (hot[1] - cold[1]) / 10 / offset * 1e6 == pytest.approx(-950.0, abs=50)


# Sampling puts 3/sqrt(2·99) = 21 % on a single sigma and 12 % on the coefficient from three sizes. The kit's
# width term goes as 1/(w·sqrt(l)), not 1/sqrt(w·l), so the hand sigmas themselves sit some 10 % off a pure
# Pelgrom line; the measured departure from that line is held to the hand's.
def test_mismatch_against_the_hand_calculation(short, kit):
    data, jobs = short
    sizes = res.spreads(data, jobs)
    model = res.fit_mismatch(sizes)
    terms, rsh = res.model_terms(kit, res.MISMATCH_MODELS), res.kit_rsh(kit, "res_typ_mismatch")
    hand = [res.hand_sigma(terms, rsh, size.w, size.l) for size in sizes]
    single = res.tolerance(spice.SHORT.samples)
    for size, value in zip(sizes, hand):
        assert size.samples == spice.SHORT.samples
        assert size.sigma == pytest.approx(value, rel=single), (size.w, size.l)
    hand_fit = res.fit_mismatch([res.Size(size.w, size.l, value, 1) for size, value in zip(sizes, hand)])
    for found, expected in zip(model.residuals, hand_fit.residuals):
        assert abs(found - expected) < single
    assert model.coefficient == pytest.approx(hand_fit.coefficient, rel=res.tolerance(spice.SHORT.samples, 3))
    assert sizes[0].sigma > sizes[1].sigma > sizes[2].sigma


def test_facts_of_the_short_run(short, kit, tmp_path):
    data, jobs = short
    found = res.facts(data, jobs, kit, spice.SHORT)
    assert sorted(found["tt"]) == sorted(["unit_m40c_ohm", "unit_27c_ohm", "unit_125c_ohm", "unit_tc_27c_ppm_per_k",
                                          "hand_unit_27c_ohm", "hand_tc_27c_ppm_per_k", "sheet_ohm_sq", "end_ohm_um",
                                          "kit_rsh_ohm_sq", "fitted_rsh_ohm_sq", "width_offset_um",
                                          "largest_affine_residual_pct"])
    assert found["tt"]["unit_m40c_ohm"] < found["tt"]["unit_27c_ohm"] < found["tt"]["unit_125c_ohm"]
    assert found["mismatch"]["samples"] == spice.SHORT.samples and found["mismatch"]["seed"] == res.SEED
    devices.write_facts({"res": found}, tmp_path / "facts.toml", "test")
    assert tomllib.loads((tmp_path / "facts.toml").read_text())["res"] == found
    with pytest.raises(DeviceError, match="plan"):
        res.facts(data, jobs, kit, spice.FULL)


def test_facts_refuse_a_missing_result(short, kit):
    data, jobs = short
    for job in jobs:
        with pytest.raises(DeviceError, match=f"no result for {job.name}"):
            res.facts({name: value for name, value in data.items() if name != job.name}, jobs, kit, spice.SHORT)
