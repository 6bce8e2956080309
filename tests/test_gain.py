# ---------------------------------------------------------------------------
# test_gain.py            tests of gain.py on non-uniform sine records
# ---------------------------------------------------------------------------
import numpy as np
import pytest

NAMES = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]
F0 = 1e6


def record(output_scale, shift_deg=0.0, split=(0.5, 0.5), count=600, input_amplitude=0.1):
    # uneven steps, as a transient without linearize writes them
    time = np.sort(np.random.default_rng(7).uniform(0, 3 / F0, count))
    time = np.concatenate([[0.0], time, [3 / F0]])
    angle = 2 * np.pi * F0 * time
    vin = input_amplitude * np.sin(angle)
    vout = output_scale * input_amplitude * np.sin(angle + np.radians(shift_deg))
    return [time, 1.65 + split[0] * vin, 1.65 - split[1] * vin,
            1.2 + 0.02 + split[0] * vout, 1.2 - split[1] * vout]


def test_gain_two(measure):
    result = measure("gain", NAMES, record(2.0), "--f0", F0)
    assert result.code == 0, result.stderr
    assert result.figures["gain"] == pytest.approx(2.0, abs=1e-4)
    assert result.figures["phase_deg"] == pytest.approx(0.0, abs=1e-3)


def test_inverted(measure):
    result = measure("gain", NAMES, record(-2.0), "--f0", F0)
    assert result.figures["gain"] == pytest.approx(-2.0, abs=1e-4)
    assert abs(result.figures["phase_deg"]) == pytest.approx(180.0, abs=1e-3)


@pytest.mark.parametrize("shift, sign", [(-30.0, 1), (150.0, -1), (-120.0, -1)])
def test_phase(measure, shift, sign):
    result = measure("gain", NAMES, record(2.0, shift), "--f0", F0, "--cycles", 3)
    assert result.figures["gain"] == pytest.approx(2.0 * sign, abs=1e-4)
    assert result.figures["phase_deg"] == pytest.approx(shift, abs=1e-3)


def test_unequal_halves(measure):
    result = measure("gain", NAMES, record(2.0, split=(0.8, 0.2)), "--f0", F0)
    assert result.figures["gain"] == pytest.approx(2.0, abs=1e-4)


def test_tiny_input_fails(measure, failed):
    failed(measure("gain", NAMES, record(2.0, input_amplitude=0.4e-3), "--f0", F0),
           "under 1 mV")


def test_few_samples_fail(measure, failed):
    failed(measure("gain", NAMES, record(2.0, count=20), "--f0", F0), "needs at least 20")


def test_reader_cases(run, failed, bad_case):
    path, words = bad_case
    failed(run("gain", path, "--f0", F0), words)


def test_missing_file(run, failed, tmp_path):
    failed(run("gain", tmp_path / "absent.txt", "--f0", F0), "cannot read")
