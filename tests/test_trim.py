import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from acarect import trim

MeasureError = trim.MeasureError

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "netlists"


# SEARCH LOG

def search_log(readings, code, vdd=1.8):
    lines = ["Doing analysis at TEMP = 27.000000"]
    lines += [f"search bit {bit} cmp {level * vdd:g}" for bit, level in readings]
    lines.append(f"search code {code}")
    return "\n".join(lines)


def test_search_reads_code_and_readings():
    # CMP low keeps a bit: 0 1 1 1 0 0 is code 28
    readings = [(5, 1), (4, 0), (3, 0), (2, 0), (1, 1), (0, 1)]
    code, found = trim.read_search(search_log(readings, 28))
    assert code == 28
    assert [bit for bit, _ in found] == [5, 4, 3, 2, 1, 0]
    assert trim.check_code(code, found, 1.8) == 28


def test_search_code_disagreeing_with_its_readings_fails():
    readings = [(5, 1), (4, 0), (3, 0), (2, 0), (1, 1), (0, 1)]
    code, found = trim.read_search(search_log(readings, 29))
    with pytest.raises(MeasureError):
        trim.check_code(code, found, 1.8)


def test_search_with_a_missing_bit_fails():
    readings = [(5, 1), (4, 0), (3, 0), (1, 1), (0, 1)]
    with pytest.raises(MeasureError):
        trim.read_search(search_log(readings, 28))


def test_search_without_code_fails():
    text = "\n".join(f"search bit {bit} cmp 0" for bit in (5, 4, 3, 2, 1, 0))
    with pytest.raises(MeasureError):
        trim.read_search(text)


def test_search_with_garbled_code_fails():
    readings = [(bit, 0) for bit in (5, 4, 3, 2, 1, 0)]
    with pytest.raises(MeasureError):
        trim.read_search(search_log(readings, 63).replace("search code 63", "search code 6.5"))
    with pytest.raises(ValueError):
        trim.read_search(search_log(readings, 63).replace("search code 63", "search code x"))


def test_search_control_sets_bits_from_the_msb():
    lines = trim.search_control()
    altered = [int(match.group(1)) for line in lines if (match := re.match(r"alter vtrim(\d) dc = \$&supply", line))]
    assert altered == [5, 4, 3, 2, 1, 0]
    assert lines.count("resume") == trim.BITS + 1


def test_trim_sources_at_a_code():
    lines = trim.trim_sources(28, 1.8).splitlines()
    assert lines == ["vtrim5 trim5_src 0 0", "vtrim4 trim4_src 0 1.8", "vtrim3 trim3_src 0 1.8",
                     "vtrim2 trim2_src 0 1.8", "vtrim1 trim1_src 0 0", "vtrim0 trim0_src 0 0"]


def test_code_bits_msb_first():
    assert trim.code_bits(28) == [0, 1, 1, 1, 0, 0]
    assert trim.code_bits(1) == [0, 0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        trim.code_bits(64)


# GAINS

def schedule_waveform(gain_pos, gain_neg, offset=0.0, pedestal=0.0):
    """A sink current that holds each level's settled value, sampled every 0.1 us."""
    time = np.linspace(0, trim.stop_time(), int(round(trim.stop_time() / 0.1e-6)) + 1)
    vid = np.zeros_like(time)
    for index, level in enumerate(trim.LEVELS):
        vid[time >= trim.level_start(index) + trim.EDGE] = level
    iout = pedestal + gain_pos * np.maximum(vid - offset, 0) + gain_neg * np.maximum(offset - vid, 0)
    return time, iout


def test_half_gains_known_slopes():
    time, iout = schedule_waveform(1.01e-4, 0.98e-4, offset=1e-3, pedestal=60e-9)
    gain_pos, gain_neg = trim.half_gains(time, iout)
    assert gain_pos == pytest.approx(1.01e-4, rel=1e-9)
    assert gain_neg == pytest.approx(0.98e-4, rel=1e-9)


def test_half_gains_unequal_in_both_orders():
    time, iout = schedule_waveform(0.98e-4, 1.01e-4)
    assert trim.half_gains(time, iout) == pytest.approx((0.98e-4, 1.01e-4), rel=1e-9)


def test_half_gains_doubled():
    time, iout = schedule_waveform(2e-4, 1e-4)
    gain_pos, _ = trim.half_gains(time, iout)
    assert gain_pos == pytest.approx(2e-4, rel=1e-9)


def test_half_with_its_sign_swapped_fails():
    time, iout = schedule_waveform(1e-4, -1e-4)
    with pytest.raises(MeasureError):
        trim.half_gains(time, iout)


def test_gains_from_a_short_run_fail():
    time, iout = schedule_waveform(1e-4, 1e-4)
    keep = time < trim.level_start(3)
    with pytest.raises(MeasureError):
        trim.half_gains(time[keep], iout[keep])


def test_gains_refuse_nan_and_too_few_levels():
    with pytest.raises(MeasureError):
        trim.branch_line([0.025, 0.05, 0.075], [1e-6, float("nan"), 3e-6])
    with pytest.raises(MeasureError):
        trim.branch_line([0.05, 0.05], [1e-6, 2e-6])
    time, iout = schedule_waveform(1e-4, 1e-4)
    iout[time > trim.level_start(2)] = float("nan")
    with pytest.raises(MeasureError):
        trim.half_gains(time, iout)


def test_cal_supply_both_windows():
    time = np.arange(0, trim.stop_time(), 0.1e-6)
    isup = np.where(time < trim.cal_end(), 50e-6, 45e-6)
    in_cal, awake = trim.cal_supply(time, isup)
    assert (in_cal, awake) == pytest.approx((50e-6, 45e-6))


# GENERATED NETLISTS

def test_trim_netlists_match_their_generator(tmp_path):
    for name in ("rtrim.sp", "rref.sp", "wires/rtrim.sp", "wires/rref.sp"):
        committed = (NETLISTS / name).read_text()
        assert "generated by netlists/trim_netlists.py" in committed
    script = (NETLISTS / "trim_netlists.py").read_text()
    (tmp_path / "wires").mkdir()
    (tmp_path / "trim_netlists.py").write_text(script)
    subprocess.run([sys.executable, str(tmp_path / "trim_netlists.py")], check=True)
    for name in ("rtrim.sp", "rref.sp", "wires/rtrim.sp", "wires/rref.sp"):
        assert (tmp_path / name).read_text() == (NETLISTS / name).read_text(), name


def tree_path(lines, tap, root):
    """Gates met from a tap to the root, one switch a level, through the switches of one tree."""
    switches = {}
    for words in lines:
        switches.setdefault(words[3], []).append((words[1], words[2]))
    node, gates = tap, []
    while node != root:
        (parent, gate), = switches[node]
        gates.append(gate)
        node = parent
    return gates


def switch_lines(path, prefix):
    return [line.split() for line in path.read_text().splitlines() if line.startswith(prefix)]


@pytest.mark.parametrize("name, prefix, root", [("rtrim.sp", "XF", "VRET"), ("rtrim.sp", "XS", "sense"),
                                                ("rref.sp", "XS", "tap")])
def test_each_tap_is_selected_by_its_own_code(name, prefix, root):
    lines = switch_lines(NETLISTS / name, prefix)
    taps = [f"t{code}" for code in range(63)] + (["top"] if name == "rref.sp" else ["t63"])
    for code, tap in enumerate(taps):
        expected = [f"TRIM{bit}" + ("" if code >> bit & 1 else "b") for bit in range(trim.BITS)]
        assert tree_path(lines, tap, root) == expected, tap


def test_reference_string_repeats_each_unit_eight_times():
    def lengths(path, prefix):
        found = []
        for line in path.read_text().splitlines():
            if line.startswith(prefix):
                found.append(re.search(r" l=(\S+)", line).group(1))
        return found

    gain_fixed = lengths(NETLISTS / "rtrim.sp", "XRx_")
    ref_fixed = lengths(NETLISTS / "rref.sp", "XRz_")
    long_unit, short_unit = gain_fixed[0], gain_fixed[-1]
    assert ref_fixed.count(long_unit) == 8 * gain_fixed.count(long_unit)
    assert ref_fixed.count(short_unit) == 8 * gain_fixed.count(short_unit) - 4
    for code in range(1, 64):
        assert lengths(NETLISTS / "rref.sp", f"XRc{code}_") == [short_unit] * 8
        assert lengths(NETLISTS / "rtrim.sp", f"XRs{code} ") == [short_unit]


def test_figures_refuse_a_value_that_is_not_finite(capsys):
    from acarect import decks
    decks.print_figures([("code", 28), ("gain_pos_err_pct", -0.125)])
    assert capsys.readouterr().out == "code = 28\ngain_pos_err_pct = -0.125\n"
    with pytest.raises(decks.BenchError):
        decks.print_figures([("gain_neg_err_pct", float("nan"))])
