import math

import numpy as np
import pytest

from aubry import vrefnoise
from aubry.opcheck import printed
from conftest import schematic
from test_bandgap_benches import deck

NETLIST = """.subckt bandgap VDD VSS VREF IBIAS
Xarray A E VSS hbt_array
XR4_0 VREF VSS VSS rppd w=1u l=64.31u b=0
XMI1_0 A G VDD VDD sg13_lv_pmos w=1.5u l=10u ng=1
XMIB0_0 IBIAS G VDD VDD sg13_lv_pmos w=1.5u l=10u ng=1
XMPA_0 D1 A T VSS sg13_lv_nmos
+ w=8u l=5u ng=1
XCC_0 G C cap_cmim w=50u l=50u
XMKICK A K VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XMCF_0 VSS VREF VSS VSS sg13_lv_pmos w=20u l=20u ng=1
.ends bandgap
"""


def test_white_and_flicker_integrals_against_the_closed_forms():
    freq = np.logspace(1, 5, 81)
    assert vrefnoise.integrate(freq, np.full(81, 10e-9)) == pytest.approx(1e-16 * (1e5 - 10), rel=1e-9)
    flicker = np.sqrt(1e-12 / freq)
    assert vrefnoise.integrate(freq, flicker) == pytest.approx(1e-12 * math.log(1e4), rel=1e-9)


@pytest.mark.parametrize("instance, expected", [
    ("xarray", "core"), ("xr4_0", "core"), ("xmi1_0", "mirrors"), ("xmib0_0", "other"),
    ("xmpa_0", "amplifier"), ("xcc_0", "amplifier"), ("xmkick", "other"), ("xmcf_0", "other"),
])
def test_devices_group_by_their_nets(instance, expected):
    assert vrefnoise.group(*vrefnoise.devices(NETLIST)[instance]) == expected


DRAWN = """.subckt bias_string VDD NS VSS
XRS_0 VDD RS_1 VSS rppd w=1u l=64.31u b=0
XRS_1 RS_1 NS VSS rppd w=1u l=64.31u b=0
.ends bias_string
.subckt startup A VDD VSS
XQS_0 S A VSS VSS npn13G2 Nx=1
XMKICK A K VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
.ends startup
.subckt quad_mirror A B G IBIAS VREF VDD
XMD_0 VDD VDD VDD VDD sg13_lv_pmos w=3u l=10u ng=1
XMI1_0 A G VDD VDD sg13_lv_pmos w=3u l=10u ng=1
XMIB0_0 IBIAS G VDD VDD sg13_lv_pmos w=3u l=10u ng=1
.ends quad_mirror
.subckt bandgap VDD VSS VREF IBIAS
Xbias VDD NS VSS bias_string
Xstartup A VDD VSS startup
Xmirror A B G IBIAS VREF VDD quad_mirror
.ends bandgap
"""


# a sense npn13G2 in the start-up is no core device, and the bias string biases the amplifier
@pytest.mark.parametrize("instance, expected", [
    ("xbias_xrs_0", "amplifier"), ("xbias_xrs_1", "amplifier"), ("xstartup_xqs_0", "other"), ("xstartup_xmkick", "other"),
    ("xmirror_xmi1_0", "mirrors"), ("xmirror_xmib0_0", "other"),
])
def test_devices_of_drawn_cells_group_by_their_cell_or_nets(instance, expected):
    assert vrefnoise.group(*vrefnoise.devices(DRAWN)[instance]) == expected


# extraction renumbers the devices and keeps an inner net as instance_net
@pytest.mark.parametrize("nets, model, expected", [
    (("XSTARTUP_S", "A", "VSS", "VSS"), "npn13g2", "other"), (("XBIAS_RS_7", "XBIAS_RS_8", "VSS"), "rppd", "amplifier"),
    (("XRES_R2_3", "XRES_R2_4", "VSS"), "rppd", "core"), (("VDD", "RS_1", "VSS"), "rppd", "amplifier"),
    (("A", "R2_1", "VSS"), "rppd", "core"),
])
def test_extracted_devices_group_by_their_inner_nets(nets, model, expected):
    assert vrefnoise.group(model, nets, vrefnoise.drawn_in("X17", nets)) == expected


def test_a_nested_device_s_spectrum_finds_its_flattened_name():
    names, data, _ = _spectra([("n.xdut.xmirror.xmi1_0.nsg13_lv_pmos", 200e-9), ("r.xdut.xbias.xrs_1.rr", 100e-9),
                               ("q.xdut.xstartup.xqs_0.qnpn13g2", 50e-9)])
    groups, _ = vrefnoise.split(names, data, vrefnoise.devices(DRAWN))
    band = 1e5 - 10
    assert groups["mirrors"] == pytest.approx(200e-9 * math.sqrt(band), rel=1e-6)
    assert groups["amplifier"] == pytest.approx(100e-9 * math.sqrt(band), rel=1e-6)
    assert groups["other"] == pytest.approx(50e-9 * math.sqrt(band), rel=1e-6)
    assert groups["core"] == 0


def _spectra(parts, extra=()):
    freq = np.logspace(1, 5, 41)
    names = ["frequency", "inoise_spectrum"]
    columns = [freq, freq * 0]
    total = np.zeros_like(freq)
    for name, density in parts:
        names += [f"onoise_{name}", f"onoise_{name}_thermal"]
        columns += [np.full_like(freq, density), np.full_like(freq, density)]
        total += density ** 2
    names.append("onoise_spectrum")
    columns.append(np.sqrt(total))
    for name, density in extra:
        names.append(name)
        columns.append(np.full_like(freq, density))
    return names, np.column_stack(columns), freq


PARTS = [("r.xdut.xr4_0.rr", 100e-9), ("q.xdut.xarray.xq1_0.qnpn13g2", 50e-9), ("n.xdut.xmi1_0.nsg13_lv_pmos", 200e-9),
         ("n.xdut.xmpa_0.nsg13_lv_nmos", 300e-9), ("n.xdut.xmkick.nsg13_lv_pmos", 10e-9)]


def test_groups_add_up_to_the_output():
    names, data, freq = _spectra(PARTS)
    groups, total = vrefnoise.split(names, data, vrefnoise.devices(NETLIST))
    band = freq[-1] - freq[0]
    assert groups["core"] == pytest.approx(math.sqrt((100e-9 ** 2 + 50e-9 ** 2) * band), rel=1e-6)
    assert groups["mirrors"] == pytest.approx(200e-9 * math.sqrt(band), rel=1e-6)
    assert groups["amplifier"] == pytest.approx(300e-9 * math.sqrt(band), rel=1e-6)
    assert total == pytest.approx(math.sqrt(sum(g ** 2 for g in groups.values())), rel=1e-9)


def test_a_device_missing_from_the_spectra_fails():
    names, data, _ = _spectra(PARTS)
    data[:, names.index("onoise_spectrum")] *= 1.01
    with pytest.raises(vrefnoise.NoiseError, match="a device is missing or counted twice"):
        vrefnoise.split(names, data, vrefnoise.devices(NETLIST))


def test_a_device_not_in_the_netlist_fails():
    names, data, _ = _spectra(PARTS + [("n.xdut.xmq_0.nsg13_lv_pmos", 1e-9)])
    with pytest.raises(vrefnoise.NoiseError, match="instance xmq_0 is not in the netlist"):
        vrefnoise.split(names, data, vrefnoise.devices(NETLIST))


def test_spectra_without_device_parts_fail():
    names, data, _ = _spectra([])
    with pytest.raises(vrefnoise.NoiseError, match="no device spectra"):
        vrefnoise.split(names, data, vrefnoise.devices(NETLIST))


def _raw(names, data):
    lines = ["Title: t", "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(data)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for j, row in enumerate(data):
        lines.append(f" {j}\t{row[0]:.9e}")
        lines += [f"\t{x:.9e}" for x in row[1:]]
    return "\n".join(lines) + "\n"


def test_a_rawfile_round_trip(tmp_path):
    names, data, _ = _spectra(PARTS)
    (tmp_path / "noise.raw").write_text(_raw(names, data))
    (tmp_path / "cells.spice").write_text(NETLIST)
    groups, total = vrefnoise.from_files(tmp_path / "noise.raw", tmp_path / "cells.spice")
    assert groups["other"] > 0 and total > groups["amplifier"]


@pytest.mark.parametrize("edit, says", [
    (lambda t: None, "missing"),
    (lambda t: t.replace("Values:", "Valeurs:"), "not an ASCII rawfile"),
    (lambda t: t.replace("Flags: real", "Flags: complex"), "a real sweep"),
    (lambda t: t.rsplit("\n", 3)[0] + "\n", "values for"),
    (lambda t: t.replace("\t1.000000000e+01", "\tten", 1), "unreadable"),
])
def test_a_missing_or_garbled_rawfile_fails(tmp_path, edit, says):
    names, data, _ = _spectra(PARTS)
    text = edit(_raw(names, data))
    if text is not None:
        (tmp_path / "noise.raw").write_text(text)
    with pytest.raises(vrefnoise.NoiseError, match=says):
        vrefnoise.read_raw(tmp_path / "noise.raw")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(vrefnoise.NoiseError, match="missing"):
        vrefnoise.from_files(tmp_path / "noise.raw", tmp_path / "cells.spice")


# ngspice's integrated total against the root sum of squares of the printed groups, at tt and 125 C
def test_the_groups_of_the_schematic_add_to_ngspices_total(tmp_path):
    log = deck(tmp_path, "noise", temp=125)
    (tmp_path / "cells.spice").write_text(schematic())
    groups, total = vrefnoise.from_files(tmp_path / "noise.raw", tmp_path / "cells.spice")
    hand = math.sqrt(sum((round(g * 1e6, 2)) ** 2 for g in groups.values()))
    assert printed(log, "vn_uvrms") == pytest.approx(hand, rel=0.005)
    assert all(groups[g] > 0 for g in ("core", "amplifier", "mirrors"))


@pytest.mark.parametrize("text, says", [
    (NETLIST.replace(".subckt bandgap", ".subckt other"), "0 subcircuits named bandgap"),
    (NETLIST.replace("XR4_0 VREF VSS VSS rppd w=1u l=64.31u b=0", "XR4_0 w=1u"), "has no model"),
    (".subckt bandgap VDD VSS VREF IBIAS\n.ends bandgap\n", "holds no instances"),
])
def test_a_garbled_netlist_fails(text, says):
    with pytest.raises(vrefnoise.NoiseError, match=says):
        vrefnoise.devices(text)
