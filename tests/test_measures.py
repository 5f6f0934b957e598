import subprocess
import sys

import klayout.db as db
import pytest

from aubry import kit as kits
from aubry import rules
from conftest import ROOT, case_module


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    return case_module("planted_measures").main(tmp_path_factory.mktemp("measures"))


def _latchup(path, kit):
    layout, top = rules._read(path)
    return rules.latchup(layout, top, kit, path)


def _space(path, kit, layer):
    layout, top = rules._read(path)
    [figure] = [figure for figure in rules.metal_space(layout, top, kit, path) if figure.rule == layer]
    return figure


@pytest.mark.parametrize("case, ok, value", [("lu_break", False, 20.005), ("lu_clear", True, 19.995), ("lu_apart", False, 20.305),
                                             ("lu_long_strip", False, 31.0), ("lu_uncontacted", False, 25.3),
                                             ("lu_diagonal", False, 20.520)])
def test_lu_b_cases(planted, kit, case, ok, value):
    figure = _latchup(planted[case], kit)
    assert figure.ok is ok, figure.text
    assert figure.value == pytest.approx(value, abs=0.001)


# the farthest N+ is 15 um off, on the right or on the left of the tie
@pytest.mark.parametrize("case, x", [("lu_farther_right", 15.0), ("lu_farther_left", -17.0)])
def test_lu_b_takes_the_farther_part_in_either_order(planted, kit, case, x):
    figure = _latchup(planted[case], kit)
    assert figure.ok and figure.value == pytest.approx(15.0, abs=0.001)
    assert figure.place[0] == pytest.approx(x, abs=0.001)


def _classes():
    for layer, prefix, cls, *_ in case_module("planted_measures").CLASSES:
        yield layer, f"M{layer[-1]}.{cls}" if prefix != "TM2" else "TM2.bR", f"{layer.lower()}_{cls}"


@pytest.mark.parametrize("layer, rule, tag", list(_classes()))
def test_wide_metal_space_cases(planted, kit, layer, rule, tag):
    broken, clear = _space(planted[f"{tag}_break"], kit, layer), _space(planted[f"{tag}_clear"], kit, layer)
    assert not broken.ok and broken.value == pytest.approx(-0.005, abs=1e-6) and rule in broken.text
    assert clear.ok and clear.value == pytest.approx(0.005, abs=1e-6) and rule in clear.text
    past = _space(planted[f"{tag}_edges_past"], kit, layer)
    assert not past.ok and rule in past.text
    both = _space(planted[f"{tag}_both_wide"], kit, layer)
    assert not both.ok and both.value == pytest.approx(-0.005, abs=1e-6) and rule in both.text
    # a line exactly at the width, or a run exactly at the length, is not subject to this class
    for edge in ("width_at", "run_at"):
        figure = _space(planted[f"{tag}_{edge}"], kit, layer)
        assert figure.ok and f"({rule}:" not in figure.text, figure.text


@pytest.mark.parametrize("case, x", [("space_nearer_last", 13.0), ("space_nearer_first", 3.0)])
def test_the_least_margin_is_found_in_either_order(planted, kit, case, x):
    figure = _space(planted[case], kit, "Metal1")
    assert figure.ok and figure.value == pytest.approx(0.010, abs=1e-6)
    assert figure.place[0] == pytest.approx(x, abs=0.001)


@pytest.mark.parametrize("cell", ["hbt_array", "res_array", "quad_mirror", "quad_pair", "quad_load", "quad_tail"])
def test_the_built_layouts_pass_both_measures(built, kit, cell):
    figures = rules.measure(built[cell], kit)
    assert all(figure.ok for figure in figures), [figure.text for figure in figures]
    assert figures[0].rule == "LU.b" and any(figure.rule == "Metal1" for figure in figures)


# Hand value from the drawing: the guard ring's hole starts at -3.15 - 0.22 = -3.37 um and the left dummies'
# Metal1 frames at -3.15 um, 0.22 um apart, both wider than 0.3 um over 6.71 um
def test_hbt_array_ring_stands_at_m1e_from_the_units(built, kit):
    figure = _space(built["hbt_array"], kit, "Metal1")
    assert figure.ok and figure.value == pytest.approx(0.0, abs=1e-6) and "(M1.e:" in figure.text


@pytest.fixture(scope="module")
def top(kit, tmp_path_factory):
    from aubry import tile
    from aubry.place import bandgap
    sized = ROOT / "designs/bandgap.sized.toml"
    return tile.write(bandgap.place(bandgap.read(sized), kit, str(sized)), kit, tmp_path_factory.mktemp("top") / "bandgap.gds")


def test_the_top_cell_passes_both_measures(top, kit):
    done = subprocess.run([sys.executable, "-m", "aubry", "rules", "--top", str(top)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "bandgap: a top cell" in done.stdout and "bandgap: LU.b: every part" in done.stdout
    assert "bandgap: Metal1 wide-metal space: least margin +0.000 um (M1.e" in done.stdout


# Hand value from the drawing: a unit's collector N+ runs from y = 0.98 to 1.28 um and x = -0.925 to 0.925 um,
# and its contacted ring's hole spans x = -2.65 to 2.65 and y = -2.63 to 3.08 um; the point (0, 0.98) is
# 3.08 - 0.98 = 2.10 um from the top side and 2.65 um from either side.
def test_lu_b_on_hbt_array_against_the_hand_value(built, kit):
    figure = _latchup(built["hbt_array"], kit)
    assert figure.value == pytest.approx(2.10, rel=0.01)


def _damaged(built, folder, cell, damage):
    copy = folder / f"{cell}.gds"
    copy.write_bytes(built[cell].read_bytes())
    subprocess.run([sys.executable, str(ROOT / "tests/faults/damage_layout.py"), damage, str(copy)], cwd=ROOT, check=True)
    return copy


# Hand value with the guard ring as the only tie: its hole's left edge is at -3.15 - 0.22 = -3.37 um; the centre
# unit, column 8 and row 8, sits at 60.0, 60.0 um with its N+ collector from 59.075 to 60.925 um and from 60.98
# to 61.28 um, so its point 60.0, 60.98 um is 63.37 um from the left side and from the right (123.37), 64.33
# from the bottom (-3.35) and 62.82 from the top (123.80).
def test_hbt_array_without_its_unit_ties_fails_at_the_hand_value(built, kit, tmp_path):
    figure = _latchup(_damaged(built, tmp_path, "hbt_array", "ties"), kit)
    assert not figure.ok and figure.value == pytest.approx(62.82, abs=0.001)
    assert figure.text.startswith("LU.b: 121 N+ Activ part(s)")


def test_the_command_fails_on_a_layout_beyond_lu_b(built, tmp_path):
    command = [sys.executable, "-m", "aubry", "rules"]
    done = subprocess.run(command + [str(built["hbt_array"])], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0 and "LU.b: every part" in done.stdout and "Metal1 wide-metal space: least margin" in done.stdout
    done = subprocess.run(command + [str(_damaged(built, tmp_path, "hbt_array", "ties"))], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "hbt_array: LU.b: 121 N+" in done.stdout


def test_the_space_fault_breaks_the_built_res_array(built, kit, tmp_path):
    figure = _space(_damaged(built, tmp_path, "res_array", "space"), kit, "Metal1")
    assert not figure.ok and figure.value == pytest.approx(-0.005, abs=1e-6) and "(M1.e:" in figure.text


@pytest.mark.parametrize("key", ["LU_b", "M1_e_cr", "Mn_f", "TM2_bR_w"])
def test_a_missing_rule_value_fails_by_name(built, key):
    kit = kits.load("ihp-sg13g2")
    kit.__dict__["rules"] = {name: value for name, value in kits.load("ihp-sg13g2").rules.items() if name != key}
    with pytest.raises(kits.KitError, match=key):
        rules.measure(built["quad_pair"], kit)


def test_a_measure_that_cannot_be_taken_fails_after_the_ring_findings(built, tmp_path):
    copy = _damaged(built, tmp_path, "res_array", "ring")
    done = subprocess.run([sys.executable, "-m", "aubry", "rules", str(copy)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and "no guard ring around the units" in done.stdout and "has no Activ" in done.stdout


@pytest.mark.parametrize("option", [[], ["--top"]])
def test_the_command_fails_on_a_missing_layout(tmp_path, option):
    done = subprocess.run([sys.executable, "-m", "aubry", "rules", *option, str(tmp_path / "absent.gds")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2 and "no such layout" in done.stderr


def test_missing_garbled_and_bare_layouts_fail(tmp_path, kit, planted):
    with pytest.raises(rules.RulesError, match="no such layout"):
        rules.measure(tmp_path / "absent.gds", kit)
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(rules.RulesError, match="not readable"):
        rules.measure(tmp_path / "garbled.gds", kit)
    layout = db.Layout()
    layout.create_cell("bare").shapes(layout.layer(*kit.layer("Metal1.drawing").pair)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(rules.RulesError, match="no Activ"):
        rules.measure(tmp_path / "bare.gds", kit)
    layout, top = rules._read(planted["lu_clear"])
    for index in layout.layer_indexes():
        if layout.get_info(index).layer == kit.layer("Metal1.drawing").number:
            top.shapes(index).clear()
    with pytest.raises(rules.RulesError, match="no metal"):
        rules.metal_space(layout, top, kit)


def test_n_plus_without_a_contacted_tie_fails(tmp_path, kit):
    layout = db.Layout()
    top = layout.create_cell("lone")
    top.shapes(layout.layer(*kit.layer("Activ.drawing").pair)).insert(db.Box(0, 0, 1000, 300))
    layout.write(str(tmp_path / "lone.gds"))
    figure = _latchup(tmp_path / "lone.gds", kit)
    assert not figure.ok and "no contacted substrate tie" in figure.text


# quad_tail's farthest N+ lies on a ridge between the ring's top and bottom sides
def test_an_undecided_distance_fails(built, kit, monkeypatch):
    monkeypatch.setattr(rules, "NODES", 2)
    with pytest.raises(rules.RulesError, match="undecided"):
        _latchup(built["quad_tail"], kit)


# with a 5 nm bound the search leaves quad_tail's ridge between 7.2785 and 7.2834 um
def test_a_limit_inside_the_bound_is_undecided_and_fails(built, monkeypatch):
    kit = kits.load("ihp-sg13g2")
    kit.__dict__["rules"] = kits.load("ihp-sg13g2").rules | {"LU_b": 7.2801}
    monkeypatch.setattr(rules, "TOLERANCE", 5.0)
    figure = _latchup(built["quad_tail"], kit)
    assert not figure.ok and figure.text.startswith("LU.b: undecided")


def test_the_planted_layouts_say_where_they_come_from(planted):
    data = planted["lu_break"].read_bytes()
    assert b"generated by tests/cases/planted_measures.py" in data


def test_the_kit_deck_log_is_read_or_fails():
    deck = case_module("kit_deck")
    assert deck.fired("... KLayout DRC Check Passed ...") == set()
    assert deck.fired("Violated rules are : {'LU.b', 'M1.e'}\n") == {"LU.b", "M1.e"}
    for log in ("", "Violated rules are : {'LU.b'\n", "Violated rules are : {LU.b}\n"):
        with pytest.raises(deck.DeckError):
            deck.fired(log)
