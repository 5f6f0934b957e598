import math

import pytest

from aubry import dveb

TEMPS = [-40.0 + 5 * n for n in range(34)]


def table(temps, volts):
    return "".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(temps, volts))


def test_ideal_slope_is_the_hand_calculation():
    # k/q = 86.173 uV/K, ln 8 = 2.0794
    assert dveb.ideal_slope(8) * 1e6 == pytest.approx(86.173 * 2.0794, abs=0.01)
    assert dveb.ideal_slope(8) * 1e6 == pytest.approx(179.2, abs=0.05)


def test_an_ideal_array_has_no_error():
    volts = [dveb.ideal_slope() * (t + 273.15) for t in TEMPS]
    result = dveb.slope(*dveb.read_table(table(TEMPS, volts)))
    assert result.slope == pytest.approx(dveb.ideal_slope(), rel=1e-9)
    assert result.error_pct == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("factor", [1.08, 0.92])
def test_error_above_and_below_the_ideal(factor):
    volts = [factor * dveb.ideal_slope() * (t + 273.15) for t in TEMPS]
    assert dveb.slope(TEMPS, volts).error_pct == pytest.approx(8.0, abs=1e-6)


def test_slope_is_the_same_in_either_sweep_direction():
    volts = [0.05 + 190e-6 * t + 2e-8 * t * t for t in TEMPS]
    forward = dveb.least_squares_slope(TEMPS, volts)
    backward = dveb.least_squares_slope(TEMPS[::-1], volts[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)
    # The least-squares slope of a parabola over a symmetric range is its slope at the middle (42.5 C).
    assert forward == pytest.approx(190e-6 + 2 * 2e-8 * 42.5, rel=1e-9)


def test_the_models_nf_and_tnf_by_hand():
    # VBIC's NF(T) = NF (1 + TNF (T - Tnom)) with NF = 1.018, TNF = 1.5e-4/K, Tnom = 27 C. The least-squares
    # slope of NF(T) k T/q ln 8 over -40...125 C is its derivative at 42.5 C:
    # 179.19 * 1.018 * (1 + 1.5e-4 * (2 * 315.65 - 300.15)) = 191.5 uV/K, 6.9 % high.
    k = dveb.ideal_slope()
    volts = [1.018 * (1 + 1.5e-4 * (t - 27)) * k * (t + 273.15) for t in TEMPS]
    result = dveb.slope(TEMPS, volts)
    assert result.slope * 1e6 == pytest.approx(191.5, abs=0.05)
    assert result.error_pct == pytest.approx(6.86, abs=0.02)


@pytest.mark.parametrize("text, message", [
    ("", "0 points"),
    (table(TEMPS[:5], [0.05] * 5), "fewer than"),
    (table(TEMPS, [0.05] * 33 + [math.nan]), "finite"),
    (table(TEMPS, [0.05] * 34).replace("5.00000000e-02", "5.0e-02 1.0", 1), "not two finite numbers"),
    (table(TEMPS, [0.05] * 34).replace("5.00000000e-02", "garbled", 1), "not two numbers"),
    ("\n".join(f"{t:g}" for t in TEMPS), "not two finite numbers"),
    (table(TEMPS[:21], [0.05] * 21), "not -40...125 C"),  # stops at 60 C
    (table(TEMPS[1:], [0.05] * 33), "not -40...125 C"),  # starts at -35 C
    (table(TEMPS + [125.0], [0.05] * 35), "twice"),
    (table(TEMPS, [-0.05] * 34), "swapped"),
])
def test_bad_tables_fail(text, message):
    with pytest.raises(dveb.TableError, match=message):
        dveb.read_table(text)


def test_missing_table_fails(tmp_path):
    with pytest.raises(dveb.TableError, match="no dVEB table"):
        dveb.from_file(tmp_path / "dveb.txt")


def test_a_ratio_that_gives_no_ptat_voltage_fails():
    with pytest.raises(ValueError):
        dveb.ideal_slope(1)
