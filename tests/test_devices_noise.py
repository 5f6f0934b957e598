import dataclasses
import math

import numpy as np
import pytest

from aubry import dveb
from aubry.devices import noise, spice
from aubry.devices.spice import DeviceError
from conftest import FakeKit, plain

KF, AF, GAMMA = 3.1e-10, 0.93, 0.71
REFERENCE = noise.DEVICES.index((10.0, 10.0, 1e-6))


# synthetic data
def gm_of(w, l, current):
    return current * (20.0 - 3.0 * math.log(current / 1e-6) + 0.2 * math.log(w * l))


def synthetic_data(job, kf=KF, af=AF, gamma=GAMMA, law=lambda w, l: w * l):
    f = np.array(job.meta["frequencies"])
    thermal = 4 * dveb.BOLTZMANN * (job.meta["temp"] + 273.15)
    sign = noise.SIGN[job.meta["kind"]]
    blocks = []
    for w, l, current in job.meta["devices"]:
        gm = gm_of(w, l, current)
        density = kf / (law(w, l) * f ** af) + thermal * gamma / gm
        constant = np.ones_like(f)
        blocks.append(np.column_stack([f, density, density * gm ** 2, gm * constant, 0.13 * gm * constant,
                                       current * constant, sign * 0.3 * constant]))
    return np.array(blocks)


@pytest.fixture(scope="module")
def synthetic(kit):
    job = noise.noise_job(kit, "nmos", "tt", 27.0)
    return job, noise.fit_noise(job, synthetic_data(job))


def test_a_known_fit_is_recovered(synthetic):
    job, fitted = synthetic
    assert fitted.kf == pytest.approx(KF, rel=1e-6)
    assert fitted.af == pytest.approx(AF, abs=1e-6)
    assert fitted.gamma == pytest.approx(GAMMA, rel=1e-6)
    assert fitted.residual < 1e-6
    assert (fitted.smallest, fitted.largest) == (4.0, 100.0)
    thermal = 4 * dveb.BOLTZMANN * 300.15
    for device, (w, l, current) in zip(fitted.devices, noise.DEVICES):
        assert device.white == pytest.approx(thermal * GAMMA / gm_of(w, l, current), rel=1e-6)
        assert device.slope_factor == pytest.approx(1.13)


def test_the_loader_finds_the_job_and_its_data(synthetic):
    job, _ = synthetic
    fitted = noise.load_noise({job.name: synthetic_data(job)}, [job], "nmos", "tt", 27.0)
    assert fitted.kf == pytest.approx(KF, rel=1e-6)
    with pytest.raises(DeviceError, match="no result"):
        noise.load_noise({}, [job], "nmos", "tt", 27.0)
    with pytest.raises(DeviceError, match="no noise job"):
        noise.load_noise({job.name: synthetic_data(job)}, [job], "nmos", "ss", 27.0)
    with pytest.raises(DeviceError, match="no noise job"):
        noise.load_noise({job.name: synthetic_data(job)}, [job], "nmos", "tt", 125.0)


def test_a_pmos_fit_reads_its_gate_as_a_magnitude(kit):
    job = noise.noise_job(kit, "pmos", "tt", 125.0)
    fitted = noise.fit_noise(job, synthetic_data(job))
    assert fitted.gamma == pytest.approx(GAMMA, rel=1e-6)
    assert all(device.vgs == pytest.approx(0.3) for device in fitted.devices)


def test_density_and_integral_of_the_known_form(synthetic):
    _, fitted = synthetic
    thermal = 4 * dveb.BOLTZMANN * 300.15
    f = np.array([1.0, 37.0, 1e4, 1e6])
    found = fitted.density(f, 4.0, 5.0, gm_id=15.0, current=2e-6)
    assert np.allclose(found, KF / (20.0 * f ** AF) + thermal * GAMMA / 30e-6, rtol=1e-6, atol=0)
    assert isinstance(fitted.density(1e3, 4.0, 4.0), float)
    # the default bias is that of the 4/4 square at 1 uA
    assert fitted.density(1e3, 4.0, 4.0) == pytest.approx(KF / (16.0 * 1e3 ** AF) + thermal * GAMMA / gm_of(4, 4, 1e-6),
                                                          rel=1e-6)
    grid = np.geomspace(10.0, 1e5, 200001)
    for af in (AF, 1.0):
        model = dataclasses.replace(fitted, af=af)
        numeric = math.sqrt(np.trapezoid(model.density(grid, 10.0, 10.0, gm_id=18.0, current=1e-6), grid))
        assert model.integrated(10.0, 1e5, 10.0, 10.0, 18e-6) == pytest.approx(numeric, rel=1e-6)


@pytest.mark.parametrize("f, w, l", [(1e3, 1.9, 2.0), (1e3, 10.0, 10.1), (0.99, 4.0, 4.0), (1.01e6, 4.0, 4.0),
                                     (math.nan, 4.0, 4.0), (1e3, 0.0, 4.0), (np.array([10.0, 2e6]), 4.0, 4.0)])
def test_points_outside_the_fit_are_refused(synthetic, f, w, l):
    _, fitted = synthetic
    with pytest.raises(DeviceError):
        fitted.density(f, w, l, gm_id=18.0, current=1e-6)


def test_bands_and_biases_outside_the_fit_are_refused(synthetic):
    _, fitted = synthetic
    for band in ((0.5, 1e3), (10.0, 2e6), (1e3, 1e3), (1e4, 10.0)):
        with pytest.raises(DeviceError):
            fitted.integrated(*band, 10.0, 10.0, 18e-6)
    with pytest.raises(DeviceError, match="W·L"):
        fitted.integrated(10.0, 1e5, 12.0, 10.0, 18e-6)
    with pytest.raises(DeviceError, match="white"):
        fitted.integrated(10.0, 1e5, 10.0, 10.0, 0.0)
    with pytest.raises(DeviceError, match="both"):
        fitted.density(1e3, 10.0, 10.0, gm_id=18.0)
    with pytest.raises(DeviceError, match="square"):
        fitted.density(1e3, 5.0, 10.0)


@pytest.mark.parametrize("law, passes", [(lambda w, l: w * l, True),
                                         (lambda w, l: w * l * (1.05 if w < 3 else 1.0), True),
                                         (lambda w, l: w * l * (1.25 if w < 3 else 1.0), False),
                                         (lambda w, l: math.sqrt(w * l), False),
                                         (lambda w, l: w, False)],
                         ids=["area", "area-5pct", "area-25pct", "root-area", "width"])
def test_a_flicker_term_not_scaling_with_area_is_refused(kit, law, passes):
    job = noise.noise_job(kit, "nmos", "tt", 27.0)
    data = synthetic_data(job, law=law)
    if passes:
        assert noise.fit_noise(job, data).kf == pytest.approx(KF, rel=0.05)
    else:
        with pytest.raises(DeviceError, match="does not scale"):
            noise.fit_noise(job, data)


def test_a_truncated_or_garbled_block_is_refused(synthetic):
    job, _ = synthetic
    data = synthetic_data(job)
    cases = {"shape": [data[:, :-1], data[:-1], data[:, :, :-1]]}
    garbled = data.copy()
    garbled[2, 17, 1] = math.nan
    cases["finite"] = [garbled]
    swapped = data[:, :, [0, 2, 1, 3, 4, 5, 6]]
    cases["gm²"] = [swapped]
    reversed_sweep = data[:, ::-1]
    cases["frequency"] = [reversed_sweep]
    changed = data.copy()
    changed[1, 30:, 3] *= 1.01
    cases["changes along"] = [changed]
    off = data.copy()
    off[4, :, 5] *= 1.02
    cases["drain currents"] = [off]
    negative = data.copy()
    negative[0, 5, 2] = -negative[0, 5, 2]
    negative[0, 5, 1] = -negative[0, 5, 1]
    cases["not positive"] = [negative]
    lumpy = data.copy()
    lumpy[3, 40:45, 1:3] *= 1.3
    cases["misses"] = [lumpy]
    for message, arrays in cases.items():
        for array in arrays:
            with pytest.raises(DeviceError, match=message):
                noise.fit_noise(job, array)


HEADER = " frequency " + " ".join(noise.COLUMNS)


@pytest.mark.parametrize("script", [
    f"printf '{HEADER}\\n 1 1 1 1 1 1 1\\n' > noise.txt",
    f"printf '{HEADER}\\n 1 1 1 x 1 1 1\\n' > noise.txt",
    "printf 'garbled text\\n 1.0 x\\n' > noise.txt",
    ": > noise.txt",
    "exit 0",
    "echo 'noise simulation(s) aborted'"], ids=["truncated", "garbled-number", "garbled", "empty", "missing", "aborted"])
def test_bad_ngspice_output_fails(kit, tmp_path, fake_ngspice, script):
    job = noise.noise_job(kit, "nmos", "tt", 27.0)
    with pytest.raises(DeviceError):
        spice.run(job, tmp_path / "run", "digest", ngspice=fake_ngspice(script))


def test_a_kit_without_the_models_is_refused(tmp_path):
    with pytest.raises(DeviceError, match="nokit"):
        noise.jobs(FakeKit(tmp_path), spice.SHORT)
    with pytest.raises(DeviceError, match="nokit"):
        noise.model_thermal_factor(FakeKit(tmp_path))


def test_the_plans_jobs(kit):
    short, full = noise.jobs(kit, spice.SHORT), noise.jobs(kit, spice.FULL)
    assert sorted(job.name for job in short) == ["noise-nmos-tt-27c", "noise-pmos-tt-27c"]
    assert sorted(job.name for job in full) == ["noise-nmos-tt-125c", "noise-nmos-tt-27c",
                                                "noise-pmos-tt-125c", "noise-pmos-tt-27c"]
    assert noise.jobs(kit, dataclasses.replace(spice.FULL, corners=("ss",))) == []
    for job in full:
        assert job.deck.count("set num_threads=1") == 1 and "pre_osdi" in job.deck
        assert job.deck.count("\nnoise v(out") == len(noise.DEVICES)
        assert "{" not in job.deck and "}" not in job.deck
        assert (job.blocks, job.rows) == (5, 61)


def test_the_kit_thermal_noise_factors(kit):
    assert noise.model_thermal_factor(kit) == {"nmos": 1.0, "pmos": 1.85}


# ngspice runs
@pytest.fixture(scope="module")
def short(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    found = noise.jobs(kit, spice.SHORT)
    kit_hash = spice.kit_digest(kit)
    data = {job.name: spice.run(job, folder / job.name, kit_hash) for job in found}
    return found, data


def reference_block(found, data, kind):
    return data[f"noise-{kind}-tt-27c"][REFERENCE]


@pytest.mark.parametrize("kind", noise.MODELS)
def test_white_level_against_a_hand_calculation(kit, short, kind):
    found, data = short
    fitted = noise.load_noise(data, found, kind, "tt", 27.0)
    block = reference_block(found, data, kind)
    gm, gmb, current = block[0, 3:6]
    top = block[-1, 2] / gm ** 2
    thermal = 4 * dveb.BOLTZMANN * 300.15
    ut = dveb.BOLTZMANN * 300.15 / dveb.CHARGE
    factor = noise.model_thermal_factor(kit)[kind]
    # n as 1 + gmb/gm holds in any inversion; 1/(UT·gm/ID) is n only in weak inversion and larger above it
    slope = 1 + gmb / gm
    low, high = (thermal * factor * gamma / gm for gamma in (slope / 2, 2 * slope / 3))
    shot = thermal * factor / (2 * ut * gm / current) / gm
    print(f"{kind} 10/10 at 1 uA: gm {gm * 1e6:.4g} uS, gm/ID {gm / current:.4g} /V, n {slope:.4f}, fnto {factor:g};"
          f" white {math.sqrt(top) * 1e9:.4g} nV/rtHz against {math.sqrt(low) * 1e9:.4g} to {math.sqrt(high) * 1e9:.4g},"
          f" shot-noise ceiling {math.sqrt(shot) * 1e9:.4g}; gamma {top * gm / thermal:.4f}")
    assert low < top < high
    assert top < shot
    assert fitted.devices[REFERENCE].white == pytest.approx(top, rel=0.01)
    assert fitted.white(gm) == pytest.approx(top, rel=0.03)


@pytest.mark.parametrize("kind", noise.MODELS)
def test_integrated_noise_against_a_trapezoid(short, kind):
    found, data = short
    fitted = noise.load_noise(data, found, kind, "tt", 27.0)
    block = reference_block(found, data, kind)
    f = block[:, 0]
    band = (f > 10 * (1 - 1e-6)) & (f < 1e5 * (1 + 1e-6))
    assert np.count_nonzero(band) == 4 * noise.POINTS + 1
    numeric = math.sqrt(np.trapezoid(block[band, 1], f[band]))
    analytic = fitted.integrated(10.0, 1e5, 10.0, 10.0, block[0, 3])
    print(f"{kind} 10/10 at 1 uA, 10 Hz to 100 kHz: {analytic * 1e6:.4g} uV from the fit, {numeric * 1e6:.4g} uV by trapezoid")
    assert analytic == pytest.approx(numeric, rel=0.05)


@pytest.mark.parametrize("kind, kf, gamma", [("nmos", 2.115e-10, 0.7295), ("pmos", 6.587e-10, 1.4135)])
def test_the_fit_at_the_known_point(short, kind, kf, gamma):
    found, data = short
    fitted = noise.load_noise(data, found, kind, "tt", 27.0)
    assert fitted.kf == pytest.approx(kf, rel=0.01)
    assert fitted.af == pytest.approx(1.0, abs=0.01)
    assert fitted.gamma == pytest.approx(gamma, rel=0.01)
    assert fitted.residual < noise.FIT_RESIDUAL


def test_facts_are_plain_values(kit, short):
    found, data = short
    facts = noise.facts(data, found, kit, spice.SHORT)

    assert plain(facts)
    for kind in noise.MODELS:
        entry = facts[kind]["27c"]
        assert sorted(facts[kind]) == ["27c", "model_fnto"]
        assert len(entry["density_nv_rthz"]) == 3
        assert entry["density_nv_rthz"][0] > entry["density_nv_rthz"][1] > entry["density_nv_rthz"][2]
        assert entry["kf_area_spread_pct"] < noise.AREA_TOLERANCE * 100
