import shutil

import pytest

from aubry import cli
from aubry.size import design
from aubry.size.core import SizingError


@pytest.fixture
def folder(tmp_path, root):
    (tmp_path / "designs").mkdir()
    shutil.copy(root / "designs/hbt_array.toml", tmp_path / "designs/hbt_array.toml")
    text = (root / "designs/bandgap.toml").read_text()
    path = tmp_path / "designs/bandgap.toml"
    path.write_text(text)
    return tmp_path, path, text


def test_the_design_reads(folder):
    root, path, _ = folder
    found = design.read(path, root)
    assert (found.units, found.ratio) == (25, 8)
    assert found.area_factor == 2.0
    assert found.window == (0.55, 0.65)
    assert found.ptat == pytest.approx(2.5e-6)


@pytest.mark.parametrize("old, new, message", [
    ("[vref]\n", "[reference]\n", r"no \[vref\]"),
    ("ptat_ua = 2.5", "ptat_ua = -2.5", "above zero"),
    ("ptat_ua = 2.5", 'ptat_ua = "2.5"', "not a float"),
    ("window_v = [0.55, 0.65]", "window_v = [0.65, 0.55]", "low then high"),
    ("window_v = [0.55, 0.65]", "window_v = [0.55]", "two numbers"),
    ('corners = ["tt", "ff", "ss"]', 'corners = ["ff", "ss"]', "hold tt"),
    ('corners = ["tt", "ff", "ss"]', 'corners = ["tt", "sf"]', "must be among"),
    ('mos_corners = ["tt", "ff", "ss", "sf", "fs"]', 'mos_corners = ["tt", "ff", "sf"]', "hold every corner"),
    ('mos_corners = ["tt", "ff", "ss", "sf", "fs"]', 'mos_corners = ["tt", "ff", "ss", "nokit"]', "must be among"),
    ("ibias_load_v = 0.6", "ibias_load_v = 1.08", "below VDD"),
    ("ibias_load_v = 0.6", "ibias_load_v = 0.0", "above zero"),
    ("b_tolerance = 0.15\n", "", "no b_tolerance"),
    ("series = 12", "series = 0", "one or more"),
    ('array = "designs/hbt_array.toml"', 'array = "designs/none.toml"', "missing"),
    ("vdd_v = [1.08, 1.2]", "vdd_v = [1.08, 1.2", "bandgap.toml"),
    ("[second_bias]\n", "[second]\n", r"no \[second_bias\]"),
    ("share = 0.5", "share = 0", "above zero"),
    ("atoms = 72", "atoms = 0", "one or more"),
    ("supply_top_v = 1.32", "supply_top_v = 1.2", "above the upper supply"),
    ("supply_top_v = 1.32", "supply_top_x = 1.32", "no supply_top_v"),
    ("l_um = 20.0\natoms", "l_um = -20.0\natoms", "above zero"),
    ("factor = 2.0", "factor = 0.0", r"\[area\]: factor = 0 must be above zero"),
    ("factor = 2.0", "factor = -1.0", r"\[area\]: factor = -1 must be above zero"),
    ("factor = 2.0", 'factor = "2"', "not a float"),
    ("factor = 2.0", "size = 2.0", "no factor"),
])
def test_a_garbled_or_incomplete_design_fails(folder, old, new, message):
    root, path, text = folder
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SizingError, match=message):
        design.read(path, root)


def test_a_missing_design_fails(tmp_path):
    with pytest.raises(SizingError, match="missing"):
        design.read(tmp_path / "none.toml", tmp_path)


def test_a_garbled_design_writes_nothing(folder, monkeypatch, capsys):
    root, path, text = folder
    monkeypatch.chdir(root)
    path.write_text(text.replace("[noise]", "[noise", 1))
    sized, doc = root / "designs/bandgap.sized.toml", root / "doc/sizing.md"
    assert cli.main(["size", "--design", "designs/bandgap.toml", "--doc", str(doc)]) == 2
    assert "bandgap.toml" in capsys.readouterr().err
    assert not sized.exists() and not doc.exists()


def _without(text, table):
    head = text.index(f"[{table}]\n")
    return text[:head] + text[text.index("\n[", head + 1) + 1:]


def test_held_atoms_read(folder):
    root, path, text = folder
    assert design.read(path, root).held["pair"] == (8.0, 5.0, 8)
    path.write_text(_without(text, "held") + "\n[held]\npair = {w_um = 8.0, l_um = 5, atoms = 8}\n")
    assert design.read(path, root).held == {"pair": (8.0, 5.0, 8)}
    path.write_text(_without(text, "held"))
    assert design.read(path, root).held == {}


def test_no_area_factor_is_one(folder):
    root, path, text = folder
    path.write_text(_without(text, "area"))
    assert design.read(path, root).area_factor == 1.0


@pytest.mark.parametrize("held, message", [
    ("tail = {w_um = 10.0, l_um = 2.0, atoms = 2}", "unknown role"),
    ("pair = {w_um = 8.0, l_um = 5.0, atoms = 0}", "one or more"),
    ("pair = {w_um = 8.0, atoms = 8}", "no l_um"),
    ("pair = {w_um = -8.0, l_um = 5.0, atoms = 8}", "above zero"),
    ('pair = "8/5"', "not a table"),
])
def test_garbled_held_atoms_fail(folder, held, message):
    root, path, text = folder
    path.write_text(_without(text, "held") + f"\n[held]\n{held}\n")
    with pytest.raises(SizingError, match=message):
        design.read(path, root)
