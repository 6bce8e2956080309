# ---------------------------------------------------------------------------
# test_thd.py             tests of thd.py on synthetic tones
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

NAMES = ["time", "v(outp)", "v(outn)"]
F0 = 1e6
AMPLITUDE = 0.5


def tone(second_dbc=-50.0, third_dbc=-60.0, per_period=256, periods=6):
    time = np.arange(periods * per_period + 1) / (per_period * F0)
    angle = 2 * np.pi * F0 * time
    differential = AMPLITUDE * (np.sin(angle)
                                + 10 ** (second_dbc / 20) * np.sin(2 * angle + 0.3)
                                + 10 ** (third_dbc / 20) * np.sin(3 * angle + 1.1))
    # even-order common mode that the differential must reject
    cm = 1.65 + 0.05 * np.sin(2 * angle)
    return [time, cm + differential / 2, cm - differential / 2]


def test_second_and_third(measure):
    result = measure("thd", NAMES, tone(), "--f0", F0)
    assert result.code == 0, result.stderr
    expected = 10 * math.log10(10 ** -5 + 10 ** -6)
    assert result.figures["thd_dbc"] == pytest.approx(expected, abs=0.1)
    assert result.figures["fund_vpp"] == pytest.approx(2 * AMPLITUDE, rel=1e-3)


def test_harmonics_option(measure):
    result = measure("thd", NAMES, tone(), "--f0", F0, "--harmonics", 2)
    assert result.figures["thd_dbc"] == pytest.approx(-50.0, abs=0.1)


def test_cycles_option(measure):
    result = measure("thd", NAMES, tone(), "--f0", F0, "--cycles", 5)
    assert result.figures["thd_dbc"] == pytest.approx(-49.59, abs=0.1)


def test_pure_sine(measure):
    result = measure("thd", NAMES, tone(-400, -400), "--f0", F0)
    assert result.code == 0, result.stderr
    assert result.figures["thd_dbc"] < -100


def test_wrong_f0_reads_differently(measure):
    result = measure("thd", NAMES, tone(), "--f0", 1.1 * F0)
    assert result.code == 0, result.stderr
    assert abs(result.figures["thd_dbc"] + 49.59) > 3
    assert "whole number of periods" in result.stderr


def test_few_samples_per_period_fails(measure, failed):
    failed(measure("thd", NAMES, tone(per_period=32), "--f0", F0), "samples per period")


def test_non_uniform_step_fails(measure, failed):
    data = tone()
    data[0] = data[0] + np.random.default_rng(1).uniform(0, 0.05, data[0].size) / (256 * F0)
    failed(measure("thd", NAMES, data, "--f0", F0), "not uniform")


def test_short_record_fails(measure, failed):
    failed(measure("thd", NAMES, tone(periods=3), "--f0", F0), "shorter than 4 periods")


def test_small_fundamental_fails(measure, failed):
    data = tone()
    middle = 0.5 * (data[1] + data[2])
    data[1] = middle + 0.2e-3 * np.sin(2 * np.pi * F0 * data[0])
    data[2] = middle
    failed(measure("thd", NAMES, data, "--f0", F0), "under 1 mV")


def test_reader_cases(run, failed, bad_case):
    path, words = bad_case
    failed(run("thd", path, "--f0", F0), words)


def test_missing_file(run, failed, tmp_path):
    failed(run("thd", tmp_path / "absent.txt", "--f0", F0), "cannot read")
