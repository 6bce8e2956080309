# ---------------------------------------------------------------------------
# test_settle.py          tests of settle.py on synthetic rail releases
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

LINES = ["vbn", "vbp", "vbt", "vbi", "vbpc", "vbnc"]
NAMES = (["time", "v(outp)", "v(outn)", "v(vcm)", "v(vdd)"]
         + [f"v(xdut.{line})" for line in LINES] + ["icasc_p", "icasc_n"])
BASE = {"vbn": 1.18, "vbp": 2.10, "vbt": 0.82, "vbi": 2.36, "vbpc": 1.61, "vbnc": 1.54}
VDD = 3.3
VCM = 1.65
BAND = 0.01
T1, T2, T3, END = 20e-9, 220e-9, 260e-9, 460e-9
TIME = np.linspace(0.0, END, 9201)
OPTIONS = ["--gnd-release", T1, "--vdd-hold", T2, "--vdd-release", T3]
GND_HOLD = TIME <= T1
VDD_HOLD = (TIME > T2 + 0.5e-9) & (TIME <= T3)


def exponential(tau):
    return lambda x: np.exp(-x / tau)


def slew_then_exponential(rate, size, tau):
    corner = (VCM - size) / rate
    return lambda x: np.where(x < corner, 1 - rate * x / VCM,
                              size / VCM * np.exp(-(x - corner) / tau))


# cm relaxes from each rail along shape(x), x the time since release
def rails(gnd_shape, vdd_shape, vdd=VDD, final=VCM):
    cm = np.where(TIME < T1, 0.0, final - final * gnd_shape(TIME - T1))
    cm = np.where(TIME > T2 + 0.5e-9, vdd, cm)
    cm = np.where(TIME >= T3, final + (vdd - final) * vdd_shape(TIME - T3), cm)
    return cm


def after_release(rail):
    return (TIME > T1) & (TIME <= T2) if rail == "gnd" else TIME > T3


def bump(centre, height):
    return height * np.exp(-((TIME - centre) / 3e-9) ** 2)


# a step of height at each release that decays with tau, zero at the end
def decay(gnd_height, vdd_height, tau=4e-9):
    after_gnd = (TIME >= T1) & (TIME < T3)
    result = np.where(after_gnd, gnd_height * np.exp(-(TIME - T1) / tau), 0.0)
    result = np.where(TIME < T1, gnd_height, result)
    result = np.where(TIME >= T3, vdd_height * np.exp(-(TIME - T3) / tau), result)
    return result


def columns(cm, lines=None, cascode=None, vdd=VDD, vcm=VCM, held=(0.0, 0.0, 0.0, 0.0),
            differential=None):
    # a large differential swing early in each window that cm must not see
    if differential is None:
        differential = 0 * TIME
        for release in (T1, T3):
            early = (TIME >= release) & (TIME < release + 100e-9)
            differential = np.where(early, 0.4 * np.sin(2 * np.pi * (TIME - release) / 50e-9),
                                    differential)
    gnd_p, gnd_n, vdd_p, vdd_n = held
    outp = cm + differential / 2 + np.where(GND_HOLD, gnd_p, 0.0) - np.where(VDD_HOLD, vdd_p, 0.0)
    outn = cm - differential / 2 + np.where(GND_HOLD, gnd_n, 0.0) - np.where(VDD_HOLD, vdd_n, 0.0)
    lines = lines or {}
    result = [TIME, outp, outn, vcm + 0 * TIME, vdd + 0 * TIME]
    result += [BASE[line] + lines.get(line, 0.0) + 0 * TIME for line in LINES]
    if cascode is not None:
        result += list(cascode)
    return result


def settle(measure, data, *options):
    names = NAMES[:len(data)]
    return measure("settle", names, data, *OPTIONS, *options)


def plain():
    return columns(rails(exponential(5e-9), exponential(5e-9)))


@pytest.mark.parametrize("tau_gnd, tau_vdd", [(10e-9, 4e-9), (4e-9, 10e-9)])
def test_exponential_both_orders(measure, tau_gnd, tau_vdd):
    result = settle(measure, columns(rails(exponential(tau_gnd), exponential(tau_vdd))))
    assert result.code == 0, result.stderr
    assert result.figures["t_gnd_ns"] == pytest.approx(tau_gnd * math.log(VCM / BAND) * 1e9, rel=0.01)
    assert result.figures["t_vdd_ns"] == pytest.approx(tau_vdd * math.log((VDD - VCM) / BAND) * 1e9, rel=0.01)
    assert "icasc_min_gnd_ua" not in result.figures
    assert "lines_gnd_mv" not in result.figures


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


def test_never_leaves_band(measure, failed):
    # no hold at all, so the held limit is lifted
    data = columns(VCM + 0 * TIME)
    failed(settle(measure, data), "gnd hold leaves an output 1.65e+03 mV")
    result = settle(measure, data, "--held", 2)
    assert result.code == 0, result.stderr
    assert result.figures["held_gnd_mv"] == pytest.approx(1650, rel=1e-6)
    assert result.figures["held_vdd_mv"] == pytest.approx(1650, rel=1e-6)
    assert result.figures["t_gnd_ns"] == 0.0
    assert result.figures["t_vdd_ns"] == 0.0


def test_kicks_and_cascode_currents(measure):
    cm = rails(exponential(5e-9), exponential(5e-9))
    gnd_peak, vdd_peak = T1 + 20e-9, T3 + 20e-9
    heights = {"vbn": (0.030, -0.012), "vbp": (0.005, 0.040), "vbt": (-0.020, 0.007),
               "vbi": (0.011, -0.003), "vbpc": (-0.060, 0.090), "vbnc": (0.150, -0.025)}
    lines = {line: bump(gnd_peak, gnd) + bump(vdd_peak, vdd) for line, (gnd, vdd) in heights.items()}
    cascode_p = -40e-6 + bump(gnd_peak, -25e-6) + bump(vdd_peak, 10e-6)
    cascode_n = -42e-6 + bump(vdd_peak, -30e-6)
    result = settle(measure, columns(cm, lines, (cascode_p, cascode_n)))
    assert result.code == 0, result.stderr
    for line, (gnd, vdd) in heights.items():
        assert result.figures[f"{line}_kick_gnd_mv"] == pytest.approx(abs(gnd) * 1e3, rel=0.01), line
        assert result.figures[f"{line}_kick_vdd_mv"] == pytest.approx(abs(vdd) * 1e3, rel=0.01), line
    assert result.figures["icasc_min_gnd_ua"] == pytest.approx(-65, rel=0.01)
    assert result.figures["icasc_min_vdd_ua"] == pytest.approx(-72, rel=0.01)
    assert len(result.figures) == 2 + 2 + 12 + 12 + 2


# heights in mV at each release, of both signs and all different
STEPS = {"vbn": (20, -8), "vbp": (-5, 30), "vbt": (3, -12),
         "vbi": (-7, 2), "vbpc": (40, -60), "vbnc": (-90, 15)}


def test_deviation_at_12_ns(measure):
    lines = {line: decay(gnd * 1e-3, vdd * 1e-3) for line, (gnd, vdd) in STEPS.items()}
    result = settle(measure, columns(rails(exponential(5e-9), exponential(5e-9)), lines))
    assert result.code == 0, result.stderr
    for line, (gnd, vdd) in STEPS.items():
        assert result.figures[f"dev_{line}_gnd_mv"] == pytest.approx(gnd * math.exp(-3), rel=1e-3), line
        assert result.figures[f"dev_{line}_vdd_mv"] == pytest.approx(vdd * math.exp(-3), rel=1e-3), line
        # the step itself is the peak
        assert result.figures[f"{line}_kick_gnd_mv"] == pytest.approx(abs(gnd), rel=0.02), line
        assert result.figures[f"{line}_kick_vdd_mv"] == pytest.approx(abs(vdd), rel=0.02), line
    assert result.figures["dev_vbn_gnd_mv"] == pytest.approx(20 * math.exp(-3), rel=1e-3)


def test_probe_option(measure):
    lines = {"vbt": decay(0.020, -0.010)}
    result = settle(measure, columns(rails(exponential(5e-9), exponential(5e-9)), lines),
                    "--probe", 8e-9)
    assert result.code == 0, result.stderr
    assert result.figures["dev_vbt_gnd_mv"] == pytest.approx(20 * math.exp(-2), rel=1e-3)
    assert result.figures["dev_vbt_vdd_mv"] == pytest.approx(-10 * math.exp(-2), rel=1e-3)


def test_weights(measure):
    lines = {line: decay(gnd * 1e-3, vdd * 1e-3) for line, (gnd, vdd) in STEPS.items()}
    weights = {"vbt": 6.0, "vbp": 3.2, "vbn": 0.5}
    options = [word for line, weight in weights.items() for word in ("--weight", f"{line}={weight}")]
    result = settle(measure, columns(rails(exponential(5e-9), exponential(5e-9)), lines), *options)
    assert result.code == 0, result.stderr
    for index, rail in enumerate(["gnd", "vdd"]):
        expected = sum(abs(weight * STEPS[line][index]) for line, weight in weights.items())
        assert result.figures[f"lines_{rail}_mv"] == pytest.approx(expected * math.exp(-3), rel=1e-3)
    # gnd: 6*3 + 3.2*5 + 0.5*20 = 44, vdd: 6*12 + 3.2*30 + 0.5*8 = 172
    assert result.figures["lines_gnd_mv"] == pytest.approx(44 * math.exp(-3), rel=1e-3)
    assert result.figures["lines_vdd_mv"] == pytest.approx(172 * math.exp(-3), rel=1e-3)


@pytest.mark.parametrize("weight, words", [
    ("vbx=1", "LINE=VALUE"),
    ("vbn", "LINE=VALUE"),
    ("vbn=abc", "no number"),
    ("vbn=nan", "not finite"),
])
def test_bad_weight_fails(measure, failed, weight, words):
    failed(settle(measure, plain(), "--weight", weight), words)


def test_weight_twice_fails(measure, failed):
    failed(settle(measure, plain(), "--weight", "vbn=1", "--weight", "vbn=2"), "twice")


@pytest.mark.parametrize("vdd", [3.0, 3.6])
@pytest.mark.parametrize("order", ["p_far", "n_far"])
def test_held_levels(measure, vdd, order):
    far, near = 0.030, 0.010
    held = (far, near, near, far) if order == "p_far" else (near, far, far, near)
    data = columns(rails(exponential(5e-9), exponential(5e-9), vdd=vdd), vdd=vdd, held=held)
    # the first half of each hold is still on its way to the rail
    for index in (1, 2):
        data[index] = np.where(GND_HOLD & (TIME < T1 / 2), 0.2, data[index])
        data[index] = np.where(VDD_HOLD & (TIME < (T2 + T3) / 2), vdd - 0.2, data[index])
    result = settle(measure, data)
    assert result.code == 0, result.stderr
    assert result.figures["held_gnd_mv"] == pytest.approx(30, rel=1e-6)
    assert result.figures["held_vdd_mv"] == pytest.approx(30, rel=1e-6)


@pytest.mark.parametrize("held, words", [
    ((0.060, 0.0, 0.0, 0.0), "gnd hold"),
    ((0.0, 0.0, 0.0, 0.060), "vdd hold"),
])
def test_held_too_far_fails(measure, failed, held, words):
    data = columns(rails(exponential(5e-9), exponential(5e-9)), held=held)
    failed(settle(measure, data), words)


@pytest.mark.parametrize("rail", ["gnd", "vdd"])
def test_latched_fails(measure, failed, rail):
    # both outputs stuck at 3.1 V after one release, vcm at 1.65 V
    cm = rails(exponential(5e-9), exponential(5e-9))
    inside = after_release(rail)
    latched = 3.1 * (1 - np.exp(-(TIME - T1) / 5e-9)) if rail == "gnd" else 3.1
    cm = np.where(inside, latched, cm)
    result = settle(measure, columns(cm))
    failed(result, f"{rail} window ends with the output common mode at 3.1 V")
    assert "from vcm (1.65 V)" in result.stderr


@pytest.mark.parametrize("offset, passes", [
    (0.015, True), (-0.015, True), (0.025, False), (-0.025, False),
])
def test_cm_error_limit(measure, failed, offset, passes):
    # cm settles to vcm + offset, with vcm away from 1.65 V
    vcm = 1.5
    data = columns(rails(exponential(5e-9), exponential(5e-9), final=vcm + offset), vcm=vcm)
    result = settle(measure, data)
    if passes:
        assert result.code == 0, result.stderr
    else:
        failed(result, "from vcm")


def test_cm_error_option(measure, failed):
    data = columns(rails(exponential(5e-9), exponential(5e-9), final=VCM + 0.025))
    assert settle(measure, data, "--cm-error", 0.03).code == 0
    failed(settle(measure, data, "--cm-error", 0.02), "more than --cm-error 20 mV")


@pytest.mark.parametrize("rail", ["gnd", "vdd"])
@pytest.mark.parametrize("level", [0.050, -0.050])
def test_final_differential_fails(measure, failed, rail, level):
    inside = after_release(rail)
    data = columns(rails(exponential(5e-9), exponential(5e-9)),
                   differential=np.where(inside, level, 0.0))
    failed(settle(measure, data), f"{rail} window ends with |outp - outn| up to 50 mV")


def test_small_final_differential_passes(measure):
    data = columns(rails(exponential(5e-9), exponential(5e-9)),
                   differential=np.where(TIME >= T1, 0.015, 0.0) * np.where(VDD_HOLD, 0.0, 1.0))
    result = settle(measure, data)
    assert result.code == 0, result.stderr
    assert settle(measure, data, "--differential", 0.01).code == 1


@pytest.mark.parametrize("rail", ["gnd", "vdd"])
def test_not_settled_fails(measure, failed, rail):
    cm = rails(exponential(5e-9), exponential(5e-9))
    ringing = VCM + 0.05 * np.sin(2 * np.pi * TIME / 20e-9)
    inside = after_release(rail)
    cm = np.where(inside, ringing, cm)
    failed(settle(measure, columns(cm)), f"{rail} window not settled")


@pytest.mark.parametrize("edges", [
    [T2, T2, T3],              # T1 = T2
    [T2 + 1e-9, T2, T3],       # T1 > T2
    [T1, T3, T3],              # T2 = T3
    [T1, T2, END],             # T3 at the end
    [0.0, T2, T3],             # no ground hold
    [T1, T1 + 0.5e-9, T3],     # gnd window of 11 samples
    [T1, T1 + 5e-9, T3],       # gnd window shorter than the probe
])
def test_bad_edges_fail(measure, failed, edges):
    result = measure("settle", NAMES[:11], plain(), "--gnd-release", edges[0],
                     "--vdd-hold", edges[1], "--vdd-release", edges[2])
    failed(result)


@pytest.mark.parametrize("name", NAMES[1:11])
def test_missing_column_fails(measure, failed, name):
    keep = [index for index in range(11) if NAMES[index] != name]
    data = plain() + [0 * TIME]
    names = [NAMES[index] for index in keep] + ["v(xdut.spare)"]
    result = measure("settle", names, [data[index] for index in keep] + [data[-1]], *OPTIONS)
    failed(result, f"no column '{name}'")


def test_one_cascode_current_fails(measure, failed):
    data = plain() + [0 * TIME]
    failed(settle(measure, data), "icasc_p is present without its partner")


def test_columns_by_name(measure):
    lines = {line: decay(gnd * 1e-3, vdd * 1e-3) for line, (gnd, vdd) in STEPS.items()}
    data = columns(rails(exponential(10e-9), exponential(4e-9)), lines)
    order = list(reversed(range(1, 11)))
    result = measure("settle", ["time"] + [NAMES[index] for index in order],
                     [data[0]] + [data[index] for index in order], *OPTIONS)
    assert result.code == 0, result.stderr
    assert result.figures["t_gnd_ns"] == pytest.approx(10 * math.log(VCM / BAND), rel=0.01)
    assert result.figures["dev_vbpc_vdd_mv"] == pytest.approx(-60 * math.exp(-3), rel=1e-3)


def test_reader_cases(run, failed, bad_case):
    path, words = bad_case
    failed(run("settle", path, *OPTIONS), words)


def test_missing_file(run, failed, tmp_path):
    failed(run("settle", tmp_path / "absent.txt", *OPTIONS), "cannot read")


# ---------------------------------------------------------------------------
# Releases with a difference at the inputs
# ---------------------------------------------------------------------------

INPUT = 0.4
GAIN = 2.0
DRIVEN_NAMES = NAMES[:11] + ["v(inp)", "v(inn)"]


# outp - outn overshoots the gain's target after each release and relaxes to it
def driven(target=GAIN * INPUT):
    overshoot = 0 * TIME
    for release, stop in ((T1, T2), (T3, END)):
        inside = (TIME >= release) & (TIME <= stop)
        shape = target + 0.35 * np.exp(-(TIME - release) / 15e-9) * (1 - np.exp(-(TIME - release) / 3e-9))
        overshoot = np.where(inside, shape, overshoot)
    return np.where(GND_HOLD | VDD_HOLD, 0.0, overshoot)


def with_inputs(data, difference=INPUT):
    return data + [1.2 + difference / 2 + 0 * TIME, 1.2 - difference / 2 + 0 * TIME]


def settle_driven(measure, data, *options):
    return measure("settle", DRIVEN_NAMES, data, *OPTIONS, *options)


@pytest.mark.parametrize("tau_gnd, tau_vdd", [(9e-9, 3e-9), (3e-9, 9e-9)])
def test_driven_release(measure, tau_gnd, tau_vdd):
    data = with_inputs(columns(rails(exponential(tau_gnd), exponential(tau_vdd)),
                               differential=driven()))
    result = settle_driven(measure, data, "--gain", GAIN)
    assert result.code == 0, result.stderr
    assert result.figures["t_gnd_ns"] == pytest.approx(tau_gnd * math.log(VCM / BAND) * 1e9, rel=0.01)
    assert result.figures["t_vdd_ns"] == pytest.approx(tau_vdd * math.log((VDD - VCM) / BAND) * 1e9, rel=0.01)


def test_driven_release_needs_gain(measure, failed):
    data = with_inputs(columns(rails(exponential(5e-9), exponential(5e-9)), differential=driven()))
    failed(settle_driven(measure, data), "window ends with |outp - outn| up to 800 mV")


@pytest.mark.parametrize("target, words", [
    (0.0, "up to 800 mV"),       # an output that ignores its input
    (-0.8, "up to 1600 mV"),     # the input difference with the wrong sign
    (0.77, "up to 30 mV"),       # a gain of 1.925
])
def test_driven_wrong_difference_fails(measure, failed, target, words):
    data = with_inputs(columns(rails(exponential(5e-9), exponential(5e-9)),
                               differential=driven(target)))
    failed(settle_driven(measure, data, "--gain", GAIN),
           f"gnd window ends with |outp - outn - 2 (inp - inn)| {words}")


def test_driven_small_gain_error_passes(measure):
    data = with_inputs(columns(rails(exponential(5e-9), exponential(5e-9)),
                               differential=driven(0.79)))
    assert settle_driven(measure, data, "--gain", GAIN).code == 0
    assert settle_driven(measure, data, "--gain", GAIN, "--differential", 0.005).code == 1


@pytest.mark.parametrize("rail", ["gnd", "vdd"])
def test_driven_latched_fails(measure, failed, rail):
    cm = np.where(after_release(rail), 3.1, rails(exponential(5e-9), exponential(5e-9)))
    data = with_inputs(columns(cm, differential=driven()))
    failed(settle_driven(measure, data, "--gain", GAIN),
           f"{rail} window ends with the output common mode at 3.1 V")


@pytest.mark.parametrize("name", ["v(inp)", "v(inn)"])
def test_gain_needs_input_columns(measure, failed, name):
    data = with_inputs(columns(rails(exponential(5e-9), exponential(5e-9)), differential=driven()))
    names = list(DRIVEN_NAMES)
    names[names.index(name)] = "v(xdut.spare)"
    failed(measure("settle", names, data, *OPTIONS, "--gain", GAIN), f"no column '{name}'")


@pytest.mark.parametrize("gain", [0, -2])
def test_bad_gain_fails(measure, failed, gain):
    data = with_inputs(plain())
    failed(settle_driven(measure, data, "--gain", gain), "--gain must be positive")
