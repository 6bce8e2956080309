# ---------------------------------------------------------------------------
# test_settle.py          tests of settle.py on synthetic rail releases
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

NAMES = ["time", "v(outp)", "v(outn)", "v(vbn)", "v(vbp)", "v(vbt)",
         "i(vcascp)", "i(vcascn)"]
VDD = 3.3
VCM = 1.65
BAND = 0.01
T1, T2, T3, END = 10e-9, 200e-9, 210e-9, 400e-9
TIME = np.linspace(0.0, END, 8001)
OPTIONS = ["--gnd-release", T1, "--vdd-hold", T2, "--vdd-release", T3]


def exponential(tau):
    return lambda x: np.exp(-x / tau)


def slew_then_exponential(rate, size, tau):
    corner = (VCM - size) / rate
    return lambda x: np.where(x < corner, 1 - rate * x / VCM,
                              size / VCM * np.exp(-(x - corner) / tau))


# cm relaxes from each rail along shape(x), x the time since release
def rails(gnd_shape, vdd_shape):
    cm = np.where(TIME < T1, 0.0, VCM - VCM * gnd_shape(TIME - T1))
    cm = np.where(TIME > T2 + 0.5e-9, VDD, cm)
    cm = np.where(TIME >= T3, VCM + (VDD - VCM) * vdd_shape(TIME - T3), cm)
    return cm


def bump(centre, height):
    return height * np.exp(-((TIME - centre) / 3e-9) ** 2)


def columns(cm, vbn=0.0, vbp=0.0, vbt=0.0, cascode=None):
    # a large differential swing that cm must not see
    differential = 0.4 * np.sin(2 * np.pi * TIME / 50e-9)
    result = [TIME, cm + differential / 2, cm - differential / 2,
              0.8 + vbn + 0 * TIME, 2.4 + vbp + 0 * TIME, 1.2 + vbt + 0 * TIME]
    if cascode is not None:
        result += list(cascode)
    return result


def settle(measure, data, *options):
    names = NAMES[:len(data)]
    return measure("settle", names, data, *OPTIONS, *options)


@pytest.mark.parametrize("tau_gnd, tau_vdd", [(10e-9, 4e-9), (4e-9, 10e-9)])
def test_exponential_both_orders(measure, tau_gnd, tau_vdd):
    result = settle(measure, columns(rails(exponential(tau_gnd), exponential(tau_vdd))))
    assert result.code == 0, result.stderr
    assert result.figures["t_gnd_ns"] == pytest.approx(tau_gnd * math.log(VCM / BAND) * 1e9, rel=0.01)
    assert result.figures["t_vdd_ns"] == pytest.approx(tau_vdd * math.log((VDD - VCM) / BAND) * 1e9, rel=0.01)
    assert "icasc_min_gnd_ua" not in result.figures


@pytest.mark.parametrize("slow", ["gnd", "vdd"])
def test_slew_then_exponential(measure, slow):
    rate, size = 0.1e9, 0.5
    slow_shape = slew_then_exponential(rate, size, 8e-9)
    fast_shape = slew_then_exponential(rate, size, 2e-9)
    if slow == "gnd":
        cm = rails(slow_shape, fast_shape)
    else:
        cm = rails(fast_shape, slow_shape)
    corner = (VCM - size) / rate
    expected = {"gnd": 0.0, "vdd": 0.0}
    for rail in expected:
        tau = 8e-9 if rail == slow else 2e-9
        expected[rail] = (corner + tau * math.log(size / BAND)) * 1e9
    result = settle(measure, columns(cm))
    assert result.code == 0, result.stderr
    assert result.figures["t_gnd_ns"] == pytest.approx(expected["gnd"], rel=0.01)
    assert result.figures["t_vdd_ns"] == pytest.approx(expected["vdd"], rel=0.01)


def test_band_option(measure):
    result = settle(measure, columns(rails(exponential(10e-9), exponential(4e-9))), "--band", 0.001)
    assert result.figures["t_gnd_ns"] == pytest.approx(10 * math.log(VCM / 0.001), rel=0.01)


def test_never_leaves_band(measure):
    result = settle(measure, columns(VCM + 0 * TIME))
    assert result.code == 0, result.stderr
    assert result.figures["t_gnd_ns"] == 0.0
    assert result.figures["t_vdd_ns"] == 0.0


def test_kicks_and_cascode_currents(measure):
    cm = rails(exponential(5e-9), exponential(5e-9))
    gnd_peak, vdd_peak = T1 + 20e-9, T3 + 20e-9
    vbn = bump(gnd_peak, 0.030) + bump(vdd_peak, -0.012)
    vbp = bump(gnd_peak, 0.005) + bump(vdd_peak, 0.040)
    vbt = bump(gnd_peak, -0.020) + bump(vdd_peak, 0.007)
    cascode_p = -40e-6 + bump(gnd_peak, -25e-6) + bump(vdd_peak, 10e-6)
    cascode_n = -42e-6 + bump(vdd_peak, -30e-6)
    result = settle(measure, columns(cm, vbn, vbp, vbt, (cascode_p, cascode_n)))
    assert result.code == 0, result.stderr
    expected = {"vbn_kick_gnd_mv": 30, "vbn_kick_vdd_mv": 12,
                "vbp_kick_gnd_mv": 5, "vbp_kick_vdd_mv": 40,
                "vbt_kick_gnd_mv": 20, "vbt_kick_vdd_mv": 7,
                "icasc_min_gnd_ua": -65, "icasc_min_vdd_ua": -72}
    for name, value in expected.items():
        assert result.figures[name] == pytest.approx(value, rel=0.01), name
    assert len(result.figures) == 10


@pytest.mark.parametrize("rail", ["gnd", "vdd"])
def test_not_settled_fails(measure, failed, rail):
    cm = rails(exponential(5e-9), exponential(5e-9))
    ringing = VCM + 0.05 * np.sin(2 * np.pi * TIME / 20e-9)
    inside = (TIME >= T1) & (TIME <= T2) if rail == "gnd" else TIME >= T3
    cm = np.where(inside, ringing, cm)
    failed(settle(measure, columns(cm)), f"{rail} window not settled")


@pytest.mark.parametrize("edges", [
    [T2, T2, T3],              # T1 = T2
    [T2 + 1e-9, T2, T3],       # T1 > T2
    [T1, T3, T3],              # T2 = T3
    [T1, T2, END],             # T3 at the end
    [T1, T1 + 0.5e-9, T3],     # gnd window of 11 samples
])
def test_bad_edges_fail(measure, failed, edges):
    data = columns(rails(exponential(5e-9), exponential(5e-9)))
    result = measure("settle", NAMES[:6], data, "--gnd-release", edges[0],
                     "--vdd-hold", edges[1], "--vdd-release", edges[2])
    failed(result)


def test_seven_columns_fail(measure, failed):
    data = columns(rails(exponential(5e-9), exponential(5e-9))) + [0 * TIME]
    failed(settle(measure, data), "icasc_p")


def test_reader_cases(run, failed, bad_case):
    path, words = bad_case
    failed(run("settle", path, *OPTIONS), words)


def test_missing_file(run, failed, tmp_path):
    failed(run("settle", tmp_path / "absent.txt", *OPTIONS), "cannot read")
