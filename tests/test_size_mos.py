import math

import numpy as np
import pytest

from aubry.devices import tables
from aubry.devices.pelgrom import Pelgrom
from aubry.size import core, mos
from aubry.size.core import SizingError

GRID = tables.Grid(vgs_step=0.025, vds_step=0.025, vsb=(0.0, 0.1, 0.2, 0.3), lengths=(1.0, 2.0, 10.0),
                   widths=(1.0, 3.0, 10.0))
SLOPE = 1.3
LAMBDA = 0.2
UT = core.thermal_voltage(27.0)


# weak inversion with a linear output slope, per um of width
def known(vgs, vds, vsb, length):
    base = 1e-8 / length * np.exp((vgs - 0.2 * vsb) / (SLOPE * UT))
    current = base * -np.expm1(-vds / UT) * (1 + LAMBDA * vds)
    gds = base * (np.exp(-vds / UT) / UT * (1 + LAMBDA * vds) - np.expm1(-vds / UT) * LAMBDA)
    gm = current / (SLOPE * UT)
    return current, gm, gds, 0.3 * gm, 0.3 + 0 * vgs


def table(kit):
    job = tables.table_job(kit, "nmos", "tt", 27.0, GRID)
    vgs, vds, vsb = (np.array(job.meta[key]) for key in ("vgs", "vds", "vsb"))
    blocks = []
    for bulk in vsb:
        drain, gate = np.meshgrid(vds, vgs, indexing="ij")
        columns = [gate.ravel(), drain.ravel(), np.full(gate.size, -bulk)]
        for length in job.meta["lengths"]:
            values = known(gate.ravel(), drain.ravel(), bulk, length)
            columns += [np.broadcast_to(v * (tables.WIDTH if n < 4 else 1), gate.size) for n, v in enumerate(values)]
        blocks.append(np.stack(columns, axis=-1))
    return tables.Table(job, np.array(blocks))


@pytest.fixture(scope="module")
def synthetic(kit):
    return table(kit)


def test_bias_inverts_the_table(synthetic):
    found = mos.bias(synthetic, 1e-6, 4.0, 2.0, 0.5)
    assert known(found.vgs, 0.5, 0.0, 2.0)[0] * 4.0 == pytest.approx(1e-6, rel=1e-6)
    assert found.gm_id == pytest.approx(1 / (SLOPE * UT), rel=1e-6)


def test_a_diode_sits_where_vds_is_vgs(synthetic):
    found = mos.diode(synthetic, 2e-7, 2.0, 1.0)
    assert known(found.vgs, found.vgs, 0.0, 1.0)[0] * 2.0 == pytest.approx(2e-7, rel=1e-6)


@pytest.mark.parametrize("fraction", [mos.KNEE, mos.MIRROR_KNEE])
def test_the_knee_against_the_analytic_curve(synthetic, fraction):
    vgs = mos.bias(synthetic, 1e-6, 4.0, 2.0, 0.5).vgs
    current, _, gds, _, _ = known(vgs, 0.6, 0.0, 2.0)

    def ratio(v):
        return known(vgs, v, 0.0, 2.0)[0] / (fraction * (current - gds * (0.6 - v)))
    low, high = 0.025, 0.6
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ratio(middle) < 1 else (low, middle)
    assert mos.knee(synthetic, vgs, 4.0, 2.0, fraction=fraction) == pytest.approx(low, abs=2e-3)
    # close to Ut ln(1 / (1 - fraction)) in weak inversion: 59.6 mV at 90 %, 108.7 mV at 98.5 %
    assert low == pytest.approx(-UT * math.log(1 - fraction), rel=0.1)


@pytest.mark.parametrize("current", [1e30, 0.0, -1e-6])
def test_a_current_the_device_cannot_carry_is_refused(synthetic, current):
    with pytest.raises(SizingError):
        mos.bias(synthetic, current, 1.0, 1.0, 0.5)


def test_the_tail_node_under_a_gate(synthetic):
    node, bound = mos.tail_node(synthetic, 1e-7, 4.0, 2.0, 0.3)
    assert not bound
    vgs = mos.bias(synthetic, 1e-7, 4.0, 2.0, 0.6, node).vgs
    assert node + vgs == pytest.approx(0.3, abs=1e-6)
    node, bound = mos.tail_node(synthetic, 1e-7, 4.0, 2.0, 1.1)
    assert bound and node == mos.VSB_TOP


def test_pair_spread_against_equation_3_20():
    model = Pelgrom("nmos", 5.5e-9, 0.95e-8, 0.25e-12, 64e-12, 5)
    w, l, gm_id = 4.0, 4.0, 10.0
    dvgs, dcurrent = mos.pair_sigma(model, w, l, 1, gm_id)
    dvt, dbeta = 5.5e-3 / 4.0, 0.95e-2 / 4.0
    assert dvgs == pytest.approx(math.hypot(dvt, dbeta / gm_id), rel=1e-12)
    assert dcurrent == pytest.approx(math.hypot(gm_id * dvt, dbeta), rel=1e-12)
    assert mos.pair_sigma(model, w, l, 4, gm_id)[0] == pytest.approx(dvgs / 2, rel=1e-12)
    with pytest.raises(SizingError):
        mos.pair_sigma(model, 10.0, 7.0, 1, gm_id)


@pytest.mark.parametrize("margin", [0.049, 0.0499999, -0.01])
def test_a_headroom_margin_just_short_fails(margin):
    with pytest.raises(SizingError, match="headroom"):
        mos.check_margin("gate", margin, 0.050, "ss, -40 C, 1.08 V")


def test_a_headroom_margin_at_the_bound_passes():
    mos.check_margin("gate", 0.050, 0.050, "ss, -40 C, 1.08 V")


@pytest.mark.parametrize("total", [18.7e-6, 18.6001e-6])
def test_a_current_just_over_budget_fails(total):
    with pytest.raises(SizingError, match="budget"):
        mos.check_current(total, 18.6e-6, "tt, 27 C, 1.2 V")


def test_a_current_at_the_budget_passes():
    mos.check_current(18.6e-6, 18.6e-6, "tt, 27 C, 1.2 V")


def test_the_least_margin_in_either_order():
    rows = [("a", 0.08), ("b", 0.06)]
    assert mos.least(rows, "margin") == ("b", 0.06)
    assert mos.least(rows[::-1], "margin") == ("b", 0.06)
    with pytest.raises(SizingError):
        mos.least([], "margin")
