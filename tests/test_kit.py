import os
import subprocess
import sys

import pytest

from aubry import kit as kits
from conftest import ROOT


def test_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.load("nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        kits.load("ihp-sg13g2")


def test_kit_not_installed_fails(tmp_path):
    with pytest.raises(kits.KitError, match="not installed"):
        kits.load("ihp-sg13g2", tmp_path)


def test_garbled_rule_values_fail(tmp_path):
    spec = kits.KITS["ihp-sg13g2"]
    for key, text in (("lyp", "<name>Activ.drawing</name><source>1/0@1</source>"), ("rules", "{ not json")):
        path = tmp_path / "ihp-sg13g2" / spec[key]
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    kit = kits.load("ihp-sg13g2", tmp_path)
    assert kit.layer("Activ.drawing").pair == (1, 0)
    with pytest.raises(kits.KitError, match="can't be read"):
        kit.rule("Act_b")


def test_layers_and_rules(kit):
    assert kit.layer("Activ.drawing").pair == (1, 0)
    assert kit.layer("Metal1.drawing").pair == (8, 0)
    assert kit.layer("Metal2.text").pair == (10, 25)
    assert kit.rule("Act_b") == pytest.approx(0.21)
    assert kit.rule("grid") == pytest.approx(0.005)
    with pytest.raises(kits.KitError, match="no layer"):
        kit.layer("Metal9.drawing")
    with pytest.raises(kits.KitError, match="no rule value"):
        kit.rule("Act_zz")


def test_npn13g2_from_the_kits_pcell(kit):
    left, bottom, right, top = kit.device_box("npn13G2", "Activ.drawing", (("Nx", 1),))
    assert (right - left, top - bottom) == pytest.approx((6.3, 6.71))
    left, bottom, right, top = kit.device_box("npn13G2", "EmWind.drawing", (("Nx", 1),))
    assert (right - left, top - bottom) == pytest.approx((0.07, 0.9))


# the kit's loader writes fixed-name files in the temp folder: eight loads at once share one
def test_loads_at_once_do_not_break_each_other(tmp_path):
    shared = tmp_path / "tmp"
    shared.mkdir()
    command = [sys.executable, "-c", "from aubry import kit; kit.load('ihp-sg13g2').pcells()"]
    runs = [subprocess.Popen(command, cwd=ROOT, env=os.environ | {"TMPDIR": str(shared)}, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True) for _ in range(8)]
    outputs = [run.communicate(timeout=300)[0] for run in runs]
    assert [run.returncode for run in runs] == [0] * 8, outputs
    assert not list(shared.iterdir())
