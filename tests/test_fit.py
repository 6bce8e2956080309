# ---------------------------------------------------------------------------
# test_fit.py             tests of the model fit on synthetic responses
# ---------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import fit  # noqa: E402

FREQ = np.logspace(0, 9, 181)


# ---------------------------------------------------------------------------
# Two-pole response
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("a0, f1, f2", [(1800.0, 30e3, 600e6), (300.0, 1e5, 80e6)])
def test_two_pole_recovers_known_response(a0, f1, f2):
    found = fit.two_pole(FREQ, fit.two_pole_response(FREQ, a0, f1, f2))
    assert found == pytest.approx((a0, f1, f2), rel=1e-3)


def test_two_pole_tells_a_factor_of_two():
    found = fit.two_pole(FREQ, fit.two_pole_response(FREQ, 3600.0, 30e3, 600e6))
    assert found[0] == pytest.approx(3600.0, rel=1e-3)
    assert abs(found[0] / 1800.0 - 1) > 0.5


def test_two_pole_rejects_inverted_response():
    with pytest.raises(fit.FitError, match="not positive"):
        fit.two_pole(FREQ, -fit.two_pole_response(FREQ, 1800.0, 30e3, 600e6))


def test_two_pole_rejects_complex_poles():
    s = 1j * FREQ / 50e6
    with pytest.raises(fit.FitError, match="complex"):
        fit.two_pole(FREQ, 100.0 / (1 + s / 4 + s * s))


def test_two_pole_rejects_garbled_input():
    response = fit.two_pole_response(FREQ, 1800.0, 30e3, 600e6)
    response[40] = np.nan
    with pytest.raises(fit.FitError, match="NaN"):
        fit.two_pole(FREQ, response)
    with pytest.raises(fit.FitError, match="increasing"):
        fit.two_pole(FREQ[::-1], fit.two_pole_response(FREQ, 1800.0, 30e3, 600e6)[::-1])


def test_two_pole_needs_points_above_floor():
    with pytest.raises(fit.FitError, match="needs 6"):
        fit.two_pole(FREQ, np.full(FREQ.size, 0.01 + 0j))


# ---------------------------------------------------------------------------
# Output capacitance
# ---------------------------------------------------------------------------

def products(gm, cout, loads):
    return [gm / (2 * math.pi * (load + cout)) for load in loads]


def test_output_capacitance_recovers_gm_and_cout():
    first, second = products(2e-3, 0.3e-12, (2e-12, 3e-12))
    gm, cout = fit.output_capacitance(first, 2e-12, second, 3e-12)
    assert gm == pytest.approx(2e-3, rel=1e-9)
    assert cout == pytest.approx(0.3e-12, rel=1e-6)


def test_output_capacitance_tells_a_factor_of_two():
    first, second = products(4e-3, 0.6e-12, (2e-12, 3e-12))
    gm, cout = fit.output_capacitance(first, 2e-12, second, 3e-12)
    assert gm == pytest.approx(4e-3, rel=1e-9)
    assert cout == pytest.approx(0.6e-12, rel=1e-6)


def test_output_capacitance_rejects_swapped_products():
    first, second = products(2e-3, 0.3e-12, (2e-12, 3e-12))
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.output_capacitance(second, 2e-12, first, 3e-12)


def test_output_capacitance_rejects_garbled_input():
    with pytest.raises(fit.FitError, match="NaN"):
        fit.output_capacitance(math.nan, 2e-12, 1e8, 3e-12)


# ---------------------------------------------------------------------------
# Step transitions
# ---------------------------------------------------------------------------

TIME = np.linspace(0, 200e-9, 4001)
START = 20e-9


def step(shape, initial=1.65, size=-0.5):
    elapsed = np.clip(TIME - START, 0, None)
    return initial + size * (1 - shape(elapsed))


@pytest.mark.parametrize("tau", [2e-9, 4e-9])
@pytest.mark.parametrize("size", [-0.5, 0.8])
def test_transition_of_an_exponential(tau, size):
    initial, final, duration = fit.transition(TIME, step(lambda x: np.exp(-x / tau), size=size),
                                              START, TIME[-1])
    assert initial == pytest.approx(1.65)
    assert final == pytest.approx(1.65 + size, abs=1e-6)
    assert duration == pytest.approx(tau * math.log(4), rel=1e-3)


def test_transition_of_a_ramp():
    rate = 0.2e9
    signal = step(lambda x: 1 - np.minimum(rate * x / 1.0, 1.0), size=1.0)
    _, _, duration = fit.transition(TIME, signal, START, TIME[-1])
    assert duration == pytest.approx(0.6 / rate, rel=1e-3)


def test_transition_rejects_a_step_too_small():
    with pytest.raises(fit.FitError, match="less than"):
        fit.transition(TIME, step(lambda x: np.exp(-x / 2e-9), size=0.01), START, TIME[-1])


def test_transition_rejects_garbled_input():
    signal = step(lambda x: np.exp(-x / 2e-9))
    signal[100] = np.inf
    with pytest.raises(fit.FitError, match="NaN"):
        fit.transition(TIME, signal, START, TIME[-1])


# ---------------------------------------------------------------------------
# Common-mode error against swing
# ---------------------------------------------------------------------------

VOD = np.linspace(-0.9, 0.9, 181)


@pytest.mark.parametrize("e0, k2", [(-1.6e-3, -4e-3), (3e-3, 8e-3)])
def test_swing_error_recovers_known_terms(e0, k2):
    found_e0, found_k2, residual = fit.swing_error(VOD, e0 + k2 * VOD ** 2, 0.8)
    assert found_e0 == pytest.approx(e0, abs=1e-9)
    assert found_k2 == pytest.approx(k2, abs=1e-9)
    assert residual < 1e-9


def test_swing_error_keeps_the_sign():
    _, k2, _ = fit.swing_error(VOD, -4e-3 * VOD ** 2, 0.8)
    assert k2 < 0


def test_swing_error_rejects_a_short_sweep():
    with pytest.raises(fit.FitError, match="spans"):
        fit.swing_error(VOD / 4, VOD ** 2, 0.8)


def test_swing_error_rejects_garbled_input():
    error = VOD ** 2
    error[3] = np.nan
    with pytest.raises(fit.FitError, match="NaN"):
        fit.swing_error(VOD, error, 0.8)


# ---------------------------------------------------------------------------
# Calibration steps
# ---------------------------------------------------------------------------

def test_pole_for_margin_adds_the_missing_lag():
    crossover, pole = 50e6, 1e9
    moved = fit.pole_for_margin(crossover, pole, 88.0, 85.0)
    lag = math.degrees(math.atan(crossover / moved) - math.atan(crossover / pole))
    assert lag == pytest.approx(3.0, rel=1e-6)


def test_pole_for_margin_stays_within_its_bounds():
    assert fit.pole_for_margin(50e6, 1e9, 80.0, 90.0) == pytest.approx(50e9, rel=1e-6)


def test_input_capacitance_lowers_a_fast_crossover():
    assert fit.input_capacitance(0.3e-12, 1.5e-12, 30e6, 27e6) == pytest.approx(
        1.8e-12 * 30 / 27 - 1.5e-12)
    assert fit.input_capacitance(0.1e-12, 1.5e-12, 10e6, 27e6) == 0.0


def test_secant_finds_the_current_of_a_slew_time():
    def duration(current):
        return 3e-12 * 0.96 / current ** 0.8

    target = duration(0.6e-3)
    secant = fit.Secant()
    current = 0.3e-3
    for _ in range(6):
        current = secant.step("icm", current, duration(current) / target - 1)
    assert current == pytest.approx(0.6e-3, rel=1e-4)
