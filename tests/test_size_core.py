import math

import numpy as np
import pytest

from aubry.devices.hbt import CURRENTS, VebTable
from aubry.size import core
from aubry.size.core import Errors, Hbt, Network, SizingError

UT27 = core.thermal_voltage(27.0)
N_IDEAL = 1.02


# synthetic units: VEB = n Vt ln(I / Is(T)) with a bandgap-like Is
def ideal_veb(temp, current):
    t = temp + 273.15
    saturation = 1e-17 * (t / 300.15) ** 4 * math.exp(-1.12 / (N_IDEAL * 8.617333262e-5) * (1 / t - 1 / 300.15))
    return N_IDEAL * core.thermal_voltage(temp) * math.log(current / saturation)


def ideal_table(temps=tuple(np.arange(-40.0, 126.0, 5.0))):
    return VebTable(tuple(temps), CURRENTS, tuple(tuple(ideal_veb(t, i) for i in CURRENTS) for t in temps))


@pytest.fixture(scope="module")
def hbt():
    return Hbt(ideal_table(), 16, 8)


def test_thesis_worked_numbers():
    # thesis, section 5.6.1: VEB1 = 653 mV, -1.8 mV/C and 181 uV/C at 25 C with N = 8 give B of 30 and M of 12
    b = core.zero_slope_b(-1.8e-3, 181e-6)
    dveb = 181e-6 * (25 + 273.15)
    m = core.m_for(b, 0.653, dveb, 0.653)
    assert b == pytest.approx(30, abs=0.5)
    assert m == pytest.approx(12, abs=0.25)
    assert m == pytest.approx(0.653 / dveb, rel=1e-12)


def test_vref_is_veb1_where_m_is_veb1_over_dveb():
    for b in (10.0, 23.5, 30.0):
        assert core.vref(b, 0.61 / 0.055, 0.055, 0.61) == pytest.approx(0.61, rel=1e-12)


@pytest.mark.parametrize("dveb1, ddveb", [(-1.6e-3, 0.0), (-1.6e-3, -190e-6), (0.0, 190e-6), (1e-3, 190e-6)])
def test_zero_slope_refuses_slopes_of_the_wrong_sense(dveb1, ddveb):
    with pytest.raises(SizingError):
        core.zero_slope_b(dveb1, ddveb)


def test_m_refuses_a_vref_no_m_can_give():
    with pytest.raises(SizingError, match="no M"):
        core.m_for(23.5, 2.0, 0.055, 0.61)


def test_closed_form_gains_are_the_derivatives_of_equation_4_6():
    b, m, dveb, veb1, step = 23.5, 11.0, 0.055, 0.61, 1e-6
    offset = (core.vref(b, m, dveb + step, veb1) - core.vref(b, m, dveb - step, veb1)) / (2 * step)
    error = (core.vref(b, m, dveb + step, veb1 + step) - core.vref(b, m, dveb - step, veb1 - step)) / (2 * step)
    assert offset == pytest.approx(core.offset_gain(b, m), rel=1e-6)
    assert error == pytest.approx(core.veb1_gain(b, m), rel=1e-6)


def test_box_tc_against_a_hand_value():
    # (0.602 - 0.598) / 0.600 / 165 C
    assert core.box_tc_ppm([-40, 27, 125], [0.598, 0.602, 0.600]) == pytest.approx(40.404, rel=1e-4)
    assert core.box_tc_ppm([125, 27, -40], [0.600, 0.602, 0.598]) == pytest.approx(40.404, rel=1e-4)


@pytest.mark.parametrize("temps, values", [([27], [0.6]), ([-40, 125], [0.6, float("nan")]), ([-40, 27, 125], [0.6, 0.6])])
def test_box_tc_refuses_a_short_or_garbled_sweep(temps, values):
    with pytest.raises(SizingError):
        core.box_tc_ppm(temps, values)


def test_unit_current_inverts_veb(hbt):
    for temp in (-40.0, 27.0, 98.0):
        for current in (2e-8, 1.3e-7, 4e-6):
            assert hbt.current(temp, hbt.veb(temp, current), 1) == pytest.approx(current, rel=1e-9)


@pytest.mark.parametrize("temp, current", [(-41.0, 1e-7), (126.0, 1e-7), (27.0, 5e-10), (27.0, 2e-5), (27.0, 0.0)])
def test_veb_refuses_points_off_the_table(hbt, temp, current):
    with pytest.raises(SizingError):
        hbt.veb(temp, current)


def test_a_table_falling_with_current_is_refused():
    table = ideal_table()
    rows = [list(row) for row in table.veb]
    rows[3][4], rows[3][5] = rows[3][5], rows[3][4]
    with pytest.raises(SizingError, match="rise"):
        Hbt(VebTable(table.temps, table.currents, tuple(tuple(row) for row in rows)), 16, 8)


def network(r1=27e3, b=23.5, m=11.0, shared=0.0):
    r2 = b * r1
    return Network(r1, r2 - 2 * shared, shared, m * r1)


def test_operating_point_of_an_unshared_core(hbt):
    net = network()
    point = core.solve(hbt, net, 27.0)
    # equal currents in Q1 and Q2, so dVEB across R1 and VREF from equation 4.6
    assert point.va == pytest.approx(point.vb, abs=1e-9)
    assert point.q1 == pytest.approx(point.q2, rel=1e-6)
    dveb = hbt.veb1(27.0, point.q1) - hbt.veb2(27.0, point.q2)
    assert point.q2 * net.r1 == pytest.approx(dveb, rel=1e-6)
    assert point.vref == pytest.approx(core.vref(net.b, net.m, dveb, point.va), abs=1e-7)
    assert dveb == pytest.approx(N_IDEAL * UT27 * math.log(8), rel=2e-3)


def test_sharing_keeps_the_operating_point(hbt):
    whole, shared = core.solve(hbt, network(), 27.0), core.solve(hbt, network(shared=100e3), 27.0)
    assert shared.vref == pytest.approx(whole.vref, abs=1e-7)
    assert shared.current == pytest.approx(whole.current, rel=1e-6)


def hand_offset_gain(r1, r2, r4, rd):
    # the core linearised by hand: Q1 and Q2 as rd at equal currents, R2 = R3, an offset u = V(A) - V(B)
    u = 1.0
    ir1 = -u * (1 + rd / r2) / r1
    iq1 = ir1 - u / r2
    vb = (rd + r1) * ir1
    va = vb + u
    return (iq1 + (2 * va + vb) / r2) / (1 / r4 + 3 / r2)


def test_offset_gain_against_a_hand_linearisation(hbt):
    net = network()
    point = core.solve(hbt, net, 27.0)
    rd = N_IDEAL * UT27 / point.current
    solved = core.response(hbt, net, 27.0, lambda step: Errors(vos=step), 1e-5)
    assert solved == pytest.approx(hand_offset_gain(net.r1, net.r2, net.r4, rd), rel=2e-3)
    # the closed form neglects rd, which moves VEB1 with the PTAT current
    assert abs(solved) > core.offset_gain(net.b, net.m) * 1.1


def test_a_veb2_error_acts_as_an_offset_of_opposite_sign(hbt):
    net = network()
    veb2 = core.response(hbt, net, 27.0, lambda step: Errors(veb2=step), 1e-5)
    offset = core.response(hbt, net, 27.0, lambda step: Errors(vos=step), 1e-5)
    assert veb2 < 0 > offset
    assert abs(veb2) < abs(offset)


def test_a_held_mirror_current_stops_the_offset(hbt):
    assert core.response(hbt, network(), 27.0, lambda step: Errors(vos=step), 1e-5, hold=True) == pytest.approx(0, abs=1e-9)


def test_equal_mirror_errors_cancel(hbt):
    gain = core.response(hbt, network(), 27.0, lambda step: Errors(mirror=(step, step, step)), 1e-5)
    assert gain == pytest.approx(0, abs=1e-6)


def test_a_core_with_no_current_path_is_refused(hbt):
    with pytest.raises(SizingError):
        core.solve(hbt, network(r1=1e12), 27.0)
