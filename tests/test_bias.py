import subprocess
import sys
import tomllib

import pytest

from aubry import bias, netlist
from aubry.opcheck import BenchError
from conftest import ROOT, renumbered, schematic

RECORD = tomllib.loads((ROOT / "designs/bandgap.sized.toml").read_text())
SCHEMATIC = schematic()
Q1_UNITS = RECORD["design"]["q1_units"]
LOAD_HALF = f"w={RECORD['devices']['load']['w_um'] / 2:g}u"
NESTED = """.subckt top P Q
X1 P Q inner
R2 Q 0 1k
.ends top
.subckt inner A B
Rin A N 2k
XM N B 0 0 sg13_lv_nmos w=1u l=1u
.ends inner
"""


def test_flatten_expands_own_subcircuits_and_names_inner_nets():
    flat = netlist.flatten(NESTED, "top").splitlines()
    assert flat == [".subckt top P Q", "X1_Rin P X1_N 2k", "X1_XM X1_N Q 0 0 sg13_lv_nmos w=1u l=1u", "R2 Q 0 1k", ".ends top"]


def test_flatten_keeps_the_schematic_s_nets():
    flat = netlist.flatten(SCHEMATIC, "bandgap").splitlines()
    assert sum(line.split()[1:6] == ["A", "A", "VSS", "VSS", "npn13G2"] for line in flat) == Q1_UNITS
    assert "Xarray_XQ1_0 A A VSS VSS npn13G2 Nx=1" in flat and "Xsecond_XMSP_1 G C VDD VDD sg13_lv_pmos w=10u l=5u ng=1" in flat


@pytest.mark.parametrize("old, new, says", [
    ("X1 P Q inner", "X1 P Q inner k=2", "passes parameters"),
    ("X1 P Q inner", "X1 P inner", "gives inner 1 nets for its 2 ports"),
    ("Rin A N 2k", "Qin A N 0 npn", "can't be flattened"),
    ("Rin A N 2k", ".param k=2", "can't be flattened"),
    ("Rin A N 2k", "Xloop A B inner", "instantiates itself"),
    (".ends inner", "", "has no .ends"),
    (".subckt top P Q", ".subckt nokit P Q", "0 subcircuits named top"),
])
def test_flatten_refuses_what_it_cannot_carry(old, new, says):
    with pytest.raises(ValueError, match=says):
        netlist.flatten(NESTED.replace(old, new), "top")


def _cards(text):
    return [line for line in text.splitlines() if line and not line.startswith(".")]


@pytest.mark.parametrize("text", [SCHEMATIC, renumbered(SCHEMATIC)], ids=["schematic", "renumbered"])
def test_every_role_is_found_by_its_nets(text):
    cards = _cards(bias.copy(text, tuple(bias.ROLES), RECORD))
    for role in bias.ROLES.values():
        mine = [card.split() for card in cards if card.split()[0].startswith(f"X{role.name}_")]
        if role.model == "npn13g2":
            assert len(mine) == bias.expected(RECORD, role)
        else:
            assert sum(netlist.size(" ".join(fields), "w") for fields in mine) * 1e6 == pytest.approx(bias.drawn(RECORD, role)[0])
        nets = tuple(role.nets)
        if role.name == "Q1":
            nets = (bias.SENSE[1], *nets[1:])
        for fields in mine:
            assert all(want is None or want == got.upper() for want, got in zip(nets, fields[1:5])), fields
    assert "VQ1 A Q1_SENSE 0" in cards
    assert len(cards) == len(_cards(netlist.flatten(text, "bandgap"))) + 1


# each role's devices take the names they have in their drawn cell (Xmirror_XMI1_0 becomes XMI1_0)
def _own(card):
    name, rest = card.split(" ", 1)
    inner = name.split("_", 1)[-1]
    return f"{inner} {rest}" if any(inner.startswith(f"X{role}_") for role in bias.ROLES if role != "Q1") else card


def test_the_copy_of_the_schematic_keeps_its_names():
    copied = _cards(bias.copy(SCHEMATIC, tuple(bias.ROLES), RECORD))
    flat = _cards(netlist.flatten(SCHEMATIC, "bandgap"))
    assert [c for c in copied if not c.startswith(("XQ1_", "VQ1"))] == [_own(c) for c in flat if not c.startswith("Xarray_XQ1_")]


def _without_q1(text, keep=0):
    cards, dropped = [], 0
    for line in text.splitlines():
        if line.split()[1:3] == ["A", "A"] and "npn13g2" in line and dropped >= keep:
            line = line.replace(" A A ", " VSS VSS ")
        elif line.split()[1:3] == ["A", "A"] and "npn13g2" in line:
            dropped += 1
        cards.append(line)
    return "\n".join(cards) + "\n"


# the first card with these nets, edited
def _one_card(text, nets, old, new):
    lines = text.splitlines()
    k = next(k for k, line in enumerate(lines) if nets in line)
    lines[k] = lines[k].replace(old, new)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("edit, says", [
    (lambda t: _without_q1(t), "no npn13g2 with collector A, base A in bandgap: Q1 is missing"),
    (lambda t: _without_q1(t, keep=Q1_UNITS - 1),
     rf"{Q1_UNITS - 1} devices are npn13g2 with collector A, base A in bandgap \(X\d+, .*\), not the {Q1_UNITS} of Q1"),
    (lambda t: t.replace(".ends bandgap", "Xtwin G C VDD VDD sg13_lv_pmos w=20u l=5u\n.ends bandgap"),
     r"3 devices are sg13_lv_pmos with drain G, gate C, source VDD in bandgap \(X\d+, X\d+, Xtwin\), 40 um wide in all, not the 20 um of MSP"),
    (lambda t: _one_card(t, " G C VDD VDD ", "w=10u", "w=9.9u"), r"19.9 um wide in all, not the 20 um of MSP"),
    (lambda t: _one_card(t, " G C VDD VDD ", "l=5u", "l=5.1u"), r"X\d+ in bandgap: .* but not the l = 5 um of MSP"),
    (lambda t: _one_card(t, " D1 D1 VDD VDD ", LOAD_HALF, "w=5x"), r"X\d+: w = '5x' is no number"),
    (lambda t: _one_card(t, " D1 D1 VDD VDD ", " " + LOAD_HALF, ""), r"has no w or l"),
    (lambda t: t.replace(".ends bandgap", "XMI1_0 VDD VDD VDD VDD sg13_lv_pmos w=3u l=10u\n.ends bandgap"),
     "XMI1_0 is already the name of another device in bandgap"),
    (lambda t: t.replace(".ends bandgap", "Rq Q1_SENSE VSS 1k\n.ends bandgap"), "net Q1_SENSE already exists"),
])
def test_a_device_not_found_or_found_twice_fails_with_its_nets(edit, says):
    with pytest.raises(BenchError, match=says):
        bias.copy(edit(renumbered(SCHEMATIC)), tuple(bias.ROLES), RECORD)


def test_a_record_without_the_count_fails():
    record = {"devices": {**RECORD["devices"], "q1": {"kind": "npn13G2"}}}
    with pytest.raises(BenchError, match="devices.q1 gives no count"):
        bias.copy(SCHEMATIC, ("Q1",), record)


# signoff's command bench on a copy whose Q1 is gone fails before ngspice, and names the nets
@pytest.mark.parametrize("bench", ["bias", "startup"])
def test_the_command_names_the_missing_q1(tmp_path, bench):
    cells = tmp_path / "cells.spice"
    cells.write_text(_without_q1(renumbered(SCHEMATIC)))
    (tmp_path / "header.spice").write_text("* header\n")
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_NETLIST": str(cells), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}
    done = subprocess.run([sys.executable, "-m", "aubry", bench], cwd=ROOT, capture_output=True, text=True, timeout=60, env=env)
    assert done.returncode == 1
    assert "no npn13g2 with collector A, base A in bandgap: Q1 is missing" in done.stderr
