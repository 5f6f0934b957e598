import re
import shutil
import subprocess
import tomllib

import klayout.db as db
import pytest

from aubry import klvs, netlist
from aubry.place import DesignError, bandgap, res_array
from conftest import ROOT, draw, edited_match, patched_probe

KIT_MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice"
RES = tomllib.loads((ROOT / "designs/bandgap.sized.toml").read_text())["resistors"]
LAST_R4, LAST_R2 = RES["n4"] - 1, RES["r2_own"] - 1


@pytest.fixture(scope="module")
def design():
    return res_array.read(ROOT / "designs/res_array.toml")


@pytest.fixture(scope="module")
def placed(design, kit):
    return res_array.place(design, kit)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, placed, kit):
    return draw(tmp_path_factory.mktemp("res_array"), placed, kit, "designs/res_array.toml")


def test_counts_and_rows(placed, design):
    res = design["resistors"]
    units = [u for u in placed.units if u.role != "dummy"]
    assert len(units) == res["p"] * res["n1"] + 2 * res["r2_own"] + res["r2_shared"] + res["n4"] == RES["units"]
    assert len(placed.by_role("dummy")) == 4
    for row in range(design["rows"]):
        members = sorted((u for u in placed.units if u.row == row), key=lambda u: u.col)
        assert members[0].role == members[-1].role == "dummy"
        assert [u.col for u in members] == list(range(len(members)))


def test_the_strings_are_the_references(placed):
    record = bandgap.read(ROOT / "designs/bandgap.sized.toml")
    reference = {u.name: (u.nets, u.params) for u in bandgap.flat(record).units if u.role in ("r1", "r2", "r3", "shared", "r4")}
    drawn = {u.name: (u.nets, u.params) for u in placed.units if u.role != "dummy"}
    assert drawn == reference


def test_every_string_is_spread_over_both_rows_and_the_row(placed):
    width = max(u.col for u in placed.units)
    for role in ("r1", "r2", "r3", "shared", "r4"):
        units = [u for u in placed.units if u.role == role]
        assert {u.row for u in units} == {0, 1}
        centre = sum(u.col for u in units) / len(units)
        assert abs(centre - width / 2) < width / 8, role


@pytest.mark.parametrize("found, shares", [
    ([("a", "", "", "", 3), ("b", "", "", "", 1)], [[2, 1], [0, 1]]),
    ([("b", "", "", "", 1), ("a", "", "", "", 3)], [[1, 0], [1, 2]]),
])
def test_odd_units_go_to_the_row_with_fewest(found, shares):
    assert res_array.split(found, 2) == shares


def test_a_string_as_long_as_the_last_takes_its_shares():
    found = [("R2", "", "", "", 21), ("R3", "", "", "", 21), ("RJ", "", "", "", 5)]
    assert res_array.split(found, 2) == [[11, 10], [11, 10], [2, 3]]


def test_interleave_spreads_and_mirrors_odd_rows():
    shares = [[3, 1], [1, 1]]
    assert res_array.interleave(shares, 0) == [0, 0, 1, 0]
    assert res_array.interleave(shares, 1) == [1, 0]


def test_interleave_spreads_a_group_and_takes_its_strings_in_turn():
    assert res_array.interleave([[2, 2], [2, 2], [1, 1]], 0, ["a", "a", "b"]) == [0, 1, 2, 0, 1]


def test_the_strap_joins_the_r1_strings_in_one_track(placed):
    tracks = [b for b in placed.wires if b.layer == "Metal3.drawing" and b.net == "E"]
    assert len(tracks) == 1
    ends = [u for u in placed.units if u.nets[1] == "E"]
    assert len(ends) == RES["p"] and {u.row for u in ends} == {1}
    strap = tracks[0]
    assert all(strap.left < u.x + 500 < strap.right for u in ends)  # head centres


def test_pitch_just_past_salblock_space_fails(design, kit):
    assert res_array.place(design | {"pitch_um": 1.82}, kit)
    with pytest.raises(DesignError, match="Sal.b"):
        res_array.place(design | {"pitch_um": 1.815}, kit)


@pytest.mark.parametrize("change, message", [({"rows": 0}, "at least one row"),
                                             ({"ring_width_um": 0.25}, "contact"), ({"pitch_um": -1.0}, "positive")])
def test_bad_designs_fail(design, kit, change, message):
    with pytest.raises(DesignError, match=message):
        res_array.place(design | change, kit)


def test_a_design_of_another_kit_or_without_its_record_fails(tmp_path):
    text = (ROOT / "designs/res_array.toml").read_text()
    (tmp_path / "nokit.toml").write_text(text.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(DesignError, match="nokit"):
        res_array.read(tmp_path / "nokit.toml")
    (tmp_path / "unsized.toml").write_text(re.sub(r'sized = "[^"]+"', 'sized = "absent.sized.toml"', text))
    with pytest.raises(DesignError, match="no such sized record"):
        res_array.read(tmp_path / "unsized.toml")


def test_ring_pSD_sits_at_extb_c_from_the_units(placed, kit):
    shapes = kit.device_shapes("rppd", placed.units[0].params)
    block = db.Region([db.Box(u.x + round(b[0] * 1000), u.y + round(b[1] * 1000), u.x + round(b[2] * 1000), u.y + round(b[3] * 1000))
                       for u in placed.units for b in shapes["EXTBlock.drawing"]])
    implant = db.Region([db.Box(b.left, b.bottom, b.right, b.top) for b in placed.ring if b.layer == "pSD.drawing"]).merged()
    rule = round(kit.rule("EXTB_c") * 1000)
    assert implant.separation_check(block, rule).is_empty()
    assert not implant.separation_check(block, rule + 5).is_empty()
    active = db.Region([db.Box(b.left, b.bottom, b.right, b.top) for b in placed.ring if b.layer == "Activ.drawing"]).merged()
    assert active.count() == 1 and next(active.each()).holes() == 1


def test_the_committed_netlist_is_the_placements(placed):
    text = netlist.spice(placed, "designs/res_array.toml", "python -m aubry cell res_array")
    assert text == (ROOT / "cells/res_array.spice").read_text()


def test_more_rows_than_the_longest_string_fails(design, kit):
    longest = max(string[4] for string in res_array.strings(design["resistors"]))
    assert res_array.place(design | {"rows": 2}, kit)
    with pytest.raises(DesignError, match=f"rows = {longest + 1} is more than the longest string's {longest} units"):
        res_array.place(design | {"rows": longest + 1}, kit)


def test_the_drawing_matches_in_klayout_lvs(drawn, kit):
    folder, gds, cdl = drawn
    result = klvs.run("res_array", gds, cdl, folder / "good", kit)
    assert result.match, result.line
    assert "ptap1" in result.extracted


@pytest.mark.parametrize("name, edit", [
    ("r4_one_unit_short", lambda text: re.sub(rf"RR4_{LAST_R4} R4_{LAST_R4} VSS sub! rppd[^\n]*\n", "", text).replace(
        f"RR4_{LAST_R4 - 1} R4_{LAST_R4 - 1} R4_{LAST_R4} ", f"RR4_{LAST_R4 - 1} R4_{LAST_R4 - 1} VSS ")),
    ("r1_unit_half_long", lambda text: text.replace(f"RR1S0_1 R1S0_1 R1S0_2 sub! rppd w=1u l={RES['unit_l_um']:g}u",
                                                    f"RR1S0_1 R1S0_1 R1S0_2 sub! rppd w=1u l={2 * RES['unit_l_um']:g}u")),
    ("r2_end_on_vref", lambda text: text.replace(f"RR2_{LAST_R2} R2_{LAST_R2} J ", f"RR2_{LAST_R2} R2_{LAST_R2} VREF ")),
])
def test_a_wrong_netlist_does_not_match(drawn, kit, name, edit):
    assert not edited_match(drawn, "res_array", edit, kit, name)


def _kit_sheet(corner="res_typ"):
    text = open(f"{KIT_MODELS}/models/cornerRES.lib").read()
    section = text.split(f".LIB {corner}\n", 1)[1].split(".ENDL", 1)[0]
    return float(re.search(r"rsh_rppd\s*=\s*([0-9.]+)", section)[1])


# R1 from the drawing: the kit's LVS extraction, simulated, against n1/p squares of the kit's sheet resistance
def test_r1_of_the_drawing_against_the_hand_value(drawn, kit, design, tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder, gds, cdl = drawn
    result = klvs.run("res_array", gds, cdl, folder / "r1", kit)
    assert result.match
    cards, ports, bulks = [], None, set()
    for line in netlist.cards(result.extracted):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = words[2:]
        elif words and words[0].startswith("R") and "rppd" in words:
            name, a, b, bulk = (re.sub(r"\W", "_", word) for word in words[:4])
            params = " ".join(w for w in words[5:] if not w.startswith("ps="))
            cards.append(f"X{name} {a} {b} {bulk} rppd {params}")
            bulks.add(bulk)
    cards += [f"Rbulk{k} {bulk} VSS 1g" for k, bulk in enumerate(sorted(bulks))]
    assert sorted(ports) == ["A", "B", "E", "VREF", "VSS"] and len(cards) > 5
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {KIT_MODELS}/osdi/r3_cmc.osdi\n")
    (tmp_path / "r1.sp").write_text("\n".join([
        "r1 of the extracted res_array", f".lib {KIT_MODELS}/models/cornerRES.lib res_typ", ".temp 27",
        f".subckt extracted {' '.join(ports)}", *cards, ".ends",
        f"X1 {' '.join(ports)} extracted", "V1 E 0 0", "I1 0 B 1u", "Rsub VSS 0 1g",
        ".control", "op", "print v(b)", ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", "r1.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"v\(b\)\s*=\s*([-+0-9.eE]+)", done.stdout)
    assert found, done.stdout[-2000:] + done.stderr[-2000:]
    simulated = float(found[1]) / 1e-6
    res = design["resistors"]
    hand = res["n1"] / res["p"] * _kit_sheet() * res["unit_l_um"] / res["unit_w_um"]
    print(f"R1: {simulated:.0f} ohm from the extracted drawing at tt, 27 C; {hand:.0f} ohm by hand")
    assert abs(simulated / hand - 1) < 0.03


@pytest.mark.parametrize("spans", [{"a": (0, 100), "b": (310, 400)}, {"b": (310, 400), "a": (0, 100)}])
def test_spans_a_space_apart_share_a_lane(spans):
    assert res_array.lanes(spans, 210) == {"a": 0, "b": 0}
    assert res_array.lanes(spans, 215) == {"a": 0, "b": 1}


def test_the_strap_patch_opens_only_the_drawing(tmp_path, kit):
    probe = ("from aubry import kit, netlist\nfrom aubry.place import res_array\n"
             "p = res_array.load('designs/res_array.toml', kit.load('ihp-sg13g2'))\n"
             "print(sum(1 for b in p.wires if b.net == 'E' and b.layer == 'Metal3.drawing'))\n"
             "print(netlist.spice(p, 'designs/res_array.toml', 'python -m aubry cell res_array'), end='')\n")
    count, text = patched_probe(tmp_path, "r1_strap_open.patch", probe).split("\n", 1)
    assert count == "0"
    assert text == (ROOT / "cells/res_array.spice").read_text()


def test_r2_and_r3_sit_alike(placed):
    def centroid(role):
        units = [u for u in placed.units if u.role == role]
        return sum(u.x for u in units) / len(units), sum(u.y for u in units) / len(units)
    (x2, y2), (x3, y3) = centroid("r2"), centroid("r3")
    assert y2 == y3
    assert abs(x2 - x3) < 2000  # one pitch
