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


# The hand calculation of test_dveb gives 191.5 uV/K from the model's NF and TNF. 3 % catches a factor of
# 2, a swapped Q1 and Q2, and a 1:4 array (ln 4 / ln 8 = 0.67).
def test_slope_against_the_hand_calculation(run):
    folder, _ = run
    result = dveb.from_file(folder / "dveb.txt")
    assert result.slope * 1e6 == pytest.approx(191.5, rel=0.03)
    assert 5 < result.error_pct < 10


# 0.61 V at 0.125 uA a Q1 unit (2 uA over k = 16), less Vt ln(25/16) = 11.5 mV at 0.08 uA (k = 25)
def test_veb1_at_27c(run):
    _, log = run
    value = float(next(line for line in log.splitlines() if line.startswith("veb1_27c_v")).split("=")[1])
    assert value == pytest.approx(0.5985, abs=0.01)
