# ---------------------------------------------------------------------------
# fit.py                  fits of the macromodel to bench results
# ---------------------------------------------------------------------------
import math

import numpy as np


class FitError(Exception):
    pass


def finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: NaN or inf in the data")


# ---------------------------------------------------------------------------
# Two-pole response
# ---------------------------------------------------------------------------

def two_pole(freq, response, floor=0.1):
    """Fit a0 / ((1 + s/w1) (1 + s/w2)) to a complex response.

    Levy's linearisation: minimise |H (b0 + b1 s + b2 s^2) - 1| over the
    points where |H| is at least floor, which weighs every point by its
    relative error. Returns a0 and the two pole frequencies in Hz, lower
    first.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    finite("two_pole", freq, response.real, response.imag)
    if freq.shape != response.shape or freq.ndim != 1:
        raise FitError("two_pole: frequency and response differ in shape")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise FitError("two_pole: frequencies must be positive and increasing")
    used = np.abs(response) >= floor
    if used.sum() < 6:
        raise FitError(f"two_pole: {used.sum()} points at or above |H| = {floor}, needs 6")

    # normalised frequency keeps the columns of one scale
    reference = math.sqrt(freq[used][0] * freq[used][-1])
    s = 1j * freq[used] / reference
    h = response[used]
    columns = np.column_stack([h, h * s, h * s * s])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([np.ones(h.size), np.zeros(h.size)])
    (b0, b1, b2), *_ = np.linalg.lstsq(matrix, target, rcond=None)

    if not b0 > 0:
        raise FitError(f"two_pole: DC gain {1 / b0 if b0 else math.inf:.4g} is not positive")
    if not (b1 > 0 and b2 > 0):
        raise FitError("two_pole: the fitted denominator has a right-half-plane pole")
    discriminant = b1 * b1 - 4 * b0 * b2
    if discriminant < 0:
        raise FitError("two_pole: the fitted poles are complex")
    roots = sorted([(b1 - math.sqrt(discriminant)) / (2 * b2),
                    (b1 + math.sqrt(discriminant)) / (2 * b2)])
    return 1 / b0, roots[0] * reference, roots[1] * reference


def two_pole_response(freq, a0, f1, f2):
    s = 1j * np.asarray(freq, dtype=float)
    return a0 / ((1 + s / f1) * (1 + s / f2))


# ---------------------------------------------------------------------------
# Output capacitance
# ---------------------------------------------------------------------------

def output_capacitance(gbw_a, load_a, gbw_b, load_b):
    """Transconductance and output capacitance from the gain-bandwidth
    product (Hz) at two known loads (F): gbw = gm / (2 pi (load + cout))."""
    finite("output_capacitance", gbw_a, load_a, gbw_b, load_b)
    if not (gbw_a > 0 and gbw_b > 0 and load_a > 0 and load_b > load_a):
        raise FitError("output_capacitance: needs positive products and load_b > load_a")
    step = 1 / gbw_b - 1 / gbw_a
    if not step > 0:
        raise FitError("output_capacitance: the product does not fall with the load")
    gm = 2 * math.pi * (load_b - load_a) / step
    cout = gm / (2 * math.pi * gbw_a) - load_a
    if cout < 0:
        raise FitError(f"output_capacitance: negative output capacitance {cout:.3g} F")
    return gm, cout


# ---------------------------------------------------------------------------
# Step transitions
# ---------------------------------------------------------------------------

def crossing(time, signal, level, rising):
    beyond = signal >= level if rising else signal <= level
    index = np.flatnonzero(beyond)
    if index.size == 0 or index[0] == 0:
        return None
    i = index[0]
    fraction = (level - signal[i - 1]) / (signal[i] - signal[i - 1])
    return time[i - 1] + fraction * (time[i] - time[i - 1])


def transition(time, signal, start, stop, low=0.2, high=0.8, least=0.05):
    """Initial and final level of a step between start and stop, and the
    time from its low to its high fraction. The final level is the mean of
    the last 10% of the window; a step under least (V) is an error."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    finite("transition", time, signal)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 20:
        raise FitError(f"transition: {inside.sum()} samples from {start:g} to {stop:g} s")
    tail = inside & (time >= stop - 0.1 * (stop - start))
    before = np.flatnonzero(time <= start)
    if before.size == 0:
        raise FitError(f"transition: no sample before the step at {start:g} s")
    initial = signal[before[-1]]
    final = signal[tail].mean()
    size = final - initial
    if abs(size) < least:
        raise FitError(f"transition: step of {size * 1e3:.3g} mV at {start:g} s, "
                       f"less than {least * 1e3:.3g} mV")
    rising = size > 0
    window_time = time[inside]
    window_signal = signal[inside]
    t_low = crossing(window_time, window_signal, initial + low * size, rising)
    t_high = crossing(window_time, window_signal, initial + high * size, rising)
    if t_low is None or t_high is None or not t_high > t_low:
        raise FitError(f"transition: the step at {start:g} s does not pass "
                       f"{low:.0%} and {high:.0%} in order")
    return initial, final, t_high - t_low


# ---------------------------------------------------------------------------
# Common-mode error against swing
# ---------------------------------------------------------------------------

def swing_error(vod, error, limit):
    """Least-squares e0 and k2 of error = e0 + k2 vod^2 over |vod| <= limit,
    and the rms residual."""
    vod = np.asarray(vod, dtype=float)
    error = np.asarray(error, dtype=float)
    finite("swing_error", vod, error)
    if vod.shape != error.shape:
        raise FitError("swing_error: swing and error differ in shape")
    used = np.abs(vod) <= limit
    if used.sum() < 10:
        raise FitError(f"swing_error: {used.sum()} points within {limit:g} V, needs 10")
    if np.ptp(vod[used]) < limit:
        raise FitError(f"swing_error: the sweep spans {np.ptp(vod[used]):.3g} V, "
                       f"less than {limit:g} V")
    columns = np.column_stack([np.ones(used.sum()), vod[used] ** 2])
    (e0, k2), *_ = np.linalg.lstsq(columns, error[used], rcond=None)
    residual = error[used] - columns @ np.array([e0, k2])
    return e0, k2, math.sqrt(np.mean(residual ** 2))


# ---------------------------------------------------------------------------
# Calibration steps
# ---------------------------------------------------------------------------

# the highest pole, as a multiple of the crossover, that a margin fit may place
HIGHEST_POLE = 1000.0


def pole_for_margin(crossover, pole, margin_model, margin_target, low=1.0, high=HIGHEST_POLE):
    """Moves a pole so that the phase it takes at the crossover changes by
    the margin error; the result stays within low and high times the
    crossover."""
    lag = math.degrees(math.atan(crossover / pole)) + margin_model - margin_target
    lag = min(max(lag, math.degrees(math.atan(1 / high))), math.degrees(math.atan(1 / low)))
    return crossover / math.tan(math.radians(lag))


def input_capacitance(cin, fixed, crossover_model, crossover_target):
    """Input capacitance that moves the loop crossover by the ratio given,
    with the feedback factor taken as Cf / (fixed + cin)."""
    return max((cin + fixed) * crossover_model / crossover_target - fixed, 0.0)


class Secant:
    """Secant steps in log space. Each error is the model's figure over the
    target, less one; the first step takes the figure to vary as the
    inverse of the parameter, as a slew time does with its current."""

    first = -1.0

    def __init__(self):
        self.last = {}

    def step(self, name, value, error):
        if not error > -1:
            raise FitError(f"{name}: error {error:g} leaves no positive figure")
        point = (math.log(value), math.log(1 + error))
        slope = self.first
        if name in self.last and point[0] != self.last[name][0]:
            measured = (point[1] - self.last[name][1]) / (point[0] - self.last[name][0])
            if measured * self.first > 0:
                slope = math.copysign(min(max(abs(measured), 0.1 * abs(self.first)),
                                          3 * abs(self.first)), self.first)
        self.last[name] = point
        return math.exp(point[0] - point[1] / slope)
