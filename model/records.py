# ---------------------------------------------------------------------------
# records.py              THD, spectrum and CM error records of the model
# ---------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))
import bench  # noqa: E402
import thd  # noqa: E402
import waveform  # noqa: E402

CARD = re.compile(r"^\.model\s+wakefd_fit\s+wakefd_amp((?:\s+\S+)+)\s*$")
SETTING = re.compile(r"^(\w+)=(\S+)$")
SOURCE = re.compile(r"^(vs([pn])\s+\S+\s+\S+\s+)sin\([^)]*\)\s*$", re.IGNORECASE)
TRAN = re.compile(r"^\s*tran\s", re.IGNORECASE)
PREFIX = re.compile(r"^[\w.]+: error: ")

# tone sweep, as benches/thd.sp feeds the amplifier
SOURCE_CM = 1.2
GAIN = 2
AMPLITUDES = (0.2, 0.4, 0.8, 1.2, 1.6, 2.0, 2.4)
FREQUENCIES = (100e3, 300e3, 1e6, 3e6, 5e6, 10e6)
VPP, F0 = 1.6, 1e6

# 3 periods dropped and 4 analysed, 1000 samples a period, as the bench at 1 MHz
SETTLING = 3
CYCLES = 4
SAMPLES = 1000

# long spectrum, 2^16 points
LONG_CYCLES = 64
LONG_SAMPLES = 1024
SPAN = 50e6

# level of an empty bin
FLOOR_DBC = -300.0

COMMON_MODES = ("0.9", "1.2", "1.5")
SWINGS = np.round(np.linspace(-0.8, 0.8, 17), 2)
LIMIT = 0.8


class Failed(Exception):
    pass


def attempt(action, *arguments):
    """The action's result, or Failed with the reason that the project's
    scripts give when they stop."""
    try:
        return action(*arguments)
    except Failed as error:
        return error
    except SystemExit as error:
        return Failed(PREFIX.sub("", str(error)))
    except (OSError, UnicodeDecodeError, ValueError) as error:
        return Failed(str(error))


def failures(results):
    return [result for result in results if isinstance(result, Failed)]


# ---------------------------------------------------------------------------
# Model bench run
# ---------------------------------------------------------------------------

def read_card(path):
    """The card line as the model bench wrote it, and its values by name."""
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != 1:
        raise Failed(f"{path} holds {len(lines)} lines, not one .model line")
    match = CARD.match(lines[0])
    if not match:
        raise Failed(f"{path} is not a .model wakefd_fit wakefd_amp line")
    values = {}
    for field in match[1].split():
        setting = SETTING.match(field)
        if not setting:
            raise Failed(f"{path}: '{field}' is not name=value")
        name = setting[1].lower()
        try:
            value = float(setting[2])
        except ValueError:
            raise Failed(f"{path}: {name} has the value '{setting[2]}'") from None
        if not math.isfinite(value):
            raise Failed(f"{path}: {name} is {setting[2]}")
        if name in values:
            raise Failed(f"{path}: {name} is given twice")
        values[name] = value
    return lines[0], values


def read_corner(path):
    text = Path(path).read_text()
    title = text.splitlines()[0] if text.strip() else ""
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not title.startswith("*") or not temperature or not supply:
        raise Failed(f"{path} has no corner title, .temp or .param vdd")
    return f"{title[1:].strip()} ({supply[1]} V, {temperature[1]} C)"


def read_status(path):
    try:
        status = Path(path).read_text().strip()
    except OSError:
        raise Failed(f"no status in {path}") from None
    if status != "0":
        raise Failed(f"signoff sim exited {status}")
    return status


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def deck(name, line, values):
    """benches/NAME.sp on the model, with the card line exactly as read."""
    text = bench.assemble(name, values)
    written = bench.card(values)
    if written not in text:
        raise Failed(f"the deck of {name} holds no card")
    return text.replace(written, line, 1)


def tone_deck(text, vpp, frequency, cycles, samples):
    """benches/thd.sp with its tone and its run length changed."""
    # each side's sine peak is a quarter of the input's Vpp
    amplitude = vpp / GAIN / 4
    step = 1 / (frequency * samples)
    stop = (SETTLING + cycles) / frequency
    lines = text.splitlines()
    sources = runs = 0
    for index, line in enumerate(lines):
        match = SOURCE.match(line.strip())
        if match:
            sign = "-" if match[2].lower() == "n" else ""
            lines[index] = f"{match[1]}sin({SOURCE_CM:g} {sign}{amplitude:.6g} {frequency:.6g})"
            sources += 1
        elif TRAN.match(line):
            lines[index] = f"tran {step:.10g} {stop:.10g} 0 {step:.10g}"
            runs += 1
    if sources != 2 or runs != 1:
        raise Failed(f"benches/thd.sp has {sources} sine sources vsp, vsn and {runs} tran "
                     f"lines, not 2 and 1")
    lines[0] = f"* thd.sp on the model: {vpp:g} Vpp differential out at {frequency / 1e6:g} MHz"
    return "\n".join(lines) + "\n"


def relative(folder):
    folder = Path(folder).resolve()
    return folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------

def tone(folder, frequency, cycles):
    _, data = waveform.read(str(Path(folder) / "thd.txt"), 3)
    output = thd.coherent(data[:, 0], data[:, 1] - data[:, 2], frequency, cycles)
    level, vpp, spectrum = thd.distortion(output, cycles)
    return {"thd": level, "vpp": vpp, "spectrum": spectrum, "points": output.size,
            "run": relative(folder)}


def tone_run(name, line, values, vpp, frequency, cycles=CYCLES, samples=SAMPLES):
    text = tone_deck(deck("thd", line, values), vpp, frequency, cycles, samples)
    _, folder = bench.simulate(name, text)
    return tone(folder, frequency, cycles)


def swing(folder, common_mode):
    vod, vocm = bench.table(Path(folder), f"cmerr_{common_mode}.txt", ["vod", "vocm"])
    if (np.diff(vod) <= 0).any():
        raise Failed(f"vod does not rise along the sweep at {common_mode} V")
    if vod[0] > -LIMIT or vod[-1] < LIMIT:
        raise Failed(f"vod spans only {vod[0]:.3f} to {vod[-1]:.3f} V at {common_mode} V")
    error = vocm * 1e3
    inside = np.flatnonzero(np.abs(vod) <= LIMIT)
    worst = inside[np.argmax(np.abs(error[inside]))]
    return {"grid": np.interp(SWINGS, vod, error), "worst": error[worst], "at": vod[worst],
            "run": relative(folder)}


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def thd_table(rows):
    """Lines of a THD table from rows of (set Vpp, frequency, result)."""
    lines = [f"{'out_vpp':>7}  {'f_mhz':>5}  {'fund_vpp':>8}  {'thd_dbc':>7}  run"]
    for vpp, frequency, result in rows:
        setting = f"{vpp:7.1f}  {frequency / 1e6:5.1f}"
        if isinstance(result, Failed):
            lines.append(f"{setting}  FAILED, {result}")
        else:
            lines.append(f"{setting}  {result['vpp']:8.3f}  {result['thd']:7.1f}  {result['run']}")
    return lines


def spectrum_table(result, frequency, cycles, span):
    """Lines of the spectrum, bin by bin to span, and its highest spur."""
    spectrum = np.abs(result["spectrum"])
    last = min(int(span / frequency * cycles), spectrum.size - 1)
    levels = 20 * np.log10(np.maximum(spectrum / spectrum[cycles], 10 ** (FLOOR_DBC / 20)))
    others = [index for index in range(1, last + 1) if index != cycles]
    spur = max(others, key=lambda index: levels[index])
    harmonic = f", harmonic {spur // cycles}" if spur % cycles == 0 else ""
    lines = [f"THD, harmonics 2 to 9:   {result['thd']:.1f} dBc",
             f"fundamental:             {result['vpp']:.4f} Vpp",
             f"highest spur to {span / 1e6:g} MHz:  {levels[spur]:.1f} dBc at "
             f"{spur * frequency / cycles / 1e6:.6g} MHz{harmonic}",
             f"points:                  {result['points']}",
             f"run:                     {result['run']}",
             "",
             f"{'f_mhz':>10}  {'level_dbc':>9}"]
    lines += [f"{index * frequency / cycles / 1e6:10.6f}  {levels[index]:9.2f}"
              for index in range(1, last + 1)]
    return lines


def cmerr_table(columns):
    """Lines of the CM error table from a result or failure per source CM."""
    lines = [f"{'vod_v':>6}" + "".join(f"  {cm + ' V':>8}" for cm in columns)]
    for index, vod in enumerate(SWINGS):
        cells = ["  FAILED" if isinstance(result, Failed) else f"{result['grid'][index]:8.2f}"
                 for result in columns.values()]
        lines.append(f"{vod:6.2f}" + "".join(f"  {cell}" for cell in cells))
    lines.append("")
    for cm, result in columns.items():
        if isinstance(result, Failed):
            lines.append(f"source common mode {cm} V: FAILED, {result}")
        else:
            lines.append(f"source common mode {cm} V: worst {result['worst']:+.2f} mV at vod "
                         f"{result['at']:+.3f} V ({result['run']})")
    return lines


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def header(source, command, corner, status, card, log):
    lines = ["Generated by make records from model/records.py. Do not edit.",
             "Every deck runs on the Verilog-A model of ota and bias, with the",
             "feedback network as a schematic. No deck simulates the transistors.",
             ""]
    lines.append(f"corner of the model parameters:  "
                 f"{'FAILED, ' + str(corner) if isinstance(corner, Failed) else corner}")
    lines.append(f"model bench run:                 {source}")
    lines.append(f"command:                         {command}")
    if isinstance(status, Failed):
        lines.append(f"exit status:                     FAILED, {status}")
        lines += ["", f"-- end of {log}"] + tail(log)
        lines += ["", f"-- end of {source / 'command.log'}"] + tail(source / "command.log", 3)
    else:
        lines.append("exit status:                     0")
    lines.append("")
    if isinstance(card, Failed):
        lines.append(f"card: FAILED, {card}")
    else:
        lines += ["card:", card[0]]
    return lines


def tail(path, count=20):
    try:
        return Path(path).read_text().splitlines()[-count:]
    except (OSError, UnicodeDecodeError):
        return ["no log"]


def write(path, head, body):
    path.write_text("\n".join(head + [""] + body) + "\n")
    print(f"wrote {path}")


def main():
    parser = waveform.Parser(description="Runs the THD, spectrum and CM error decks "
                             "on the model and writes their records.")
    parser.add_argument("folder", help="run folder of the model bench, spec/model/CORNER "
                        "under its --out, holding wakefd_fit.model")
    parser.add_argument("--command", required=True, help="command of that model bench run")
    parser.add_argument("--status", required=True,
                        help="file holding the exit status of that command, its log beside it")
    parser.add_argument("--work", default="build/records",
                        help="folder for the deck runs, default build/records")
    parser.add_argument("--out", default="doc/records", help="folder for the records, "
                        "default doc/records")
    args = parser.parse_args()
    source = Path(args.folder)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # the model bench's run
    card = attempt(read_card, source / "wakefd_fit.model")
    corner = attempt(read_corner, source / "header.spice")
    status = attempt(read_status, args.status)
    head = header(source, args.command, corner, status, card, Path(args.status).with_suffix(".log"))
    problems = failures([card, corner, status])

    # signoff writes the kit's .spiceinit two levels above spec/model/CORNER
    spice = source.resolve().parents[2] / "spice"
    settings = [(vpp, F0) for vpp in AMPLITUDES] + [(VPP, frequency) for frequency in FREQUENCIES]
    startup = None
    if isinstance(card, Failed):
        startup = Failed("no card")
    elif not bench.OSDI.is_file():
        startup = Failed(f"{bench.OSDI} is missing; make model builds it")
    elif not (spice / ".spiceinit").is_file():
        startup = Failed(f"no {spice / '.spiceinit'} for the kit's models")

    if startup is not None:
        tones = {setting: startup for setting in settings}
        long = startup
        columns = {cm: startup for cm in COMMON_MODES}
        problems.append(startup)
    else:
        line, values = card
        os.environ.update({"SIGNOFF_DIR": str(Path(args.work).resolve()),
                           "SIGNOFF_HEADER": str((source / "header.spice").resolve()),
                           "SIGNOFF_NETLIST": str((source / "cells.spice").resolve()),
                           "SPICE_USERINIT_DIR": str(spice)})

        # tone sweeps, 1.6 Vpp at 1 MHz run once
        tones = {}
        for vpp, frequency in settings:
            if (vpp, frequency) not in tones:
                name = f"thd_{vpp:g}vpp_{frequency / 1e3:g}khz"
                print(f"== {name}")
                tones[vpp, frequency] = attempt(tone_run, name, line, values, vpp, frequency)

        print("== spectrum")
        long = attempt(tone_run, "spectrum", line, values, VPP, F0, LONG_CYCLES, LONG_SAMPLES)

        print("== cmerr")
        folder = attempt(lambda: bench.simulate("cmerr", deck("cmerr", line, values))[1])
        columns = {cm: folder if isinstance(folder, Failed) else attempt(swing, folder, cm)
                   for cm in COMMON_MODES}
        problems += failures(list(tones.values()) + [long] + list(columns.values()))

    write(out / "thd.txt", head, [
        "THD of outp - outn over harmonics 2 to 9, from a coherent FFT of the",
        f"last {CYCLES} of {SETTLING + CYCLES} periods, {SAMPLES} samples a period. The "
        f"sources sit at {SOURCE_CM:g} V common mode",
        f"behind 100 ohm a side, and each tone is set for its output amplitude at a gain of {GAIN}.",
        "fund_vpp is the fundamental as measured at the output. Each run is named beside it.",
        "",
        "THD against output amplitude at 1 MHz:",
        "", *thd_table([(vpp, F0, tones[vpp, F0]) for vpp in AMPLITUDES]),
        "",
        f"THD against frequency at {VPP:g} Vpp:",
        "", *thd_table([(VPP, frequency, tones[VPP, frequency]) for frequency in FREQUENCIES])])

    body = [f"Spectrum of outp - outn for {VPP:g} Vpp at {F0 / 1e6:g} MHz, from a coherent FFT "
            f"of {LONG_CYCLES} periods",
            f"after {SETTLING} are dropped, {LONG_SAMPLES} samples a period and no window. "
            "Levels are relative to",
            "the fundamental, and the mean is removed.", ""]
    if isinstance(long, Failed):
        body.append(f"FAILED, {long}")
    else:
        body += spectrum_table(long, F0, LONG_CYCLES, SPAN)
    write(out / "spectrum.txt", head, body)

    write(out / "cmerr.txt", head, [
        "Output common-mode error, (outp + outn) / 2 - vcm in mV, against the output",
        "difference vod, from the cmerr bench on the model. The sweep is interpolated",
        f"to the rows below. The worst value is taken over every point with |vod| up to {LIMIT:g} V.",
        "", *cmerr_table(columns)])

    if problems:
        print(f"records: {len(problems)} failures recorded in {out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
