import subprocess
import sys
import tomllib

import pytest

from aubry import opcheck
from conftest import ROOT

TYP = ("typ", "typ")
RECORD = {"q1_ua_low_27c_high": {"hbt_typ_res_typ": [2.0, 2.5, 3.0], "hbt_wcs_res_bcs": [1.8, 2.3, 2.9]}}


def test_ratio_at_each_temperature():
    log = "vref_v = 6.17e-01\niq1_ua = 2.6\n"
    assert opcheck.q1_ratio(log, RECORD, TYP, 27.0) == (pytest.approx(2.6 / 2.5), 2.5)
    assert opcheck.q1_ratio(log, RECORD, TYP, -40.0)[0] == pytest.approx(1.3)
    assert opcheck.q1_ratio(log, RECORD, ("wcs", "bcs"), 125.0)[0] == pytest.approx(2.6 / 2.9)


MARGINS = "mirror_i1_mv = {}\nmirror_i2_mv = {}\nmirror_i3_mv = {}\nmirror_ibias_mv = {}\n"


@pytest.mark.parametrize("values, least", [
    ((120.0, 121.0, 60.0, 80.0), (60.0, "mirror_i3_mv")),
    ((60.0, 121.0, 120.0, 80.0), (60.0, "mirror_i1_mv")),
    ((120.0, 49.9, 50.1, 80.0), (49.9, "mirror_i2_mv")),
    ((120.0, 121.0, 80.0, -9.6), (-9.6, "mirror_ibias_mv")),
])
def test_mirror_margin_is_the_least_of_four(values, least):
    assert opcheck.mirror_margin(MARGINS.format(*values)) == least


@pytest.mark.parametrize("log", [MARGINS.format(1, 2, 3, "x"), MARGINS.format(1, 2, 3, 4).replace("mirror_i2_mv", "m2"), ""])
def test_garbled_mirror_margins_fail(log):
    with pytest.raises(opcheck.BenchError):
        opcheck.mirror_margin(log)


@pytest.mark.parametrize("log, says", [
    ("vref_v = 0.617\n", "no line 'iq1_ua = number'"),
    ("iq1_ua = 2.5\niq1_ua = 2.4\n", "printed 2 times"),
    ("iq1_ua = abc\n", "is not a number"),
    ("iq1_ua = nan\n", "is not finite"),
    ("iq1_ua = -1e-3\n", "carries no current"),
    ("", "no line"),
])
def test_garbled_log_fails(log, says):
    with pytest.raises(opcheck.BenchError, match=says):
        opcheck.q1_ratio(log, RECORD, TYP, 27.0)


@pytest.mark.parametrize("sections, temp, says", [(("bcs", "typ"), 27.0, "no q1_ua_low_27c_high.hbt_bcs_res_typ"),
                                                  (TYP, 85.0, "not at 85 C")])
def test_unsized_point_fails(sections, temp, says):
    with pytest.raises(opcheck.BenchError, match=says):
        opcheck.q1_ratio("iq1_ua = 2.5\n", RECORD, sections, temp)


@pytest.mark.parametrize("record", [{"q1_ua_low_27c_high": {"hbt_typ_res_typ": [2.0, 2.5]}},
                                    {"q1_ua_low_27c_high": {"hbt_typ_res_typ": [2.0, -2.5, 3.0]}},
                                    {"q1_ua_low_27c_high": [2.0, 2.5, 3.0]}, {}])
def test_short_or_garbled_record_fails(record):
    with pytest.raises(opcheck.BenchError, match="three positive|no q1_ua"):
        opcheck.q1_ratio("iq1_ua = 2.5\n", record, TYP, 27.0)


@pytest.mark.parametrize("hbt, res, found", [(None, None, TYP), ("", "", TYP), ("bcs", "wcs", ("bcs", "wcs"))])
def test_passive_sections_from_the_environment(hbt, res, found):
    assert opcheck.passives(hbt, res) == found


@pytest.mark.parametrize("hbt, res", [("nokit", "typ"), ("typ", "BCS")])
def test_an_unknown_section_fails(hbt, res):
    with pytest.raises(opcheck.BenchError, match="is none of"):
        opcheck.passives(hbt, res)


SIZED = tomllib.loads((ROOT / "designs/bandgap.sized.toml").read_text())["q1_ua_low_27c_high"]
BIAS = "vref_v = 0.617\nheadroom_mv = 400\ngate_fraction = 7e-05\nvdsat_i3_mv = 270\n"


def post(tmp_path, log_text, env):
    log = tmp_path / "run.log"
    log.write_text(log_text)
    return opcheck.from_files(log, ROOT / "designs/bandgap.sized.toml", env)


def test_the_ratio_from_the_sized_record(tmp_path):
    log = BIAS + f"iq1_ua = {SIZED['hbt_typ_res_typ'][1]}\n" + MARGINS.format(120, 121, 60, 80)
    found = post(tmp_path, log, {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"})
    assert found["q1_ratio"] == pytest.approx(1.0) and found["mirror_margin_mv"] == 60
    assert found["headroom_mv"] == 400 and found["gate_fraction"] == 7e-05


# a crossed corner that the sized record names by its hbt and res sections only
def test_the_ratio_at_a_crossed_corner(tmp_path):
    log = BIAS + f"iq1_ua = {SIZED['hbt_wcs_res_bcs'][2]}\n" + MARGINS.format(120, 121, 60, 80)
    env = {"SIGNOFF_CORNER": "ff_hwcs", "SIGNOFF_PROCESS": "ff", "SIGNOFF_HBT": "wcs", "SIGNOFF_RES": "bcs",
           "SIGNOFF_TEMP": "125.0"}
    assert post(tmp_path, log, env)["q1_ratio"] == pytest.approx(1.0)


def test_a_log_without_the_mirror_margins_fails(tmp_path):
    with pytest.raises(opcheck.BenchError, match="mirror_i1_mv"):
        post(tmp_path, BIAS + f"iq1_ua = {SIZED['hbt_typ_res_typ'][1]}\n", {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"})


@pytest.mark.parametrize("env", [{}, {"SIGNOFF_CORNER": "tt"}, {"SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "warm"}])
def test_a_log_without_its_corner_fails(tmp_path, env):
    with pytest.raises(opcheck.BenchError, match="SIGNOFF_CORNER|SIGNOFF_TEMP"):
        post(tmp_path, BIAS + "iq1_ua = 2.488\n" + MARGINS.format(120, 121, 60, 80), env)


@pytest.mark.parametrize("bench", ["bias", "startup"])
@pytest.mark.parametrize("given, says", [
    ({}, "SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR"),
    ({"SIGNOFF_NETLIST": "none.spice", "SIGNOFF_HEADER": "none.spice", "SIGNOFF_DIR": "."}, "none.spice: missing"),
    ({"SIGNOFF_NETLIST": "cells/bandgap.spice", "SIGNOFF_HEADER": "cells/bandgap.spice", "SIGNOFF_DIR": "."},
     "SIGNOFF_CORNER and SIGNOFF_TEMP must be set"),
])
def test_a_command_without_its_inputs_fails(bench, given, says):
    done = subprocess.run([sys.executable, "-m", "aubry", bench], cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env={"PATH": "/usr/bin:/bin", **given})
    assert done.returncode == 1 and says in done.stderr and " = " not in done.stdout


def _startup(vref=0.617, iq1=2.5, inside=18.1, run=1000.0):
    return f"run_us = {run}\nvref_end_v = {vref}\niq1_end_ua = {iq1}\nt_inside_us = {inside}\n"


# Q1 sized at 2.5 uA (tt, 27 C): half is 1.25 uA
@pytest.mark.parametrize("vref, iq1, settled", [
    (0.617, 2.5, 18.1),
    (0.5499, 2.5, 1000.0), (0.5501, 2.5, 18.1),
    (0.6501, 2.5, 1000.0), (0.6499, 2.5, 18.1),
    (0.617, 1.2499, 1000.0), (0.617, 1.2501, 18.1),
    (0.0, 0.0, 1000.0),
])
def test_settling_counts_only_a_started_reference(vref, iq1, settled):
    assert opcheck.settle(_startup(vref, iq1), RECORD, TYP, 27.0)[0] == settled


@pytest.mark.parametrize("log, says", [
    (_startup().replace("t_inside_us", "t_in_us"), "no line 't_inside_us = number'"),
    (_startup().replace("vref_end_v = 0.617", "vref_end_v = x"), "is not a number"),
    (_startup(inside=1200.0), "outside the run"),
    (_startup(inside=-1.0), "outside the run"),
    ("", "no line"),
])
def test_garbled_startup_log_fails(log, says):
    with pytest.raises(opcheck.BenchError, match=says):
        opcheck.settle(log, RECORD, TYP, 27.0)
