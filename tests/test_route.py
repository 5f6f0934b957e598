import pytest

from aubry.place import Box, DesignError, Label, Placement, Unit, bandgap, route
from conftest import ROOT

SIZED = ROOT / "designs/bandgap.sized.toml"


def cell(name, ports, labels, wires=()):
    return Placement(name, "ihp-sg13g2", ports, [], [], list(wires), list(labels))


def stub(net, x, y, layer="Metal2"):
    return Label(net, layer, Box(f"{layer}.drawing", x - 100, y, x + 100, y + 1000, net))


# two cells side by side, each with pins P and Q at its top, joined at the top as nets VDD and VSS
def top(labels_a=None, labels_b=None, nets=("VDD", "VSS"), wires_b=()):
    a = cell("a", ("P", "Q"), labels_a or [stub("P", 1000, 10000), stub("Q", 2000, 10000)])
    b = cell("b", ("P", "Q"), labels_b or [stub("P", 1000, 10000), stub("Q", 2000, 10000)], wires_b)
    units = [Unit("Xa", "cell", "a", (), 0, 0, 0, 0, nets), Unit("Xb", "cell", "b", (), 0, 0, 50000, 0, nets)]
    return Placement("t", "ihp-sg13g2", ("VDD", "VSS"), units, [], [], [], design={"_cells": {"a": a, "b": b}})


def test_each_net_gets_a_trunk_and_its_port_a_label(kit):
    placement = top()
    route.wire(placement, kit)
    trunks = {box.net: box for box in placement.wires if box.layer == "Metal4.drawing" and box.width > 40000}
    assert sorted(trunks) == ["VDD", "VSS"]
    assert trunks["VDD"].bottom != trunks["VSS"].bottom
    assert sorted(label.text for label in placement.labels) == ["VDD", "VSS"]
    assert all(label.layer == "Metal4" for label in placement.labels)


# Metal2's space is 0.21 um: another net 0.21 um away is clear, 0.205 um away is not
@pytest.mark.parametrize("gap, clash", [(210, False), (205, True)])
def test_another_net_just_inside_the_space_clashes(kit, gap, clash):
    router = route.Router(kit, top())
    router.drawn = {"Metal2.drawing": [Box("Metal2.drawing", 0, 0, 1000, 200, "VSS")]}
    found = router.clashes([Box("Metal2.drawing", 1000 + gap, 0, 2000 + gap, 200, "VDD")], "VDD")
    assert bool(found) == clash
    if clash:
        assert found == "VSS on Metal2"


# the same net may touch, but a gap under the space is a notch; a cut keeps the cuts' space whatever its net
@pytest.mark.parametrize("layer, left, clash", [("Metal2.drawing", 1000, False), ("Metal2.drawing", 1100, True),
                                                ("Via2.drawing", 1200, True), ("Via2.drawing", 1230, False)])
def test_the_same_net_touches_or_keeps_its_space(kit, layer, left, clash):
    router = route.Router(kit, top())
    router.drawn = {layer: [Box(layer, 810, 0, 1000, 190, "VDD")]}
    assert bool(router.clashes([Box(layer, left, 0, left + 190, 190, "VDD")], "VDD")) == clash


def test_a_pin_out_of_reach_fails_with_its_name(kit):
    placement = top(labels_a=[stub("P", 1000, 10000, "Activ"), stub("Q", 2000, 10000)])
    with pytest.raises(DesignError, match="Xa.P: pin on Activ"):
        route.wire(placement, kit)


def test_a_label_that_is_no_port_fails(kit):
    placement = top(labels_a=[stub("P", 1000, 10000), stub("Q", 2000, 10000), stub("R", 3000, 10000)])
    with pytest.raises(DesignError, match="label R is no port"):
        route.wire(placement, kit)


def test_a_port_without_a_pin_fails(kit):
    placement = top(labels_b=[stub("P", 1000, 10000)])
    with pytest.raises(DesignError, match="no pin drawn for Xb.Q"):
        route.wire(placement, kit)


def test_a_net_without_a_track_order_fails(kit):
    with pytest.raises(DesignError, match="no track order for net\\(s\\) W"):
        route.wire(top(nets=("VDD", "W")), kit)


# another net's Metal4 across every track within reach, clear of the pins' stacks
def test_a_net_that_finds_no_track_fails_with_its_name(kit, monkeypatch):
    monkeypatch.setattr(route, "REACH", 3)
    wall = Box("Metal4.drawing", 10000, 0, 40000, 20000, "Xb/W")
    with pytest.raises(DesignError, match="net VDD: no free track within 3 tracks"):
        route.wire(top(wires_b=[wall.moved(-50000, 0)]), kit)


# two pins in one column: the trunk still holds Metal4's least area, 0.144 um2 at 0.2 um wide
def test_a_short_trunk_holds_the_least_area(kit):
    placement = top(labels_a=[stub("P", 1000, 10000), stub("Q", 2000, 10000)], labels_b=[stub("P", -49000, 30000), stub("Q", 2000, 10000)])
    route.wire(placement, kit)
    trunk = [box for box in placement.wires if box.net == "VDD" and box.layer == "Metal4.drawing" and box.height == 200]
    assert len(trunk) == 1 and trunk[0].width * trunk[0].height >= 144000


# review L3: E runs from res_array's top straight to the end of hbt_array's Q2 bus on Metal2 alone, 1 um wide
def test_e_runs_between_the_arrays_on_metal2(kit):
    placement = bandgap.place(bandgap.read(SIZED), kit, str(SIZED))
    drawn = [box for box in placement.wires if box.net == "E"]
    assert {box.layer for box in drawn} == {"Metal2.drawing"} and len(drawn) == 2
    rise, run = placement.design["_routes"]["E"]["strap"]
    at = {unit.name: unit for unit in placement.units}
    res = placement.design["_cells"]["res_array"]
    hbt = placement.design["_cells"]["hbt_array"]
    e = next(label.box for label in res.labels if label.text == "E").moved(at["Xres"].x, at["Xres"].y)
    q2 = next(label.box for label in hbt.labels if label.text == "Q2").moved(at["Xarray"].x, at["Xarray"].y)
    assert rise.bottom == e.top and rise.left == e.left and rise.width == 1000
    assert (run.bottom, run.top) == (q2.bottom, q2.top) and run.left < q2.right < run.right


# the pair senses A on a wire of its own from Q1's pin, and R2's wire leaves from there too
def test_the_pair_senses_a_at_q1s_pin(kit):
    placement = bandgap.place(bandgap.read(SIZED), kit, str(SIZED))
    routes = placement.design["_routes"]
    assert len(routes["A.sense"]["ends"]) == len(routes["A.r2"]["ends"]) == 2
    at = {unit.name: unit for unit in placement.units}
    hbt = placement.design["_cells"]["hbt_array"]
    q1 = next(label.box for label in hbt.labels if label.text == "Q1").moved(at["Xarray"].x, at["Xarray"].y)
    for net in ("A.sense", "A.r2", "A"):
        assert sum(q1.left <= x <= q1.right and q1.bottom <= y <= q1.top for x, y, _ in routes[net]["ends"]) == 1, net
