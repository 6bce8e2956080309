# ---------------------------------------------------------------------------
# powerup.py              output settling time after supply ramp
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

# the local reader
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402


def main():
    parser = waveform.Parser(
        description="Time from the start of the supply ramp until the output "
        "common mode and differential stay in band.")
    parser.add_argument(
        "file",
        help="wrdata file, relative to $SIGNOFF_DIR when set; columns by "
        "header name: time, v(outp), v(outn), v(vcm)")
    parser.add_argument("--start", type=float, default=0.0, metavar="T0",
                        help="start of the supply ramp (s), default 0")
    parser.add_argument("--band", type=float, default=0.01,
                        help="settling band (V), default 0.01")
    parser.add_argument("--cm-error", type=float, default=0.02,
                        help="largest distance of the final output common mode "
                        "from the final v(vcm) (V), default 0.02")
    args = parser.parse_args()
    if not args.band > 0:
        waveform.fail("--band must be positive")
    if not args.cm_error > 0:
        waveform.fail("--cm-error must be positive")

    names, data = waveform.read(args.file, 4)
    columns = waveform.locate(args.file, names, ["time", "v(outp)", "v(outn)", "v(vcm)"])
    time = data[:, columns["time"]]
    outp = data[:, columns["v(outp)"]]
    outn = data[:, columns["v(outn)"]]
    vcm = data[:, columns["v(vcm)"]]
    cm = 0.5 * (outp + outn)
    differential = outp - outn

    # ngspice's first written sample after uic lies just past zero
    if not 0.0 <= args.start < time[-1]:
        waveform.fail(f"--start {args.start:g} s lies outside the run "
                      f"{time[0]:g}..{time[-1]:g} s")

    # final values over the last 5% of the run
    tail = time >= time[-1] - 0.05 * (time[-1] - time[0])
    if tail.sum() < 3:
        waveform.fail("fewer than 3 samples in the last 5% of the run")
    final = cm[tail].mean()
    offset = differential[tail].mean()
    if np.ptp(cm[tail]) > args.band or np.ptp(differential[tail]) > args.band:
        waveform.fail(f"did not settle, cm moves {np.ptp(cm[tail]) * 1e3:.3g} mV and vod "
                      f"{np.ptp(differential[tail]) * 1e3:.3g} mV peak-to-peak at the end")
    if abs(offset) > args.band:
        waveform.fail(f"did not settle, vod ends at {offset * 1e3:.3g} mV")
    target = vcm[tail].mean()
    if abs(final - target) > args.cm_error:
        waveform.fail(f"output common mode ends at {final:.4g} V, "
                      f"{(final - target) * 1e3:.4g} mV from vcm ({target:.4g} V), "
                      f"more than --cm-error {args.cm_error * 1e3:.3g} mV")

    # last exit of either signal
    crossings = [waveform.last_outside(time, cm - final, args.band),
                 waveform.last_outside(time, differential, args.band)]
    latest = max((crossing for crossing in crossings if crossing is not None),
                 default=args.start)
    waveform.report([("t_up_us", (latest - args.start) * 1e6)])


if __name__ == "__main__":
    main()
