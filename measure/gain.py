# ---------------------------------------------------------------------------
# gain.py                 closed-loop differential gain at the tone
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

# the local reader
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402


def main():
    parser = waveform.Parser(
        description="Differential gain and phase at the tone, from a sine fit "
        "over the last whole periods.")
    parser.add_argument(
        "file",
        help="wrdata file, relative to $SIGNOFF_DIR when set; columns by "
        "position: time inp inn outp outn")
    parser.add_argument("--f0", type=float, required=True, help="tone frequency (Hz)")
    parser.add_argument("--cycles", type=int, default=2,
                        help="periods fitted at the end of the run, default 2")
    args = parser.parse_args()

    names, data = waveform.read(args.file, 5)
    time = data[:, 0]
    signals = np.column_stack([data[:, 1] - data[:, 2], data[:, 3] - data[:, 4]])

    # last N periods
    selected = waveform.last_periods(time, args.f0, args.cycles)
    if selected.sum() < 20:
        waveform.fail(f"{selected.sum()} samples in the last {args.cycles} periods, "
                      f"needs at least 20")
    angle = 2 * np.pi * args.f0 * (time[selected] - time[-1])

    # fit a + b sin + c cos, then b sin + c cos = A sin(angle + phase)
    basis = np.column_stack([np.ones_like(angle), np.sin(angle), np.cos(angle)])
    coefficients = np.linalg.lstsq(basis, signals[selected], rcond=None)[0]
    amplitude = np.hypot(coefficients[1], coefficients[2])
    phase = np.arctan2(coefficients[2], coefficients[1])
    if amplitude[0] < 1e-3:
        waveform.fail(f"input amplitude {amplitude[0] * 1e3:.3g} mV is under 1 mV")

    shift = (phase[1] - phase[0] + np.pi) % (2 * np.pi) - np.pi
    sign = 1.0 if np.cos(shift) >= 0 else -1.0
    waveform.report([("gain", sign * amplitude[1] / amplitude[0]),
                     ("phase_deg", np.degrees(shift))])


if __name__ == "__main__":
    main()
