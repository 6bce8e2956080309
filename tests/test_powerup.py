# ---------------------------------------------------------------------------
# test_powerup.py         tests of powerup.py on exponential recoveries
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

NAMES = ["time", "v(outp)", "v(outn)"]
T0 = 1e-6
BAND = 0.01
TIME = np.linspace(0.0, 20e-6, 10001)


def recovery(tau_cm, tau_differential, start=0.5, offset=0.0):
    since = np.clip(TIME - T0, 0.0, None)
    cm = np.where(TIME < T0, 0.0, 1.65 * (1 - np.exp(-since / tau_cm)))
    differential = np.where(TIME < T0, 0.0, start * np.exp(-since / tau_differential)) + offset
    return [TIME, cm + differential / 2, cm - differential / 2]


@pytest.mark.parametrize("tau_cm, tau_differential, start, expected", [
    (1e-6, 0.5e-6, 0.5, 1e-6 * math.log(1.65 / BAND)),     # cm slower
    (0.3e-6, 1e-6, -0.5, 1e-6 * math.log(0.5 / BAND)),     # vod slower
])
def test_both_orders(measure, tau_cm, tau_differential, start, expected):
    result = measure("powerup", NAMES, recovery(tau_cm, tau_differential, start), "--start", T0)
    assert result.code == 0, result.stderr
    assert result.figures["t_up_us"] == pytest.approx(expected * 1e6, rel=0.01)


def test_band_option(measure):
    result = measure("powerup", NAMES, recovery(1e-6, 0.5e-6), "--start", T0, "--band", 0.02)
    assert result.figures["t_up_us"] == pytest.approx(math.log(1.65 / 0.02), rel=0.01)


def test_differential_offset_fails(measure, failed):
    failed(measure("powerup", NAMES, recovery(1e-6, 0.5e-6, offset=0.05), "--start", T0),
           "did not settle")


def test_ringing_fails(measure, failed):
    data = recovery(1e-6, 0.5e-6)
    data[1] = data[1] + 0.02 * np.sin(2 * np.pi * TIME / 0.2e-6)
    failed(measure("powerup", NAMES, data, "--start", T0), "did not settle")


def test_start_outside_run_fails(measure, failed):
    failed(measure("powerup", NAMES, recovery(1e-6, 0.5e-6), "--start", 25e-6))


def test_signoff_dir(run, wrdata, tmp_path):
    wrdata(tmp_path / "powerup.txt", NAMES, recovery(1e-6, 0.5e-6))
    result = run("powerup", "powerup.txt", "--start", T0, signoff_dir=tmp_path)
    assert result.code == 0, result.stderr
    assert result.figures["t_up_us"] == pytest.approx(math.log(1.65 / BAND), rel=0.01)


def test_reader_cases(run, failed, bad_case):
    path, words = bad_case
    failed(run("powerup", path), words)


def test_missing_file(run, failed, tmp_path):
    failed(run("powerup", tmp_path / "absent.txt"), "cannot read")
    failed(run("powerup", "absent.txt", signoff_dir=tmp_path), str(tmp_path))
