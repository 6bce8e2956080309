# ---------------------------------------------------------------------------
# settle.py               common-mode settling time after rail release
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

# the local reader
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402


def window(time, start, stop, label):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 20:
        waveform.fail(f"{label} window holds {inside.sum()} samples, needs at least 20")
    tail = inside & (time >= stop - 0.1 * (stop - start))
    if tail.sum() < 2:
        waveform.fail(f"{label} window has fewer than 2 samples in its last 10%")
    return inside, tail


def main():
    parser = waveform.Parser(
        description="Common-mode settling after release from each rail, "
        "and the kicks on the bias lines.")
    parser.add_argument(
        "file",
        help="wrdata file, relative to $SIGNOFF_DIR when set; columns by "
        "position: time outp outn vbn vbp vbt [icasc_p icasc_n]. The two "
        "cascode currents (A) are taken as written, with no sign change, so "
        "their sign follows how the deck probes them.")
    parser.add_argument("--gnd-release", type=float, required=True, metavar="T1",
                        help="release from ground (s)")
    parser.add_argument("--vdd-hold", type=float, required=True, metavar="T2",
                        help="start of the VDD hold, end of the gnd window (s)")
    parser.add_argument("--vdd-release", type=float, required=True, metavar="T3",
                        help="release from VDD, the vdd window runs to the end (s)")
    parser.add_argument("--band", type=float, default=0.01,
                        help="settling band (V), default 0.01")
    args = parser.parse_args()

    names, data = waveform.read(args.file, 6)
    if len(names) == 7:
        waveform.fail("icasc_p is present without icasc_n")
    time = data[:, 0]
    cm = 0.5 * (data[:, 1] + data[:, 2])
    bias = {"vbn": data[:, 3], "vbp": data[:, 4], "vbt": data[:, 5]}
    cascode = data[:, 6:8] if len(names) >= 8 else None

    # windows
    release = {"gnd": args.gnd_release, "vdd": args.vdd_release}
    stop = {"gnd": args.vdd_hold, "vdd": time[-1]}
    if not args.band > 0:
        waveform.fail("--band must be positive")
    if not time[0] <= args.gnd_release < args.vdd_hold < args.vdd_release < time[-1]:
        waveform.fail(f"need start <= T1 < T2 < T3 < end, got T1={args.gnd_release:g} "
                      f"T2={args.vdd_hold:g} T3={args.vdd_release:g} "
                      f"over {time[0]:g}..{time[-1]:g} s")
    windows = {rail: window(time, release[rail], stop[rail], rail) for rail in release}

    # common-mode settling
    figures = []
    for rail, (inside, tail) in windows.items():
        final = cm[tail].mean()
        swing = np.ptp(cm[tail])
        if swing > args.band:
            waveform.fail(f"{rail} window not settled, cm moves {swing * 1e3:.3g} mV "
                          f"peak-to-peak in its last 10%")
        crossing = waveform.last_outside(time[inside], cm[inside] - final, args.band)
        settling = 0.0 if crossing is None else crossing - release[rail]
        figures.append((f"t_{rail}_ns", settling * 1e9))

    # bias-line kicks
    for line, voltage in bias.items():
        for rail, (inside, tail) in windows.items():
            kick = np.abs(voltage[inside] - voltage[tail].mean()).max()
            figures.append((f"{line}_kick_{rail}_mv", kick * 1e3))

    # cascode currents
    if cascode is not None:
        for rail, (inside, tail) in windows.items():
            figures.append((f"icasc_min_{rail}_ua", cascode[inside].min() * 1e6))

    waveform.report(figures)


if __name__ == "__main__":
    main()
