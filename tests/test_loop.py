import math
import shutil
import subprocess

import numpy as np
import pytest

from aubry import loop
from aubry.netlist import flatten
from conftest import ROOT, schematic
from test_bandgap_benches import KIT, header

CASES = ROOT / "tests/cases"


def test_finds_the_output_device_after_extraction():
    edited, output = loop.split((CASES / "loop_extracted.spice").read_text())
    assert output == "X6"
    cards = edited.splitlines()
    assert "X6 G C VDD VDD sg13_lv_pmos w=10u l=5u" in cards
    for name, out in (("X0", "A"), ("X1", "B"), ("X2", "VREF"), ("X3", "NB")):
        assert f"{name} {out} G_LOOP VDD VDD sg13_lv_pmos w=1.5u l=10u" in cards
    # drains, the capacitor and the extracted wire capacitance stay on the output's side
    assert "X7 G NS VSS VSS sg13_lv_nmos w=10u l=2u" in cards
    assert "X8 G C cap_cmim w=50u l=50u" in cards and "C9 G VSS 1.5f" in cards
    at = cards.index("X6 G C VDD VDD sg13_lv_pmos w=10u l=5u")
    assert cards[at + 1:at + 3] == ["Vloop G_LOOP G dc 0 ac {loop_v}", "Iloop 0 G dc 0 ac {loop_i}"]


def test_a_missing_output_device_fails():
    with pytest.raises(loop.LoopError, match="the amplifier's output device is missing"):
        loop.split((CASES / "loop_missing.spice").read_text())


# the halves' width in all is held by the bias command's MSP
def test_an_output_device_in_two_halves_takes_the_probe_after_both():
    edited, output = loop.split((CASES / "loop_twice.spice").read_text())
    assert output == "X6, X7"
    cards = edited.splitlines()
    at = cards.index("X7 G C VDD VDD sg13_lv_pmos w=10u l=5u")
    assert cards[at + 1:at + 3] == ["Vloop G_LOOP G dc 0 ac {loop_v}", "Iloop 0 G dc 0 ac {loop_i}"]
    assert "X6 G C VDD VDD sg13_lv_pmos w=10u l=5u" in cards


@pytest.mark.parametrize("old, new, says", [
    (".subckt bandgap", ".subckt bandgap2", "0 subcircuits named bandgap"),
    (".ends bandgap", "", "has no .ends"),
    ("X0 A G VDD", "X0 A G_LOOP VDD", "net G_LOOP already exists"),
])
def test_a_garbled_netlist_fails(old, new, says):
    text = (CASES / "loop_extracted.spice").read_text().replace(old, new)
    with pytest.raises(loop.LoopError, match=says):
        loop.split(text)


def test_no_gate_on_the_output_fails():
    text = "\n".join(line for line in (CASES / "loop_extracted.spice").read_text().splitlines()
                     if not line.startswith(("X0", "X1", "X2", "X3")))
    with pytest.raises(loop.LoopError, match="no gate in bandgap is on G"):
        loop.split(text)


def _poles(freq, t0, *poles):
    s = 1j * np.asarray(freq)
    gain = t0 * np.ones_like(s)
    for p in poles:
        gain = gain / (1 + s / p)
    return gain


def _hand(t0, p1, p2):
    low, high = p1, 1e12
    for _ in range(200):
        f = math.sqrt(low * high)
        if t0 / math.hypot(1, f / p1) / math.hypot(1, f / p2) > 1:
            low = f
        else:
            high = f
    return f, 180 - math.degrees(math.atan(f / p1) + math.atan(f / p2))


def test_margin_of_two_poles_against_the_hand_calculation():
    freq = np.logspace(0, 9, 361)
    found = loop.margin(freq, _poles(freq, 1000, 1e4, 1e7))
    ugf, pm = _hand(1000, 1e4, 1e7)
    assert found.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert found.pm_deg == pytest.approx(pm, abs=0.2)
    assert found.gain_db == pytest.approx(60, abs=0.01)


# the gain falls through 1 at 1 kHz, rises above it at 10 kHz and falls again at 100 kHz
@pytest.mark.parametrize("phases", [(-110, -150, -140), (-140, -150, -110)])
def test_the_least_of_several_crossings_is_the_margin(phases):
    freq = np.logspace(0, 7, 701)
    logf = np.log10(freq)
    gain_db = np.interp(logf, [0, 3, 3.5, 4, 5, 7], [40, 0, -10, 0, 0 - 0, -40])
    gain_db = np.where((logf > 4) & (logf < 5), 10 * np.sin(np.pi * (logf - 4)), gain_db)
    phase = np.interp(logf, [0, 3, 4, 5, 7], [0, *phases, -170])
    found = loop.margin(freq, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase)))
    assert found.crossings == 3
    assert found.ugf_hz == pytest.approx(1e3, rel=0.01)
    assert found.pm_deg == pytest.approx(180 + min(phases), abs=0.5)


def test_a_positive_loop_fails():
    freq = np.logspace(0, 8, 101)
    with pytest.raises(loop.LoopError, match="the loop is positive"):
        loop.margin(freq, -_poles(freq, 100, 1e3))


@pytest.mark.parametrize("gain, says", [
    (0.5, "no unity-gain crossing above it"),
    (1e12, "stays above 1"),
])
def test_no_crossing_fails(gain, says):
    freq = np.logspace(0, 6, 61)
    with pytest.raises(loop.LoopError, match=says):
        loop.margin(freq, _poles(freq, gain, 1e3))


def test_a_nan_gain_fails():
    freq = np.logspace(0, 6, 61)
    gain = _poles(freq, 100, 1e3)
    gain[30] = np.nan
    with pytest.raises(loop.LoopError, match="not finite"):
        loop.margin(freq, gain)


@pytest.mark.parametrize("text, says", [
    (None, "missing"),
    ("frequency v\n1 2 3\n", "not a sweep"),
    ("h\n1 2 3 4 5 6 7\n2 2 3 4 5 6 7\nx y\n", "not numbers"),
    ("h\n1 2 3 4 5 6 7\n2 2 3 4 5 6 7\n3 2 3 4 5\n", "5 columns"),
])
def test_a_missing_or_garbled_sweep_fails(tmp_path, text, says):
    path = tmp_path / "loop.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(loop.LoopError, match=says):
        loop.read_sweep(path)


def _ngspice(folder, deck):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH: the probe can't run")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0 and "rror" not in done.stdout + done.stderr, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


# The probe's arithmetic on a loop whose gain is known. R3 loads the drive through the probe, so the loop
# gain is gm1 gm2 R2 (R1 || R3) = 909 with its first pole at (R1 || R3) C1.
def test_the_probe_reads_a_known_loop(tmp_path):
    deck = (CASES / "loop_toy.sp").read_text()
    title, body = deck.split("\n", 1)
    sweeps = {}
    for name, (v, i) in (("v", (1, 0)), ("i", (0, 1))):
        _ngspice(tmp_path / name, f"{title}\n.param loop_v={v} loop_i={i}\n{body}")
        sweeps[name] = loop.read_sweep(tmp_path / name / "loop.txt")
    freq, load_v, out_v, _ = sweeps["v"]
    drive_i = sweeps["i"][3]
    found = loop.margin(freq, loop.tian(load_v, out_v, drive_i))
    both = 1 / (1 / 100e3 + 1 / 1e6)
    p1, p2 = 1 / (2 * math.pi * both * 159e-12), 1 / (2 * math.pi * 10e3 * 1.59e-12)
    t0 = 1e-3 * 1e-3 * 10e3 * both
    ugf, pm = _hand(t0, p1, p2)
    assert found.gain_db == pytest.approx(20 * math.log10(t0), abs=0.05)
    assert found.ugf_hz == pytest.approx(ugf, rel=0.02)
    assert found.pm_deg == pytest.approx(pm, abs=1)


# The command's edit and arithmetic against the same probe written by hand into a copy of the schematic,
# with T and its margin worked out by ngspice itself.
def test_command_against_a_probe_in_the_schematic(tmp_path, monkeypatch):
    head = header(tmp_path, "tt", 27)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    cells = tmp_path / "cells.spice"
    cells.write_text(schematic())
    found, output = loop.run(cells, head, tmp_path / "command")
    assert output == "Xsecond_XMSP_0, Xsecond_XMSP_1"

    lines = []
    for line in flatten(schematic(), "bandgap").splitlines():
        name = line.split()[0]
        if name.startswith(("Xmirror_XMI1_", "Xmirror_XMI2_", "Xmirror_XMI3_", "Xmirror_XMIB")):
            line = line.replace(" G VDD VDD ", " G_LOOP VDD VDD ")
        lines.append(line)
        if name == "Xsecond_XMSP_1":
            lines += ["Vloop G_LOOP G dc 0 ac 1", "Iloop 0 G dc 0 ac 0"]
    copy = tmp_path / "hand.spice"
    copy.write_text("\n".join(lines) + "\n")
    log = _ngspice(tmp_path / "hand", f"""loop by hand
.include {head}
.include {copy}
Xdut vdd 0 vref ibias bandgap
Vdd vdd 0 {{vdd}}
Vbias ibias 0 0.6
.control
ac dec 40 1 100meg
alter @v.xdut.vloop[acmag] = 0
alter @i.xdut.iloop[acmag] = 1
ac dec 40 1 100meg
let tv = -ac1.v(xdut.g) / ac1.v(xdut.g_loop)
let ti = -(1 + ac2.i(v.xdut.vloop)) / ac2.i(v.xdut.vloop)
let t = (tv * ti - 1) / (tv + ti + 2)
let tmag = mag(t)
let tphase = cph(t) * 180 / pi
meas ac phase_at_unity find tphase when tmag = 1 fall = 1
let hand_pm = 180 + phase_at_unity
print hand_pm
.endc
.end
""")
    from aubry.opcheck import printed
    assert found.pm_deg == pytest.approx(printed(log, "hand_pm"), abs=2)
