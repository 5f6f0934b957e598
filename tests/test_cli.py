import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT


def run(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "aubry", *args], cwd=cwd, capture_output=True, text=True, timeout=120)


def outputs(tmp_path):
    return ["--spice", str(tmp_path / "a.spice"), "--cdl", str(tmp_path / "a.cdl"), "--gds", str(tmp_path / "a.gds")]


def test_cell_writes_netlists_and_gds(tmp_path):
    done = run("cell", "hbt_array", *outputs(tmp_path))
    assert done.returncode == 0, done.stderr
    array = tomllib.loads((ROOT / "designs/hbt_array.toml").read_text())
    k = array["m"] ** 2
    assert f"k = {k} Q1 units, {array['ratio'] * k} Q2 units" in done.stdout
    assert all((tmp_path / name).stat().st_size > 0 for name in ("a.spice", "a.cdl", "a.gds"))


@pytest.mark.parametrize("edit, message", [(r"(?m)^m = \d+", "m = 0"), ("ratio = 8", "ratio = 9"), ("kit = \"ihp-sg13g2\"", "kit = \"nokit\"")])
def test_a_bad_input_writes_nothing(tmp_path, edit, message):
    design = tmp_path / "bad.toml"
    text = (ROOT / "designs/hbt_array.toml").read_text()
    design.write_text(re.sub(edit, message, text, count=1))
    assert design.read_text() != text
    done = run("cell", "hbt_array", "--design", str(design), *outputs(tmp_path))
    assert done.returncode == 2 and done.stderr.startswith("aubry: ")
    assert not [path for path in tmp_path.iterdir() if path.name != "bad.toml"]


def test_dveb_prints_the_figure(tmp_path):
    k = 8.617333262e-5 * 2.0794415416798
    (tmp_path / "dveb.txt").write_text("".join(f"{t} {1.05 * k * (t + 273.15)}\n" for t in range(-40, 130, 5)))
    done = run("dveb", str(tmp_path / "dveb.txt"))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["slope_err_pct"]) == pytest.approx(5.0, abs=1e-3)


def test_dveb_of_a_missing_table_fails(tmp_path):
    done = run("dveb", str(tmp_path / "absent.txt"))
    assert done.returncode == 2 and "no dVEB table" in done.stderr and "slope_err_pct" not in done.stdout
