# ---------------------------------------------------------------------------
# step.py                 settling of the differential output after a step
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

# the local reader
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

BANDS = [("1pct", 0.01), ("01pct", 0.001)]
COLUMNS = ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)"]


# samples from start to stop, and the level and spread of their last 10%
def level(time, output, start, stop, label):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 20:
        waveform.fail(f"{label} holds {inside.sum()} samples, needs at least 20")
    tail = inside & (time >= stop - 0.1 * (stop - start))
    if tail.sum() < 2:
        waveform.fail(f"{label} has fewer than 2 samples in its last 10%")
    return inside, output[tail].mean(), np.ptp(output[tail])


def main():
    parser = waveform.Parser(
        description="Settling time of outp - outn to 1% and 0.1% of the step "
        "after a step up and a step down, the worse 0.1% time of the two, and "
        "the size of each step. The input step is read from v(inp) - v(inn).")
    parser.add_argument(
        "file",
        help="wrdata file, relative to $SIGNOFF_DIR when set; columns by "
        "header name: time, v(inp), v(inn), v(outp), v(outn)")
    parser.add_argument("--rise", type=float, required=True, metavar="T1",
                        help="start of the rising input edge (s)")
    parser.add_argument("--fall", type=float, required=True, metavar="T2",
                        help="start of the falling input edge (s); the falling "
                        "window runs to the end of the record")
    parser.add_argument("--gain", type=float, default=2.0,
                        help="closed-loop gain (V/V), default 2")
    parser.add_argument("--tolerance", type=float, default=0.02,
                        help="largest error of each output step from gain x input "
                        "step, as a fraction of gain x input step, default 0.02")
    args = parser.parse_args()

    for option in ("gain", "tolerance"):
        if not getattr(args, option) > 0:
            waveform.fail(f"--{option} must be positive")

    names, data = waveform.read(args.file, len(COLUMNS))
    columns = waveform.locate(args.file, names, COLUMNS)
    time = data[:, columns["time"]]
    source = data[:, columns["v(inp)"]] - data[:, columns["v(inn)"]]
    output = data[:, columns["v(outp)"]] - data[:, columns["v(outn)"]]

    # before the step, after the rise, after the fall
    if not time[0] < args.rise < args.fall:
        waveform.fail(f"need start < T1 < T2, got T1={args.rise:g} T2={args.fall:g} "
                      f"from {time[0]:g} s")
    if not args.fall < time[-1]:
        waveform.fail(f"record ends at {time[-1]:g} s, before the falling edge at "
                      f"{args.fall:g} s")
    spans = {"start": (time[0], args.rise), "rise": (args.rise, args.fall),
             "fall": (args.fall, time[-1])}
    # the input's level in each window, by its median so that a sample on the next edge
    # does not move it
    inputs = {}
    for label, (start, stop) in spans.items():
        inside = (time >= stop - 0.1 * (stop - start)) & (time <= stop)
        inputs[label] = np.median(source[inside])
    size = inputs["rise"] - inputs["start"]
    if not size > 0 or abs(inputs["fall"] - inputs["start"]) > 1e-3 * size:
        waveform.fail(f"v(inp) - v(inn) goes from {inputs['start']:.4g} V to "
                      f"{inputs['rise']:.4g} V and back to {inputs['fall']:.4g} V, "
                      f"not a step up and back down")
    expected = args.gain * size
    finest = min(fraction for name, fraction in BANDS) * expected
    windows = {}
    levels = {}
    for label, (start, stop) in spans.items():
        inside, final, spread = level(time, output, start, stop, f"{label} window")
        if spread > finest:
            waveform.fail(f"{label} window not settled, outp - outn moves "
                          f"{spread * 1e3:.3g} mV peak-to-peak in its last 10%, more "
                          f"than 0.1% of the step ({finest * 1e3:.3g} mV); the "
                          f"record is too short")
        windows[label] = inside
        levels[label] = final

    # step sizes against gain x step
    steps = {"rise": levels["rise"] - levels["start"], "fall": levels["fall"] - levels["rise"]}
    for label, sign in (("rise", 1), ("fall", -1)):
        error = steps[label] - sign * expected
        if abs(error) > args.tolerance * expected:
            waveform.fail(f"{label} step of outp - outn is {steps[label]:.4g} V, "
                          f"{error * 1e3:.4g} mV from {sign * expected:.4g} V "
                          f"(gain {args.gain:g} x input step {sign * size:.4g} V), more "
                          f"than --tolerance {args.tolerance:g}")

    # last exit from each band about the level that follows the edge
    figures = []
    for label, edge in (("rise", args.rise), ("fall", args.fall)):
        inside = windows[label]
        prefix = "t_" if label == "rise" else "t_fall_"
        for name, fraction in BANDS:
            band = fraction * abs(steps[label])
            crossing = waveform.last_outside(time[inside], output[inside] - levels[label], band)
            settling = 0.0 if crossing is None else crossing - edge
            figures.append((f"{prefix}{name}_ns", settling * 1e9))
    # the worse edge for the settling row
    finest_times = [value for name, value in figures if name.endswith("01pct_ns")]
    figures.append(("t_settle_ns", max(finest_times)))
    figures += [("input_step_v", size), ("final_v", levels["rise"]), ("step_v", steps["rise"]),
                ("fall_step_v", steps["fall"])]
    waveform.report(figures)


if __name__ == "__main__":
    main()
