# ---------------------------------------------------------------------------
# conftest.py             wrdata writer and script runner for tests
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class Result:
    def __init__(self, process):
        self.code = process.returncode
        self.stdout = process.stdout
        self.stderr = process.stderr
        self.figures = {}
        for line in process.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                self.figures[match[1]] = float(match[2])


def run_script(script, file, *options, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items()
                   if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    process = subprocess.run(
        [sys.executable, f"measure/{script}.py", str(file), *map(str, options)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    return Result(process)


# ngspice wrdata layout, padded the way ngspice pads it
def write_wrdata(path, names, columns):
    table = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<20}" for name in names) + "\n")
        np.savetxt(handle, table, fmt=" %.12e ")
    return path


@pytest.fixture
def measure(tmp_path):
    def run(script, names, columns, *options):
        path = write_wrdata(tmp_path / f"{script}.txt", names, columns)
        return run_script(script, path, *options)
    return run


# malformed files and the words their error message must carry
BAD_CASES = {
    "empty.txt":           "empty file",
    "header_only.txt":     "header only",
    "garbled_row.txt":     "non-numeric value",
    "missing_column.txt":  "header has 13",
    "nan_value.txt":       "NaN or inf",
    "inf_value.txt":       "NaN or inf",
    "decreasing_time.txt": "time does not increase",
    "two_columns.txt":     "needs at least",
}


@pytest.fixture(params=sorted(BAD_CASES))
def bad_case(request):
    return CASES / request.param, BAD_CASES[request.param]


@pytest.fixture
def run():
    return run_script


@pytest.fixture
def wrdata():
    return write_wrdata


def assert_failed(result, words=None):
    assert result.code == 1, result.stderr
    assert result.stdout.strip() == ""
    assert result.stderr.strip() != ""
    if words:
        assert words in result.stderr


@pytest.fixture
def failed():
    return assert_failed
