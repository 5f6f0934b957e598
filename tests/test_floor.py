import pytest

from aubry import netlist, tile
from aubry.place import DesignError, bandgap
from conftest import ROOT

SIZED = ROOT / "designs/bandgap.sized.toml"


@pytest.fixture(scope="module")
def floored(kit):
    placement = bandgap.place(bandgap.read(SIZED), kit, str(SIZED), floor=True)
    layout, top = tile.layout(placement, kit)
    boxes = {}
    for inst in top.each_inst():
        boxes[inst.cell.name] = inst.bbox()
    return placement, layout, top, boxes


# Metal2's width and space from the kit: 16 tracks of 0.2 + 0.21 um and a space, 6.77 um
def test_the_channel_is_read_from_the_kit(kit):
    assert bandgap.channel(kit) == 16 * (200 + 210) + 210


def test_every_cell_is_placed_once_and_apart(floored, kit):
    placement, _, top, boxes = floored
    assert sorted(boxes) == sorted(cell for _, cell, _ in bandgap.SUBCELLS)
    assert sum(1 for _ in top.each_inst()) == len(bandgap.SUBCELLS)
    gap = bandgap.channel(kit)
    names = sorted(boxes)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            if {a, b} == {"miller", "filter"}:
                continue
            grown = boxes[a].enlarged(gap - 1, gap - 1)
            assert not grown.overlaps(boxes[b]), (a, b)


# the Miller capacitor lies inside the filter's extent, and Q2's edge faces res_array's top
def test_the_miller_capacitor_lies_over_the_filter(floored):
    boxes = floored[3]
    assert boxes["filter"].contains(boxes["miller"].p1) and boxes["filter"].contains(boxes["miller"].p2)
    assert boxes["hbt_array"].bottom > boxes["res_array"].top
    assert boxes["hbt_array"].left < boxes["res_array"].right and boxes["res_array"].left < boxes["hbt_array"].right


# the netlist from the floored placement is the committed one: positions add nothing to it
def test_the_floored_placement_netlists_as_committed(floored):
    committed = (ROOT / "cells/bandgap.spice").read_text()
    assert committed.split("\n", 1)[1] == netlist.spice(floored[0], str(SIZED), "test").split("\n", 1)[1]


@pytest.mark.parametrize("floor, message", [
    ((((("Xres",), ("Xarray",)),) + bandgap.FLOOR[1:2]), "places Xbias, Xstartup wrongly"),
    (bandgap.FLOOR + ((("Xres",),),), "an instance twice"),
])
def test_a_floorplan_that_misses_or_repeats_a_cell_fails(monkeypatch, floor, message):
    monkeypatch.setattr(bandgap, "FLOOR", floor)
    extents = {cell: (0, 0, 1000, 1000) for _, cell, _ in bandgap.SUBCELLS}
    with pytest.raises(DesignError, match=message):
        bandgap.floorplan(extents, 100)


# three cells of 10 by 20 and 30 by 5 um stacked and side by side, by hand
def test_corners_by_hand(monkeypatch):
    monkeypatch.setattr(bandgap, "FLOOR", ((("Xres",), ("Xarray",)), (("Xfilter", "Xbias"),)))
    monkeypatch.setattr(bandgap, "OVER", {"Xmiller": "Xfilter"})
    monkeypatch.setattr(bandgap, "SUBCELLS", tuple(row for row in bandgap.SUBCELLS if row[0] in ("Xres", "Xarray", "Xfilter", "Xbias", "Xmiller")))
    extents = {"res_array": (-1000, -2000, 9000, 18000), "hbt_array": (0, 0, 30000, 5000), "filter": (0, 0, 10000, 20000),
               "bias_string": (500, 0, 10500, 20000), "miller": (0, 0, 4000, 4000)}
    corner = bandgap.floorplan(extents, 100)
    assert corner["Xres"] == (1000, 2000)
    assert corner["Xarray"] == (0, 20100)
    assert corner["Xfilter"] == (30100, 0)
    assert corner["Xbias"] == (30100 + 10100 - 500, 0)
    assert corner["Xmiller"] == (30100 + 3000, 8000)


# the kit's KLayout LVS of the whole top cell: each cell's own netlist under it, one substrate through all
@pytest.fixture(scope="module")
def drawn_top(floored, kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("top")
    layout = floored[1]
    layout.write(str(folder / "bandgap.gds"))
    cdl = folder / "bandgap.cdl"
    cdl.write_text(netlist.klayout_cdl(floored[0], str(SIZED), "test"))
    return folder, folder / "bandgap.gds", cdl


def test_the_top_cell_matches_in_klayout_lvs(drawn_top, kit):
    from aubry import klvs
    folder, gds, cdl = drawn_top
    result = klvs.run("bandgap", gds, cdl, folder / "good", kit)
    assert result.match, result.line
    assert [line.split()[-2] for line in cdl.read_text().splitlines() if line.startswith("Xres ")] == ["sub!"]


# A and B swapped at res_array, and the substrate left local to each cell, each fail
@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Xres A B E VREF VSS sub! res_array", "Xres B A E VREF VSS sub! res_array"),
    lambda text: text.replace(" sub! res_array", " res_array").replace(".subckt res_array A B E VREF VSS sub!", ".subckt res_array A B E VREF VSS"),
])
def test_a_wrong_top_netlist_does_not_match(drawn_top, kit, edit):
    from conftest import edited_match
    assert not edited_match(drawn_top, "bandgap", edit, kit)


def test_a_top_cell_without_its_cells_has_no_klayout_netlist():
    placement = bandgap.place(bandgap.read(SIZED))
    with pytest.raises(DesignError, match="not placed"):
        netlist.klayout_cdl(placement, str(SIZED), "test")
