import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from acarect import curves
from acarect.curves import CurvesError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "python" / "acarect" / "curves.py"
LOOP_CASE = ROOT / "tests" / "cases" / "loop_pm45.dat"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


# HELPERS

def write_data(path, columns):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = "".join(f"{name:<18}" for name in columns)
    rows = ["".join(f"{value: .10e} " for value in row) for row in zip(*columns.values())]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(" " + names + "\n" + "\n".join(rows) + "\n")
    return path


def wake_file(path, end=217e-6):
    time = np.arange(0, end + 1e-9, 10e-9)
    iout = np.zeros_like(time)
    for release, _ in curves.RELEASES:
        after = time >= release
        iout[after] = 10e-6 * (1 - np.exp(-(time[after] - release) / 2e-6))
    return write_data(path, {"time": time, "iout": iout})


def burst_file(path, return_current=0.5e-6):
    time = np.arange(0, 1520e-6 + 1e-9, 100e-9)
    iret = np.full_like(time, -return_current)
    iret[time > curves.BURST_FIRST + 3 * curves.BURST_PERIOD] = return_current
    return write_data(path, {"time": time, "iout": 10 * np.abs(iret), "i(vretm)": iret})


def runs_tree(folder):
    """A runs folder with every file the script reads, at every corner."""
    vid = np.linspace(-0.1, 0.1, 41)
    for corner in curves.CORNERS:
        write_data(curves.corner_file(folder, "dc", corner, "dc.dat"), {"vid": vid, "iout": 1e-4 * np.abs(vid) + 50e-9})
        wake_file(curves.corner_file(folder, "wake", corner, "settle.dat"))
        for index, _, _ in curves.LOOP_LEVELS:
            target = curves.corner_file(folder, "loop", corner, f"loop_main_{index}.dat")
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(LOOP_CASE, target)
        burst_file(curves.corner_file(folder, "burst", corner, "burst.dat"))
    return folder


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# CURVES

def test_transfer_error_of_known_sweep(tmp_path):
    # the second visit of 0 mV reads low, as one still crossing the gate gap does, and is dropped
    path = write_data(tmp_path / "dc.dat", {
        "vid": [-0.1, -0.05, 0.0, 0.05, 0.1, 0.0],
        "iout": [10.2e-6, 4.9e-6, 80e-9, 5.05e-6, 9.7e-6, 20e-9],
    })
    vid, iout, error = curves.transfer_error(path)
    assert vid == pytest.approx([-0.1, -0.05, 0.0, 0.05, 0.1])
    assert iout[2] == pytest.approx(80e-9)
    assert error * 1e9 == pytest.approx([200, -100, 80, 50, -300], abs=1e-6)


def test_loop_curve_gives_the_case_margin():
    frequency, gain_db, phase_deg = curves.loop_curve(LOOP_CASE)
    assert gain_db[0] > 40
    crossing = np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))[-1]
    fraction = gain_db[crossing] / (gain_db[crossing] - gain_db[crossing + 1])
    phase = phase_deg[crossing] + fraction * (phase_deg[crossing + 1] - phase_deg[crossing])
    assert 180 + phase == pytest.approx(45, abs=1.0)


def test_wake_curves_start_at_each_release(tmp_path):
    releases = curves.wake_curves(wake_file(tmp_path / "settle.dat"))
    assert [label for label, _, _ in releases] == ["+100 mV", "-100 mV", "+100 mV, 2 us off"]
    for _, time, iout in releases:
        assert time[0] == pytest.approx(0, abs=1e-12)
        assert time[-1] == pytest.approx(curves.WAKE_SPAN, abs=1e-8)
        assert iout[0] == pytest.approx(0, abs=1e-12)
        assert np.interp(2e-6, time, iout) == pytest.approx(10e-6 * (1 - np.exp(-1)), rel=1e-3)


def test_burst_ideal_is_the_settled_output_while_on(tmp_path):
    time, iout, ideal = curves.burst_curves(burst_file(tmp_path / "burst.dat"))
    for index in range(curves.BURSTS):
        start = curves.BURST_FIRST + index * curves.BURST_PERIOD
        on = (time >= start) & (time < start + curves.BURST_LENGTH)
        assert ideal[on] == pytest.approx(5e-6)
    off = np.ones_like(time, dtype=bool)
    for index in range(curves.BURSTS):
        start = curves.BURST_FIRST + index * curves.BURST_PERIOD
        off &= (time < start) | (time >= start + curves.BURST_LENGTH)
    assert np.all(ideal[off] == 0)


def test_short_wake_record_fails(tmp_path):
    with pytest.raises(CurvesError, match="ends at"):
        curves.wake_curves(wake_file(tmp_path / "settle.dat", end=150e-6))


# COMMAND LINE

def test_all_four_figures_written(tmp_path):
    runs = runs_tree(tmp_path / "runs")
    target = tmp_path / "doc"
    target.mkdir()
    result = run_cli(runs, target)
    assert result.returncode == 0, result.stderr
    for name in ("transfer.png", "wake.png", "loop_gain.png", "burst.png"):
        content = (target / name).read_bytes()
        assert content.startswith(PNG_SIGNATURE)
        width, height = int.from_bytes(content[16:20], "big"), int.from_bytes(content[20:24], "big")
        assert (width, height) == (500, 400)


def test_burst_runs_from_their_own_folders(tmp_path):
    runs = runs_tree(tmp_path / "runs")
    folders = []
    for corner in curves.CORNERS:
        folder = tmp_path / f"burst_{corner}"
        curves.corner_file(runs, "burst", corner, "burst.dat").unlink()
        burst_file(curves.corner_file(folder, "burst", corner, "burst.dat"))
        folders.append(folder)
    target = tmp_path / "doc"
    target.mkdir()
    assert run_cli(runs, target, "--burst", *folders).returncode == 0
    assert (target / "burst.png").is_file()


def assert_fails_quietly(runs, target, named):
    """The script exits non-zero, names the culprit, prints no traceback and writes no PNG."""
    target.mkdir()
    result = run_cli(runs, target)
    assert result.returncode != 0
    assert named in result.stderr
    assert "Traceback" not in result.stderr
    assert list(target.iterdir()) == []


@pytest.mark.parametrize("bench, name", [
    ("dc", "dc.dat"), ("wake", "settle.dat"), ("loop", "loop_main_1.dat"), ("burst", "burst.dat"),
])
def test_missing_file_fails_and_draws_nothing(tmp_path, bench, name):
    runs = runs_tree(tmp_path / "runs")
    curves.corner_file(runs, bench, "ss_cold", name).unlink()
    assert_fails_quietly(runs, tmp_path / "doc", "ss_cold")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(text.splitlines()[3], "0.01 none", 1).encode(),
    lambda text: "\n".join(text.splitlines()[1:]).encode(),
    lambda text: b"",
    lambda text: b"\x89\xff\x00" + text.encode()[:100],
])
def test_garbled_file_fails_and_draws_nothing(tmp_path, garble):
    runs = runs_tree(tmp_path / "runs")
    path = curves.corner_file(runs, "dc", "ff_hot", "dc.dat")
    path.write_bytes(garble(path.read_text()))
    assert_fails_quietly(runs, tmp_path / "doc", "dc.dat")


def test_garbled_loop_file_fails(tmp_path):
    path = tmp_path / "loop_main_0.dat"
    lines = LOOP_CASE.read_text().splitlines()
    path.write_text("\n".join(line.split(maxsplit=1)[-1] if number == 5 else line for number, line in enumerate(lines)))
    with pytest.raises(CurvesError, match="fields"):
        curves.loop_curve(path)
