import os
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

import aubry.size as sizing
from aubry import devices
from aubry.devices import res
from aubry.devices.spice import CORNERS, FAILURE, libraries, read_wrdata
from aubry.size import inputs, noise, units
from conftest import ROOT

VECTORS = ("v(vref)", "v(a)", "v(b)", "i(vmirror)")
TEMPS = np.arange(-40.0, 125.0 + 2.5, 5.0)
OFFSET = 1e-3
STEP = 1e-3
GAINS = ("mirror 1", "mirror 2", "mirror 3", "veb1", "veb2")
NOISE_C = 125.0
FLICKER_HZ = 1e4
WHITE_HZ = 1e5

# core.response gives dVREF/dVOS = -5.482 for Errors(vos=+x), V(A) - V(B) = +x: a positive offset lowers
# the PTAT voltage across R1.
PYTHON_SIGN = -1


def _string(name: str, start: str, end: str, count: int, unit: str) -> list[str]:
    nodes = [start] + [f"{name}_{j}" for j in range(1, count)] + [end]
    return [f"X{name}_{j} {nodes[j]} {nodes[j + 1]} 0 {unit}" for j in range(count)]


def build(record: dict, kit) -> str:
    design, resistors, core = record["design"], record["resistors"], record["core"]
    unit = f"rppd w={resistors['unit_w_um']:g}u l={resistors['unit_l_um']:g}u b=0"
    lines = [f"XQ1_{k} a a emitter1 0 npn13G2 Nx=1" for k in range(design["q1_units"])]
    lines += [f"XQ2_{k} e e emitter2 0 npn13G2 Nx=1" for k in range(design["q2_units"])]
    thermal = [f".nodeset v(xq1_{k}.t)=0" for k in range(design["q1_units"])]
    thermal += [f".nodeset v(xq2_{k}.t)=0" for k in range(design["q2_units"])]
    for s in range(resistors["p"]):
        lines += _string(f"R1_{s}", "b", "e", resistors["n1"], unit)
    middle = "x" if resistors["r2_shared"] else "vref"
    lines += _string("R2", "a", middle, resistors["r2_own"], unit)
    lines += _string("R3", "b", middle, resistors["r2_own"], unit)
    if resistors["r2_shared"]:
        lines += _string("shared", "x", "vref", resistors["r2_shared"], unit)
    lines += _string("R4", "vref", "0", resistors["n4"], unit)
    tt = CORNERS["tt"]
    text = (ROOT / "tests/cases/ideal_core.sp").read_text()
    return text.format(libraries=libraries(kit, ("cornerHBT.lib", tt["hbt"]), (res.LIBRARY, tt["res"])),
                       osdi=f"pre_osdi {kit.path('osdi') / res.COMPILED}", units="\n".join(lines),
                       guess=f"{core['ptat_ua_t0']:g}", startup=f"{core['ptat_ua_t0'] / 2:g}",
                       thermal="\n".join(thermal), t0=f"{core['t0_c']:g}", offset=f"{OFFSET:g}", offset_span=f"{2 * OFFSET:g}",
                       step=f"{STEP:g}", span=f"{2 * STEP:g}", noise_c=f"{NOISE_C:g}", flicker_hz=f"{FLICKER_HZ:g}",
                       white_hz=f"{WHITE_HZ:g}")


@pytest.fixture(scope="module")
def record():
    with open(ROOT / "designs/bandgap.sized.toml", "rb") as file:
        return tomllib.load(file)


@pytest.fixture(scope="module")
def run(record, kit, tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH: the ideal core can't run")
    folder = tmp_path_factory.mktemp("ideal_core")
    (folder / "deck.sp").write_text(build(record, kit))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not FAILURE.search(log), log[-2000:]
    sweep = read_wrdata(folder / "sweep.txt", VECTORS, 1, TEMPS.size)[0]
    offset = read_wrdata(folder / "offset.txt", VECTORS, 1, 5)[0][1:4]
    gains = read_wrdata(folder / "gains.txt", VECTORS, len(GAINS), 5)
    spectrum = read_wrdata(folder / "noise.txt", ("onoise_spectrum",), 1, 2)[0]
    assert np.allclose(sweep[:, 0], TEMPS) and np.allclose(offset[:, 0], [-OFFSET, 0, OFFSET])
    assert np.allclose(gains[:, :, 0], STEP * np.arange(-2, 3))
    assert np.allclose(spectrum[:, 0], [FLICKER_HZ, WHITE_HZ])
    return {"sweep": sweep, "offset": offset, "gains": dict(zip(GAINS, gains[:, 1:4])), "noise": spectrum[:, 1]}


@pytest.fixture(scope="module")
def python_core(record, kit):
    _, data, jobs = devices.characterise(kit, devices.FULL, ROOT / "build/devices")
    design = sizing.read(ROOT / "designs/bandgap.toml", ROOT)
    loaded = inputs.load(data, jobs, design)
    resistors, rppd = record["resistors"], loaded.rppd["tt"]
    width, length = resistors["unit_w_um"], resistors["unit_l_um"]
    strings = units.Strings(resistors["n1"], resistors["p"], resistors["n2"], resistors["r2_own"],
                            resistors["r2_shared"], resistors["n4"], width, length,
                            rppd.resistance(27.0, width, length),
                            rppd.resistance(record["core"]["t0_c"], width, length))
    return loaded.hbt["tt"], strings.network(sizing.scale_for(loaded, "tt", width, length))


def at_27c(sweep, column: int) -> float:
    return float(np.interp(27.0, sweep[:, 0], sweep[:, column]))


def slope(block) -> float:
    return float((block[2, 1] - block[0, 1]) / (block[2, 0] - block[0, 0]))


def test_lands_on_the_operating_point(run, record):
    sweep = run["sweep"]
    assert np.all(np.abs(sweep[:, 2] - sweep[:, 3]) < 1e-9)
    assert np.all(sweep[:, 4] * 1e6 > record["core"]["ptat_ua_t0"] / 2)
    assert np.all(sweep[:, 1] > 0.5)


# Against the Python solve the deck is 1.1 uV low at 27 C and at most 23 uV low over the sweep, at 125 C,
# where the VEB table's quarter-decade steps miss 5 uV of VEB2 at 26 nA a Q2 unit.
def test_vref_at_27c(run, record):
    sweep = run["sweep"]
    assert at_27c(sweep, 1) == pytest.approx(record["corners"]["tt"]["vref_27c_v"], abs=1e-4)


# 23 uV at one end of the sweep moves the box TC by 0.23 ppm/C.
def test_box_tc(run, record):
    sweep = run["sweep"]
    high, low = sweep[:, 1].max(), sweep[:, 1].min()
    tc = (high - low) / ((high + low) / 2) / (TEMPS[-1] - TEMPS[0]) * 1e6
    assert tc == pytest.approx(record["corners"]["tt"]["tc_ppm"], abs=0.5)


# The deck's current is within 0.01 % of the Python solve over the whole sweep.
def test_mirror_current_at_27c(run, record):
    sweep = run["sweep"]
    assert at_27c(sweep, 4) * 1e6 == pytest.approx(record["corners"]["tt"]["branch_ua_low_27c_high"][1], rel=2e-3)


# The deck and the recorded gain agree to 0.01 %, inside the record's four digits. 0.2 % still tells the
# offset gain from the VEB1 gain (5.466) and from the closed form (4.589).
def test_offset_gain(run, record):
    offset = run["offset"]
    gain = slope(offset)
    assert offset[2, 2] - offset[2, 3] == pytest.approx(OFFSET, rel=1e-6)
    assert np.sign(gain) == np.sign(record["gains"]["offset"]) == PYTHON_SIGN
    assert gain == pytest.approx(record["gains"]["offset"], rel=2e-3)


# The deck gives 0.14503, -0.39821 and 0.25318 V, within 0.02 % of the record's four digits and 0.003 % of the
# Python solve. 0.2 % is ten times that and still far from a halved or doubled gain.
def test_mirror_gains(run, record):
    for name, recorded in zip(GAINS[:3], record["gains"]["mirror_v"]):
        gain = slope(run["gains"][name])
        assert np.sign(gain) == np.sign(recorded), name
        assert gain == pytest.approx(recorded, rel=2e-3), name


# The deck gives 5.4658 and -4.8737, within 0.007 % of the record and 0.001 % of the Python solve. 0.2 % tells
# the VEB1 gain from the offset gain (-5.482, 0.3 % larger) and from the closed form (5.181).
def test_veb_gains(run, record):
    for name in GAINS[3:]:
        gain = slope(run["gains"][name])
        recorded = record["gains"][name]
        assert np.sign(gain) == np.sign(recorded), name
        assert gain == pytest.approx(recorded, rel=2e-3), name


# ngspice counts 2q Ic and 2q Ib of each HBT for the 2q I of the diode on the Python side, and the thermal
# noise of each rppd's body and two ends for its 4kT/R. On top it counts the HBTs' base, emitter and collector
# resistances (0.03 %) and 1/f noise (0.004 % at 100 kHz). A lone diode-connected unit at 125 C has the shot
# noise of 0.3 % less than its current at the 26 nA of a Q2 unit, which leaves the deck's Q2 term 0.36 % low.
# The totals agree to 0.004 %; 0.2 % still sees a missing R4 (4 % of the total) or shared string (3 %).
def test_core_white_noise(run, python_core):
    flicker, white = run["noise"]
    # A 1/f term loses nine times its 100 kHz value over the decade from 10 kHz.
    assert (flicker - white) / 9 < 0.01 * white
    hbt, network = python_core
    sources = noise.core_sources(hbt, network, NOISE_C).values()
    assert white == pytest.approx(sum(density * closed ** 2 for density, closed, _ in sources), rel=2e-3)
