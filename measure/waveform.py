# ---------------------------------------------------------------------------
# waveform.py             reader of ngspice wrdata waveform files
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys

import numpy as np

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
ROW = re.compile(rf"^\s*{NUMBER}(?:\s+{NUMBER})*\s*$")
FIELD = re.compile(rf"^{NUMBER}$")


def fail(message):
    raise SystemExit(f"{os.path.basename(sys.argv[0])}: error: {message}")


# option errors exit 1 like every other failure, not argparse's 2
class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        fail(message)


def resolve(path):
    base = os.environ.get("SIGNOFF_DIR")
    if base and not os.path.isabs(path):
        return os.path.join(base, path)
    return path


def read(path, need, scale=("time",)):
    path = resolve(path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read {path}: {error}")

    rows = [(number, line) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        fail(f"{path}: empty file")

    # header
    names = rows[0][1].split()
    if names[0].lower() not in scale:
        allowed = " or ".join(f"'{name}'" for name in scale)
        fail(f"{path}: header must start with {allowed}, found '{names[0]}'")
    if len(names) < need:
        fail(f"{path}: {len(names)} columns, this script needs at least {need}")
    if len(rows) == 1:
        fail(f"{path}: header only, no data rows")

    # data rows
    data = np.empty((len(rows) - 1, len(names)))
    for index, (number, line) in enumerate(rows[1:]):
        fields = line.split()
        if len(fields) != len(names):
            fail(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        if not ROW.match(line):
            for field in fields:
                if FIELD.match(field):
                    continue
                try:
                    value = float(field)
                except ValueError:
                    value = 0.0
                if not math.isfinite(value):
                    fail(f"{path}:{number}: NaN or inf value '{field}'")
                fail(f"{path}:{number}: non-numeric value '{field}'")
        data[index] = [float(field) for field in fields]

    # overflowed exponents such as 1e999 parse as inf
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        fail(f"{path}:{rows[bad[0] + 1][0]}: NaN or inf value")

    step = np.diff(data[:, 0])
    if (step <= 0).any():
        fail(f"{path}:{rows[np.argmax(step <= 0) + 2][0]}: {names[0]} does not increase")
    return names, data


# column numbers by header name, case as ngspice may change it
def locate(path, names, wanted):
    lowered = [name.lower() for name in names]
    found = {}
    for name in wanted:
        count = lowered.count(name.lower())
        if count == 0:
            fail(f"{resolve(path)}: no column '{name}' in the header")
        if count > 1:
            fail(f"{resolve(path)}: column '{name}' appears {count} times in the header")
        found[name] = lowered.index(name.lower())
    return found


def last_periods(time, f0, cycles):
    if not f0 > 0 or cycles < 1:
        fail("--f0 must be positive and --cycles at least 1")
    if time.size < 2:
        fail("fewer than two samples")
    half_step = 0.5 * (time[-1] - time[-2])
    start = time[-1] - cycles / f0
    if start < time[0] - half_step:
        fail(f"record is shorter than {cycles} periods of {f0:g} Hz")
    return time >= start - half_step


# interpolated last exit from [-band, band], None if never outside
def last_outside(time, deviation, band):
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        return None
    i = outside[-1]
    if i == time.size - 1:
        return time[i]
    level = band if deviation[i] > 0 else -band
    fraction = (deviation[i] - level) / (deviation[i] - deviation[i + 1])
    return time[i] + fraction * (time[i + 1] - time[i])


def report(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")
