import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from aubry import rules, tile
from aubry.place import quad
from conftest import ROOT, case_module


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    return case_module("planted_rules").main(tmp_path_factory.mktemp("planted"))


QUADS = ("quad_mirror", "quad_pair", "quad_load", "quad_tail")


def test_a_closed_ring_with_its_dummies_passes(planted, kit):
    report = rules.check(planted["ring_closed"], kit)
    assert report.ok, report.lines()
    assert (report.units, report.rows) == (12, 2)


def test_array_instances_count_element_by_element(tmp_path, kit):
    report = rules.check(case_module("planted_rules").draw(tmp_path, "arrays", arrays=True), kit)
    assert report.ok, report.lines()
    assert (report.units, report.rows) == (12, 2)


def test_a_ring_open_by_one_grid_step_fails_at_the_gap(planted, kit):
    generator = case_module("planted_rules")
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
    path = case_module("planted_rules").draw(tmp_path, "dropped", drop=drop)
    [finding] = rules.check(path, kit).findings
    assert f"the {end} end unit" in finding and f"y = {row} um" in finding


@pytest.mark.parametrize("cell", ["hbt_array", "res_array", *QUADS, "second_stage", "bias_string"])
def test_the_built_arrays_pass(built, kit, cell):
    report = rules.check(built[cell], kit)
    assert report.ok, report.lines()
    assert report.cell == cell


@pytest.mark.parametrize("cell, damage, says, matched", [
    ("res_array", "ring", "no guard ring around the units", True), ("res_array", "dummy", "is no dummy", True),
    ("quad_mirror", "dummy", "is no dummy", True), ("bias_string", "dummy", "is no dummy", True),
    ("startup", "ring", "no guard ring around the units", False), ("filter", "ring", "no guard ring around the units", False)])
def test_the_fault_scripts_break_the_built_arrays(tmp_path, built, kit, cell, damage, says, matched):
    copy = tmp_path / f"{cell}.gds"
    shutil.copy(built[cell], copy)
    subprocess.run([sys.executable, str(ROOT / "tests/faults/damage_layout.py"), damage, str(copy)], cwd=ROOT, check=True)
    assert (ROOT / "tests/faults/damage_layout.py").read_text().startswith("# deliberate test bug")
    report = rules.check(copy, kit, matched)
    assert any(says in finding for finding in report.findings), report.lines()


def test_the_unmatched_startup_passes_on_its_rings_alone(built, kit):
    report = rules.check(built["startup"], kit, matched=False)
    devices = tomllib.loads((ROOT / "designs/bandgap.sized.toml").read_text())["devices"]
    # the sense units, the pull-up stack, the inverter's two devices and the kick
    units = devices["sense"]["units"] + devices["pull_up"]["stack"] + 3
    assert report.ok and report.units == units and not report.centroids, report.lines()
    assert "unmatched" in report.lines()[0]
    # checked as matched, its rows have no dummies and its 18 devices no common centre
    findings = rules.check(built["startup"], kit).findings
    assert len([f for f in findings if "is no dummy" in f]) == 13
    assert len([f for f in findings if "centroid lies" in f]) == 18


def test_the_unmatched_filter_passes_on_its_well_ring(built, kit):
    report = rules.check(built["filter"], kit, matched=False)
    assert report.ok and report.units == 72, report.lines()


def test_the_passive_miller_capacitor_passes_on_its_metal(built, kit):
    figures = rules.passive_measure(built["miller"], kit)
    assert all(figure.ok for figure in figures) and "no Activ" in figures[0].text
    assert {figure.rule for figure in figures} >= {"passive", "Metal5", "TopMetal2"}


# a layout with Activ given as passive fails: its ring and LU.b would go unchecked
def test_a_layout_with_activ_is_no_passive_cell(built, kit):
    [figure] = rules.passive_measure(built["filter"], kit)
    assert not figure.ok and "holds no device in the substrate" in figure.text
    with pytest.raises(rules.RulesError, match="no such layout"):
        rules.passive_measure(built["filter"].parent / "absent.gds", kit)


def test_passive_layouts_of_the_command_are_checked_too(tmp_path, built):
    command = [sys.executable, "-m", "aubry", "rules"]
    run = lambda *args: subprocess.run(command + [str(a) for a in args], cwd=ROOT, capture_output=True, text=True)  # noqa: E731
    assert run("--passive", built["miller"]).returncode == 0
    assert run("--passive", built["filter"]).returncode == 1
    assert run("--unmatched", built["filter"], "--passive", tmp_path / "absent.gds").returncode == 2


def test_unmatched_layouts_of_the_command_are_checked_too(tmp_path, planted, built):
    command = [sys.executable, "-m", "aubry", "rules"]
    run = lambda *args: subprocess.run(command + [str(a) for a in args], cwd=ROOT, capture_output=True, text=True)  # noqa: E731
    assert run("--unmatched", built["startup"]).returncode == 0
    assert run(planted["ring_closed"], "--unmatched", built["startup"]).returncode == 0
    assert run(planted["ring_closed"], "--unmatched", planted["ring_gap"]).returncode == 1
    assert run(planted["ring_closed"], "--unmatched", tmp_path / "absent.gds").returncode == 2
    done = run()
    assert done.returncode == 2 and "no layout given" in done.stderr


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
    assert subprocess.run(command + [str(planted["well_closed"]), str(planted["ptap_closed"])], cwd=ROOT, capture_output=True).returncode == 0
    assert subprocess.run(command + [str(planted["well_closed"]), str(planted["gate_apart"])], cwd=ROOT, capture_output=True).returncode == 1


@pytest.mark.parametrize("case", ["well_closed", "ptap_closed"])
def test_a_closed_mos_ring_with_its_dummies_passes(planted, kit, case):
    report = rules.check(planted[case], kit)
    assert report.ok, report.lines()
    assert (report.units, report.rows) == (8, 2)


# the kit's pmos draws its NWell 0.31 um past its Activ, under a ring drawn close
def test_a_well_ring_over_the_atoms_own_nwell_passes(tmp_path, kit):
    report = rules.check(case_module("planted_rules").draw_mos(tmp_path, "close", margin=200), kit)
    assert report.ok, report.lines()


def test_a_well_ring_open_by_one_grid_step_fails_at_the_gap(planted, kit):
    layout = db.Layout()
    layout.read(str(planted["well_gap"]))
    outer = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*kit.layer("Activ.drawing").pair))).bbox()
    [finding] = rules.check(planted["well_gap"], kit).findings
    assert "the guard ring is open at" in finding and "well ring" in finding
    left, _, right, _ = (float(value) for value in finding.split("open at ")[1].split(" um")[0].replace(" to", ",").split(", "))
    assert left == pytest.approx(outer.center().x / 1000, abs=0.001)
    assert right - left == pytest.approx(0.005, abs=0.0005)


ROW_Y = {"pmos": ("-0.300", "3.700"), "nmos": ("-0.180", "3.820")}  # the atoms' lowest edge but their NWell


@pytest.mark.parametrize("model", ["pmos", "nmos"])
@pytest.mark.parametrize("row, end", [(0, "left"), (1, "right"), (0, "right"), (1, "left")])
@pytest.mark.parametrize("fault, says", [("apart", "its gate is not on the guard ring's net"), ("floating", "its gate floats")])
def test_a_dummy_whose_gate_is_not_on_the_ring_fails(tmp_path, kit, model, row, end, fault, says):
    path = case_module("planted_rules").draw_mos(tmp_path, "gate", model=model, fault=(row, end, fault))
    [finding] = rules.check(path, kit).findings
    assert f"row of {model} at y = {ROW_Y[model][row]} um: the {end} end unit" in finding
    assert "is no dummy" in finding and says in finding and "its Metal1" not in finding


def test_the_planted_gate_faults_fail(planted, kit):
    for case, row, end in (("gate_apart", 1, "right"), ("gate_floating", 0, "left")):
        [finding] = rules.check(planted[case], kit).findings
        assert f"y = {ROW_Y['pmos'][row]} um: the {end} end unit" in finding and "is no dummy" in finding


# traced through Activ, source and drain would be one net under the gate
def test_a_dummy_with_its_drain_off_the_ring_fails(tmp_path, kit):
    path = case_module("planted_rules").draw_mos(tmp_path, "drain", fault=(1, "left", "drain"))
    dummy, device, live = rules.check(path, kit).findings
    assert "y = 3.700 um: the left end unit" in dummy and "its Metal1 is not all on the guard ring's net" in dummy
    # its loose drain makes it a device of one atom, off the centre, and moves the live atoms' centre
    assert "device" in device and "1 atoms' centroid lies -3.000, +1.600 um" in device
    assert "4 atoms' centroid lies +0.750, -0.400 um" in live


def test_a_pmos_array_in_a_ptap_ring_without_a_well_ring_fails(planted, kit):
    [finding] = rules.check(planted["pmos_in_ptap_ring"], kit).findings
    assert "no guard ring around the units" in finding and "well ring" in finding


def test_a_well_ring_in_a_well_of_its_own_fails(tmp_path, kit):
    [finding] = rules.check(case_module("planted_rules").draw_mos(tmp_path, "wells", wells="apart"), kit).findings
    assert "not in the NWell of their well ring" in finding


@pytest.fixture
def gateless(tmp_path, kit, planted):
    layout = db.Layout()
    layout.read(str(planted["well_closed"]))
    [unit] = [cell for cell in layout.each_cell() if rules.unit_kind(cell.name) == "pmos"]
    unit.shapes(layout.find_layer(*kit.layer("GatPoly.drawing").pair)).clear()
    path = tmp_path / "gateless.gds"
    layout.write(str(path))
    return path


def test_the_command_finds_a_mos_unit_without_gatpoly_no_dummy(gateless):
    found = subprocess.run([sys.executable, "-m", "aubry", "rules", str(gateless)], cwd=ROOT, capture_output=True, text=True)
    assert found.returncode == 1, found.stderr
    lines = [line for line in found.stdout.splitlines() if "LU.b" not in line and "wide-metal space" not in line]
    assert len(lines) == 8
    assert len([line for line in lines if "is no dummy (it has no GatPoly to trace its gate by)" in line]) == 4
    assert len([line for line in lines if "has no GatPoly: no device can be read from it" in line]) == 4


@pytest.mark.xfail(strict=True, reason="with the kit's PCell library loaded in the process (the generator loads it), KLayout "
                   "rebuilds a PCell unit from the library when it reads the GDS, so a unit stripped in the file reads whole; "
                   "the command loads no library and finds it")
def test_a_mos_unit_without_gatpoly_is_no_dummy(gateless, kit):
    findings = rules.check(gateless, kit).findings
    assert len(findings) == 4 and all("no GatPoly to trace its gate by" in finding for finding in findings)


# The rppd here has its body on GatPoly under PolyRes and contacted heads: traced through the body as a gate,
# the live head would join the strapped one and the unit would read as a dummy.
@pytest.mark.parametrize("half, says", [((1, "right"), "y = 12.570 um: the right end unit"), ((0, "left"), "y = -0.430 um: the left end unit")])
def test_a_resistor_strapped_by_one_head_is_no_dummy(tmp_path, kit, half, says):
    [finding] = rules.check(case_module("planted_rules").draw(tmp_path, "half", half=half), kit).findings
    assert says in finding and "is no dummy" in finding


# a quad drawn past its placer's own centroid check: the last A of the first row one pitch to the left, the B beside it moved
# into its place
@pytest.mark.parametrize("devices", [["MPA", "MPB"], ["MPB", "MPA"]])
def test_an_atom_moved_by_one_pitch_fails_the_centroid(tmp_path, kit, monkeypatch, devices):
    design = quad.read(ROOT / "designs/quad_pair.toml") | {"devices": devices, "pattern": ["ABBAABAB", "BAABBAAB"]}
    monkeypatch.setattr(quad, "check", lambda *args, **kwargs: None)
    placement = quad.place(design, kit)
    report = rules.check(tile.write(placement, kit, tmp_path / "quad_pair.gds"), kit)
    pitch = placement.units[1].x - placement.units[0].x
    names = {"MPA": "D1/T gate A", "MPB": "C/T gate B"}
    moved, other = names[devices[0]], names[devices[1]]
    assert sorted(report.findings) == sorted([
        f"device {moved}: its 8 atoms' centroid lies {-pitch / 8000:+.3f}, +0.000 um from the centre of its group, more than one grid step",
        f"device {other}: its 8 atoms' centroid lies {pitch / 8000:+.3f}, +0.000 um from the centre of its group, more than one grid step"])


def test_the_built_quads_give_each_devices_offset(tmp_path, kit):
    report = rules.check(tile.write(quad.load(ROOT / "designs/quad_tail.toml", kit), kit, tmp_path / "quad_tail.gds"), kit)
    assert report.ok
    assert report.centroids == [("G/VSS gate NS", 0.0, 0.0), ("NS/VSS gate NS", 0.0, 0.0), ("T/VSS gate NS", 0.0, 0.0)]
    assert "T/VSS gate NS +0.000, +0.000" in report.lines()[1]
