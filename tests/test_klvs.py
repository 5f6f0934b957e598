import tomllib

import pytest

from aubry import klvs
from conftest import ROOT, draw, edited_match

Q2_UNITS = tomllib.loads((ROOT / "designs/bandgap.sized.toml").read_text())["design"]["q2_units"]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, placement, kit):
    return draw(tmp_path_factory.mktemp("klvs"), placement, kit, "designs/hbt_array.toml")


def test_the_drawn_array_matches(drawn, kit):
    folder, gds, cdl = drawn
    result = klvs.run("hbt_array", gds, cdl, folder / "good", kit)
    assert result.match, result.line
    assert "ptap1" in result.extracted and f"m={Q2_UNITS}" in result.extracted


@pytest.mark.parametrize("name, edit", [
    ("missing_q1_unit", lambda text: text.replace(next(l for l in text.splitlines() if l.startswith("QQ1_0 ")) + "\n", "", 1)),
    ("long_emitter", lambda text: text.replace("QQ1_0 Q1 Q1 VSS sub! npn13G2 le=900e-9", "QQ1_0 Q1 Q1 VSS sub! npn13G2 le=1800e-9", 1)),
    ("swapped_q2_unit", lambda text: text.replace("QQ2_0 Q2 Q2 VSS", "QQ2_0 Q1 Q1 VSS", 1)),
])
def test_a_wrong_netlist_does_not_match(drawn, kit, name, edit):
    assert not edited_match(drawn, "hbt_array", edit, kit, name)


def test_a_missing_layout_fails(tmp_path, drawn, kit):
    _, _, cdl = drawn
    with pytest.raises(klvs.KlvsError, match="missing"):
        klvs.run("hbt_array", tmp_path / "absent.gds", cdl, tmp_path / "run", kit)


@pytest.mark.parametrize("log, message", [("", "neither"), ("Congratulations! Netlists match.\nERROR : Netlists don't match", "both"),
                                          ("Segmentation fault", "neither")])
def test_a_log_without_one_verdict_fails(log, message):
    with pytest.raises(klvs.KlvsError, match=message):
        klvs.verdict(log)


def test_verdicts():
    assert klvs.verdict("... Congratulations! Netlists match.") is True
    assert klvs.verdict("ERROR : Netlists don't match") is False
