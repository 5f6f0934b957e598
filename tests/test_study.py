import csv
import json
import math
import re
import shutil
import subprocess
import tomllib

import pytest

from aubry import study
from aubry.size import record
from aubry.study import Point, report
from conftest import ROOT
from test_bandgap_benches import header

SPEC = study.limits()
# every binding row met, by a margin of 10 % or more
GOOD = {"k": 16, "area_factor": 1.0, "sigma_pct": 0.8, "sigma_predicted_pct": 0.72, "vref_low_v": 0.6,
        "vref_high_v": 0.62, "tc_ppm": 20.0, "tc_median_ppm": 18.0, "tc_p90_ppm": 40.0, "tc_max_ppm": 45.0,
        "tc_over": 0, "noise_uv": 70.0, "pm_deg": 60.0, "startup_us": 60.0, "idd_ua": 22.0, "gate_fraction": 3e-6,
        "pair_gate_pa": 7.0, "sensitivity_kohm": 90.0, "hand_kohm": 93.0, "shift_uv": 0.6, "shift_over_sigma": 1e-4,
        "area_um2": 73000.0}
# a step past each limit, in the row's unit
PAST = {"sigma": ("sigma_pct", SPEC["sigma_vref"]["max"] * 100 + 1e-3), "tc": ("tc_ppm", SPEC["tc"]["max"] + 0.01),
        "tc_p90": ("tc_p90_ppm", SPEC["tc"]["max"] + 0.01), "vref": ("vref_high_v", SPEC["vref"]["max"] + 1e-4),
        "noise": ("noise_uv", SPEC["noise"]["max"] + 0.01), "pm": ("pm_deg", SPEC["pm"]["min"] - 0.01),
        "startup": ("startup_us", SPEC["startup"]["max"] + 0.01), "idd": ("idd_ua", SPEC["idd"]["max"] + 0.01)}


def judged(**changes):
    found = GOOD | changes
    return found | study.standing(found, SPEC)


def test_a_point_inside_every_limit_misses_nothing():
    assert judged()["missed"] == []


@pytest.mark.parametrize("row", sorted(PAST))
def test_a_point_just_past_a_limit_misses_its_row(row):
    name, value = PAST[row]
    assert judged(**{name: value})["missed"] == [row]
    assert study.keep([judged(**{name: value})]) is None


def test_vref_below_its_window_is_missed():
    assert judged(vref_low_v=SPEC["vref"]["min"] - 1e-4)["missed"] == ["vref"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_kept_point_has_the_least_sigma(order):
    low, high = judged(k=25, sigma_pct=0.61), judged(k=16, sigma_pct=0.72)
    assert study.keep([low, high][::order])["k"] == 25


@pytest.mark.parametrize("order", [1, -1])
def test_a_lower_sigma_that_misses_a_row_is_not_kept(order):
    noisy, quiet = judged(k=25, sigma_pct=0.5, noise_uv=95.8), judged(k=16, sigma_pct=0.72)
    assert study.keep([noisy, quiet][::order])["k"] == 16


@pytest.mark.parametrize("order", [1, -1])
def test_the_best_of_each_k_and_the_two_best_k(order):
    found = [judged(k=9, sigma_pct=0.9), judged(k=16, sigma_pct=0.7, area_factor=2.0), judged(k=16, sigma_pct=0.75),
             judged(k=25, sigma_pct=0.6, area_factor=4.0), judged(k=25, sigma_pct=0.62)][::order]
    best = study.best_per_k(found)
    assert [(b["k"], b["area_factor"]) for b in best] == [(25, 4.0), (16, 2.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_the_confirmed_sigma_picks_between_the_two(order):
    first, second = judged(k=25, sigma_pct=0.6) | {"confirmed_pct": 0.66}, judged(k=16, sigma_pct=0.7) | {"confirmed_pct": 0.64}
    data = {"confirmed": [first, second][::order], "points": [first, second]}
    assert study.pick(data)["k"] == 16


def test_a_scaled_atom_keeps_its_ratio():
    for area in study.AREAS:
        w, l = record.scaled(8.0, area, record.WIDTH_GRID), record.scaled(5.0, area, record.LENGTH_GRID)
        assert w * l == pytest.approx(40.0 * area, rel=0.01)
        assert w / l == pytest.approx(1.6, rel=0.005)
        assert round(w / 2 / 0.005, 6) == int(round(w / 2 / 0.005))


def test_a_run_without_its_figure_fails(tmp_path):
    run = tmp_path / "spec/op/tt_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text("vref_v = 0.61\n")
    (tmp_path / "spec/op/tt_sample_2").mkdir()
    (tmp_path / "spec/op/tt_sample_2/run.log").write_text("vref_v = garbled\n")
    with pytest.raises(study.StudyError, match="no figure"):
        study.figures(tmp_path, "op")
    with pytest.raises(study.StudyError, match="no runs"):
        study.figures(tmp_path, "tc")


def test_a_missing_sample_fails(tmp_path):
    for n in (1, 3):
        run = tmp_path / f"spec/op/tt_sample_{n}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("vref_v = 0.61\n")
    runs = study.figures(tmp_path, "op")
    with pytest.raises(study.StudyError, match="2 samples of vref_v, not 3"):
        study._samples(runs, "vref_v", 3, "op")


def test_a_garbled_or_short_report_fails(tmp_path):
    (tmp_path / "study.json").write_text("{")
    with pytest.raises(study.StudyError, match="not readable"):
        report.load(tmp_path)
    (tmp_path / "study.json").write_text(json.dumps({"points": [], "samples": 4, "date": "x", "confirmed": []}))
    with pytest.raises(study.StudyError, match="no refused"):
        report.load(tmp_path)


# the point at the design's k and area is the design: its sized record and every netlist
def test_the_design_point_is_the_design(tmp_path):
    found = study.size_point(Point(5, 2.0), tmp_path)
    sized = tomllib.loads((ROOT / "designs/bandgap.sized.toml").read_text())
    assert found["devices"] == sized["devices"] and found["resistors"] == sized["resistors"]
    assert found["study"]["sigma_pct"] == sized["sigma"]["total_pct"]
    study.cells(tmp_path)
    for cell in sorted((ROOT / "cells").glob("*.spice")):
        assert (tmp_path / "cells" / cell.name).read_text().split("\n", 1)[1] == cell.read_text().split("\n", 1)[1], cell.name


@pytest.mark.parametrize("name, message", [
    ("k10_a1", "k = 10 is not the square"), ("k0_a1", "k = 0 is not the square"),
    ("k16_a0", "area factor 0 must be above zero"), ("k16_a-1", "area factor -1 must be above zero"),
    ("k16", "names no point"), ("k16_ax", "names no point"),
])
def test_a_point_that_cannot_be_drawn_fails(name, message):
    with pytest.raises(study.StudyError, match=message):
        study.parse(name)


def test_a_point_is_read_from_its_name():
    assert study.parse("k25_a2") == Point(5, 2.0) and study.parse("k9_a0.5") == Point(3, 0.5)
    assert [study.parse(p.name) for p in study.points()] == study.points()


@pytest.mark.parametrize("text, message", [
    (None, "not readable"), ("cell = [\n", "not readable"),
    ('cell = "bandgap"\n', "no array"),
])
def test_a_missing_or_garbled_design_fails(tmp_path, text, message):
    path = tmp_path / "bandgap.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.size_point(Point(5, 2.0), tmp_path / "point", design=path)


def test_a_design_without_held_groups_needs_a_record_at_area_factor_one(tmp_path):
    text = (ROOT / "designs/bandgap.toml").read_text()
    head = text.index("[held]\n")
    path = tmp_path / "bandgap.toml"
    path.write_text(text[:head] + text[text.index("\n[", head + 1) + 1:])
    with pytest.raises(study.StudyError, match="holds no \\[held\\] groups, and designs/bandgap.sized.toml is drawn at an area factor other than 1"):
        study.size_point(Point(5, 2.0), tmp_path / "point", design=path)


@pytest.mark.parametrize("point", [Point(5, 0.0), Point(5, -1.0), Point(0, 1.0)])
def test_a_point_built_past_its_bounds_fails(tmp_path, point):
    with pytest.raises(study.StudyError, match="k must be a square of one or more and the area factor above zero"):
        study.size_point(point, tmp_path)


def test_a_kit_that_is_not_here_fails(tmp_path):
    path = tmp_path / "bandgap.toml"
    path.write_text((ROOT / "designs/bandgap.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(study.StudyError, match="nokit"):
        study.size_point(Point(5, 2.0), tmp_path / "point", design=path)
    with pytest.raises(study.StudyError, match="nokit"):
        study.run(tmp_path / "run", [Point(5, 2.0)], 4, 1, design=path)


def test_k_nine_refuses_the_designs_pair(tmp_path):
    with pytest.raises(study.Refused, match=r"held input pair of 8 atoms of 8/5 um .* drain headroom 40\.\d mV at ss, -40 C, 1\.08 V"):
        study.size_point(Point(3, 1.0), tmp_path)


# ngspice's agauss draws in netlist order: the matched groups keep their draws when a unit is added to the
# cells at the schematic's end, and lose them when hbt_array stands first as before
def _draws(folder, cells, name):
    probes = ["xmirror.xmi3_0.nsg13_lv_pmos", "xmirror.xmib0_0.nsg13_lv_pmos", "xpair.xmpa_0.nsg13_lv_nmos",
              "xpair.xmpb_7.nsg13_lv_nmos", "xload.xmld_0.nsg13_lv_pmos", "xtail.xmt_0.nsg13_lv_nmos"]
    head = header(folder, "tt")
    text = head.read_text()
    for kind, section in (("MOSlv", "mos_tt"), ("HBT", "hbt_typ"), ("RES", "res_typ")):
        text = re.sub(rf"(corner{kind}\.lib) {section}\b", rf"\1 {section}_mismatch", text)
    head.write_text(text + ".option seed=5\n")
    lines = [f"{name}", f".include {head}", *(f".include {path}" for path in cells),
             "Xdut vdd 0 vref ibias bandgap", "Vdd vdd 0 1.2", "Vbias ibias 0 0.6", ".control", "op"]
    lines += [f"print @n.xdut.{p}[delvto] @n.xdut.{p}[factuo]" for p in probes] + [".endc", ".end"]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^@n\.xdut\.(\S+) = (\S+)$", done.stdout, re.M))
    assert len(found) == 2 * len(probes), done.stdout[-2000:] + done.stderr[-2000:]
    return found


def test_the_matched_groups_keep_their_draws(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    every = sorted((ROOT / "cells").glob("*.spice"))
    added = tmp_path / "added"
    added.mkdir()
    for path in every:
        text = path.read_text()
        if path.name == "hbt_array.spice":
            text = text.replace(".subckt hbt_array Q1 Q2 VSS\n", ".subckt hbt_array Q1 Q2 VSS\nXD_extra VSS VSS VSS VSS npn13G2 Nx=1\n")
        if path.name == "res_array.spice":
            text = re.sub(r"(\.subckt res_array [^\n]*\n)", r"\1XRD_extra VSS VSS VSS rppd w=1u l=64.31u b=0\n", text)
        (added / path.name).write_text(text)
    assert (added / "hbt_array.spice").read_text() != (ROOT / "cells/hbt_array.spice").read_text()
    assert (added / "res_array.spice").read_text() != (ROOT / "cells/res_array.spice").read_text()
    before = tmp_path / "before"
    before.mkdir()
    for path in every:
        shutil.copy(added / path.name, before / path.name)
    top = (added / "bandgap.spice").read_text()
    (before / "bandgap.spice").write_text(top.replace("Xarray A E VSS hbt_array\n", "").replace(
        ".subckt bandgap VDD VSS VREF IBIAS\n", ".subckt bandgap VDD VSS VREF IBIAS\nXarray A E VSS hbt_array\n"))
    assert (before / "bandgap.spice").read_text() != top
    design = _draws(tmp_path, every, "design")
    assert _draws(tmp_path, [added / p.name for p in every], "added") == design
    assert _draws(tmp_path, [before / p.name for p in every], "before") != design


# the two-point, four-sample form of make study
@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    folder = tmp_path_factory.mktemp("study")
    return folder, study.run(folder, [Point(4, 1.0), Point(5, 2.0)], 4, jobs=2)


def test_every_point_gives_every_figure(swept):
    folder, data = swept
    assert [(p["k"], p["area_factor"]) for p in data["points"]] == [(16, 1.0), (25, 2.0)] and not data["refused"]
    for found in data["points"]:
        assert all(math.isfinite(value) for value in found.values() if isinstance(value, float))
        assert 0.1 < found["sigma_pct"] < 3 and 15 < found["idd_ua"] < 30 and 40 < found["noise_uv"] < 120
    text = report.text(report.load(folder), str(folder))
    assert "| 25 | 2 |" in text and ("Kept: k = " in text or "No point meets" in text)


# the study's sigma over mean from the sample logs against signoff's own statistic of the same runs
def test_sigma_against_signoffs_statistic(swept):
    folder, data = swept
    for found, name in zip(data["points"], ("k16_a1", "k25_a2")):
        with open(folder / name / "signoff/sigma/spec/values.csv", newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row["row"] == "sigma_vref"]
        assert len(rows) == 1 and "of 4 samples" in rows[0]["where"]
        assert found["sigma_pct"] == pytest.approx(float(rows[0]["value"]) * 100, rel=1e-9)


# VREF's sensitivity to 1 nA drawn from A and B, by ngspice and by hand, R4 || R2/3
def test_the_sensitivity_against_the_hand_value(swept):
    for found in swept[1]["points"]:
        assert found["sensitivity_kohm"] == pytest.approx(found["hand_kohm"], rel=0.15)
        assert 60 < found["hand_kohm"] < 140


# signoff run of 2026-12-26 at the design point: idd at ff, 125 C; pm at ff, -40 C; noise at ss, 125 C
IDD, PM, NOISE = 23.507, 53.648, 59.097


# the design point's figures are the sign-off benches' at the same corners
def test_the_design_point_matches_the_benches(swept):
    design = swept[1]["points"][1]
    assert (design["k"], design["area_factor"]) == (25, 2.0)
    assert design["idd_ua"] == pytest.approx(IDD, abs=0.05)
    assert design["pm_deg"] == pytest.approx(PM, abs=0.2)
    assert design["noise_uv"] == pytest.approx(NOISE, abs=0.2)
    assert design["area_um2"] == pytest.approx(84504, rel=0.001)


# at twice the area the atoms grow by the root of two, and the prediction's MOS share falls by it
def test_the_larger_point_scales(swept, tmp_path):
    larger = tomllib.loads((swept[0] / "k25_a2/designs/bandgap.sized.toml").read_text())
    base = study.size_point(Point(5, 1.0), tmp_path)
    for key in ("mirror_pct", "offset_pct", "mirror_unit_pct"):
        assert larger["sigma"][key] * math.sqrt(2) == pytest.approx(base["sigma"][key], rel=2e-3), key
    assert larger["sigma"]["hbt_pct"] == base["sigma"]["hbt_pct"]
    sigma = larger["sigma"]
    assert sigma["total_pct"] == pytest.approx(math.hypot(sigma["hbt_pct"], sigma["resistor_pct"], sigma["mirror_pct"],
                                                          sigma["offset_pct"]), abs=1e-4)
    pair, held = larger["devices"]["pair"], base["devices"]["pair"]
    assert (held["w_um"], held["l_um"], held["atoms"]) == (8.0, 5.0, 8)
    assert (pair["w_um"], pair["l_um"], pair["atoms"]) == (11.32, 7.07, 8)
    assert f"w={pair['w_um']:g}u l={pair['l_um']:g}u" in (swept[0] / "k25_a2/cells/quad_pair.spice").read_text()
