# ---------------------------------------------------------------------------
# thd.py                  THD of the differential output, coherent FFT
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

# the local reader
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402


def main():
    parser = waveform.Parser(
        description="THD of outp - outn over the last whole periods, "
        "from an unwindowed FFT.")
    parser.add_argument(
        "file",
        help="wrdata file on a uniform time step (ngspice linearize), relative "
        "to $SIGNOFF_DIR when set; columns by position: time outp outn")
    parser.add_argument("--f0", type=float, required=True, help="tone frequency (Hz)")
    parser.add_argument("--cycles", type=int, default=4,
                        help="periods analysed at the end of the run, default 4")
    parser.add_argument("--harmonics", type=int, default=9,
                        help="highest harmonic counted, default 9; "
                        "those at or above Nyquist are skipped")
    args = parser.parse_args()
    if args.harmonics < 2:
        waveform.fail("--harmonics must be at least 2")

    names, data = waveform.read(args.file, 3)
    time = data[:, 0]
    output = data[:, 1] - data[:, 2]

    # last N periods
    selected = waveform.last_periods(time, args.f0, args.cycles)
    time = time[selected]
    output = output[selected]

    # Both ends of the selection fall on the same phase. The first sample is
    # dropped so the record is exactly N periods and the FFT stays coherent.
    step = np.diff(time)
    time = time[1:]
    output = output[1:]
    count = time.size
    if count < 2 or np.abs(step - step.mean()).max() > 1e-3 * step.mean():
        waveform.fail("time step is not uniform to 1e-3 over the analysed periods "
                      "(linearize the output in the deck)")
    if count < 64 * args.cycles:
        waveform.fail(f"{count / args.cycles:.3g} samples per period, needs at least 64")
    if abs(count * step.mean() * args.f0 - args.cycles) > 0.01 * args.f0 * step.mean():
        print(f"{os.path.basename(sys.argv[0])}: warning: the record is not a whole "
              f"number of periods of {args.f0:g} Hz", file=sys.stderr)

    # spectrum
    spectrum = np.fft.rfft(output - output.mean())
    fundamental = np.abs(spectrum[args.cycles]) ** 2
    amplitude = 2 * np.abs(spectrum[args.cycles]) / count
    if amplitude < 1e-3:
        waveform.fail(f"fundamental amplitude {amplitude * 1e3:.3g} mV is under 1 mV")
    bins = [k * args.cycles for k in range(2, args.harmonics + 1)
            if k * args.cycles < count / 2]
    distortion = sum(np.abs(spectrum[bin]) ** 2 for bin in bins)

    # an exact sine gives zero distortion power, floor it at -300 dBc
    ratio = max(distortion / fundamental, 1e-30)
    waveform.report([("thd_dbc", 10 * np.log10(ratio)), ("fund_vpp", 2 * amplitude)])


if __name__ == "__main__":
    main()
