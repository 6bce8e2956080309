# ---------------------------------------------------------------------------
# thd.py                  THD of the differential output, coherent FFT
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

# the local reader
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402


def coherent(time, output, f0, cycles):
    """The last whole periods of a uniform record, exactly cycles periods long."""
    selected = waveform.last_periods(time, f0, cycles)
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
    if count < 64 * cycles:
        waveform.fail(f"{count / cycles:.3g} samples per period, needs at least 64")
    if abs(count * step.mean() * f0 - cycles) > 0.01 * f0 * step.mean():
        print(f"{os.path.basename(sys.argv[0])}: warning: the record is not a whole "
              f"number of periods of {f0:g} Hz", file=sys.stderr)
    return output


def distortion(output, cycles, harmonics=9):
    """THD in dBc and the fundamental in Vpp, with the unwindowed spectrum."""
    count = output.size
    spectrum = np.fft.rfft(output - output.mean())
    fundamental = np.abs(spectrum[cycles]) ** 2
    amplitude = 2 * np.abs(spectrum[cycles]) / count
    if amplitude < 1e-3:
        waveform.fail(f"fundamental amplitude {amplitude * 1e3:.3g} mV is under 1 mV")
    bins = [k * cycles for k in range(2, harmonics + 1) if k * cycles < count / 2]
    power = sum(np.abs(spectrum[bin]) ** 2 for bin in bins)

    # an exact sine gives zero distortion power, floor it at -300 dBc
    ratio = max(power / fundamental, 1e-30)
    return 10 * np.log10(ratio), 2 * amplitude, spectrum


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
    output = coherent(data[:, 0], data[:, 1] - data[:, 2], args.f0, args.cycles)
    thd, vpp, _ = distortion(output, args.cycles, args.harmonics)
    waveform.report([("thd_dbc", thd), ("fund_vpp", vpp)])


if __name__ == "__main__":
    main()
