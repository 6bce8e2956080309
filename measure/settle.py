# ---------------------------------------------------------------------------
# settle.py               common-mode settling time after rail release
# ---------------------------------------------------------------------------
import math
import os
import sys

import numpy as np

# the local reader
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waveform  # noqa: E402

LINES = ["vbn", "vbp", "vbt", "vbi", "vbpc", "vbnc"]
SIGNALS = ["v(outp)", "v(outn)", "v(vcm)", "v(vdd)"]
INPUTS = ["v(inp)", "v(inn)"]
CASCODES = ["icasc_p", "icasc_n"]


def line_column(line):
    return f"v(xdut.{line})"


# samples from start to stop, and the last 10% of them
def span(time, start, stop, label, minimum):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < minimum:
        waveform.fail(f"{label} holds {inside.sum()} samples, needs at least {minimum}")
    tail = inside & (time >= stop - 0.1 * (stop - start))
    if tail.sum() < 2:
        waveform.fail(f"{label} has fewer than 2 samples in its last 10%")
    return inside, tail


def weights(pairs):
    result = {}
    for pair in pairs:
        line, equals, value = pair.partition("=")
        if not equals or line not in LINES:
            waveform.fail(f"--weight '{pair}' must be LINE=VALUE with LINE one of "
                          f"{' '.join(LINES)}")
        if line in result:
            waveform.fail(f"--weight gives {line} twice")
        try:
            result[line] = float(value)
        except ValueError:
            waveform.fail(f"--weight '{pair}' has no number after '='")
        if not math.isfinite(result[line]):
            waveform.fail(f"--weight '{pair}' is not finite")
    return result


def main():
    parser = waveform.Parser(
        description="Common-mode settling after release from each rail, the "
        "held levels, and the disturbance of the bias lines.")
    parser.add_argument(
        "file",
        help="wrdata file, relative to $SIGNOFF_DIR when set; columns by "
        "header name: time, v(outp), v(outn), v(vcm), v(vdd), and "
        "v(xdut.LINE) for LINE in vbn vbp vbt vbi vbpc vbnc, with icasc_p "
        "and icasc_n optional. The two cascode currents (A) are taken as "
        "written, with no sign change, so their sign follows how the deck "
        "probes them.")
    parser.add_argument("--gnd-release", type=float, required=True, metavar="T1",
                        help="release from ground, end of the ground hold that "
                        "starts the run (s)")
    parser.add_argument("--vdd-hold", type=float, required=True, metavar="T2",
                        help="start of the VDD hold, end of the gnd window (s)")
    parser.add_argument("--vdd-release", type=float, required=True, metavar="T3",
                        help="release from VDD, the vdd window runs to the end (s)")
    parser.add_argument("--band", type=float, default=0.01,
                        help="settling band (V), default 0.01")
    parser.add_argument("--probe", type=float, default=12e-9,
                        help="time after each release at which the deviation of "
                        "each bias line from its final value is read (s), "
                        "default 12e-9")
    parser.add_argument("--weight", action="append", default=[], metavar="LINE=VALUE",
                        help="mV of output common mode per mV on LINE; repeatable. "
                        "With weights, lines_RAIL_mv is the sum over the weighted "
                        "lines of |weight x deviation|.")
    parser.add_argument("--cm-error", type=float, default=0.02,
                        help="largest distance of the final output common mode "
                        "from the final v(vcm) in each window (V), default 0.02")
    parser.add_argument("--differential", type=float, default=0.02,
                        help="largest distance of outp - outn from its target "
                        "over the last 10%% of each window (V), default 0.02")
    parser.add_argument("--gain", type=float, metavar="G",
                        help="closed-loop gain (V/V): the target of outp - outn "
                        "is G times v(inp) - v(inn), which the file must then "
                        "hold; without it the target is zero")
    parser.add_argument("--no-lines", action="store_true",
                        help="the netlist has no bias lines (a macromodel): read no "
                        "v(xdut.LINE) columns and print no line figures")
    parser.add_argument("--held", type=float, default=0.05,
                        help="largest distance of either output from its rail "
                        "over the last 10%% of each hold (V), default 0.05")
    args = parser.parse_args()

    for option in ("band", "probe", "cm_error", "differential", "held"):
        if not getattr(args, option) > 0:
            waveform.fail(f"--{option.replace('_', '-')} must be positive")
    if args.gain is not None and not args.gain > 0:
        waveform.fail("--gain must be positive")
    gains = weights(args.weight)
    lines = [] if args.no_lines else LINES
    if args.no_lines and gains:
        waveform.fail("--weight needs the bias lines, which --no-lines leaves out")

    # columns by name
    inputs = INPUTS if args.gain is not None else []
    names, data = waveform.read(args.file, 1 + len(SIGNALS) + len(inputs) + len(lines))
    columns = waveform.locate(args.file, names, ["time"] + SIGNALS + inputs
                              + [line_column(line) for line in lines])
    lowered = [name.lower() for name in names]
    present = [name for name in CASCODES if name in lowered]
    if len(present) == 1:
        waveform.fail(f"{present[0]} is present without its partner, "
                      f"needs both of {' '.join(CASCODES)}")
    if present:
        columns.update(waveform.locate(args.file, names, CASCODES))
    time = data[:, columns["time"]]
    outp = data[:, columns["v(outp)"]]
    outn = data[:, columns["v(outn)"]]
    vcm = data[:, columns["v(vcm)"]]
    vdd = data[:, columns["v(vdd)"]]
    cm = 0.5 * (outp + outn)
    if inputs:
        expected = args.gain * (data[:, columns["v(inp)"]] - data[:, columns["v(inn)"]])
        error_label = f"|outp - outn - {args.gain:g} (inp - inn)|"
    else:
        expected = np.zeros_like(time)
        error_label = "|outp - outn|"
    bias = {line: data[:, columns[line_column(line)]] for line in lines}
    cascode = data[:, [columns[name] for name in CASCODES]] if present else None

    # holds and windows
    if not time[0] < args.gnd_release < args.vdd_hold < args.vdd_release < time[-1]:
        waveform.fail(f"need start < T1 < T2 < T3 < end, got T1={args.gnd_release:g} "
                      f"T2={args.vdd_hold:g} T3={args.vdd_release:g} "
                      f"over {time[0]:g}..{time[-1]:g} s")
    release = {"gnd": args.gnd_release, "vdd": args.vdd_release}
    stop = {"gnd": args.vdd_hold, "vdd": time[-1]}
    hold_start = {"gnd": time[0], "vdd": args.vdd_hold}
    rail = {"gnd": np.zeros_like(time), "vdd": vdd}
    windows = {side: span(time, release[side], stop[side], f"{side} window", 20)
               for side in release}
    holds = {side: span(time, hold_start[side], release[side], f"{side} hold", 2)[1]
             for side in release}
    for side in release:
        if release[side] + args.probe > stop[side]:
            waveform.fail(f"{side} window ends before --probe {args.probe:g} s")

    # held levels
    figures = []
    for side, tail in holds.items():
        distance = np.maximum(np.abs(outp[tail] - rail[side][tail]),
                              np.abs(outn[tail] - rail[side][tail])).max()
        if distance > args.held:
            waveform.fail(f"{side} hold leaves an output {distance * 1e3:.3g} mV from "
                          f"the rail, more than --held {args.held * 1e3:.3g} mV")
        figures.append((f"held_{side}_mv", distance * 1e3))

    # final state of each window
    finals = {}
    for side, (inside, tail) in windows.items():
        final = cm[tail].mean()
        swing = np.ptp(cm[tail])
        if swing > args.band:
            waveform.fail(f"{side} window not settled, cm moves {swing * 1e3:.3g} mV "
                          f"peak-to-peak in its last 10%")
        target = vcm[tail].mean()
        if abs(final - target) > args.cm_error:
            waveform.fail(f"{side} window ends with the output common mode at "
                          f"{final:.4g} V, {(final - target) * 1e3:.4g} mV from "
                          f"vcm ({target:.4g} V), more than --cm-error "
                          f"{args.cm_error * 1e3:.3g} mV")
        differential = np.abs(outp[tail] - outn[tail] - expected[tail]).max()
        if differential > args.differential:
            waveform.fail(f"{side} window ends with {error_label} up to "
                          f"{differential * 1e3:.4g} mV, more than --differential "
                          f"{args.differential * 1e3:.3g} mV")
        finals[side] = final

    # common-mode settling
    for side, (inside, tail) in windows.items():
        crossing = waveform.last_outside(time[inside], cm[inside] - finals[side], args.band)
        settling = 0.0 if crossing is None else crossing - release[side]
        figures.append((f"t_{side}_ns", settling * 1e9))

    # bias-line kicks and deviations
    deviations = {}
    for line, voltage in bias.items():
        for side, (inside, tail) in windows.items():
            final = voltage[tail].mean()
            kick = np.abs(voltage[inside] - final).max()
            probe = np.interp(release[side] + args.probe, time[inside], voltage[inside])
            deviations[line, side] = probe - final
            figures.append((f"{line}_kick_{side}_mv", kick * 1e3))
    for line in lines:
        for side in windows:
            figures.append((f"dev_{line}_{side}_mv", deviations[line, side] * 1e3))

    # weighted sum on the output common mode
    if gains:
        for side in windows:
            total = sum(abs(gain * deviations[line, side]) for line, gain in gains.items())
            figures.append((f"lines_{side}_mv", total * 1e3))

    # cascode currents
    if cascode is not None:
        for side, (inside, tail) in windows.items():
            figures.append((f"icasc_min_{side}_ua", cascode[inside].min() * 1e6))

    waveform.report(figures)


if __name__ == "__main__":
    main()
