import re
import tomllib

import klayout.db as db
import pytest

from aubry import klvs, netlist
from aubry.place import DesignError, bandgap, bias_string, filter, miller, quad, startup
from conftest import ROOT, draw, edited_match, touching

QUADS = ("quad_mirror", "quad_pair", "quad_load", "quad_tail")
MODULES = {"second_stage": quad, "bias_string": bias_string, "startup": startup, "filter": filter, "miller": miller}
ROLES = {"second_stage": ("second_p",), "bias_string": ("second_bias",), "startup": startup.ROLES, "filter": ("filter",),
         "miller": ("miller",)}
# what a cell over the filter may draw
ABOVE_METAL4 = {"Metal5.drawing", "MIM.drawing", "Vmim.drawing", "TopMetal1.drawing", "TopVia2.drawing", "TopMetal2.drawing"}
DEVICES = tomllib.loads((ROOT / "designs/bandgap.sized.toml").read_text())["devices"]
SIZED_UNITS = DEVICES["second_bias"]["units"]
LAST_RS = SIZED_UNITS - 1
# the sense units, the pull-up stack, the inverter's two devices and the kick
STARTUP_UNITS = DEVICES["sense"]["units"] + DEVICES["pull_up"]["stack"] + 3


@pytest.fixture(scope="module")
def reference():
    return bandgap.flat(bandgap.read(ROOT / "designs/bandgap.sized.toml"))


@pytest.fixture(scope="module")
def placed(kit):
    return {cell: module.load(ROOT / f"designs/{cell}.toml", kit) for cell, module in ({q: quad for q in QUADS} | MODULES).items()}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, placed, kit):
    return {cell: draw(tmp_path_factory.mktemp(cell), placed[cell], kit, f"designs/{cell}.toml") for cell in MODULES}


def _rewrite(tmp_path, cell, change):
    design = tomllib.loads((ROOT / f"designs/{cell}.toml").read_text()) | change
    path = tmp_path / f"{cell}.toml"
    path.write_text("\n".join(f"{key} = {value!r}".replace("'", '"') for key, value in design.items()) + "\n")
    return path


@pytest.mark.parametrize("cell", ["bias_string", "startup", "filter", "miller"])
def test_the_devices_are_the_references(placed, reference, cell):
    own = {u.name: (u.model, u.nets, u.params) for u in placed[cell].units if u.role != "dummy"}
    assert own == {u.name: (u.model, u.nets, u.params) for u in reference.units if u.role in ROLES[cell]}


def test_the_second_stage_is_the_references_width_in_halves(placed, reference):
    [whole] = [u for u in reference.units if u.role == "second_p"]
    halves = [u for u in placed["second_stage"].units if u.role != "dummy"]
    assert len(halves) == 2 and {u.nets for u in halves} == {whole.nets}
    assert sum(float(dict(u.params)["w"].rstrip("u")) for u in halves) == float(dict(whole.params)["w"].rstrip("u"))


@pytest.mark.parametrize("cell", MODULES)
def test_the_committed_netlist_is_the_placements(placed, cell):
    text = netlist.spice(placed[cell], f"designs/{cell}.toml", f"python -m aubry cell {cell}")
    assert text == (ROOT / f"cells/{cell}.spice").read_text()


@pytest.mark.parametrize("cell", [*QUADS, *MODULES])
def test_wires_of_two_nets_never_touch(placed, cell):
    assert touching(placed[cell]) == []


@pytest.mark.parametrize("cell", [*QUADS, *MODULES])
def test_each_port_is_labelled_once_on_its_net(placed, cell):
    placement = placed[cell]
    assert sorted(label.text for label in placement.labels) == sorted(placement.ports)
    assert all(label.box.net == label.text for label in placement.labels)


def test_the_bias_string_runs_from_vdd_to_the_diode_in_series(placed, reference):
    units = [u for u in placed["bias_string"].units if u.role != "dummy"]
    assert len(units) == SIZED_UNITS == len([u for u in reference.units if u.role == "second_bias"])
    assert units[0].nets[0] == "VDD" and units[-1].nets[1] == "NS"
    assert all(a.nets[1] == b.nets[0] for a, b in zip(units, units[1:]))
    assert {u.row for u in units} == {0, 1}


def test_the_stacks_inner_nodes_have_no_track(placed):
    placement = placed["startup"]
    inner = {u.nets[0] for u in placement.by_role("pull_up")[:-1]}
    assert len(inner) == 15
    for box in placement.wires:
        if box.net in inner:
            assert box.layer == "Metal1.drawing", box
    # a node joins two strips, beside each other or one above the other
    joins = {net: [b for b in placement.wires if b.net == net] for net in inner}
    assert all(len(boxes) == 1 for boxes in joins.values())


def test_the_rings_sit_at_their_rules(placed, kit):
    placement = placed["startup"]
    rings = {ring["kind"]: ring for ring in placement.design["_rings"]}
    assert set(rings) == {"ptap", "ntap"}
    npn = [round(v * 1000) for v in kit.device_box("npn13G2", "pSD.drawing", (("Nx", 1),))]
    sense = db.Region([db.Box(u.x + npn[0], u.y + npn[1], u.x + npn[2], u.y + npn[3]) for u in placement.by_role("sense")])
    implant = db.Region([db.Box(b.left, b.bottom, b.right, b.top) for b in placement.ring if b.layer == "pSD.drawing"]).merged()
    space = round(kit.rule("pSD_b") * 1000)
    assert (implant & sense).is_empty()
    assert implant.separation_check(sense, space).is_empty()
    assert not implant.separation_check(sense, space + 5).is_empty()
    well = db.Region([db.Box(b.left, b.bottom, b.right, b.top) for b in placement.ring if b.layer == "NWell.drawing"])
    ties = db.Region([db.Box(b.left, b.bottom, b.right, b.top) for b in placement.ring if b.layer == "Activ.drawing" and b.net == "VSS"])
    assert well.separation_check(ties, round(kit.rule("NW_d") * 1000)).is_empty()


@pytest.mark.parametrize("cell", MODULES)
def test_the_drawing_matches_in_klayout_lvs(drawn, kit, cell):
    folder, gds, cdl = drawn[cell]
    result = klvs.run(cell, gds, cdl, folder / "good", kit)
    assert result.match, result.line


def test_the_filter_ties_every_column_and_keeps_its_ring_apart(placed):
    placement = placed["filter"]
    ring = placement.design["_ring"]
    assert ring["kind"] == "ntap" and ring["net"] == "VSS"
    ties = [b for b in placement.wires if b.layer == "Activ.drawing"]
    columns = sorted({u.x for u in placement.units})
    assert len(ties) == len(columns) - 1
    # one tie between each two columns, and none touching the ring's Activ
    for tie, (left, right) in zip(sorted(ties, key=lambda b: b.left), zip(columns, columns[1:])):
        assert left < tie.left < tie.right < right
        assert ring["inner"][1] < tie.bottom and tie.top < ring["inner"][3]


# the Miller capacitor may stand over it
def test_the_filter_draws_nothing_above_metal2(placed, kit):
    placement = placed["filter"]
    drawn = {box.layer.split(".")[0] for box in placement.ring + placement.wires}
    for unit in placement.units[:1]:
        drawn |= {layer.split(".")[0] for layer in kit.device_shapes(unit.model, unit.params)}
    assert not drawn & {layer.split(".")[0] for layer in ABOVE_METAL4 | {"Metal3.drawing", "Via2.drawing", "Metal4.drawing", "Via3.drawing", "Via4.drawing"}}


def test_the_miller_capacitor_draws_nothing_below_metal5(placed, kit):
    placement = placed["miller"]
    drawn = {box.layer for box in placement.ring + placement.wires}
    for unit in placement.units:
        drawn |= set(kit.device_shapes(unit.model, unit.params))
    assert drawn <= ABOVE_METAL4, drawn - ABOVE_METAL4
    assert {label.text: label.layer for label in placement.labels} == {"G": "TopMetal2", "C": "Metal5"}


def _drop_pull_up(text):
    text = re.sub(r"MMPU_7 [^\n]*\n", "", text)
    return text.replace("MMPU_8 P_9 VSS P_8 ", "MMPU_8 P_9 VSS P_7 ")


@pytest.mark.parametrize("cell, edit", [
    ("second_stage", lambda text: text.replace("MMSP_1 G C VDD", "MMSP_1 G G VDD")),
    ("bias_string", lambda text: re.sub(rf"RRS_{LAST_RS} RS_{LAST_RS} NS sub! rppd[^\n]*\n", "", text).replace(
        f"RRS_{LAST_RS - 1} RS_{LAST_RS - 1} RS_{LAST_RS} ", f"RRS_{LAST_RS - 1} RS_{LAST_RS - 1} NS ")),
    ("startup", lambda text: text.replace("MMKICK A K VDD", "MMKICK K K VDD")),
    ("startup", _drop_pull_up),
    ("startup", lambda text: text.replace("QQS_1 S A VSS", "QQS_1 S S VSS")),
    ("filter", lambda text: re.sub(r"MMCF_71 [^\n]*\n", "", text)),
    ("filter", lambda text: text.replace("MMCF_5 VSS VREF VSS", "MMCF_5 VREF VREF VSS")),
    ("miller", lambda text: re.sub(r"CCC_3 [^\n]*\n", "", text)),
    ("miller", lambda text: re.sub(r"^(CCC_\d) G C ", r"\1 C G ", text, flags=re.M)),
])
def test_a_wrong_netlist_does_not_match(drawn, kit, cell, edit):
    assert not edited_match(drawn[cell], cell, edit, kit)


def test_the_startup_dialect_ties_the_nmos_to_the_substrate_and_the_pmos_to_vdd(drawn):
    text = drawn["startup"][2].read_text()
    assert re.search(r"^MMKN K S VSS sub! ", text, re.M) and re.search(r"^MMKP K S VDD VDD ", text, re.M)
    assert re.findall(r"^R_ring VSS sub! ptap1", text, re.M) == ["R_ring VSS sub! ptap1"]


@pytest.mark.parametrize("change, message", [
    ({"stack_rows": 0}, "from 1 to the stack's 16"), ({"stack_rows": 17}, "from 1 to the stack's 16"),
    ({"gap_um": 0.205}, "Act.b"), ({"sense_pitch_um": 6.505}, "Act.b"), ({"ring_width_um": 0.25}, "contact"),
    ({"sense_pitch_um": -1.0}, "positive"), ({"sense_pitch_um": 7.005}, "pSD.b"),
])
def test_bad_startup_designs_fail(tmp_path, kit, change, message):
    with pytest.raises(DesignError, match=message):
        startup.place(startup.read(_rewrite(tmp_path, "startup", change)), kit)


@pytest.mark.parametrize("module, cell, change, message", [
    (filter, "filter", {"columns": 7}, "does not divide the 72 atoms"), (filter, "filter", {"columns": 0}, "does not divide"),
    (filter, "filter", {"row_gap_um": 0.355}, "Gat.b or M1.e"), (filter, "filter", {"tie_width_um": 0.25}, "contact"),
    (filter, "filter", {"ring_width_um": -0.6}, "positive"),
    (miller, "miller", {"gap_um": 0.775}, "TM1.b"), (miller, "miller", {"columns": 3}, "does not divide the 4 units"),
    (miller, "miller", {"vias": 0}, "vias one or more"),
])
def test_bad_filter_and_miller_designs_fail(tmp_path, kit, module, cell, change, message):
    with pytest.raises(DesignError, match=message):
        module.place(module.read(_rewrite(tmp_path, cell, change)), kit)


@pytest.mark.parametrize("module, cell, change", [(filter, "filter", {"row_gap_um": 0.36}), (miller, "miller", {"gap_um": 0.78}),
                                                  (filter, "filter", {"columns": 72}), (miller, "miller", {"columns": 1})])
def test_filter_and_miller_just_at_the_rules_pass(tmp_path, kit, module, cell, change):
    placement = module.place(module.read(_rewrite(tmp_path, cell, change)), kit)
    assert touching(placement) == []


@pytest.mark.parametrize("pitch", [6.51, 6.7, 7.01])
def test_startup_rules_just_at_the_limits_pass(tmp_path, kit, pitch):
    placement = startup.place(startup.read(_rewrite(tmp_path, "startup", {"gap_um": 0.21, "sense_pitch_um": pitch})), kit)
    assert len(placement.units) == STARTUP_UNITS


@pytest.mark.parametrize("rows", [1, 16])
def test_any_fold_of_the_stack_joins_it_in_series(tmp_path, kit, rows):
    placement = startup.place(startup.read(_rewrite(tmp_path, "startup", {"stack_rows": rows})), kit)
    assert touching(placement) == []
    inner = {u.nets[0] for u in placement.by_role("pull_up")[:-1]}
    assert all(len([b for b in placement.wires if b.net == net]) == 1 for net in inner)


def test_a_bias_string_of_more_rows_than_units_fails(tmp_path, kit):
    with pytest.raises(DesignError, match=f"more than the longest string's {SIZED_UNITS} units"):
        bias_string.read(_rewrite(tmp_path, "bias_string", {"rows": SIZED_UNITS + 1}))


@pytest.mark.parametrize("module, cell, key", [(startup, "startup", "rows = "), (bias_string, "bias_string", "rows = "),
                                              (quad, "quad_pair", "pattern = ["), (filter, "filter", "columns = "),
                                              (miller, "miller", "vias = ")])
def test_a_design_of_another_kit_garbled_or_absent_fails(tmp_path, module, cell, key):
    text = (ROOT / f"designs/{cell}.toml").read_text()
    (tmp_path / "nokit.toml").write_text(text.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(DesignError, match="nokit"):
        module.read(tmp_path / "nokit.toml")
    (tmp_path / "garbled.toml").write_text(text.replace(key, key + "[", 1))
    with pytest.raises(DesignError, match="not readable"):
        module.read(tmp_path / "garbled.toml")
    with pytest.raises(DesignError, match="no such design"):
        module.read(tmp_path / "absent.toml")
