# ---------------------------------------------------------------------------
# test_step.py            tests of step.py on synthetic step responses
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

NAMES = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
RISE, FALL, END = 100e-9, 2100e-9, 4100e-9
TIME = np.linspace(0.0, END, 41001)
STEP = 0.4
OUTPUT = 2 * STEP
OPTIONS = ["--rise", RISE, "--fall", FALL]


def first_order(tau):
    return lambda x: np.exp(-x / tau)


def two_poles(fast, slow, share):
    return lambda x: (1 - share) * np.exp(-x / fast) + share * np.exp(-x / slow)


# time at which a decreasing shape last leaves fraction, by bisection
def crossing(shape, fraction):
    low, high = 0.0, 1e-6
    for _ in range(200):
        middle = 0.5 * (low + high)
        if shape(middle) > fraction:
            low = middle
        else:
            high = middle
    return low


# the output difference goes up by size along rise_shape, then back down,
# after an input step of source_step from source_low
def record(rise_shape, fall_shape, size=OUTPUT, offset=0.003, end=END, source_step=STEP,
           source_low=0.0):
    time = TIME[TIME <= end]
    since_rise = np.clip(time - RISE, 0.0, None)
    since_fall = np.clip(time - FALL, 0.0, None)
    high = offset + size * (1 - rise_shape(since_rise))
    differential = np.where(time < RISE, offset, high)
    differential = np.where(time >= FALL,
                            high - size * (1 - fall_shape(since_fall)), differential)
    source = source_low + np.where((time >= RISE) & (time < FALL), source_step, 0.0)
    cm = 1.65 + 0.02 * np.exp(-since_rise / 30e-9) * (time >= RISE)
    return [time, 1.2 + source / 2, 1.2 - source / 2, cm + differential / 2, cm - differential / 2]


def step(measure, data, *options):
    return measure("step", NAMES, data, *OPTIONS, *options)


@pytest.mark.parametrize("tau_rise, tau_fall", [(6e-9, 15e-9), (15e-9, 6e-9)])
def test_first_order(measure, tau_rise, tau_fall):
    result = step(measure, record(first_order(tau_rise), first_order(tau_fall)))
    assert result.code == 0, result.stderr
    for prefix, tau in (("t_", tau_rise), ("t_fall_", tau_fall)):
        assert result.figures[f"{prefix}1pct_ns"] == pytest.approx(tau * math.log(100) * 1e9,
                                                                   rel=0.01)
        assert result.figures[f"{prefix}01pct_ns"] == pytest.approx(tau * math.log(1000) * 1e9,
                                                                    rel=0.01)
    assert result.figures["t_settle_ns"] == pytest.approx(
        max(tau_rise, tau_fall) * math.log(1000) * 1e9, rel=0.01)
    assert result.figures["input_step_v"] == pytest.approx(STEP, abs=1e-9)
    assert result.figures["final_v"] == pytest.approx(0.803, abs=1e-6)
    assert result.figures["step_v"] == pytest.approx(OUTPUT, abs=1e-6)
    assert result.figures["fall_step_v"] == pytest.approx(-OUTPUT, abs=1e-6)


def test_two_time_constants(measure):
    # a 2% tail of 100 ns sets both settling times of the rise
    rise = two_poles(5e-9, 100e-9, 0.02)
    fall = two_poles(4e-9, 50e-9, 0.005)
    result = step(measure, record(rise, fall))
    assert result.code == 0, result.stderr
    assert result.figures["t_1pct_ns"] == pytest.approx(crossing(rise, 0.01) * 1e9, rel=0.01)
    assert result.figures["t_01pct_ns"] == pytest.approx(crossing(rise, 0.001) * 1e9, rel=0.01)
    assert result.figures["t_fall_1pct_ns"] == pytest.approx(crossing(fall, 0.01) * 1e9, rel=0.01)
    assert result.figures["t_fall_01pct_ns"] == pytest.approx(crossing(fall, 0.001) * 1e9, rel=0.01)
    # 100 ln 2 and 100 ln 20, and 20.0 ns and 80.5 ns for the fall
    assert result.figures["t_1pct_ns"] == pytest.approx(69.3, rel=0.01)
    assert result.figures["t_01pct_ns"] == pytest.approx(299.6, rel=0.01)
    assert result.figures["t_fall_1pct_ns"] == pytest.approx(20.0, rel=0.01)
    assert result.figures["t_fall_01pct_ns"] == pytest.approx(80.5, rel=0.01)
    assert result.figures["t_settle_ns"] == result.figures["t_01pct_ns"]


def test_ringing_step(measure):
    # underdamped: the last exit is on a peak, not on the envelope's first entry
    tau, period = 10e-9, 20e-9
    shape = lambda x: np.exp(-x / tau) * np.cos(2 * np.pi * x / period)  # noqa: E731
    result = step(measure, record(shape, first_order(5e-9)))
    assert result.code == 0, result.stderr
    peaks = np.arange(0, 200) * period / 2
    last = peaks[np.exp(-peaks / tau) > 0.01].max()
    assert last < result.figures["t_1pct_ns"] * 1e-9 < last + period / 2


@pytest.mark.parametrize("size, words", [
    (0.6, "rise step of outp - outn is 0.6 V"),        # gain 1.5
    (0.0, "rise step of outp - outn is 0 V"),          # dead
    (0.84, "more than --tolerance 0.02"),              # gain 2.1
])
def test_wrong_step_fails(measure, failed, size, words):
    failed(step(measure, record(first_order(6e-9), first_order(6e-9), size=size)), words)


def test_full_scale_step(measure):
    # -0.4 V to +0.4 V in, -0.8 V to +0.8 V out: the input step is read from the record
    data = record(first_order(6e-9), first_order(12e-9), size=1.6, offset=-0.8,
                  source_step=0.8, source_low=-0.4)
    result = step(measure, data)
    assert result.code == 0, result.stderr
    assert result.figures["input_step_v"] == pytest.approx(0.8, abs=1e-9)
    assert result.figures["step_v"] == pytest.approx(1.6, abs=1e-6)
    assert result.figures["t_01pct_ns"] == pytest.approx(6 * math.log(1000), rel=0.01)
    assert result.figures["t_settle_ns"] == pytest.approx(12 * math.log(1000), rel=0.01)


def test_output_against_input_step(measure, failed):
    # an output sized for a 0.4 V input step after a 0.8 V one is a gain of 1
    data = record(first_order(6e-9), first_order(6e-9), source_step=0.8, source_low=-0.4)
    failed(step(measure, data), "gain 2 x input step 0.8 V")


def test_flat_input_fails(measure, failed):
    data = record(first_order(6e-9), first_order(6e-9), source_step=0.0)
    failed(step(measure, data), "not a step up and back down")


def test_tolerance_option(measure, failed):
    data = record(first_order(6e-9), first_order(6e-9), size=0.79)
    assert step(measure, data).code == 0
    failed(step(measure, data, "--tolerance", 0.01), "more than --tolerance 0.01")


def test_latched_fails(measure, failed):
    # the output difference stuck at 3 V throughout
    data = record(first_order(6e-9), first_order(6e-9), size=0.0, offset=3.0)
    failed(step(measure, data), "rise step")


def test_no_return_fails(measure, failed):
    data = record(first_order(6e-9), lambda x: 1 + 0 * x)
    failed(step(measure, data), "fall step of outp - outn is 0 V")


def test_short_record_fails(measure, failed):
    failed(step(measure, record(first_order(6e-9), first_order(6e-9), end=2000e-9)),
           "before the falling edge")


def test_unsettled_tail_fails(measure, failed):
    # 200 ns after the fall a 200 ns tail still moves by more than 0.8 mV
    data = record(first_order(6e-9), two_poles(5e-9, 200e-9, 0.05), end=FALL + 200e-9)
    failed(step(measure, data), "fall window not settled")


@pytest.mark.parametrize("edges", [
    [FALL, RISE],
    [RISE, RISE],
    [0.0, FALL],
    [RISE, RISE + 1e-9],
])
def test_bad_edges_fail(measure, failed, edges):
    data = record(first_order(6e-9), first_order(6e-9))
    failed(measure("step", NAMES, data, "--rise", edges[0], "--fall", edges[1]))


@pytest.mark.parametrize("name", ["v(inp)", "v(inn)", "v(outp)", "v(outn)"])
def test_missing_column_fails(measure, failed, name):
    # the column is renamed, so that the record keeps its five columns
    names = [other if other != name else "v(spare)" for other in NAMES]
    data = record(first_order(6e-9), first_order(6e-9))
    failed(measure("step", names, data, *OPTIONS), f"no column '{name}'")


def test_four_columns_fail(measure, failed):
    data = record(first_order(6e-9), first_order(6e-9))
    failed(measure("step", NAMES[:4], data[:4], *OPTIONS), "needs at least 5")


def test_reader_cases(run, failed, bad_case):
    path, words = bad_case
    failed(run("step", path, *OPTIONS), words)


def test_missing_file(run, failed, tmp_path):
    failed(run("step", tmp_path / "absent.txt", *OPTIONS), "cannot read")


def test_signoff_dir(run, wrdata, tmp_path):
    wrdata(tmp_path / "step.txt", NAMES, record(first_order(6e-9), first_order(6e-9)))
    result = run("step", "step.txt", *OPTIONS, signoff_dir=tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures["t_1pct_ns"] == pytest.approx(6 * math.log(100), rel=0.01)
