"""Parameters of the Verilog-A model from one transient of the transistor circuit."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, clipped, mean_between, settle_time, trapezoid  # noqa: E402

HOLD = 30e-6  # s, each level of the staircase
STEP_HOLD = 20e-6  # s, each small-signal step
EDGE = 10e-9  # s, every edge of Vid and PD
AVERAGE = 5e-6  # s, averaged at the end of a level
POWER_DOWN = 10e-6  # s, PD high from the start
WAKE_HOLD = 40e-6  # s, from release to the +50 mV comparison
COMPARE = 0.05  # V
SMALL_STEP = 0.005  # V
FIT_LEVELS = [0.1, 0.07, 0.03, 0.02, 0.01, 0.005]  # V, each half; +-50 mV is left out of the fit
REFERENCE_CURRENT = 1e-6  # A
REFERENCE_SHUNT = 100e6  # Ohm, beside the reference source
MIN_LEVELS = 3
TAIL = 1e-6  # s, run past the last segment
EDGE_MARGIN = 10e-6  # V, least distance of 0 V from each edge of the dead zone


# SCHEDULE

def schedule():
    """Segments (name, start, length, vid) of the transistor run; PD is high during the first."""
    segments = [("power_down", COMPARE, POWER_DOWN), ("compare_pos", COMPARE, WAKE_HOLD)]
    segments += [(f"level_{level:+.3f}", level, HOLD) for level in FIT_LEVELS]
    segments += [("level_+0.000", 0.0, HOLD)]
    segments += [(f"level_{-level:+.3f}", -level, HOLD) for level in reversed(FIT_LEVELS)]
    segments += [("compare_neg", -COMPARE, HOLD), ("step_neg", -COMPARE - SMALL_STEP, STEP_HOLD),
                 ("settle_pos", COMPARE, HOLD), ("step_pos", COMPARE + SMALL_STEP, STEP_HOLD)]
    start, timed = 0.0, []
    for name, vid, length in segments:
        timed.append((name, start, length, vid))
        start += length
    return timed


def segment(segments, name):
    for entry in segments:
        if entry[0] == name:
            return entry
    raise MeasureError(f"no segment {name}")


def vid_pwl(segments):
    """PWL points (time, V) for Vid: each segment's level from its start plus one edge."""
    points = [(0.0, segments[0][3])]
    for _, start, _, vid in segments[1:]:
        points += [(start, points[-1][1]), (start + EDGE, vid)]
    return points


def pd_pwl(segments, vdd):
    release = segments[1][1]
    return [(0.0, vdd), (release, vdd), (release + EDGE, 0.0)]


def stop_time(segments):
    """End of the run: the last segment and a margin past its averaging window."""
    name, start, length, _ = segments[-1]
    return start + length + TAIL


# LEVELS

def settled(time, y, segments, name):
    _, start, length, _ = segment(segments, name)
    end = start + length - EDGE
    return mean_between(time, y, end - AVERAGE, end)


def branch_line(vid, current):
    """Least-squares line current = a + g * vid of one half's settled levels: (g, a)."""
    vid, current = np.asarray(vid, float), np.asarray(current, float)
    if vid.size < MIN_LEVELS or vid.size != current.size:
        raise MeasureError(f"a half needs {MIN_LEVELS} or more levels, got {vid.size}")
    if not (np.all(np.isfinite(vid)) and np.all(np.isfinite(current))):
        raise MeasureError("a level is not a finite number")
    slope, intercept = np.polyfit(vid, current, 1)
    return float(slope), float(intercept)


def transfer_parameters(levels, i_zero):
    """g_pos, g_neg, vos, vdz and i0 from the settled levels {vid: current} and the output at 0 V.

    Each half's line crosses i0 at one edge of the model's dead zone; vos is the middle of the two
    edges and vdz half their distance, negative where the halves overlap. The output at 0 V is the
    pedestal only while 0 V lies between the edges, which holds for a circuit without mismatch.
    """
    positive = sorted(v for v in levels if v > 0)
    negative = sorted(v for v in levels if v < 0)
    g_pos, a_pos = branch_line(positive, [levels[v] for v in positive])
    slope_neg, a_neg = branch_line(negative, [levels[v] for v in negative])
    g_neg = -slope_neg
    if g_pos <= 0 or g_neg <= 0:
        raise MeasureError(f"a half does not rise away from zero: g_pos {g_pos:g}, g_neg {g_neg:g} S")
    if not math.isfinite(i_zero):
        raise MeasureError("the output at 0 V is not a finite number")
    edge_pos = (i_zero - a_pos) / g_pos
    edge_neg = (a_neg - i_zero) / g_neg
    if not (min(edge_pos, edge_neg) < -EDGE_MARGIN and max(edge_pos, edge_neg) > EDGE_MARGIN):
        raise MeasureError(f"0 V lies on a half (edges {edge_neg:g} and {edge_pos:g} V), so the "
                           "output there is no pedestal")
    return {"g_pos": g_pos, "g_neg": g_neg, "vos": (edge_pos + edge_neg) / 2,
            "vdz": (edge_pos - edge_neg) / 2, "i0": i_zero}


# DYNAMICS

def rise_time_constant(time, y, start, end):
    """Time from a step at start until y first covers 1 - 1/e of its change (s).

    The change runs from the value just before the step to the mean over the last AVERAGE before end.
    """
    before = float(np.interp(start, time, y))
    final = mean_between(time, y, end - AVERAGE, end)
    change = final - before
    if change == 0:
        raise MeasureError(f"no change after the step at {start:g} s")
    target = before + (1 - math.exp(-1)) * change
    inside = (time > start) & (time <= end)
    t, v = time[inside], y[inside]
    crossed = np.flatnonzero((v - target) * np.sign(change) >= 0)
    if crossed.size == 0:
        raise MeasureError(f"the step at {start:g} s never reaches 63 % of its change")
    index = int(crossed[0])
    if index == 0:
        return float(t[0] - start)
    fraction = (target - v[index - 1]) / (v[index] - v[index - 1])
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]) - start)


# ALL PARAMETERS

def parameters(data, segments):
    """Model parameters from the columns time, iout, isup, iret and viref of the transistor run.

    iout is the sink current, isup the supply current drawn, iret the current into the VRET pin
    and viref the reference pin's voltage.
    """
    for name in ("time", "iout", "isup", "iret", "viref"):
        if name not in data:
            raise MeasureError(f"no column {name}")
    time = data["time"]
    if time[-1] < stop_time(segments) * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1]:g} s, before {stop_time(segments):g} s")
    iout = data["iout"]

    levels = {vid: settled(time, iout, segments, name)
              for name, _, _, vid in segments if name.startswith("level_") and vid != 0}
    result = transfer_parameters(levels, settled(time, iout, segments, "level_+0.000"))

    tau = []
    for step in ("step_neg", "step_pos"):
        _, start, length, _ = segment(segments, step)
        tau.append(rise_time_constant(time, iout, start + EDGE / 2, start + length))
    result["bandwidth"] = 1 / (2 * math.pi * float(np.mean(tau)))

    release = segment(segments, "compare_pos")[1] + EDGE / 2
    result["wake_settle"] = settle_time(time, iout, release, final_after=WAKE_HOLD - EDGE)
    result["t_wake"] = result["wake_settle"] / math.log(100)

    result["ipd"] = settled(time, data["isup"], segments, "power_down")
    result["idd"] = settled(time, data["isup"], segments, "level_+0.000")

    top, bottom = max(FIT_LEVELS), -max(FIT_LEVELS)
    i_top = settled(time, data["iret"], segments, f"level_{top:+.3f}")
    i_bottom = settled(time, data["iret"], segments, f"level_{bottom:+.3f}")
    if i_bottom == i_top:
        raise MeasureError("the return current does not change with Vid")
    result["r_ret"] = (top - bottom) / (i_bottom - i_top)

    viref = settled(time, data["viref"], segments, "level_+0.000")
    result["r_ref"] = viref / (REFERENCE_CURRENT - viref / REFERENCE_SHUNT)

    for name, value in result.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    for name in ("bandwidth", "t_wake", "idd", "r_ret", "r_ref"):
        if result[name] <= 0:
            raise MeasureError(f"{name} {result[name]:g} is not positive")
    return result


def compare(transistor, model, segments):
    """Relative errors (%) of the model's settled output at +50 and -50 mV, from columns time, iout."""
    errors = {}
    for name in ("compare_pos", "compare_neg"):
        reference = settled(transistor["time"], transistor["iout"], segments, name)
        value = settled(model["time"], model["iout"], segments, name)
        if reference <= 0:
            raise MeasureError(f"the transistors' output in {name} is {reference:g} A, not a sink")
        errors[name] = 100 * (value / reference - 1)
    return errors


# RECORD

def burst_windows(bursts, settle, edge, stop):
    """Integration windows (from, to): each burst (release, end) less its PD edge and first settle seconds."""
    windows = []
    for release, end in bursts:
        if end >= stop:
            raise MeasureError("the record ends inside a burst")
        begin = release + edge + settle
        if begin < end:
            windows.append((float(begin), float(end)))
    if not windows:
        raise MeasureError("the record has no burst longer than the settling allowance")
    return windows


def window_charge(time, current, windows):
    total = 0.0
    for begin, end in windows:
        if begin < time[0] or end > time[-1]:
            raise MeasureError(f"window {begin:g}..{end:g} s is outside the data")
        total += trapezoid(*clipped(time, current, begin, end))
    return total


def ideal_charge(time, vid, windows, transconductance=1e-4, resolution=1e-6):
    """Charge of transconductance * |Vid| over the windows, Vid linear between its samples."""
    total = 0.0
    for begin, end in windows:
        count = max(2, int(math.ceil((end - begin) / resolution)) + 1)
        grid = np.linspace(begin, end, count)
        total += trapezoid(grid, transconductance * np.abs(np.interp(grid, time, vid)))
    return total
