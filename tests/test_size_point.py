import numpy as np
import pytest

from aubry.devices.hbt import CURRENTS, VebTable
from aubry.size import core, point
from aubry.size.core import Hbt, SizingError

from test_size_core import ideal_table

LIMITS = (-40.0, 125.0)
WINDOW = (0.55, 0.65)


def flat(temp):
    return 1.0


def shifted(offset):
    table = ideal_table()
    return Hbt(VebTable(table.temps, CURRENTS, tuple(tuple(v + offset for v in row) for row in table.veb)), 16, 8)


@pytest.fixture(scope="module")
def hbt():
    return Hbt(ideal_table(), 16, 8)


def test_the_balanced_pick_nulls_the_slope_at_t0(hbt):
    found = point.pick(hbt, flat, 2e-6, WINDOW, LIMITS)
    network = found.network(flat)
    temps = np.arange(found.t0 - 15, found.t0 + 15.1, 2.5)
    values = [p.vref for p in core.sweep(hbt, network, temps)]
    slope = np.polyfit(temps - found.t0, values, 2)[1]
    # a tenth of a unit of B moves the slope by about 19 uV/K
    assert abs(slope) < 0.01 * found.ddveb_dt
    assert core.solve(hbt, network, found.t0).vref == pytest.approx(found.veb1, abs=2e-5)
    low, high = core.solve(hbt, network, LIMITS[0]).vref, core.solve(hbt, network, LIMITS[1]).vref
    assert low == pytest.approx(high, abs=2e-6)
    assert WINDOW[0] < found.vref < WINDOW[1]
    assert "equal" in found.reason


@pytest.mark.parametrize("offset, edge, side", [(-0.10, 0.55, "below"), (0.08, 0.65, "above")])
def test_outside_the_window_vref_moves_to_the_nearest_edge(offset, edge, side):
    hbt = shifted(offset)
    balanced = point.pick(hbt, flat, 2e-6, (0.0, 1.0), LIMITS)
    assert not WINDOW[0] <= balanced.vref <= WINDOW[1]
    found = point.pick(hbt, flat, 2e-6, WINDOW, LIMITS)
    assert found.vref == pytest.approx(edge, abs=1e-6)
    assert side in found.reason and f"{edge:g} V" in found.reason


@pytest.mark.parametrize("value", [0.549, 0.651, 0.5499999, 0.65001])
def test_a_vref_just_outside_the_window_fails(value):
    with pytest.raises(SizingError, match="outside the window"):
        point.check_window(value, WINDOW)


@pytest.mark.parametrize("value", [0.55, 0.6, 0.65])
def test_a_vref_inside_the_window_passes(value):
    point.check_window(value, WINDOW)


def test_an_empty_window_or_range_is_refused(hbt):
    with pytest.raises(SizingError, match="window"):
        point.pick(hbt, flat, 2e-6, (0.65, 0.55), LIMITS)
    with pytest.raises(SizingError, match="range"):
        point.pick(hbt, flat, 2e-6, WINDOW, (125.0, -40.0))


def test_a_window_veb1_never_reaches_is_refused():
    with pytest.raises(SizingError, match="never reaches"):
        point.pick(shifted(-0.3), flat, 2e-6, WINDOW, LIMITS)
