import dataclasses

import numpy as np
import pytest

from aubry.devices.res import RppdTable
from aubry.size import point, units
from aubry.size.core import Hbt, SizingError

from test_size_core import ideal_table

TEMPS = tuple(np.arange(-40.0, 126.0, 5.0))
LIMITS = units.Limits(b_tolerance=0.15, strings=12, series=12, units=200, share_rise=0.02, width=1.0,
                      shortest=5.0, longest=80.0)


def rppd_table(tc=170e-6):
    widths = (0.5, 1.0, 2.0)
    slope = tuple(tuple(260.0 / (w + 0.012) * (1 + tc * (t - 27)) for w in widths) for t in TEMPS)
    offset = tuple(tuple(70.0 / w for w in widths) for _ in TEMPS)
    return RppdTable("tt", TEMPS, widths, (5.0, 10.0, 20.0, 40.0, 80.0), slope, offset, 0.0)


def flat(temp):
    return 1.0


@pytest.fixture(scope="module")
def hbt():
    return Hbt(ideal_table(), 16, 8)


@pytest.fixture(scope="module")
def design_point(hbt):
    return point.pick(hbt, flat, 2e-6, (0.55, 0.65), (-40.0, 125.0))


def test_the_search_meets_the_bound_and_sets_r1(hbt, design_point):
    found = units.search(hbt, design_point, rppd_table(), LIMITS, flat)
    strings = found.strings
    assert abs(strings.b - design_point.b0) <= 0.15
    assert strings.n2 == strings.own + 2 * strings.shared
    assert strings.count == strings.n1 * strings.p + 2 * strings.own + strings.shared + strings.n4 <= LIMITS.units
    # R1 of whole units hits dVEB / I within the length grid
    assert strings.unit_t0 * strings.n1 / strings.p == pytest.approx(design_point.r1, rel=2e-3)
    assert strings.own * strings.unit >= found.least_own * (1 - 1e-9)
    units.check_b(strings.b, design_point.b0, 0.15)


def test_too_few_units_allowed_fails_with_a_clear_message(hbt, design_point):
    few = dataclasses.replace(LIMITS, strings=1, series=1)
    with pytest.raises(SizingError, match=r"\|B - B0\| <= 0.15"):
        units.search(hbt, design_point, rppd_table(), few, flat)


@pytest.mark.parametrize("b", [23.34, 23.02])
def test_b_just_past_the_bound_fails(b):
    with pytest.raises(SizingError, match="more than 0.15"):
        units.check_b(b, 23.18, 0.15)


@pytest.mark.parametrize("b", [23.33, 23.03, 23.18])
def test_b_within_the_bound_passes(b):
    units.check_b(b, 23.18, 0.15)


def test_the_search_never_offers_b_past_the_bound(hbt, design_point):
    strings = units.search(hbt, design_point, rppd_table(), LIMITS, flat).strings
    for n1, p, n2, n4 in units.candidates(design_point.b0, design_point.m0, LIMITS):
        if (n1, p) == (strings.n1, strings.p):
            assert n2 == strings.n2 and n4 == strings.n4


@pytest.mark.parametrize("n2, least, own, shared", [(31, 5.0, 5, 13), (30, 5.0, 6, 12), (31, 40.0, 31, 0), (9, 0.1, 1, 4)])
def test_the_shared_units_keep_the_own_part_and_the_parity(n2, least, own, shared):
    assert units.split(n2, 1.0, least) == (own, shared)


def test_the_rounding_cost_grows_with_the_distance_from_b0(hbt, design_point):
    temps = np.arange(-40.0, 126.0, 5.0)
    near = units.Strings(1, 1, 0, 0, 0, 0, 1.0, 20.0, 1.0, 1.0)
    costs = []
    for shift in (0.0, 0.5, 1.0):
        r1 = design_point.r1
        b = design_point.b0 + shift
        strings = dataclasses.replace(near, n1=1000, p=1, n2=round(b * 1000), own=round(b * 1000), shared=0,
                                      n4=round(design_point.m0 * 1000), unit=r1 / 1000, unit_t0=r1 / 1000)
        costs.append(units.rounding_cost(hbt, design_point, strings, flat, temps)["tc_units_ppm"])
    assert costs[0] < costs[1] < costs[2]
    # a whole unit of B costs some 60 ppm/C
    assert 30 < costs[2] - costs[0] < 120


def test_a_unit_outside_the_length_limits_is_not_offered(hbt, design_point):
    short = dataclasses.replace(LIMITS, shortest=79.0, longest=80.0)
    try:
        strings = units.search(hbt, design_point, rppd_table(), short, flat).strings
    except SizingError:
        return
    assert 79.0 <= strings.length <= 80.0
