import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from aubry import opcheck
from aubry.devices.spice import CORNERS, OSDI
from conftest import ROOT, library, schematic

# "mirror" holds "rror": an error is the word
ERROR = re.compile(r"\berror\b", re.I)
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")
SIZED = tomllib.loads((ROOT / "designs/bandgap.sized.toml").read_text())


def header(folder, corner="tt", temp=27, vdd=1.2):
    libs = CORNERS[corner]
    cap = {"tt": "cap_typ", "ff": "cap_bcs", "ss": "cap_wcs"}[corner]
    path = folder / f"header_{corner}_{temp}.spice"
    path.write_text("\n".join([
        f".lib {KIT}/models/cornerMOSlv.lib {libs['mos']}", f".lib {KIT}/models/cornerHBT.lib {libs['hbt']}",
        f".lib {KIT}/models/cornerRES.lib {libs['res']}", f".lib {KIT}/models/cornerCAP.lib {cap}",
        f".temp {temp}", f".param vdd={vdd}"]) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {KIT}/osdi/{name}\n" for name in (*OSDI, "r3_cmc.osdi")))
    return path


def deck(folder, bench, corner="tt", temp=27, vdd=1.2, cell=None):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH: the deck can't run")
    head = header(folder, corner, temp, vdd)
    cell = cell or ROOT / "cells/bandgap.spice"
    body = (ROOT / f"benches/{bench}.sp").read_text().split("\n", 1)[1]
    cells = "".join(f".include {path}\n" for path in library(cell))
    (folder / "run.sp").write_text(f"{bench} on the schematic at {corner}, {temp} C\n.include {head}\n{cells}.include {cell}\n{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0 and not ERROR.search(done.stdout + done.stderr), done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


# a command bench as signoff runs it: the header, the netlist and the run folder in SIGNOFF_*
def command(folder, bench, corner="tt", temp=27, vdd=1.2, cell=None, cells=ROOT / "cells"):
    folder.mkdir(parents=True, exist_ok=True)
    head = header(folder, corner, temp, vdd)
    netlist = folder / "cells.spice"
    netlist.write_text(schematic(cell, cells))
    sections = {name: CORNERS[corner][name].split("_")[1] for name in ("hbt", "res")}
    env = {**os.environ, "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(head), "SIGNOFF_DIR": str(folder),
           "SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": corner, "SIGNOFF_TEMP": str(temp), "SIGNOFF_VDD": str(vdd),
           "SIGNOFF_HBT": sections["hbt"], "SIGNOFF_RES": sections["res"], "SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run([sys.executable, "-m", "aubry", bench], cwd=ROOT, env=env, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


@pytest.fixture(scope="module")
def bias(on_schematic):
    return on_schematic("bias")


@pytest.fixture(scope="module")
def op(on_schematic):
    return on_schematic("op")


@pytest.fixture(scope="module")
def tc(on_schematic):
    return on_schematic("tc")


def value(log, name):
    return opcheck.printed(log, name)


# Box TC by hand from the deck's own printed VREF: (max - min) over their mean, over 165 C.
def test_tc_against_the_hand_calculation(tc):
    high, low = value(tc, "vref_max"), value(tc, "vref_min")
    assert high > low
    hand = (high - low) / ((high + low) / 2) / 165 * 1e6
    assert value(tc, "tc_ppm") == pytest.approx(hand, rel=1e-3)  # the log prints 6 digits
    for name in ("vref_cold", "vref_hot"):
        assert low <= value(tc, name) <= high
    assert -40 <= value(tc, "turning_c") <= 125


# The sweep's own ends agree with the op deck's stepped points at -40 and 27 C.
def test_tc_ends_agree_with_op(tc, tmp_path):
    cold = deck(tmp_path, "op", temp=-40)
    assert value(tc, "vref_cold") == pytest.approx(value(cold, "vref_v"), abs=50e-6)


# The sizing's sum of branch currents at tt, 27 C, 1.2 V: four mirror units, twice the branch in the
# amplifier, and the start-up. 10 % catches a factor of 2 and a mirror unit more or less (16 %).
def test_idd_against_the_sizing_sum(op):
    current = SIZED["current"]
    assert current["nominal_at"] == "tt, 27 C, 1.2 V"
    assert value(op, "idd_ua") == pytest.approx(current["nominal_ua"], rel=0.1)
    assert value(op, "ibias_ua") == pytest.approx(SIZED["devices"]["mirror"]["current_ua"], rel=0.02)


# The sizing's rise of the supply current from 1.2 V to the supply's top at ff and 125 C, against two op
# runs there. The sizing leaves out the mirrors' output conductance, so it rises less; 0.5 to 1.2 of the
# schematic's rise catches a factor of 2 either way and a rise of the wrong sign.
def test_the_current_at_the_supply_top_against_two_op_runs(tmp_path):
    current = SIZED["current"]
    assert (current["hot_at"], current["top_at"]) == ("ff, 125 C, 1.2 V", "ff, 125 C, 1.32 V")
    for name in ("hot", "top"):
        (tmp_path / name).mkdir()
    hot = value(deck(tmp_path / "hot", "op", corner="ff", temp=125, vdd=1.2), "idd_ua")
    top = value(deck(tmp_path / "top", "op", corner="ff", temp=125, vdd=1.32), "idd_ua")
    print(f"rise from 1.2 to 1.32 V at ff, 125 C: {current['top_ua'] - current['hot_ua']:.3f} uA sized, {top - hot:.3f} uA on the schematic")
    assert top > hot
    assert 0.5 < (current["top_ua"] - current["hot_ua"]) / (top - hot) < 1.2
    assert current["top_ua"] == pytest.approx(top, rel=0.15)


# The filter's gates sit on VREF: their tunnelling current must not move VREF by more than 0.5 mV at 125 C.
def test_the_filter_leaves_vref_alone(tmp_path):
    bare = tmp_path / "bare.spice"
    lines = (ROOT / "cells/bandgap.spice").read_text().splitlines()
    bare.write_text("\n".join(line for line in lines if not line.startswith("Xfilter ")) + "\n")
    assert len(bare.read_text().splitlines()) == len(lines) - 1
    (tmp_path / "with").mkdir()
    (tmp_path / "without").mkdir()
    kept = value(deck(tmp_path / "with", "op", temp=125), "vref_v")
    assert value(deck(tmp_path / "without", "op", temp=125, cell=bare), "vref_v") == pytest.approx(kept, abs=0.5e-3)


# the sizing's flat netlist with its atoms split as the quads draw them; the drawn cells add only dummies
@pytest.fixture(scope="module")
def split_flat(tmp_path_factory):
    from aubry import netlist
    from aubry.place import bandgap, quad
    placement = bandgap.flat(bandgap.read(ROOT / "designs/bandgap.sized.toml"))
    for cell in ("quad_mirror", "quad_pair", "quad_load", "quad_tail", "second_stage"):
        atoms = [unit for units in quad.read(ROOT / f"designs/{cell}.toml")["atoms"].values() for unit in units]
        names = {unit.name.rsplit("_", 1)[0] for unit in atoms}
        placement.units = [unit for unit in placement.units if unit.name.rsplit("_", 1)[0] not in names] + atoms
    path = tmp_path_factory.mktemp("flat") / "flat.spice"
    path.write_text(netlist.spice(placement, "designs/bandgap.sized.toml", "test"))
    return path


# The schematic of drawn cells holds the flat schematic's figures: VREF within 0.1 mV and the box TC within
# 0.5 ppm/C. The flat netlist has no J inside res_array, so ngspice drops that one nodeset there.
def test_the_drawn_cells_hold_the_flat_schematics_figures(tmp_path, split_flat, tc):
    from concurrent.futures import ThreadPoolExecutor
    runs = [(corner, kind, cell) for corner in ("tt", "ff", "ss") for kind, cell in (("drawn", None), ("flat", split_flat))]
    for corner, kind, _ in runs[1:]:
        (tmp_path / f"{corner}_{kind}").mkdir()
    with ThreadPoolExecutor(2) as pool:
        logs = [tc] + list(pool.map(lambda run: deck(tmp_path / f"{run[0]}_{run[1]}", "tc", run[0], cell=run[2]), runs[1:]))
    for k in range(0, len(runs), 2):
        drawn, flat = logs[k], logs[k + 1]
        for name in ("vref_max", "vref_min", "vref_cold", "vref_hot"):
            assert value(drawn, name) == pytest.approx(value(flat, name), abs=0.1e-3), (runs[k][0], name)
        assert value(drawn, "tc_ppm") == pytest.approx(value(flat, "tc_ppm"), abs=0.5), runs[k][0]


def test_op_matches_the_sized_point(op, bias):
    tt = SIZED["corners"]["tt"]
    assert value(op, "vref_v") == pytest.approx(tt["vref_27c_v"], abs=2e-3)
    assert value(bias, "vref_v") == pytest.approx(value(op, "vref_v"), abs=1e-6)
    assert value(bias, "iq1_ua") == pytest.approx(tt["q1_ua_low_27c_high"][1], rel=0.02)
    assert value(bias, "q1_ratio") == pytest.approx(value(bias, "iq1_ua") / value(bias, "q1_sized_ua"), rel=1e-5)
    assert 0 < value(bias, "gate_fraction") < SIZED["gate"]["fraction_max"]
    assert value(bias, "headroom_mv") > SIZED["headroom"]["least_mv"]


# the deck's arithmetic on a known curve: a hump inside the range, and both monotone senses
@pytest.mark.parametrize("a, b, turning", [(2e-5, -1e-6, 37), (1e-4, 0.0, 125), (-1e-4, 0.0, -40)])
def test_tc_arithmetic_on_a_known_curve(tmp_path, a, b, turning):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH: the deck can't run")
    body = (ROOT / "benches/tc.sp").read_text().split("\n", 1)[1]
    (tmp_path / "run.sp").write_text(f"tc on a stand-in\n.option tnom=27\n.param vdd=1.2 a={a} b={b}\n"
                                     f".include {ROOT / 'tests/cases/tc_stand_in.spice'}\n{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and not ERROR.search(done.stdout + done.stderr), done.stdout[-2000:]
    curve = [0.6 * (1 + a * (t - 27) + b * (t - 27) ** 2) for t in range(-40, 126)]
    high, low = max(curve), min(curve)
    assert value(done.stdout, "vref_max") == pytest.approx(high, rel=1e-5)
    assert value(done.stdout, "vref_min") == pytest.approx(low, rel=1e-5)
    assert value(done.stdout, "vref_cold") == pytest.approx(curve[0], rel=1e-5)
    assert value(done.stdout, "vref_hot") == pytest.approx(curve[-1], rel=1e-5)
    assert value(done.stdout, "tc_ppm") == pytest.approx((high - low) / ((high + low) / 2) / 165 * 1e6, rel=1e-3)
    assert value(done.stdout, "turning_c") == turning


def _stand_in(folder, gain="0.5", feed="240k"):
    text = (ROOT / "tests/cases/startup_stand_in.spice").read_text().replace("gain=0.5 feed=240k", f"gain={gain} feed={feed}")
    path = folder / "stand_in.spice"
    path.write_text(text)
    return path


# A ramp of 0.06 V/us for 10 us into a 10 us RC: after the ramp VREF lags 0.6 V by
# a tau (1 - exp(-1)) exp(-(t - 10 us)/tau), which falls to 1 % of 0.6 V at 10 + 10 ln(63.2) = 51.5 us.
def test_settling_of_a_known_curve(tmp_path):
    log = command(tmp_path, "startup", cell=_stand_in(tmp_path))
    hand = 10 + 10 * math.log(0.06 * 10 * (1 - math.exp(-1)) / 0.006)
    assert value(log, "t_inside_us") == pytest.approx(hand, abs=0.3)
    assert value(log, "t_settle_us") == pytest.approx(hand, abs=0.3)


# a reference held at 0.21 V, and one at 0.6 V whose Q1 starves, never count as started
@pytest.mark.parametrize("gain, feed", [("0.175", "240k"), ("0.5", "2.4meg")])
def test_a_reference_that_never_started_gives_the_run_length(tmp_path, gain, feed):
    log = command(tmp_path, "startup", cell=_stand_in(tmp_path, gain, feed))
    assert value(log, "t_inside_us") < 100
    assert value(log, "t_settle_us") == 300


def test_the_schematic_starts(on_schematic):
    log = on_schematic("startup")
    assert value(log, "vref_end_v") == pytest.approx(SIZED["corners"]["tt"]["vref_27c_v"], abs=2e-3)
    assert value(log, "iq1_end_ua") == pytest.approx(SIZED["corners"]["tt"]["q1_ua_low_27c_high"][1], rel=0.02)
    assert value(log, "t_settle_us") < 100


# I3's margin by hand from the printed VREF and the model's VDSAT, at tt, 125 C and 1.08 V
def test_mirror_margin_against_the_hand_value(tmp_path):
    log = command(tmp_path, "bias", temp=125, vdd=1.08)
    hand = (1.08 - value(log, "vref_v")) * 1e3 - value(log, "vdsat_i3_mv")
    assert value(log, "mirror_i3_mv") == pytest.approx(hand, abs=0.01)
    assert value(log, "mirror_margin_mv") == opcheck.mirror_margin(log)[0] <= value(log, "mirror_i3_mv")


# the line deck's two supplies against two op runs at tt and 27 C
def test_line_against_two_op_runs(tmp_path, on_schematic):
    for name in ("low", "high"):
        (tmp_path / name).mkdir()
    line = on_schematic("line")
    low = value(deck(tmp_path / "low", "op", vdd=1.08), "vref_v")
    high = value(deck(tmp_path / "high", "op", vdd=1.32), "vref_v")
    assert value(line, "vref_low_v") == pytest.approx(low, abs=20e-6)
    assert value(line, "dv_signed_mv") == pytest.approx((high - low) * 1e3, abs=0.03)
    assert value(line, "dv_mv") == abs(value(line, "dv_signed_mv"))


# The ac rejection at 10 kHz against a transient with a 10 mV sine on VDD, each wave's 10 kHz part taken
# over the last three periods. 0.5 dB catches a factor of 2 (6 dB) and a dB of the wrong sign.
def test_psrr_against_a_transient_sine(tmp_path, on_schematic):
    import numpy as np
    (tmp_path / "sine").mkdir()
    ac = value(on_schematic("psrr"), "psrr_db")
    head = header(tmp_path / "sine")
    body = (ROOT / "tests/cases/psrr_sine.sp").read_text().split("\n", 1)[1]
    cells = "".join(f".include {path}\n" for path in library())
    (tmp_path / "sine/run.sp").write_text(f"psrr by a transient\n.include {head}\n{cells}.include {ROOT / 'cells/bandgap.spice'}\n{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path / "sine", capture_output=True, text=True, timeout=900)
    assert done.returncode == 0 and not ERROR.search(done.stdout + done.stderr), done.stdout[-2000:]
    data = np.loadtxt(tmp_path / "sine/sine.txt")
    t = np.linspace(0.3e-3, 0.6e-3, 3001)
    parts = []
    for column in (1, 2):
        wave = np.interp(t, data[:, 0], data[:, column])
        wave = wave - wave.mean()
        parts.append(2 * np.mean(wave * np.exp(-2j * np.pi * 10e3 * t)))
    assert abs(parts[0]) == pytest.approx(10e-3, rel=0.01)
    transient = -20 * math.log10(abs(parts[1]) / abs(parts[0]))
    assert ac > 20 and transient == pytest.approx(ac, abs=0.5)
