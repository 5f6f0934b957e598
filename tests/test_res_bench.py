import re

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
@pytest.mark.parametrize("edit, figure, expected", [
    (lambda text: text.replace("XR4_13 R4_13 R4_14 VSS", "XR4_13 R4_13 VSS VSS").replace("XR4_14 R4_14 VSS", "XR4_14 VSS VSS"),
     "m_units", 14 * 0.75),
    (lambda text: text.replace("XRJ_3 RJ_3 RJ_4 VSS", "XRJ_3 RJ_3 VREF VSS").replace("XRJ_4 RJ_4 VREF", "XRJ_4 VREF VREF"),
     "b_units", (21 + 2 * 4) * 0.75),
])
def test_a_string_one_unit_short_moves_its_ratio(tmp_path, edit, figure, expected):
    text = (ROOT / "cells/res_array.spice").read_text()
    wrong = edit(text)
    assert wrong != text
    (tmp_path / "res_array.spice").write_text(wrong)
    log = deck(tmp_path, "res", cell=tmp_path / "res_array.spice")
    assert value(log, figure) == pytest.approx(expected, abs=0.01)
