#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py                datasheet curves from the make plots runs
# ---------------------------------------------------------------------------
import re
import shlex
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))
import waveform  # noqa: E402

CONFIG = ROOT / "records" / "records.toml"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({waveform.NUMBER})(?:\s|$)")
SIZE = (8, 5)
DPI = 100

plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3,
                     "legend.fontsize": 7, "lines.linewidth": 1.0})


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

class Run:
    def __init__(self, runs, bench, corner):
        self.bench = bench
        self.corner = corner
        self.folder = runs / bench / corner / "spec" / bench / corner
        if not self.folder.is_dir():
            waveform.fail(f"no run folder {self.folder}; run make plots")

    def path(self, name):
        path = self.folder / name
        if not path.is_file():
            waveform.fail(f"{self.bench} at {self.corner} wrote no {path}")
        return path

    # "ss_hot (3 V, 125 C)" from the deck's title line
    def conditions(self):
        if (self.folder / "command.log").is_file():
            return self.header_conditions()
        title = self.path("run.sp").read_text().splitlines()[0]
        match = re.match(r"^\* run at (\w+), ([\d.]+ V), (-?[\d.]+ C)", title)
        if not match:
            waveform.fail(f"{self.folder / 'run.sp'}: title line '{title}' names no corner")
        return f"{self.corner} ({match[2]}, {match[3]})"

    # a command bench writes no deck of its own, only the corner's header
    def header_conditions(self):
        path = self.path("header.spice")
        text = path.read_text()
        vdd = re.search(rf"^\.param\s+vdd\s*=\s*({waveform.NUMBER})\s*$", text, re.M | re.I)
        temp = re.search(rf"^\.temp\s+({waveform.NUMBER})\s*$", text, re.M | re.I)
        if not vdd or not temp:
            waveform.fail(f"{path}: no '.param vdd=' or '.temp' line")
        return f"{self.corner} ({float(vdd[1]):g} V, {float(temp[1]):g} C)"

    # which cells the run simulated as extracted
    def netlist(self):
        lines = self.path("cells.spice").read_text().splitlines()
        state = {}
        for before, line in zip(lines, lines[1:]):
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and before.startswith("*"):
                state[words[1]] = "extracted" if "extracted" in before else "schematic"
        if set(state) != {"ota", "bias", "fbnet"}:
            waveform.fail(f"{self.folder / 'cells.spice'}: cells {sorted(state)}, "
                          f"expected ota, bias and fbnet")
        names = {"ota": "ota", "bias": "bias", "fbnet": "network"}
        parts = []
        for kind in ("extracted", "schematic"):
            cells = [names[cell] for cell in names if state[cell] == kind]
            if cells:
                listed = ", ".join(cells[:-1]) + " and " + cells[-1] if len(cells) > 1 else cells[0]
                parts.append(f"{kind} {listed}")
        return ", ".join(parts)

    # name = number lines of the deck and of its post script
    def figures(self):
        found = {}
        for name in ("run.log", "post.log", "command.log"):
            path = self.folder / name
            if path.is_file():
                for line in path.read_text().splitlines():
                    match = FIGURE.match(line)
                    if match:
                        found[match[1]] = float(match[2])
        return found

    def figure(self, name):
        found = self.figures()
        if name not in found:
            waveform.fail(f"{self.bench} at {self.corner} printed no {name}")
        return found[name]

    # wrdata columns by header name, against time, a dc sweep or frequency
    def columns(self, name, wanted):
        path = str(self.path(name))
        if wanted[0] in ("time", "v-sweep"):
            names, data = waveform.read(path, len(wanted), scale=(wanted[0],))
        else:
            names, data = sweep(path)
        found = waveform.locate(path, names, wanted)
        return [data[:, found[column]] for column in wanted]


# a frequency sweep: header, then finite numbers at rising frequencies
def sweep(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        waveform.fail(f"cannot read {path}: {error}")
    if not names or names[0].lower() != "frequency":
        waveform.fail(f"{path}: header must start with 'frequency'")
    if data.shape[0] < 2 or data.shape[1] != len(names):
        waveform.fail(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                      f"header has {len(names)}")
    if not np.isfinite(data).all():
        waveform.fail(f"{path}: NaN or inf value")
    if (np.diff(data[:, 0]) <= 0).any():
        waveform.fail(f"{path}: frequency does not increase")
    return names, data


# --option values of a bench's post script in the configuration or its includes
def post_options(bench, config=CONFIG):
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    for entry in table.get("bench", []):
        if entry["name"] == bench:
            words = shlex.split(entry.get("post", ""))
            return {word[2:]: float(value) for word, value in zip(words, words[1:])
                    if word.startswith("--") and re.fullmatch(waveform.NUMBER, value)}
    if "include" in table:
        return post_options(bench, ROOT / table["include"])
    waveform.fail(f"no bench {bench} in {CONFIG} or its includes")


# the max of a spec row in the configuration or its includes
def spec_limit(row, config=CONFIG):
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    for entry in table.get("spec", []):
        if entry.get("name") == row:
            if "max" not in entry:
                waveform.fail(f"row {row} in {config} has no max")
            return float(entry["max"]), entry.get("unit", "")
    if "include" in table:
        return spec_limit(row, ROOT / table["include"])
    waveform.fail(f"no row {row} in {CONFIG} or its includes")


# name = value pairs of the one-line card of the fitted model
def model_card(path):
    cards = [line.split() for line in path.read_text().splitlines()
             if line.lower().split()[:2] == [".model", "wakefd_fit"]]
    words = cards[0] if len(cards) == 1 else []
    if len(words) < 4:
        waveform.fail(f"{path}: expected exactly one line '.model wakefd_fit TYPE name=value ...'")
    values = {}
    for word in words[3:]:
        name, _, value = word.partition("=")
        if not re.fullmatch(waveform.NUMBER, value):
            waveform.fail(f"{path}: cannot read '{word}' as name=number")
        values[name.lower()] = float(value)
    return values


def caption(figure, text):
    figure.text(0.01, 0.012, text, fontsize=7, ha="left", va="bottom", color="0.25")


def save(figure, out, name):
    path = out / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}, {path.stat().st_size // 1024} kB")


# final level: mean over the last 10% of a window
def final_level(time, signal, start, stop):
    tail = (time >= stop - 0.1 * (stop - start)) & (time <= stop)
    return signal[tail].mean()


# ---------------------------------------------------------------------------
# Common-mode recovery
# ---------------------------------------------------------------------------

def cm_recovery(runs, out):
    options = post_options("settle")
    release = {"gnd": options["gnd-release"], "vdd": options["vdd-release"]}
    band = options.get("band", 0.01)
    figure, axes = plt.subplots(2, 2, figsize=SIZE, sharex=True)
    netlists = set()

    for corner in CORNERS:
        run = Run(runs, "settle", corner)
        netlists.add(run.netlist())
        time, outp, outn = run.columns("settle.txt", ["time", "v(outp)", "v(outn)"])
        cm = 0.5 * (outp + outn)
        stop = {"gnd": options["vdd-hold"], "vdd": time[-1]}
        for column, side in enumerate(["gnd", "vdd"]):
            since = (time - release[side]) * 1e9
            shown = (since >= -10) & (since <= 100)
            final = final_level(time, cm, release[side], stop[side])
            settling = run.figure(f"t_{side}_ns")
            axes[0, column].plot(since[shown], cm[shown], color=COLOURS[corner],
                                 label=run.conditions())
            axes[1, column].plot(since[shown], (cm[shown] - final) * 1e3, color=COLOURS[corner],
                                 label=f"{corner}, {settling:.1f} ns")

    for column, side in enumerate(["from ground", "from VDD"]):
        axes[0, column].set_title(f"release {side}")
        axes[0, column].set_ylabel("output common mode (V)")
        axes[0, column].set_ylim(-0.1, 3.7)
        axes[1, column].axhspan(-band * 1e3, band * 1e3, color="0.85", zorder=0,
                                label=f"±{band * 1e3:g} mV band")
        axes[1, column].set_ylim(-40, 40)
        axes[1, column].set_ylabel("from final value (mV)")
        axes[1, column].set_xlabel("time after release (ns)")
        axes[1, column].legend(loc="upper right", title=f"within ±{band * 1e3:g} mV at",
                               title_fontsize=7)
    axes[0, 0].legend(loc="center right")
    axes[1, 0].set_xlim(-10, 100)
    figure.suptitle("Output common-mode recovery after the outputs are released from a rail")
    caption(figure, f"bench settle at {', '.join(CORNERS)}; {' / '.join(sorted(netlists))}; "
            f"outputs held within {options['held'] * 1e3:g} mV of the rail before release")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out, "cm_recovery.png")


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def loop_gain(runs, out):
    run = Run(runs, "loop", "tt")
    figure, axes = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for mode, name, colour in (("dm", "differential", "tab:blue"),
                               ("cm", "common mode", "tab:orange")):
        frequency, magnitude, phase = run.columns(f"loop_{mode}.txt",
                                                  ["frequency", f"t{mode}_db", f"t{mode}_ph"])
        crossing = run.figure(f"fc_{mode}_mhz")
        margin = run.figure(f"pm_{mode}_deg")
        label = f"{name}, 0 dB at {crossing:.1f} MHz, phase margin {margin:.1f} deg"
        axes[0].semilogx(frequency, magnitude, color=colour, label=label)
        axes[1].semilogx(frequency, phase, color=colour, label=name)
        axes[1].axvline(crossing * 1e6, color=colour, linestyle=":")
    axes[0].axhline(0, color="0.3", linewidth=0.8)
    axes[0].set_ylabel("loop gain (dB)")
    axes[0].set_ylim(-60, 60)
    axes[0].legend(loc="lower left")
    axes[1].axhline(-180, color="0.3", linewidth=0.8)
    axes[1].set_ylabel("loop gain phase (deg)")
    axes[1].set_ylim(-330, 15)
    axes[1].set_yticks(np.arange(-315, 1, 45))
    axes[1].set_xlabel("frequency (Hz)")
    axes[1].legend(loc="lower left")
    axes[1].set_xlim(frequency[0], frequency[-1])
    figure.suptitle("Differential and common-mode loop gain, broken at the outputs")
    caption(figure, f"bench loop at {run.conditions()}; {run.netlist()}; "
            f"dotted lines at each 0 dB crossing")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out, "loop_gain.png")


# ---------------------------------------------------------------------------
# Closed-loop response
# ---------------------------------------------------------------------------

def closed_loop(runs, out):
    run = Run(runs, "closedloop", "tt")
    frequency, gain = run.columns("closedloop.txt", ["frequency", "acl_db"])
    low = run.figure("a0_db")
    bandwidth = run.figure("bw_mhz")
    peaking = run.figure("peaking_db")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency, gain, color="tab:blue",
                  label=f"(outp - outn) / (inp - inn), {low:.2f} dB at 10 kHz, "
                  f"peaking {peaking:.2f} dB")
    axis.axhline(low - 3, color="0.4", linestyle="--", linewidth=0.8, label="3 dB below")
    axis.axvline(bandwidth * 1e6, color="tab:red", linestyle=":",
                 label=f"-3 dB bandwidth {bandwidth:.1f} MHz")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(-30, 12)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("closed-loop differential gain (dB)")
    axis.legend(loc="lower left")
    figure.suptitle("Closed-loop differential response, gain of 2 into 2 pF loads")
    caption(figure, f"bench closedloop at {run.conditions()}; {run.netlist()}; "
                    f"source common mode 1.2 V, 100 ohm per side")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out, "closed_loop.png")


# ---------------------------------------------------------------------------
# THD spectrum
# ---------------------------------------------------------------------------

def thd_spectrum(runs, out):
    options = post_options("thd")
    tone, cycles = options["f0"], int(options["cycles"])
    run = Run(runs, "thd", "tt")
    time, outp, outn = run.columns("thd.txt", ["time", "v(outp)", "v(outn)"])

    # the last whole periods with the first sample dropped, as the post script
    selected = waveform.last_periods(time, tone, cycles)
    time = time[selected][1:]
    output = (outp - outn)[selected][1:]
    step = np.diff(time).mean()
    spectrum = np.abs(np.fft.rfft(output - output.mean()))
    frequency = np.arange(spectrum.size) / (time.size * step)
    level = 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum[cycles])

    shown = (frequency > 0) & (frequency <= 10.5 * tone)
    floor = -200
    figure, axis = plt.subplots(figsize=SIZE)
    axis.vlines(frequency[shown] / 1e6, floor, np.maximum(level[shown], floor),
                color="tab:blue", linewidth=1.2, label="FFT bin")
    harmonics = np.arange(2, 10) * cycles
    axis.plot(frequency[harmonics] / 1e6, level[harmonics], "o", color="tab:red",
              markersize=4, label="harmonics 2 to 9, counted in THD")
    axis.set_ylim(floor, 10)
    axis.set_xlim(0, 10.5 * tone / 1e6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level of outp - outn (dBc)")
    axis.legend(loc="upper right")
    amplitude = 2 * spectrum[cycles] / time.size
    figure.suptitle(f"Spectrum of a {tone / 1e6:g} MHz tone at {2 * amplitude:.2f} Vpp "
                    f"differential out, THD {run.figure('thd_dbc'):.1f} dBc")
    caption(figure, f"bench thd at {run.conditions()}; {run.netlist()}; "
                    f"last {cycles} periods, unwindowed coherent FFT")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out, "thd_spectrum.png")


# ---------------------------------------------------------------------------
# Step response
# ---------------------------------------------------------------------------

def step_response(runs, out):
    options = post_options("step")
    rise, fall = options["rise"], options["fall"]
    run = Run(runs, "step", "tt")
    source = run.figure("input_step_v")
    expected = options["gain"] * source
    time, inp, inn, outp, outn = run.columns(
        "step.txt", ["time", "v(inp)", "v(inn)", "v(outp)", "v(outn)"])
    output = outp - outn
    reference = options["gain"] * (inp - inn)
    levels = [final_level(time, output, time[0], rise), final_level(time, output, rise, fall),
              final_level(time, output, fall, time[-1])]
    windows = {"rising": (rise, levels[1], levels[1] - levels[0], "t_"),
               "falling": (fall, levels[2], levels[2] - levels[1], "t_fall_")}

    figure, axes = plt.subplots(2, 2, figsize=SIZE, sharex=True)
    for column, (name, (start, final, size, prefix)) in enumerate(windows.items()):
        since = (time - start) * 1e9
        shown = (since >= -20) & (since <= 500)
        top, bottom = axes[0, column], axes[1, column]
        top.plot(since[shown], reference[shown], color="0.5", linestyle="--",
                 label="2 x (inp - inn)")
        top.plot(since[shown], output[shown], color="tab:blue", label="outp - outn")
        top.set_title(f"{name} step, {size:+.3f} V")
        top.set_ylabel("differential voltage (V)")
        top.set_ylim(-0.1, 0.9)
        for fraction, shade in ((0.01, "0.88"), (0.001, "0.7")):
            band = fraction * abs(size) * 1e3
            bottom.axhspan(-band, band, color=shade, zorder=0,
                           label=f"{fraction * 100:g}% band, ±{band:.2g} mV")
        bottom.plot(since[shown], (output[shown] - final) * 1e3, color="tab:blue")
        for key, style, percent in (("1pct", "--", "1%"), ("01pct", ":", "0.1%")):
            settling = run.figure(f"{prefix}{key}_ns")
            bottom.axvline(settling, color="tab:red", linestyle=style,
                           label=f"within {percent} at {settling:.0f} ns")
        bottom.set_ylim(-20, 20)
        bottom.set_ylabel("from final value (mV)")
        bottom.set_xlabel("time after the input edge (ns)")
        bottom.legend(loc="lower right" if name == "rising" else "upper right")
    axes[0, 0].legend(loc="center right")
    axes[1, 0].set_xlim(-20, 500)
    figure.suptitle(f"Differential step response, {source:.3g} V in, "
                    f"{expected:.3g} V out, around a source common mode of 1.2 V")
    caption(figure, f"bench step at {run.conditions()}; {run.netlist()}; "
                    f"100 ps input edges, 100 ohm per side")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out, "step_response.png")


# ---------------------------------------------------------------------------
# Common-mode error against swing
# ---------------------------------------------------------------------------

SOURCE_CMS = {"0.9": "tab:blue", "1.2": "tab:orange", "1.5": "tab:green"}
FIT_CM = "1.2"
FIT_SWING = 0.8


def cm_error_swing(runs, out):
    run = Run(runs, "model", "tt")
    limit, unit = spec_limit("cm_error")
    if unit != "mV":
        waveform.fail(f"row cm_error is in '{unit}', expected mV")
    fitted = model_card(run.path("wakefd_fit.model"))
    for name in ("e0", "k2"):
        if name not in fitted:
            waveform.fail(f"{run.folder / 'wakefd_fit.model'} sets no {name}")
    e0, k2 = fitted["e0"], fitted["k2"]
    residual = run.figure("swing_fit_mv")

    # model_swing is simulated before the swing term is fitted
    deck = run.path("model_swing/run.sp")
    before = model_card(deck)
    if before.get("e0", 0.0) != 0 or before.get("k2", 0.0) != 0:
        waveform.fail(f"{deck}: the model card sets e0 or k2, expected neither")

    figure, axis = plt.subplots(figsize=SIZE)
    span = 1.25 * limit
    for cm, colour in SOURCE_CMS.items():
        _, vod, vocm = run.columns(f"transistor_swing/cmerr_{cm}.txt", ["v-sweep", "vod", "vocm"])
        inside = np.abs(vod) <= FIT_SWING
        if inside.sum() < 10:
            waveform.fail(f"transistor_swing/cmerr_{cm}.txt: fewer than 10 points "
                          f"within {FIT_SWING:g} V")
        worst = np.abs(vocm[inside]).max() * 1e3
        span = max(span, 1.1e3 * np.abs(vocm).max())
        axis.plot(vod, vocm * 1e3, "o", color=colour, markersize=2,
                  label=f"transistors, source common mode {cm} V, "
                        f"largest {worst:.2f} mV within ±{FIT_SWING:g} V")

    _, vod, vocm = run.columns(f"model_swing/cmerr_{FIT_CM}.txt", ["v-sweep", "vod", "vocm"])
    inside = np.abs(vod) <= FIT_SWING
    axis.plot(vod, vocm * 1e3, color=SOURCE_CMS[FIT_CM], linestyle="--",
              label=f"model at {FIT_CM} V without the swing term")
    axis.plot(vod[inside], (vocm[inside] + e0 + k2 * vod[inside] ** 2) * 1e3,
              color=SOURCE_CMS[FIT_CM], label=f"model at {FIT_CM} V plus the swing term")
    swing = np.linspace(-FIT_SWING, FIT_SWING, 161)
    axis.plot(swing, (e0 + k2 * swing ** 2) * 1e3, color="0.2", linestyle=":",
              label=f"swing term e0 + k2 vod², e0 {e0 * 1e3:.2f} mV, k2 {k2 * 1e3:.2f} mV/V², "
                    f"rms residual {residual:.2f} mV")
    for sign in (-1, 1):
        axis.axhline(sign * limit, color="tab:red", linestyle="--", linewidth=0.8,
                     label=f"±{limit:g} mV limit" if sign > 0 else None)
        axis.axvline(sign * FIT_SWING, color="0.5", linewidth=0.6)
    axis.set_xlim(-1, 1)
    axis.set_ylim(-span, span)
    axis.set_xlabel("differential output vod = outp - outn (V)")
    axis.set_ylabel("output common-mode error (mV)")
    axis.legend(loc="lower center")
    figure.suptitle("Output common-mode error against differential output swing")
    caption(figure, f"bench model at {run.conditions()}; {run.netlist()} / fitted model; "
                    f"100 ohm per side; fit and limit within |vod| <= {FIT_SWING:g} V (grey lines)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out, "cm_error_swing.png")


def main():
    parser = waveform.Parser(description="Draws the datasheet curves from the runs "
                             "of make plots.")
    parser.add_argument("--runs", default="build/plots",
                        help="folder of the runs, BENCH/CORNER under it, default build/plots")
    parser.add_argument("--out", default="doc/plots", help="folder for the PNGs, default doc/plots")
    args = parser.parse_args()
    runs = Path(args.runs)
    out = Path(args.out)
    if not out.is_dir():
        waveform.fail(f"no folder {out}")

    cm_recovery(runs, out)
    loop_gain(runs, out)
    closed_loop(runs, out)
    thd_spectrum(runs, out)
    step_response(runs, out)
    cm_error_swing(runs, out)


if __name__ == "__main__":
    main()
