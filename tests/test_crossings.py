import subprocess
import sys
from pathlib import Path

import pytest

from acarect import crossings
from acarect.crossings import CrossingsError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "python" / "acarect" / "crossings.py"

LIMITS = """
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 80
unit = "dB"

[[spec]]
name = "gain_low"
figure = "amp.low_db"
min = 80
unit = "dB"

[[spec]]
name = "leak"
figure = "amp.leak_na"
max = 20
unit = "nA"

[[spec]]
name = "leak_high"
figure = "amp.high_na"
max = 20
unit = "nA"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
min = -1
max = 1
unit = "mV"

[[spec]]
name = "offset_mismatch"
figure = "amp.offset_mv"
min = -3
max = 3
samples = 20
unit = "mV"

[[spec]]
name = "supply"
figure = "amp.idd_ua"
max = 10
corners = ["tt"]
reason = "typical only"
unit = "uA"
"""

CONFIG = """
include = "limits.toml"
name = "amp-crossings"

[[cell]]
name = "core"
layout = "core.gds"
parasitics = "c"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "high"
params = {vcm = 0.85}
"""

HEADER = "row,where,value,unit,netlist\n"

VALUES = HEADER + """\
gain,ss_hot,85.5,dB,schematic
gain_low,ss_hot,79.25,dB,schematic
leak,ss_hot,3.5,nA,schematic
leak_high,ss_hot,21,nA,schematic
offset,ss_hot,-1.5,mV,schematic
offset,ss_hot,0.25,mV,schematic
supply,ss_hot,12,uA,schematic
"""

LOG = """\
amp ss_hot: gain_db=85.5
Not a sign-off. Schematic of bias; runs in runs/amp_ss_hot/spec
signoff exit status 1
"""


# HELPERS

@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    Path("limits.toml").write_text(LIMITS)
    Path("crossings.toml").write_text(CONFIG)
    return tmp_path


def write_run(values=VALUES, log=LOG):
    folder = Path("runs/amp_ss_hot/spec")
    folder.mkdir(parents=True, exist_ok=True)
    (folder.parent / "netlists").mkdir(exist_ok=True)
    for netlist in ("bias.schematic.spice", "core.spice"):
        (folder.parent / "netlists" / netlist).write_text("")
    if values is not None:
        (folder / "values.csv").write_text(values)
    if log is not None:
        Path("runs/amp_ss_hot.log").write_text(log)


def document():
    failures = crossings.write_document("crossings.toml", "runs", "crossings.md", ["amp"])
    return failures, Path("crossings.md").read_text().splitlines()


# VALUES

def test_values_are_read(project):
    write_run()
    records = crossings.read_values("runs/amp_ss_hot/spec/values.csv")
    assert records[0] == ("gain", 85.5, "dB")
    assert len(records) == 7


def test_missing_values_raise(project):
    with pytest.raises(CrossingsError, match="no such file"):
        crossings.read_values("runs/amp_ss_hot/spec/values.csv")


@pytest.mark.parametrize("text, message", [
    ("row,value\ngain,85\n", "header"),
    (HEADER + "gain,ss_hot,high,dB,schematic\n", "not a number"),
    (HEADER + "gain,ss_hot,85\n", "3 fields"),
    ("", "header"),
])
def test_garbled_values_raise(project, text, message):
    write_run(values=text)
    with pytest.raises(CrossingsError, match=message):
        crossings.read_values("runs/amp_ss_hot/spec/values.csv")


# TABLE LINES

def test_limits_met_and_missed_both_ways(project):
    write_run()
    failures, lines = document()
    assert failures == []
    assert "| gain | amp | 85.5 | dB | ≥ 80 | met |" in lines
    assert "| gain_low | amp | 79.25 | dB | ≥ 80 | missed |" in lines
    assert "| leak | amp | 3.5 | nA | ≤ 20 | met |" in lines
    assert "| leak_high | amp | 21 | nA | ≤ 20 | missed |" in lines
    assert "| offset | amp | -1.5 … 0.25 (2 values) | mV | ≥ -1 and ≤ 1 | missed |" in lines


def test_above_max_of_a_range_is_missed(project):
    write_run(values=VALUES.replace("offset,ss_hot,-1.5", "offset,ss_hot,1.5"))
    _, lines = document()
    assert "| offset | amp | 0.25 … 1.5 (2 values) | mV | ≥ -1 and ≤ 1 | missed |" in lines


def test_corner_bound_row_is_no_miss(project):
    write_run()
    _, lines = document()
    assert "| supply | amp | 12 | uA | ≤ 10 | missed; bound at tt only |" in lines
    assert "| ss_hot | ss, 1.71 V, 85 °C, res high, cap high, vcm 0.85 V | 3 | 0 | 0 |" in lines


def test_sampled_rows_are_left_out(project):
    write_run()
    _, lines = document()
    assert not any(line.startswith("| offset_mismatch ") for line in lines)


def test_run_line_names_the_command_and_view(project):
    write_run()
    _, lines = document()
    command = "signoff sim crossings.toml amp --corner ss_hot --samples 0 --out runs/amp_ss_hot"
    assert f"| amp | `{command}` | ran | bias schematic, core extracted |" in lines


# FAILED RUNS

def test_missing_values_mark_the_run_failed(project):
    write_run(values=None)
    failures, lines = document()
    assert failures and "no such file" in failures[0]
    assert "| gain | amp | — | dB | ≥ 80 | no figure |" in lines
    assert any(line.startswith("| amp | ") and "failed: values.csv unreadable" in line for line in lines)


def test_garbled_values_mark_the_run_failed(project):
    write_run(values=HEADER + "gain,ss_hot,high,dB,schematic\n")
    failures, _ = document()
    assert failures and "not a number" in failures[0]


def test_error_in_log_marks_the_run_failed(project):
    write_run(log="amp ss_hot: ngspice: Error: no such device\nsignoff exit status 1\n")
    failures, _ = document()
    assert failures and "error in the console log" in failures[0]


def test_log_without_status_marks_the_run_failed(project):
    write_run(log="amp ss_hot: gain_db=85.5\n")
    failures, _ = document()
    assert failures == ["amp at ss_hot: no exit status in the console log"]


def test_row_without_figure_marks_the_run_failed(project):
    write_run(values=VALUES.replace("leak,ss_hot,3.5,nA,schematic\n", ""))
    failures, lines = document()
    assert failures == ["amp at ss_hot: no figure for leak"]
    assert "| leak | amp | — | nA | ≤ 20 | no figure |" in lines
    assert "| ss_hot | ss, 1.71 V, 85 °C, res high, cap high, vcm 0.85 V | 3 | 1 | 1 |" in lines


def test_command_line_fails_on_a_failed_run(project):
    write_run(values=None)
    result = subprocess.run([sys.executable, str(SCRIPT), "table", "crossings.toml", "runs", "crossings.md", "amp"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "run failed: amp at ss_hot" in result.stderr
    assert Path("crossings.md").is_file()


# INTRODUCTION

def test_introduction_is_kept(project):
    write_run()
    Path("crossings.md").write_text("# Crossings\n\nOwn words.\n\n" + crossings.MARKER + "\n\nold table\n")
    _, lines = document()
    assert lines[:3] == ["# Crossings", "", "Own words."]
    assert "old table" not in lines
