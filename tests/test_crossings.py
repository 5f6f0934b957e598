import pytest

from aubry import crossings
from conftest import ROOT

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "tc"
figure = "tc.tc_ppm"
max = 50
unit = "ppm/C"

[[spec]]
name = "vref"
figure = "op.vref_v"
min = 0.55
max = 0.65
unit = "V"

[[spec]]
name = "sigma_vref"
figure = "op.vref_v"
samples = 40
max = 0.01

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 35
stretch = true
"""
REFERENCE = """
[[bench]]
name = "op"
deck = "benches/op.sp"

[[bench]]
name = "tc"
deck = "benches/tc.sp"

[[spec]]
name = "margin"
figure = "op.mirror_margin_mv"
min = 50
stretch = true
"""
CROSSED = """
[[corner]]
name = "fs_1.08"
process = "fs"
vdd = 1.08
temp = 27
"""


@pytest.fixture
def root(tmp_path):
    (tmp_path / "signoff").mkdir()
    for name, text in zip(crossings.CONFIGS, (LIMITS, REFERENCE, CROSSED)):
        (tmp_path / name).write_text(text)
    return tmp_path


def csv_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line},schematic\n" for line in lines))
    return path


def table(root, lines):
    rows, corners = crossings.configuration(root)
    return {(e["corner"], e["row"].name): e for e in crossings.worst(rows, corners, crossings.values(csv_file(root, lines)))}


def test_rows_without_a_bench_are_left_out(root):
    rows, corners = crossings.configuration(root)
    assert [row.name for row in rows] == ["tc", "vref", "sigma_vref", "margin"]
    assert corners == ["tt", "fs_1.08"]


# the worst of a max row is its greatest, of a min row its least, of a window the one nearer a limit
@pytest.mark.parametrize("first, second", [("40.0", "49.9"), ("49.9", "40.0")])
def test_the_worst_of_a_max_row_in_either_order(root, first, second):
    found = table(root, [f"tc,fs_1.08 vdd=1.08,{first},ppm/C", f"tc,fs_1.08 vdd=1.32,{second},ppm/C"])
    assert found["fs_1.08", "tc"]["value"] == 49.9
    assert found["fs_1.08", "tc"]["margin"] == pytest.approx(0.1)


@pytest.mark.parametrize("first, second", [("60.0", "50.1"), ("50.1", "60.0")])
def test_the_worst_of_a_min_row_in_either_order(root, first, second):
    found = table(root, [f"margin,tt temp=-40,{first},mV", f"margin,tt temp=125,{second},mV"])
    assert found["tt", "margin"]["value"] == 50.1 and found["tt", "margin"]["where"] == f"tt temp={'125' if second == '50.1' else '-40'}"


@pytest.mark.parametrize("values, worst", [(("0.56", "0.62"), 0.56), (("0.62", "0.56"), 0.56), (("0.57", "0.6401"), 0.6401)])
def test_the_worst_of_a_window(root, values, worst):
    found = table(root, [f"vref,tt temp={t},{v},V" for t, v in zip((-40, 125), values)])
    assert found["tt", "vref"]["value"] == worst


@pytest.mark.parametrize("value, verdict", [("50.001", "missed"), ("50.0", "met"), ("49.999", "met")])
def test_just_past_the_limit_is_missed(root, value, verdict):
    entry = table(root, [f"tc,tt,{value},ppm/C"])["tt", "tc"]
    assert crossings.status(entry) == verdict


def test_a_stretch_row_says_so(root):
    entry = table(root, ["margin,fs_1.08 temp=125 vdd=1.08,-9.6,mV"])["fs_1.08", "margin"]
    assert crossings.status(entry) == "missed (stretch)"


def test_a_figure_no_run_gave_is_a_row_of_the_table(root):
    found = table(root, ["tc,tt,10.0,ppm/C"])
    assert crossings.status(found["fs_1.08", "tc"]) == "not measured"
    assert ("fs_1.08", "sigma_vref") not in found and ("tt", "sigma_vref") in found
    text = crossings.markdown(list(found.values()), "values.csv", "2026-12-25")
    assert "| fs_1.08 | tc | | at most 50 | | | not measured |" in text


@pytest.mark.parametrize("lines, says", [
    (["tc,tt,abc,ppm/C"], "is not a number"),
    (["tc,tt,nan,ppm/C"], "no figure"),
    (["tc,,10,ppm/C"], "no figure"),
    (["tc,nokit temp=27,10,ppm/C"], "corners the configuration does not name: nokit"),
    (["psrr,tt temp=27,40,dB"], "rows the configuration does not name: psrr"),
    ([], "holds no figure"),
])
def test_a_garbled_file_fails(root, lines, says):
    with pytest.raises(crossings.CrossingError, match=says):
        table(root, lines)


def test_a_missing_file_or_header_fails(root, tmp_path):
    with pytest.raises(crossings.CrossingError, match="is missing"):
        crossings.values(tmp_path / "none.csv")
    (tmp_path / "bare.csv").write_text("tc,tt,10\n")
    with pytest.raises(crossings.CrossingError, match="no header"):
        crossings.values(tmp_path / "bare.csv")


def test_a_missing_configuration_fails(root):
    (root / "signoff/crossings.toml").unlink()
    with pytest.raises(crossings.CrossingError, match="crossings.toml is missing"):
        crossings.configuration(root)


def test_the_project_configuration_reads():
    rows, corners = crossings.configuration(ROOT)
    assert corners[:3] == ["tt", "ff", "ss"] and "fs_bcs_1.08" in corners
    assert {"tc", "line", "mirror_margin", "tc_supply"} <= {row.name for row in rows}
    assert "psrr" in {row.name for row in rows} and "area" not in {row.name for row in rows}
