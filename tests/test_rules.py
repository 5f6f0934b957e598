import importlib.util
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from aubry import rules, tile
from aubry.place import res_array
from conftest import ROOT


def _generator():
    spec = importlib.util.spec_from_file_location("planted_rules", ROOT / "tests/cases/planted_rules.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    return _generator().main(tmp_path_factory.mktemp("planted"))


@pytest.fixture(scope="module")
def built(tmp_path_factory, kit, placement):
    folder = tmp_path_factory.mktemp("built")
    return {"hbt_array": tile.write(placement, kit, folder / "hbt_array.gds"),
            "res_array": tile.write(res_array.load(ROOT / "designs/res_array.toml", kit), kit, folder / "res_array.gds")}


def test_a_closed_ring_with_its_dummies_passes(planted, kit):
    report = rules.check(planted["ring_closed"], kit)
    assert report.ok, report.lines()
    assert (report.units, report.rows) == (12, 2)


def test_array_instances_count_element_by_element(tmp_path, kit):
    report = rules.check(_generator().draw(tmp_path, "arrays", arrays=True), kit)
    assert report.ok, report.lines()
    assert (report.units, report.rows) == (12, 2)


def test_a_ring_open_by_one_grid_step_fails_at_the_gap(planted, kit):
    generator = _generator()
    report = rules.check(planted["ring_gap"], kit)
    assert not report.ok
    [finding] = report.findings
    assert "open at" in finding
    left = float(finding.split("open at ")[1].split(",")[0])
    centre = ((generator.COLUMNS - 1) * generator.PITCH + 1000) / 2000
    assert left == pytest.approx(centre, abs=0.001)


def test_a_row_without_its_right_end_dummy_fails_named(planted, kit):
    report = rules.check(planted["row_without_dummy"], kit)
    [finding] = report.findings
    assert "right end unit" in finding and "y = 12.570 um" in finding


@pytest.mark.parametrize("drop, end, row", [((0, 0), "left", "-0.430"), ((1, 5), "right", "12.570"), ((0, 5), "right", "-0.430")])
def test_either_end_of_either_row(tmp_path, kit, drop, end, row):
    path = _generator().draw(tmp_path, "dropped", drop=drop)
    [finding] = rules.check(path, kit).findings
    assert f"the {end} end unit" in finding and f"y = {row} um" in finding


@pytest.mark.parametrize("cell", ["hbt_array", "res_array"])
def test_the_built_arrays_pass(built, kit, cell):
    report = rules.check(built[cell], kit)
    assert report.ok, report.lines()
    assert report.cell == cell


@pytest.mark.parametrize("damage, says", [("ring", "no guard ring around the units"), ("dummy", "is no dummy")])
def test_the_fault_scripts_break_the_built_res_array(tmp_path, built, kit, damage, says):
    copy = tmp_path / "res_array.gds"
    shutil.copy(built["res_array"], copy)
    subprocess.run([sys.executable, str(ROOT / "tests/faults/damage_layout.py"), damage, str(copy)], cwd=ROOT, check=True)
    assert (ROOT / "tests/faults/damage_layout.py").read_text().startswith("# deliberate test bug")
    report = rules.check(copy, kit)
    assert any(says in finding for finding in report.findings), report.lines()


def test_a_ring_without_metal1_fails(tmp_path, kit, planted):
    layout = db.Layout()
    layout.read(str(planted["ring_closed"]))
    top = layout.top_cell()
    top.shapes(layout.find_layer(*kit.layer("Metal1.drawing").pair)).clear()
    path = tmp_path / "bare.gds"
    layout.write(str(path))
    [finding] = rules.check(path, kit).findings
    assert "has no Metal1" in finding


def test_missing_and_garbled_layouts_fail(tmp_path, kit):
    with pytest.raises(rules.RulesError, match="no such layout"):
        rules.check(tmp_path / "absent.gds", kit)
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(rules.RulesError, match="not readable"):
        rules.check(tmp_path / "garbled.gds", kit)


def test_a_layout_without_units_or_with_two_tops_fails(tmp_path, kit):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(tmp_path / "empty.gds"))
    with pytest.raises(rules.RulesError, match="no array unit"):
        rules.check(tmp_path / "empty.gds", kit)
    layout.create_cell("other")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(rules.RulesError, match="2 top cells"):
        rules.check(tmp_path / "two.gds", kit)


def test_the_command_fails_on_any_bad_layout(tmp_path, planted):
    command = [sys.executable, "-m", "aubry", "rules"]
    assert subprocess.run(command + [str(planted["ring_closed"])], cwd=ROOT, capture_output=True).returncode == 0
    assert subprocess.run(command + [str(planted["ring_closed"]), str(planted["ring_gap"])], cwd=ROOT, capture_output=True).returncode == 1
    assert subprocess.run(command + [str(planted["ring_closed"]), str(tmp_path / "absent.gds")], cwd=ROOT, capture_output=True).returncode == 2
