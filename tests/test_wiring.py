import os
import subprocess
import sys
import tomllib

import pytest

from aubry import kit as kits, wiring
from aubry.place import Box, DesignError, route
from conftest import ROOT, renumbered, schematic

VALUES = {"Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0}


# a strap of 1 um: 9 squares up, the corner, 5 along: 15 squares of 0.103 ohm
def test_a_strap_by_hand():
    rise, run = Box("Metal2.drawing", 0, 0, 1000, 10000), Box("Metal2.drawing", -5000, 9000, 1000, 10000)
    assert route.ohms({"strap": [rise, run], "width": 1000}, VALUES) == pytest.approx(15 * 0.103)


# A Metal2 end three cuts and 2 um of riser below the trunk, a Metal3 end two cuts and 3 um above it, a Via4
# onto the trunk at each, and 10 um of trunk, all 0.2 um wide
def test_a_trunk_by_hand():
    found = {"ends": [(0, 0, "Metal2"), (10000, 5000, "Metal3")], "trunk": 2000, "width": 200}
    hand = 50 * 0.103 + (60 + 10 * 0.103 + 20) + (40 + 15 * 0.103 + 20)
    assert route.ohms(found, VALUES) == pytest.approx(hand)


# an end on the trunk's own track has no riser and no Via4 of its own
def test_an_end_on_the_trunk_adds_its_cuts_alone():
    found = {"ends": [(0, 2000, "Metal4"), (1000, 2000, "Metal4")], "trunk": 2000, "width": 200}
    assert route.ohms(found, VALUES) == pytest.approx(5 * 0.103 + 2 * 20)


def test_a_wire_of_three_ends_has_no_single_resistance():
    with pytest.raises(DesignError, match="3 ends"):
        route.ohms({"ends": [(0, 0, "Metal2")] * 3, "trunk": 0, "width": 200}, VALUES)


# the kit's tech LEF: 0.103 ohm a square of Metal4, 20 ohm a Via3 cut (its commented 0.68 left out)
def test_the_sheet_and_cut_values_come_from_the_kit(kit):
    assert kit.ohm("Metal4") == 0.103 and kit.ohm("Via3") == 20.0 and kit.ohm("TopMetal2") == 0.0145


def _lef(tmp_path, text):
    kit = kits.load("ihp-sg13g2")
    kit.spec = {**kit.spec, "lef": str(tmp_path / "tech.lef")}
    kit.root = tmp_path
    (tmp_path / "tech.lef").write_text(text)
    return kit


def test_a_layer_without_its_value_fails(tmp_path):
    kit = _lef(tmp_path, "LAYER Metal2\n  TYPE ROUTING ;\n  RESISTANCE RPERSQ 0.103 ;\nEND Metal2\n"
                         "LAYER Metal4\n  TYPE ROUTING ;\nEND Metal4\n")
    assert kit.ohm("Metal2") == 0.103
    with pytest.raises(kits.KitError, match="gives Metal4 no resistance"):
        kit.ohm("Metal4")


@pytest.mark.parametrize("text", ["", "LAYER Metal2\n  TYPE ROUTING ;\n  RESISTANCE RPERSQ ;\nEND Metal2\n", None])
def test_a_garbled_or_missing_lef_fails(tmp_path, text):
    kit = _lef(tmp_path, text or "")
    if text is None:
        (tmp_path / "tech.lef").unlink()
    with pytest.raises(kits.KitError, match="tech LEF"):
        kit.ohm("Metal2")


def test_a_kit_that_is_not_here_fails():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.load("nokit")


# the drawing's figures: E's strap of Metal2 well under the row's 10 ohm, B moved by well under its bound
def test_the_drawing_holds_its_rows():
    found = wiring.figures(ROOT / "designs/bandgap.sized.toml")
    assert 0.5 < found["e_ohm"] < 10
    assert 50 < found["r2_wire_ohm"] < 1000
    assert 0 < found["b_shift_ppm"] < 2000


# the own row b_wired keeps the bound of b_units, which follows the sized record
def test_b_wired_keeps_the_b_units_bound():
    rows = {row["name"]: row for row in tomllib.loads((ROOT / "signoff/bandgap.toml").read_text())["spec"]}
    assert (rows["b_wired"]["min"], rows["b_wired"]["max"]) == (rows["b_units"]["min"], rows["b_units"]["max"])


def test_the_command_prints_every_figure(tmp_path):
    (tmp_path / "cells.spice").write_text(schematic())
    done = subprocess.run([sys.executable, "-m", "aubry", "wiring", "--netlist", str(tmp_path / "cells.spice")], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == ["q2_units", "r1_strings", "e_ohm", "r2_wire_ohm",
                                                                            "b_wired", "b_shift_ppm"]


def test_the_command_without_a_netlist_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    done = subprocess.run([sys.executable, "-m", "aubry", "wiring"], cwd=ROOT, capture_output=True, text=True, timeout=300, env=env)
    assert done.returncode != 0 and "no netlist" in done.stderr


# the extracted netlist's Q2 units and R1 strings on E, found by their nets; one Q2 unit moved off E fails
def test_the_loop_devices_are_found_by_their_nets(tmp_path):
    record = tomllib.loads((ROOT / "designs/bandgap.sized.toml").read_text())
    text = renumbered(schematic())
    assert wiring.loop_devices(text, record) == {"q2_units": 200, "r1_strings": 5}
    card = next(line for line in text.splitlines() if " E E VSS VSS npn13g2" in line)
    with pytest.raises(DesignError, match="E joins 199 Q2 units and 5 R1 strings"):
        wiring.loop_devices(text.replace(card, card.replace(" E E ", " VSS VSS ")), record)
    with pytest.raises(DesignError, match="can't be read"):
        wiring.loop_devices("* nothing\n", record)
