# ---------------------------------------------------------------------------
# test_records.py         tests of the model records without simulation
# ---------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import records  # noqa: E402

LINE = ".model wakefd_fit wakefd_amp alpha=0.0019819 beta=902643 gamma=-3e-13"
F0 = 1e6


def card_file(tmp_path, text):
    path = tmp_path / "wakefd_fit.model"
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Card
# ---------------------------------------------------------------------------

def test_card_is_read_as_written(tmp_path):
    line, values = records.read_card(card_file(tmp_path, LINE + "\n"))
    assert line == LINE
    assert values == {"alpha": 0.0019819, "beta": 902643.0, "gamma": -3e-13}


@pytest.mark.parametrize("text, words", [
    ("", "0 lines"),
    (LINE + "\n" + LINE + "\n", "2 lines"),
    (".model other wakefd_amp alpha=1", "not a .model wakefd_fit"),
    (".model wakefd_fit wakefd_amp", "not a .model wakefd_fit"),
    (".model wakefd_fit wakefd_amp alpha=1 beta", "'beta' is not name=value"),
    (".model wakefd_fit wakefd_amp alpha=1 beta=2x", "beta has the value '2x'"),
    (".model wakefd_fit wakefd_amp alpha=nan", "alpha is nan"),
    (".model wakefd_fit wakefd_amp alpha=1 alpha=2", "alpha is given twice"),
])
def test_garbled_card_fails(tmp_path, text, words):
    with pytest.raises(records.Failed, match=words):
        records.read_card(card_file(tmp_path, text))


def test_missing_card_is_a_failure(tmp_path):
    result = records.attempt(records.read_card, tmp_path / "wakefd_fit.model")
    assert isinstance(result, records.Failed)
    assert "No such file" in str(result)


def test_corner_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib x.lib mos_tt\n.temp 27\n.param vdd=3.3\n")
    assert records.read_corner(header) == "tt (3.3 V, 27 C)"
    header.write_text("* tt\n.temp 27\n")
    with pytest.raises(records.Failed, match="param vdd"):
        records.read_corner(header)


def test_status(tmp_path):
    status = tmp_path / "tt.status"
    status.write_text("0\n")
    assert records.read_status(status) == "0"
    status.write_text("1\n")
    with pytest.raises(records.Failed, match="exited 1"):
        records.read_status(status)
    with pytest.raises(records.Failed, match="no status"):
        records.read_status(tmp_path / "none.status")


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

@pytest.fixture
def corner_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def test_deck_carries_the_card_line_verbatim(corner_files):
    line = ".model wakefd_fit wakefd_amp alpha=2e-3 beta=1.0"
    values = {"alpha": 2e-3, "beta": 1.0}
    text = records.deck("thd", line, values)
    assert line in text.splitlines()
    assert "model/top.sp" in text


def test_tone_deck(corner_files):
    text = records.tone_deck(records.deck("thd", LINE, {"alpha": 1.0}), 2.4, 5e6, 4, 1000)
    lines = text.splitlines()
    assert lines[0].startswith("* ")
    assert any(line.split()[:4] == ["vsp", "sp", "0", "sin(1.2"] and line.endswith("0.3 5e+06)")
               for line in lines)
    assert any(line.startswith("vsn") and line.endswith("sin(1.2 -0.3 5e+06)") for line in lines)
    assert "tran 2e-10 1.4e-06 0 2e-10" in lines


def test_tone_deck_needs_both_sources():
    text = "* title\nvsp sp 0 sin(1.2 0.2 1meg)\ntran 1n 7u 0 1n\n.end\n"
    with pytest.raises(records.Failed, match="1 sine sources"):
        records.tone_deck(text, 1.6, F0, 4, 1000)


# ---------------------------------------------------------------------------
# Measurements and tables
# ---------------------------------------------------------------------------

def tone_file(folder, per_period=1000, periods=7, third_dbc=-60.0):
    time = np.arange(periods * per_period + 1) / (per_period * F0)
    angle = 2 * np.pi * F0 * time
    differential = 0.8 * (np.sin(angle) + 10 ** (third_dbc / 20) * np.sin(3 * angle))
    folder.mkdir(exist_ok=True)
    table = np.column_stack([time, 1.65 + differential / 2, 1.65 - differential / 2])
    with open(folder / "thd.txt", "w") as handle:
        handle.write("time v(outp) v(outn)\n")
        np.savetxt(handle, table, fmt="%.12e")
    return folder


def test_tone_measures_thd(tmp_path):
    result = records.tone(tone_file(tmp_path / "run"), F0, 4)
    assert result["thd"] == pytest.approx(-60.0, abs=0.05)
    assert result["vpp"] == pytest.approx(1.6, rel=1e-3)
    assert result["points"] == 4000


def test_unmeasurable_tone_is_a_failure(tmp_path):
    folder = tone_file(tmp_path / "run", per_period=20)
    result = records.attempt(records.tone, folder, F0, 4)
    assert isinstance(result, records.Failed)
    assert "needs at least 64" in str(result)


def test_thd_table_rows_and_failure():
    rows = [(0.2, 1e6, {"vpp": 0.198, "thd": -95.34, "run": "build/records/a"}),
            (2.4, 1e6, records.Failed("ngspice exited 1"))]
    lines = records.thd_table(rows)
    assert lines[0].split() == ["out_vpp", "f_mhz", "fund_vpp", "thd_dbc", "run"]
    assert lines[1].split() == ["0.2", "1.0", "0.198", "-95.3", "build/records/a"]
    assert lines[2].split()[:2] == ["2.4", "1.0"]
    assert lines[2].endswith("FAILED, ngspice exited 1")


def test_spectrum_table_finds_the_highest_spur(tmp_path):
    result = records.tone(tone_file(tmp_path / "run", per_period=256, periods=67), F0, 64)
    lines = records.spectrum_table(result, F0, 64, 50e6)
    assert any(line.startswith("highest spur") and "-60.0 dBc at 3 MHz, harmonic 3" in line
               for line in lines)
    start = [line.split() for line in lines].index(["f_mhz", "level_dbc"])
    rows = [line.split() for line in lines[start + 1:]]
    assert len(rows) == 3200
    assert float(rows[-1][0]) == pytest.approx(50.0)
    assert float(rows[63][1]) == pytest.approx(0.0, abs=1e-6)


def test_cmerr_table_with_a_failed_column():
    grid = np.linspace(-3, 3, records.SWINGS.size)
    columns = {"0.9": {"grid": grid, "worst": -3.0, "at": -0.8, "run": "build/records/cmerr"},
               "1.2": records.Failed("vod spans only -0.5 to 0.5 V")}
    lines = records.cmerr_table(columns)
    assert lines[1].split() == ["-0.80", "-3.00", "FAILED"]
    assert "source common mode 0.9 V: worst -3.00 mV at vod -0.800 V" in lines[-2]
    assert lines[-1] == "source common mode 1.2 V: FAILED, vod spans only -0.5 to 0.5 V"


# ---------------------------------------------------------------------------
# Failure path
# ---------------------------------------------------------------------------

def test_garbled_card_is_recorded_and_exits_non_zero(tmp_path):
    source = tmp_path / "model" / "spec" / "model" / "tt"
    source.mkdir(parents=True)
    card_file(source, ".model wakefd_fit wakefd_amp alpha=\n")
    (source / "header.spice").write_text("* tt\n.temp 27\n.param vdd=3.3\n")
    status = tmp_path / "model" / "tt.status"
    status.write_text("0\n")
    process = subprocess.run(
        [sys.executable, "model/records.py", str(source), "--command", "signoff sim x",
         "--status", str(status), "--work", str(tmp_path / "work"), "--out", str(tmp_path / "doc")],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert process.returncode == 1, process.stderr
    assert not (tmp_path / "work").exists()
    for name in ("thd.txt", "spectrum.txt", "cmerr.txt"):
        text = (tmp_path / "doc" / name).read_text()
        assert text.startswith("Generated by make records from model/records.py")
        assert "signoff sim x" in text
        assert "card: FAILED" in text
        assert "FAILED, no card" in text
