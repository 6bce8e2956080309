# ---------------------------------------------------------------------------
# test_powerup.py         tests of powerup.py on exponential recoveries
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

NAMES = ["time", "v(outp)", "v(outn)", "v(vcm)"]
T0 = 1e-6
BAND = 0.01
TIME = np.linspace(0.0, 20e-6, 10001)


# vcm ramps with the supply up to T0, cm then relaxes to final
def recovery(tau_cm, tau_differential, start=0.5, offset=0.0, final=1.65, vcm=1.65):
    since = np.clip(TIME - T0, 0.0, None)
    cm = np.where(TIME < T0, 0.0, final * (1 - np.exp(-since / tau_cm)))
    differential = np.where(TIME < T0, 0.0, start * np.exp(-since / tau_differential)) + offset
    return [TIME, cm + differential / 2, cm - differential / 2, vcm * np.clip(TIME / T0, 0.0, 1.0)]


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


def test_latched_fails(measure, failed):
    # both outputs at 3.1 V with vcm at 1.65 V
    result = measure("powerup", NAMES, recovery(1e-6, 0.5e-6, final=3.1), "--start", T0)
    failed(result, "output common mode ends at 3.1 V")
    assert "from vcm (1.65 V)" in result.stderr


@pytest.mark.parametrize("offset, passes", [
    (0.015, True), (-0.015, True), (0.025, False), (-0.025, False),
])
def test_cm_error_limit(measure, failed, offset, passes):
    # vcm away from 1.65 V, so that the script must read it
    data = recovery(1e-6, 0.5e-6, final=1.5 + offset, vcm=1.5)
    result = measure("powerup", NAMES, data, "--start", T0)
    if passes:
        assert result.code == 0, result.stderr
        assert result.figures["t_up_us"] == pytest.approx(math.log((1.5 + offset) / BAND), rel=0.01)
    else:
        failed(result, "more than --cm-error 20 mV")


def test_cm_error_option(measure, failed):
    data = recovery(1e-6, 0.5e-6, final=1.65 + 0.025)
    assert measure("powerup", NAMES, data, "--start", T0, "--cm-error", 0.03).code == 0
    failed(measure("powerup", NAMES, data, "--start", T0), "from vcm")


@pytest.mark.parametrize("name", NAMES[1:])
def test_missing_column_fails(measure, failed, name):
    keep = [index for index in range(4) if NAMES[index] != name]
    data = recovery(1e-6, 0.5e-6)
    names = [NAMES[index] for index in keep] + ["v(spare)"]
    result = measure("powerup", names, [data[index] for index in keep] + [0 * TIME], "--start", T0)
    failed(result, f"no column '{name}'")


def test_columns_by_name(measure):
    data = recovery(1e-6, 0.5e-6)
    order = [0, 3, 2, 1]
    result = measure("powerup", [NAMES[index] for index in order],
                     [data[index] for index in order], "--start", T0)
    assert result.code == 0, result.stderr
    assert result.figures["t_up_us"] == pytest.approx(math.log(1.65 / BAND), rel=0.01)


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
