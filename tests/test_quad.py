import re
import shutil
import statistics
import subprocess
import tomllib

import klayout.db as db
import pytest

from aubry import klvs, netlist
from aubry.place import DesignError, bandgap, quad
from conftest import ROOT, draw, edited_match

QUADS = ("quad_mirror", "quad_pair", "quad_load", "quad_tail")
KIT_MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice"
SIZED = tomllib.loads((ROOT / "designs/bandgap.sized.toml").read_text())
PAIR_W = SIZED["devices"]["pair"]["w_um"]


@pytest.fixture(scope="module")
def designs():
    return {cell: quad.read(ROOT / f"designs/{cell}.toml") for cell in QUADS}


@pytest.fixture(scope="module")
def placed(designs, kit):
    return {cell: quad.place(design, kit) for cell, design in designs.items()}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, placed, kit):
    return {cell: draw(tmp_path_factory.mktemp(cell), placement, kit, f"designs/{cell}.toml") for cell, placement in placed.items()}


def centroid(units):
    return sum(u.x for u in units) / len(units), sum(u.y for u in units) / len(units)


@pytest.mark.parametrize("cell", QUADS)
def test_every_device_shares_the_centre(placed, cell):
    placement = placed[cell]
    atoms = [u for u in placement.units if u.role != "dummy"]
    centre = centroid(atoms)
    for device in placement.design["devices"]:
        x, y = centroid([u for u in atoms if u.role == device])
        assert abs(x - centre[0]) < 5 and abs(y - centre[1]) < 5, device


@pytest.mark.parametrize("cell", QUADS)
def test_each_row_ends_in_dummies_on_the_rail(placed, cell):
    placement = placed[cell]
    rail = "VDD" if "pmos" in placement.units[0].model else "VSS"
    for row in {u.row for u in placement.units}:
        members = sorted((u for u in placement.units if u.row == row), key=lambda u: u.col)
        assert members[0].role == members[-1].role == "dummy"
        assert members[0].nets == members[-1].nets == (rail,) * 4
        assert all(u.role != "dummy" for u in members[1:-1])


@pytest.mark.parametrize("cell, roles", [("quad_mirror", ("mirror",)), ("quad_pair", ("pair",)), ("quad_tail", ("tail", "second_n", "second_diode"))])
def test_the_atoms_are_the_references(placed, cell, roles):
    reference = {u.name: (u.nets, u.params) for u in bandgap.flat(bandgap.read(ROOT / "designs/bandgap.sized.toml")).units if u.role in roles}
    assert {u.name: (u.nets, u.params) for u in placed[cell].units if u.role != "dummy"} == reference


def test_the_load_is_the_references_width_in_halves(placed):
    reference = [u for u in bandgap.flat(bandgap.read(ROOT / "designs/bandgap.sized.toml")).units if u.role == "load"]
    atoms = [u for u in placed["quad_load"].units if u.role != "dummy"]
    assert len(atoms) == 2 * len(reference)
    for device in ("MLD", "MLC"):
        own = [u for u in atoms if u.role == device]
        whole = next(u for u in reference if u.name.startswith(f"X{device}_"))
        assert {u.nets for u in own} == {whole.nets}
        assert sum(float(dict(u.params)["w"].rstrip("u")) for u in own) == float(dict(whole.params)["w"].rstrip("u"))
        assert {dict(u.params)["l"] for u in own} == {dict(whole.params)["l"]}


@pytest.mark.parametrize("cell", QUADS)
def test_the_committed_netlist_is_the_placements(placed, cell):
    assert netlist.spice(placed[cell], f"designs/{cell}.toml", f"python -m aubry cell {cell}") == (ROOT / f"cells/{cell}.spice").read_text()


@pytest.mark.parametrize("cell, layer, rules", [("quad_mirror", "pSD.drawing", ("pSD_d1",)), ("quad_mirror", "Activ.drawing", ("Act_b",)),
                                               ("quad_pair", "Activ.drawing", ("pSD_c", "pSD_d")), ("quad_tail", "Activ.drawing", ("pSD_c", "pSD_d"))])
def test_the_ring_sits_at_its_rule(placed, kit, cell, layer, rules):
    placement = placed[cell]
    box = [round(value * 1000) for value in kit.device_box(placement.units[0].model, layer, placement.units[0].params)]
    own = db.Region([db.Box(u.x + box[0], u.y + box[1], u.x + box[2], u.y + box[3]) for u in placement.units]).merged()
    ring = db.Region([db.Box(b.left, b.bottom, b.right, b.top) for b in placement.ring if b.layer == "Activ.drawing"]).merged()
    assert ring.count() == 1 and next(ring.each()).holes() == 1
    rule = round(1000 * sum(kit.rule(name) for name in rules))
    assert ring.separation_check(own, rule).is_empty()
    assert not ring.separation_check(own, rule + 5).is_empty()


@pytest.mark.parametrize("pattern, message", [
    (["ABCD", "ABCD"], "off the centre"),
    (["ABCD", "DCAB"], "off the centre"),
    (["ABCD", "DCB"], "equal length"),
    (["ABCD", "DCBB"], "places 1 atoms of MI1"),
    (["ABCE", "ECBA"], "E name no device"),
])
def test_a_pattern_without_a_common_centroid_fails(designs, kit, pattern, message):
    with pytest.raises(DesignError, match=message):
        quad.place(designs["quad_mirror"] | {"pattern": pattern}, kit)


@pytest.mark.parametrize("pattern", [["ABBAABAB", "BAABBAAB"], ["ABBAABBA", "BAABBABA"]])
def test_one_atom_moved_by_one_pitch_fails_for_either_device(designs, kit, pattern):
    with pytest.raises(DesignError, match="off the centre"):
        quad.place(designs["quad_pair"] | {"pattern": pattern}, kit)


def test_gap_just_past_act_b_fails(designs, kit):
    assert quad.place(designs["quad_pair"] | {"gap_um": 0.21}, kit)
    with pytest.raises(DesignError, match="Act.b"):
        quad.place(designs["quad_pair"] | {"gap_um": 0.205}, kit)


@pytest.mark.parametrize("change, message", [({"parts": 7}, "5 nm grid"), ({"parts": 0}, "one or more"),
                                             ({"devices": ["MI1", "MX9"]}, "no device MX9"), ({"devices": ["MI1", "MPA"]}, "one atom"),
                                             ({"ring_width_um": 0.25}, "contact")])
def test_bad_designs_fail(tmp_path, change, message, kit):
    text = (ROOT / "designs/quad_mirror.toml").read_text()
    design = tomllib.loads(text) | change
    path = tmp_path / "bad.toml"
    path.write_text("\n".join(f"{key} = {value!r}".replace("'", '"') for key, value in design.items()) + "\n")
    with pytest.raises(DesignError, match=message):
        quad.place(quad.read(path), kit)


@pytest.mark.parametrize("cell", QUADS)
def test_the_drawing_matches_in_klayout_lvs(drawn, kit, cell):
    folder, gds, cdl = drawn[cell]
    result = klvs.run(cell, gds, cdl, folder / "good", kit)
    assert result.match, result.line


@pytest.mark.parametrize("cell, edit", [
    ("quad_mirror", lambda text: text.replace("MMI3_1 VREF G VDD", "MMI3_1 IBIAS G VDD")),
    ("quad_pair", lambda text: text.replace(f"MMPA_0 D1 A T sub! sg13_lv_nmos w={PAIR_W:g}u", f"MMPA_0 D1 A T sub! sg13_lv_nmos w={PAIR_W / 2:g}u")),
    ("quad_load", lambda text: text.replace("MMLC_0 C D1 VDD", "MMLC_0 C C VDD")),
    ("quad_tail", lambda text: re.sub(r"MMSD_0 NS NS VSS sub! [^\n]*\n", "", text)),
])
def test_a_wrong_netlist_does_not_match(drawn, kit, cell, edit):
    assert not edited_match(drawn[cell], cell, edit, kit)


MC_COPIES = 40
MC_SEED = 1501
MC_DRAIN_V = 0.6
OUTPUTS = ("A", "B", "VREF", "IBIAS")


# 40 copies of quad_mirror, each atom its own mismatch draw; the gates of all copies on one diode at the
# sized unit current, every drain held at the same voltage
@pytest.fixture(scope="module")
def mirror_spread(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("mirror_mc")
    unit = SIZED["devices"]["mirror"]
    atom = f"sg13_lv_pmos w={unit['w_um']:g}u l={unit['l_um']:g}u ng=1"
    lines = [f"quad_mirror: {MC_COPIES} copies at equal drain voltage", f".lib {KIT_MODELS}/models/cornerMOSlv.lib mos_tt_mismatch",
             f".option seed={MC_SEED}", ".temp 27", f".include {ROOT / 'cells/quad_mirror.spice'}", "Vdd vdd 0 1.2",
             f"Iref g 0 {unit['current_ua']:g}u"]
    lines += [f"Xref{k} g g vdd vdd {atom}" for k in range(unit["atoms"])]
    for copy in range(MC_COPIES):
        lines.append(f"X{copy} a{copy} b{copy} g ibias{copy} vref{copy} vdd quad_mirror")
        lines += [f"V{name}{copy} {name.lower()}{copy} 0 {MC_DRAIN_V:g}" for name in OUTPUTS]
    lines += [".control", "op"] + [f"echo i{name}{copy} = $&i(v{name.lower()}{copy})" for copy in range(MC_COPIES) for name in OUTPUTS]
    lines += [".endc", ".end"]
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {KIT_MODELS}/osdi/psp103.osdi\n")
    (folder / "mc.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "mc.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    found = {m[0]: float(m[1]) for m in re.findall(r"^(i\w+) = ([-+0-9.eE]+)$", done.stdout, re.M)}
    assert len(found) == MC_COPIES * len(OUTPUTS), done.stdout[-2000:] + done.stderr[-2000:]
    assert abs(statistics.fmean(found[f"iA{c}"] for c in range(MC_COPIES)) / (unit["current_ua"] * 1e-6) - 1) < 0.05
    spreads = [statistics.stdev(found[f"i{name}{c}"] / found[f"iA{c}"] for c in range(MC_COPIES)) * 100 for name in OUTPUTS[1:]]
    # a unit against a unit: the sizing's one-unit sigma times root 2
    pelgrom = SIZED["sigma"]["mirror_unit_pct"] * 2 ** 0.5
    print(f"sigma(Ik/I1): {', '.join(f'{s:.3f}' for s in spreads)} % over {MC_COPIES} samples; Pelgrom {pelgrom:.3f} %")
    return statistics.fmean(spreads), pelgrom


def test_mirror_spread_against_the_sizings_pelgrom_figure(mirror_spread):
    simulated, pelgrom = mirror_spread
    assert 0.7 < simulated / pelgrom < 1.4


# met since the mirror atom grew to 3 um: the kit's width spread of 4 nm is 0.13 % of it (design review R27)
def test_mirror_spread_within_a_tenth_of_the_sizing(mirror_spread):
    simulated, pelgrom = mirror_spread
    assert abs(simulated / pelgrom - 1) < 0.1
