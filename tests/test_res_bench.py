import tomllib

import pytest

from conftest import ROOT
from test_bandgap_benches import SIZED, deck, value

RES = SIZED["resistors"]


@pytest.fixture(scope="module")
def res(tmp_path_factory):
    return deck(tmp_path_factory.mktemp("res"), "res", cell=ROOT / "cells/res_array.spice")


# R1 against n1/p of the sized unit; B and M against the sizing's whole-unit ratios
def test_the_bench_against_the_sized_units(res):
    assert value(res, "r1_kohm") == pytest.approx(RES["n1"] / RES["p"] * RES["unit_kohm_27c"], rel=0.002)
    assert value(res, "b_units") == pytest.approx(RES["n2"] * RES["p"] / RES["n1"], abs=0.01)
    assert value(res, "m_units") == pytest.approx(RES["n4"] * RES["p"] / RES["n1"], abs=0.01)


# the last unit of the string shorted at the string's end, so that no node floats
def _short(name, end, count):
    a, b = count - 2, count - 1
    return lambda text: text.replace(f"X{name}_{a} {name}_{a} {name}_{b} VSS", f"X{name}_{a} {name}_{a} {end} VSS").replace(
        f"X{name}_{b} {name}_{b} {end}", f"X{name}_{b} {end} {end}")


SCALE = RES["p"] / RES["n1"]


@pytest.mark.parametrize("edit, figure, expected", [
    (_short("R4", "VSS", RES["n4"]), "m_units", (RES["n4"] - 1) * SCALE),
    (_short("RJ", "VREF", RES["r2_shared"]), "b_units", (RES["r2_own"] + 2 * (RES["r2_shared"] - 1)) * SCALE),
])
def test_a_string_one_unit_short_moves_its_ratio(tmp_path, edit, figure, expected):
    text = (ROOT / "cells/res_array.spice").read_text()
    wrong = edit(text)
    assert wrong != text
    (tmp_path / "res_array.spice").write_text(wrong)
    log = deck(tmp_path, "res", cell=tmp_path / "res_array.spice")
    assert value(log, figure) == pytest.approx(expected, abs=0.01)


# the own row b_units is the sizing's bound about the sized record's B0
def test_the_b_units_row_follows_the_sized_record():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/bandgap.toml").read_text())["spec"]}
    b0, tolerance = SIZED["core"]["b0"], RES["b_tolerance"]
    assert rows["b_units"]["min"] == pytest.approx(b0 - tolerance, abs=1e-6)
    assert rows["b_units"]["max"] == pytest.approx(b0 + tolerance, abs=1e-6)
