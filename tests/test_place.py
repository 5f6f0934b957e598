import tomllib

import klayout.db as db
import pytest

from aubry.place import DesignError, hbt_array

DEFAULT = tomllib.loads((hbt_array.Path(__file__).resolve().parents[1] / "designs/hbt_array.toml").read_text())
M = DEFAULT["m"]


def placed(kit, **changes):
    return hbt_array.place(DEFAULT | changes, kit)


def centroid(units):
    return sum(u.x for u in units) / len(units), sum(u.y for u in units) / len(units)


@pytest.mark.parametrize("m, q1, q2, dummies", [(4, 16, 128, 52), (3, 9, 72, 40), (5, 25, 200, 64), (1, 1, 8, 16)])
def test_counts(kit, m, q1, q2, dummies):
    placement = placed(kit, m=m)
    assert [len(placement.by_role(role)) for role in ("Q1", "Q2", "dummy")] == [q1, q2, dummies]
    side = 3 * m + 2
    assert {(u.col, u.row) for u in placement.units} == {(c, r) for c in range(side) for r in range(side)}


def test_default_is_the_designs_array(placement):
    side = 3 * M + 2
    assert [len(placement.by_role(role)) for role in ("Q1", "Q2", "dummy")] == [M * M, 8 * M * M, side * side - 9 * M * M]
    assert max(u.col for u in placement.units) + 1 == side


@pytest.mark.parametrize("m", [1, 3, 4, 5])
def test_q1_and_q2_share_their_centroid(kit, m):
    placement = placed(kit, m=m)
    (x1, y1), (x2, y2) = centroid(placement.by_role("Q1")), centroid(placement.by_role("Q2"))
    grid = round(kit.rule("grid") * 1000)
    assert abs(x1 - x2) < grid and abs(y1 - y2) < grid


def test_q1_is_the_centre_block_and_dummies_the_outer_ring(placement):
    q1 = placement.by_role("Q1")
    side = 3 * M + 2
    centre = set(range((side - M) // 2, (side + M) // 2))
    assert {u.col for u in q1} == centre and {u.row for u in q1} == centre
    for unit in placement.by_role("dummy"):
        assert unit.col in (0, side - 1) or unit.row in (0, side - 1)


def test_ring_is_closed_around_every_unit_at_m1e(kit, placement):
    active = db.Region([db.Box(b.left, b.bottom, b.right, b.top) for b in placement.ring if b.layer == "Activ.drawing"]).merged()
    assert active.count() == 1
    ring = next(active.each())
    assert ring.holes() == 1
    hole = db.Region(db.Polygon([point for point in ring.each_point_hole(0)]))
    box = kit.device_box("npn13G2", "Activ.drawing", (("Nx", 1),))
    units = db.Region([db.Box(u.x + round(box[0] * 1000), u.y + round(box[1] * 1000), u.x + round(box[2] * 1000), u.y + round(box[3] * 1000))
                       for u in placement.units])
    assert (units - hole).is_empty()
    gap = placement.design["_ring"]["gap"]
    # both Metal1 frames lie over their Activ, so the wider of Act.b and M1.e sets the gap
    assert round(kit.rule("Act_b") * 1000) < gap == round(kit.rule("M1_e") * 1000)
    assert not active.separation_check(units, gap).count()
    assert active.separation_check(units, gap + 5).count()  # and the ring sits at the rule, not beyond it


def test_every_box_is_on_the_kits_grid(kit, placement):
    grid = round(kit.rule("grid") * 1000)
    for box in placement.ring + placement.wires + [label.box for label in placement.labels]:
        assert all(value % grid == 0 for value in (box.left, box.bottom, box.right, box.top)), box
    assert all(u.x % grid == 0 and u.y % grid == 0 for u in placement.units)


def test_ports_are_labelled_on_their_nets(placement):
    assert {label.text for label in placement.labels} == set(placement.ports)
    for label in placement.labels:
        assert label.box.net == label.text


def test_wires_of_q1_and_q2_never_touch(placement):
    by_layer = {}
    for box in placement.ring + placement.wires:
        by_layer.setdefault(box.layer, {}).setdefault(box.net, db.Region()).insert(db.Box(box.left, box.bottom, box.right, box.top))
    for layer, nets in by_layer.items():
        names = sorted(nets)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                assert (nets[a].merged().sized(1) & nets[b].merged()).is_empty(), (layer, a, b)


@pytest.mark.parametrize("changes, message", [
    ({"m": 0}, "at least one unit"),
    ({"ratio": 7}, "does not fill the ring"),
    ({"ratio": 15}, "does not fill the ring"),
    ({"nx": 2}, "Nx = 1"),
    ({"dummy_rings": 0}, "ring of dummies"),
    ({"pitch_um": 6.4}, "Act.b"),
    ({"ring_width_um": 0.29}, "can't hold a contact"),
    ({"device": "npn13G2L"}, "npn13G2 units only"),
])
def test_bad_inputs_fail(kit, changes, message):
    with pytest.raises(DesignError, match=message):
        placed(kit, **changes)


def test_pitch_just_at_and_past_the_rules(kit):
    # A unit's Activ and its Metal1 frame are 6.71 um tall and its pSD 6.7 um wide. 6.915 um leaves 0.205 um of
    # Activ, under Act.b (0.21 um); 6.925 um meets Act.b but leaves 0.215 um between the frames, under M1.e
    # (0.22 um). 6.93 um meets both but leaves 0.23 um of pSD, under pSD.b (0.31 um), as does 7.005 um.
    with pytest.raises(DesignError, match="Act.b"):
        placed(kit, pitch_um=6.915)
    with pytest.raises(DesignError, match=r"0\.215 um .* M1\.e"):
        placed(kit, pitch_um=6.925)
    for pitch in (6.93, 7.005):
        with pytest.raises(DesignError, match="pSD.b"):
            placed(kit, pitch_um=pitch)
    assert placed(kit, pitch_um=7.01).units


def test_ratio_24_fills_a_5m_core(kit):
    placement = placed(kit, m=2, ratio=24)
    assert [len(placement.by_role(role)) for role in ("Q1", "Q2", "dummy")] == [4, 96, 44]


def toml(data):
    def word(value):
        return str(value).lower() if isinstance(value, bool) else f'"{value}"' if isinstance(value, str) else repr(value)
    return "\n".join(f"{key} = {word(value)}" for key, value in data.items()) + "\n"


@pytest.mark.parametrize("text, message", [
    ("m = 4\n", "missing key"),
    (toml(DEFAULT) + "colour = 1\n", "unknown key"),
    (toml(DEFAULT | {"m": 4.5}), "not an integer"),
    (toml(DEFAULT | {"m": True}), "not an integer"),
    (toml(DEFAULT | {"pitch_um": "7.5"}), "not a float"),
    ("m = = 4", "not readable as TOML"),
])
def test_garbled_design_inputs_fail(tmp_path, text, message):
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match=message):
        hbt_array.load(path)


def test_missing_design_input_fails(tmp_path):
    with pytest.raises(DesignError, match="no such design input"):
        hbt_array.load(tmp_path / "absent.toml")


def test_two_dummy_rings(kit):
    placement = placed(kit, dummy_rings=2)
    side = 3 * M + 4
    assert [len(placement.by_role(role)) for role in ("Q1", "Q2", "dummy")] == [M * M, 8 * M * M, side * side - 9 * M * M]
    for unit in placement.by_role("dummy"):
        assert unit.col in (0, 1, side - 2, side - 1) or unit.row in (0, 1, side - 2, side - 1)
