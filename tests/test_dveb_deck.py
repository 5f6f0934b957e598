"""benches/dveb.sp run by ngspice on the committed schematic, compared with the hand calculation.

signoff runs this deck on the extracted netlist; here it runs once at hbt typ, 27 C, on
cells/hbt_array.spice, and its slope is held to the hand calculation of test_dveb (191.5 uV/K
from the model's NF and TNF) within 3 %: tight enough to catch a factor of 2, a swapped Q1 and
Q2 (a negative dVEB) or a 1:4 array (ln 4 / ln 8 = 0.67).
"""

import os
import shutil
import subprocess

import pytest

from aubry import dveb
from conftest import ROOT

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH: the deck can't run")
    folder = tmp_path_factory.mktemp("dveb")
    body = (ROOT / "benches/dveb.sp").read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text(f"dveb on the schematic\n.lib {MODELS} hbt_typ\n.include {ROOT / 'cells/hbt_array.spice'}\n{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout[-2000:] + done.stderr[-2000:]
    return folder, done.stdout


def test_slope_against_the_hand_calculation(run):
    folder, _ = run
    result = dveb.from_file(folder / "dveb.txt")
    assert result.slope * 1e6 == pytest.approx(191.5, rel=0.03)
    assert 5 < result.error_pct < 10


def test_veb1_at_27c(run):
    """The architecture's design point: VEB1(27 C) = 0.61 V at 0.125 uA a Q1 unit."""
    _, log = run
    value = float(next(line for line in log.splitlines() if line.startswith("veb1_27c_v")).split("=")[1])
    assert value == pytest.approx(0.61, abs=0.01)
