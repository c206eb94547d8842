"""The test program's search for the gain code, as ngspice control lines, and its figures."""
import re
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, mean_between  # noqa: E402
from model_fit import branch_line  # noqa: E402

BITS = 6
NOMINAL_CODE = 28  # 100 kOhm at the typical sheet
R_FIXED = 83.78e3  # ohm, X to T0 at the typical sheet (strings bench at tt)
R_STEP = 0.5793e3  # ohm, one code at the typical sheet
TARGET = 1e-4  # S, 80*IREF/VRET

# SCHEDULE
RELEASE = 10e-6  # s, PD high from the start, CAL high throughout the search
SETTLE = 20e-6  # s, from release to the first trial bit; the IREF copy for rref settles in about 6 us
STEP = 10e-6  # s, from setting a trial bit to reading CMP
CAL_HOLD = 5e-6  # s, CAL still high after the last decision
AWAKE_HOLD = 10e-6  # s, CAL low at 0 mV before the levels
LEVEL_HOLD = 10e-6  # s, each level of Vid
AVERAGE = 3e-6  # s, averaged at the end of each hold
EDGE = 10e-9  # s
TAIL = 1e-6  # s, run past the last level
LEVELS = [0.025, 0.05, 0.075, -0.025, -0.05, -0.075]  # V, each half's slope about +-50 mV


def bit_time(index):
    """When the trial bit of step index (0 for the MSB) is set."""
    return RELEASE + SETTLE + index * STEP


def search_end():
    return bit_time(BITS)


def cal_end():
    return search_end() + CAL_HOLD


def level_start(index):
    return cal_end() + AWAKE_HOLD + index * LEVEL_HOLD


def stop_time():
    return level_start(len(LEVELS)) + TAIL


def resistance(code, scale=1.0):
    """Gain resistor at a code, with the sheet scaled from its typical value."""
    return scale * (R_FIXED + code * R_STEP)


def code_bits(code):
    """TRIM5 .. TRIM0 of a code, MSB first."""
    if not 0 <= code < 2 ** BITS or int(code) != code:
        raise ValueError(f"code {code} is outside 0..{2 ** BITS - 1}")
    return [(int(code) >> bit) & 1 for bit in reversed(range(BITS))]


def trim_sources(code, vdd):
    """Deck lines of the TRIM pins' sources, vtrim5 .. vtrim0, at a code."""
    return "\n".join(f"vtrim{bit} trim{bit}_src 0 {level * vdd:g}"
                     for bit, level in zip(reversed(range(BITS)), code_bits(code)))


def vid_points():
    points = [(0.0, 0.0)]
    previous = 0.0
    for index, level in enumerate(LEVELS):
        start = level_start(index)
        points += [(start, previous), (start + EDGE, level)]
        previous = level
    return points


def cal_points(vdd):
    end = cal_end()
    return [(0.0, vdd), (end, vdd), (end + EDGE, 0.0)]


def pd_points(vdd):
    return [(0.0, vdd), (RELEASE, vdd), (RELEASE + EDGE, 0.0)]


def search_control():
    """Control lines that run the search in one transient, so that a mismatch sample is one chip.

    The transient is stopped at each decision, CMP is read, and the trial bit is kept while CMP
    is low. TRIM sources are named vtrim5 .. vtrim0 and start at 0 V.
    """
    lines = [f"stop when time > {bit_time(0):.9g}", f"tran 20n {stop_time():.9g} 0 50n", "let code = 0"]
    for index, bit in enumerate(reversed(range(BITS))):
        lines += ["let last = length(time) - 1",
                  "let supply = v(vdd)[last]",
                  f"alter vtrim{bit} dc = $&supply",
                  "delete all",
                  f"stop when time > {bit_time(index) + STEP:.9g}",
                  "resume",
                  "let last = length(time) - 1",
                  "let decision = v(cmp)[last]",
                  f"echo \"search bit {bit} cmp $&decision\"",
                  "if decision < supply / 2",
                  f"  let code = code + {2 ** bit}",
                  "else",
                  f"  alter vtrim{bit} dc = 0",
                  "end"]
    lines += ["delete all", "resume", "echo \"search code $&code\""]
    return lines


SEARCH_LINE = re.compile(r"^search (bit (\d) cmp|code) (\S+)\s*$")


def read_search(text):
    """Code and CMP readings (bit, volts) from a search's log; the code must agree with the readings."""
    readings, code = [], None
    for line in text.splitlines():
        match = SEARCH_LINE.match(line.strip())
        if not match:
            continue
        value = float(match.group(3))
        if match.group(2) is not None:
            readings.append((int(match.group(2)), value))
        else:
            code = value
    if [bit for bit, _ in readings] != list(reversed(range(BITS))):
        raise MeasureError(f"search readings for bits {[bit for bit, _ in readings]}, not 5 down to 0")
    if code is None or code != int(code):
        raise MeasureError("no search code in the log")
    return int(code), readings


def check_code(code, readings, vdd):
    """The code that the readings give, a bit kept while CMP was low."""
    found = sum(2 ** bit for bit, level in readings if level < vdd / 2)
    if found != code:
        raise MeasureError(f"search printed code {code}, its readings give {found}")
    return found


def level_currents(time, iout):
    """Sink current at the end of each level of LEVELS."""
    return [mean_between(time, iout, level_start(index + 1) - AVERAGE, level_start(index + 1))
            for index in range(len(LEVELS))]


def half_gains(time, iout):
    """Transconductance of each half (S), the slope over its three levels."""
    currents = level_currents(time, iout)
    positive = [(level, current) for level, current in zip(LEVELS, currents) if level > 0]
    negative = [(level, current) for level, current in zip(LEVELS, currents) if level < 0]
    gain_pos = branch_line(*zip(*positive))[0]
    gain_neg = -branch_line(*zip(*negative))[0]
    if gain_pos <= 0 or gain_neg <= 0:
        raise MeasureError(f"a half's slope is not positive: {gain_pos:g}, {gain_neg:g} S")
    return gain_pos, gain_neg


def cal_supply(time, isup):
    """Supply current in CAL and awake with CAL low, both at 0 mV (A)."""
    awake = mean_between(time, isup, level_start(0) - AVERAGE, level_start(0))
    return in_cal(time, isup), awake


def in_cal(time, values):
    """Mean over the last window of CAL."""
    return mean_between(time, values, cal_end() - AVERAGE, cal_end())
