import os
import shutil
import subprocess
import tomllib

import numpy as np
import pytest

from aubry.devices import res
from aubry.devices.spice import CORNERS, FAILURE, libraries, read_wrdata
from conftest import ROOT

VECTORS = ("v(vref)", "v(a)", "v(b)", "i(vmirror)")
TEMPS = np.arange(-40.0, 125.0 + 2.5, 5.0)
OFFSET = 1e-3

# core.response gives dVREF/dVOS = -5.482 for Errors(vos=+x), V(A) - V(B) = +x: a positive offset lowers
# the PTAT voltage across R1.
PYTHON_SIGN = -1


def _string(name: str, start: str, end: str, count: int, unit: str) -> list[str]:
    nodes = [start] + [f"{name}_{j}" for j in range(1, count)] + [end]
    return [f"X{name}_{j} {nodes[j]} {nodes[j + 1]} 0 {unit}" for j in range(count)]


def build(record: dict, kit) -> str:
    design, resistors, core = record["design"], record["resistors"], record["core"]
    unit = f"rppd w={resistors['unit_w_um']:g}u l={resistors['unit_l_um']:g}u b=0"
    lines = [f"XQ1_{k} a a 0 0 npn13G2 Nx=1" for k in range(design["q1_units"])]
    lines += [f"XQ2_{k} e e 0 0 npn13G2 Nx=1" for k in range(design["q2_units"])]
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
                       t0=f"{core['t0_c']:g}", offset=f"{OFFSET:g}")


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
    offset = read_wrdata(folder / "offset.txt", VECTORS, 1, 3)[0]
    assert np.allclose(sweep[:, 0], TEMPS) and np.allclose(offset[:, 0], [-OFFSET, 0, OFFSET])
    return sweep, offset


def at_27c(sweep, column: int) -> float:
    return float(np.interp(27.0, sweep[:, 0], sweep[:, column]))


def test_lands_on_the_operating_point(run, record):
    sweep, _ = run
    assert np.all(np.abs(sweep[:, 2] - sweep[:, 3]) < 1e-9)
    assert np.all(sweep[:, 4] * 1e6 > record["core"]["ptat_ua_t0"] / 2)
    assert np.all(sweep[:, 1] > 0.5)


# Against the Python solve the deck is 1.4 uV low at 27 C and at most 23 uV low over the sweep, at 125 C,
# where the VEB table's quarter-decade steps miss 5 uV of VEB2 at 26 nA a Q2 unit.
def test_vref_at_27c(run, record):
    sweep, _ = run
    assert at_27c(sweep, 1) == pytest.approx(record["corners"]["tt"]["vref_27c_v"], abs=1e-4)


# 23 uV at one end of the sweep moves the box TC by 0.23 ppm/C.
def test_box_tc(run, record):
    sweep, _ = run
    high, low = sweep[:, 1].max(), sweep[:, 1].min()
    tc = (high - low) / ((high + low) / 2) / (TEMPS[-1] - TEMPS[0]) * 1e6
    assert tc == pytest.approx(record["corners"]["tt"]["tc_ppm"], abs=0.5)


# The deck's current is within 0.01 % of the Python solve over the whole sweep.
def test_mirror_current_at_27c(run, record):
    sweep, _ = run
    assert at_27c(sweep, 4) * 1e6 == pytest.approx(record["corners"]["tt"]["branch_ua_low_27c_high"][1], rel=2e-3)


# The deck and the recorded gain agree to 0.01 %, inside the record's four digits. 0.2 % still tells the
# offset gain from the VEB1 gain (5.466) and from the closed form (4.589).
def test_offset_gain(run, record):
    _, offset = run
    gain = (offset[2, 1] - offset[0, 1]) / (offset[2, 0] - offset[0, 0])
    assert offset[2, 2] - offset[2, 3] == pytest.approx(OFFSET, rel=1e-6)
    assert np.sign(gain) == np.sign(record["gains"]["offset"]) == PYTHON_SIGN
    assert gain == pytest.approx(record["gains"]["offset"], rel=2e-3)
