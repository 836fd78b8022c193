import math

import pytest

from lougyr import equations
from lougyr.equations import (EquationError, Tank, a0_error, crossing, gm_for_f0, inductance, peak, published_example,
                              quality, rdc_error, rdc_ratio, resonance, rf_for_q, series_resistance, solve, zin)

# design target
GM = G = 20e-6
C1 = C2 = 5e-12
CF = 2e-12
L = 12.5e-3  # 5 pF / (20 uS)^2
RF = 158113.883  # 2 sqrt(12.5 mH / 2 pF)


def ideal(**changes):
    return Tank(**{"gm": GM, "g": G, "c1": C1, "c2": C2, "cf": CF, "rf": RF, **changes})


# closed forms

def test_inductance_of_the_design_target():
    assert inductance(C1, GM, G) == pytest.approx(12.5e-3, rel=1e-12)


def test_rf_for_a_q_of_two():
    # 2 x sqrt(12.5e-3 / 2e-12) = 2 x 79056.94
    assert rf_for_q(2, CF, L) == pytest.approx(158113.88, rel=1e-7)
    assert quality(158113.88, CF, L) == pytest.approx(2, rel=1e-7)


def test_resonance_at_20_us():
    # 1 / (2 pi sqrt(12.5e-3 x 2e-12)) = 1 / (2 pi x 1.58114e-7)
    assert resonance(L, CF) == pytest.approx(1.006584e6, rel=1e-6)


def test_gm_for_1_mhz():
    # 2 pi x 1e6 x sqrt(5e-12 x 2e-12) = 6.283185e6 x 3.162278e-12
    gm = gm_for_f0(1e6, C1, CF)
    assert gm == pytest.approx(19.8692e-6, rel=1e-5)
    assert resonance(inductance(C1, gm, gm), CF) == pytest.approx(1e6, rel=1e-12)


@pytest.mark.parametrize("gm, g, c2, expected", [
    (23e-6, 20e-6, 5e-12, 1 / 23e-6 - 50e3),  # gm above G: -6521.7 Ohm
    (17e-6, 20e-6, 5e-12, 1 / 17e-6 - 50e3),  # gm below G: +8823.5 Ohm
    (20e-6, 20e-6, 10e-12, 50e3 - 25e3),  # C2 large
    (20e-6, 20e-6, 2.5e-12, 50e3 - 100e3),  # C2 small
])
def test_series_resistance_and_its_sign(gm, g, c2, expected):
    found = series_resistance(gm, g, C1, c2)
    assert found == pytest.approx(expected, rel=1e-12)
    assert math.copysign(1, found) == math.copysign(1, expected)


def test_series_resistance_vanishes_at_the_design_target():
    assert series_resistance(GM, G, C1, C2) == pytest.approx(0, abs=1e-9)


def test_zin_of_the_ideal_gyrator():
    # w L at 100 kHz: 2 pi x 1e5 x 12.5e-3 = 7853.98 Ohm; Rs at gm = 23 uS as above
    assert zin(100e3, GM, G, C1, C2) == pytest.approx(complex(0, 7853.982), rel=1e-7)
    assert zin(100e3, 23e-6, G, C1, C2).real == pytest.approx(-6521.739, rel=1e-6)


def test_a0_error_at_a_tenth_of_f0():
    # (10)^2 x 2 pF / (5 pF x A0) = 40 / A0
    assert a0_error(1e6, 100e3, CF, C2, 6000) == pytest.approx(40 / 6000, rel=1e-12)
    assert a0_error(1e6, 100e3, CF, C2, 1) == pytest.approx(40, rel=1e-12)


@pytest.mark.parametrize("rdc, expected", [
    (2e6, 0.024705),  # a = 1 / 6.28319 = 0.159155, a^2 = 0.025330
    (10e6, 0.0010122),  # a = 0.0318310, a^2 = 0.00101321
])
def test_rdc_error_at_100_khz(rdc, expected):
    assert rdc_error(100e3, C2, rdc) == pytest.approx(expected, rel=1e-4)
    assert rdc_ratio(100e3, L, 0.0, C2, rdc) == pytest.approx(1 - expected, rel=1e-6)


def test_rdc_ratio_follows_the_sign_of_rs():
    # a = 0.159155, w L = 7853.98 Ohm: (1 + a x 5000 / 7853.98) / 1.025330
    assert rdc_ratio(100e3, L, 5e3, C2, 2e6) == pytest.approx(1.074113, rel=1e-5)
    assert rdc_ratio(100e3, L, -5e3, C2, 2e6) == pytest.approx(0.876477, rel=1e-5)


def test_published_example():
    found = published_example()
    assert found["inductance"] == pytest.approx(1.968e-3, rel=0.01)
    assert found["inductance"] == pytest.approx(found["published_inductance"], rel=0.01)
    assert found["f0"] == pytest.approx(358.7e3, rel=1e-3)
    # 4 kOhm x sqrt(100 pF / 1.9683 mH); the published 0.4284 comes from a simulation
    assert found["q"] == pytest.approx(0.9016, rel=1e-3)
    assert (found["published_f0"], found["published_q"]) == (337e3, 0.4284)


# refusals

CALLS = {
    "inductance": lambda value: inductance(value, GM, G),
    "series_resistance": lambda value: series_resistance(GM, value, C1, C2),
    "zin": lambda value: zin(value, GM, G, C1, C2),
    "resonance": lambda value: resonance(L, value),
    "quality": lambda value: quality(value, CF, L),
    "rf_for_q": lambda value: rf_for_q(value, CF, L),
    "gm_for_f0": lambda value: gm_for_f0(value, C1, CF),
    "a0_error": lambda value: a0_error(1e6, 100e3, CF, C2, value),
    "rdc_ratio": lambda value: rdc_ratio(100e3, L, 0.0, C2, value),
    "rdc_error": lambda value: rdc_error(value, C2, 2e6),
    "tank": lambda value: ideal(cf=value),
}


@pytest.mark.parametrize("value", [0, 0.0, -1e-12, math.nan, math.inf, None, "5p", True])
@pytest.mark.parametrize("name", CALLS)
def test_refuses_a_bad_input(name, value):
    with pytest.raises(EquationError, match="must be"):
        CALLS[name](value)


def test_equation_error_is_a_value_error():
    assert issubclass(EquationError, ValueError)


@pytest.mark.parametrize("value", [math.nan, -math.inf, None, "0"])
def test_rdc_ratio_refuses_a_bad_series_resistance(value):
    with pytest.raises(EquationError, match="series"):
        rdc_ratio(100e3, L, value, C2, 2e6)


@pytest.mark.parametrize("changes", [{"cz": -1e-15}, {"cp": math.nan}, {"cc": 0.0}, {"rdc": -1.0},
                                     {"a0": math.inf}, {"buffer_gain": 0.0}, {"gm": "20u"}])
def test_tank_refuses_a_bad_element(changes):
    with pytest.raises(EquationError, match="must be"):
        ideal(**changes)


def test_tank_takes_zero_parasitics():
    assert ideal(cz=0, cp=0.0).cz == 0


# linear solve

def test_solve_a_small_system():
    # 2x + y = 5 and x - j y = 1 - 3j
    assert solve([[2, 1, 5], [1, -1j, 1 - 3j]]) == [pytest.approx(1), pytest.approx(3)]


@pytest.mark.parametrize("rows", [[[1, 2, 3], [2, 4, 6]], [[0, 0, 1], [0, 0, 1]]])
def test_solve_refuses_a_singular_system(rows):
    with pytest.raises(EquationError, match="singular"):
        solve(rows)


@pytest.mark.parametrize("rows", [[], [[1, 2, 3]], [[1, 2, 3], [1, 2]]])
def test_solve_refuses_a_garbled_system(rows):
    with pytest.raises(EquationError, match="rows"):
        solve(rows)


# searches

def hump(centre, height):
    return lambda frequency: height / (1 + (math.log(frequency / centre) / 0.05) ** 2)


@pytest.mark.parametrize("heights", [(1.0, 2.0), (2.0, 1.0)])
def test_peak_takes_the_greater_hump(heights):
    first, second = hump(1e6, heights[0]), hump(3e6, heights[1])
    found = peak(lambda frequency: first(frequency) + second(frequency), 2e5, 1e7)
    assert found == pytest.approx(1e6 if heights[0] > heights[1] else 3e6, rel=0.01)


@pytest.mark.parametrize("low, high", [(1.01e6, 1e7), (1e5, 0.99e6)])
def test_peak_at_an_end_of_the_bracket_fails(low, high):
    with pytest.raises(EquationError, match="not inside"):
        peak(hump(1e6, 1.0), low, high)


def test_peak_refuses_a_reversed_bracket():
    with pytest.raises(EquationError, match="low < high"):
        peak(hump(1e6, 1.0), 1e7, 1e5)


def test_peak_search_that_runs_out_of_steps_fails(monkeypatch):
    monkeypatch.setattr(equations, "SEARCH_STEPS", 3)
    with pytest.raises(EquationError, match="did not converge"):
        peak(hump(1e6, 1.0), 1e5, 1e7)


def test_crossing_on_both_sides():
    # 1 / (1 + (ln(f / 1 MHz) / 0.05)^2) = 0.5 at ln(f / 1 MHz) = +-0.05
    found = hump(1e6, 1.0)
    assert crossing(found, 0.5, 1e6, 1e5) == pytest.approx(1e6 * math.exp(-0.05), rel=1e-8)
    assert crossing(found, 0.5, 1e6, 1e7) == pytest.approx(1e6 * math.exp(0.05), rel=1e-8)


def test_crossing_past_the_bracket_fails():
    # the level is met at 1 MHz x exp(0.05) = 1.0513 MHz
    with pytest.raises(EquationError, match="no crossing"):
        crossing(hump(1e6, 1.0), 0.5, 1e6, 1.05e6)
    assert crossing(hump(1e6, 1.0), 0.5, 1e6, 1.06e6) == pytest.approx(1.051271e6, rel=1e-6)


def test_crossing_that_starts_below_the_level_fails():
    with pytest.raises(EquationError, match="not above"):
        crossing(hump(1e6, 1.0), 0.5, 2e6, 1e7)


def test_crossing_search_that_runs_out_of_steps_fails(monkeypatch):
    monkeypatch.setattr(equations, "SEARCH_STEPS", 3)
    with pytest.raises(EquationError, match="did not converge"):
        crossing(hump(1e6, 1.0), 0.5, 1e6, 1e7)


# tank model

@pytest.mark.parametrize("frequency", [1e5, 8e5, 1.006584e6, 3e6])
def test_response_of_the_ideal_tank(frequency):
    # sL / (RF (1 - w^2 L CF) + sL)
    s = 2j * math.pi * frequency
    expected = s * L / (RF * (1 + s * s * L * CF) + s * L)
    assert ideal().response(frequency) == pytest.approx(expected, rel=1e-9)


def test_coupling_capacitor_divides_the_response():
    # CC in series with RF, so RF + 1/sCC takes the place of RF
    frequency, cc = 5e5, 10e-12
    s = 2j * math.pi * frequency
    series = RF + 1 / (s * cc)
    expected = s * L / (series * (1 + s * s * L * CF) + s * L)
    assert ideal(cc=cc).response(frequency) == pytest.approx(expected, rel=1e-9)


def test_centre_of_the_ideal_tank():
    f0, q = ideal().centre()
    assert f0 == pytest.approx(resonance(L, CF), rel=1e-4)
    assert q == pytest.approx(quality(RF, CF, L), rel=1e-4)


@pytest.mark.parametrize("q", [0.5, 2.0, 10.0])
def test_centre_over_q(q):
    found = ideal(rf=rf_for_q(q, CF, L)).centre()
    assert found == (pytest.approx(resonance(L, CF), rel=1e-4), pytest.approx(q, rel=1e-4))


@pytest.mark.parametrize("frequency", [1e4, 1e5, 1e6])
def test_zin_of_the_ideal_tank(frequency):
    assert ideal().zin(frequency) == pytest.approx(zin(frequency, GM, G, C1, C2), rel=1e-9)
    assert ideal(gm=23e-6).zin(frequency) == pytest.approx(zin(frequency, 23e-6, G, C1, C2), rel=1e-9)


@pytest.mark.parametrize("gm", [17e-6, 20e-6, 23e-6])
@pytest.mark.parametrize("rdc", [2e6, 10e6])
def test_zin_with_rdc_against_the_closed_form(gm, rdc):
    frequency = 100e3
    tank = ideal(gm=gm, rdc=rdc)
    found = tank.zin(frequency).imag / (2 * math.pi * frequency) / inductance(C1, gm, G)
    expected = rdc_ratio(frequency, inductance(C1, gm, G), series_resistance(gm, G, C1, C2), C2, rdc)
    assert found == pytest.approx(expected, rel=1e-9)


def test_zin_with_a0_against_the_first_order_error():
    # the closed form keeps only the series capacitance C2 A0, so it agrees to a few percent of the error
    frequency, a0 = 100e3, 6000
    found = ideal(a0=a0).zin(frequency).imag / (2 * math.pi * frequency) / L
    expected = a0_error(resonance(L, CF), frequency, CF, C2, a0)
    assert 1 - found == pytest.approx(expected, rel=0.05)


def test_cz_lowers_f0_and_q():
    f0, q = ideal().centre()
    f0_cz, q_cz = ideal(cz=0.2e-12).centre()
    assert f0_cz < f0 and q_cz < q
    # behavioural model of the design target: 0.949 MHz and Q = 1.77
    assert (f0_cz, q_cz) == (pytest.approx(0.949e6, rel=1e-3), pytest.approx(1.77, rel=3e-3))


def test_cp_lowers_q():
    _, q = ideal().centre()
    _, q_cp = ideal(cp=0.1e-12).centre()
    assert q_cp < q


def test_more_cz_lowers_f0_further():
    # unequal parasitics in both orders
    small, large = ideal(cz=0.1e-12).centre(), ideal(cz=0.3e-12).centre()
    assert large[0] < small[0] and large[1] < small[1]


def test_centre_with_edges_out_of_reach_fails():
    # Q = 0.05 puts the upper edge near 20 f0, past the decade that the search spans
    with pytest.raises(EquationError, match="no crossing"):
        ideal(rf=rf_for_q(0.05, CF, L)).centre()
    assert ideal(rf=rf_for_q(0.11, CF, L)).centre()[1] == pytest.approx(0.11, rel=1e-4)


def test_centre_with_the_peak_out_of_reach_fails():
    # 20 pF at Z shorts the gyrator, and the response keeps rising to the end of the search
    with pytest.raises(EquationError, match="not inside"):
        ideal(cz=20e-12).centre()


@pytest.mark.parametrize("frequency", [0, -1e6, math.nan])
def test_tank_refuses_a_bad_frequency(frequency):
    with pytest.raises(EquationError, match="frequency"):
        ideal().response(frequency)
    with pytest.raises(EquationError, match="frequency"):
        ideal().zin(frequency)
