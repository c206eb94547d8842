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
FULL_RELEASE = 200e-6  # s, power-down before each burst, as in the burst bench
BURST = 50e-6  # s, from release to power-down entry
RELEASE_GRID = 10e-9  # s, sampling of a release for its fit
RELEASE_ITERATIONS = 200  # simplex steps from each start
RELEASE_RISES = [0.05e-6, 0.5e-6]  # s, starting rise time constants of the fit
RELEASE_OVERSHOOTS = [0.3e-6, 3e-6]  # s, starting decay time constants of the fit
SETTLE_BAND = 0.01  # of the final value


# SCHEDULE

def schedule():
    """Segments (name, start, length, vid) of the transistor run; PD is high in those named power_down*."""
    segments = [("power_down", COMPARE, POWER_DOWN), ("compare_pos", COMPARE, WAKE_HOLD)]
    segments += [(f"level_{level:+.3f}", level, HOLD) for level in FIT_LEVELS]
    segments += [("level_+0.000", 0.0, HOLD)]
    segments += [(f"level_{-level:+.3f}", -level, HOLD) for level in reversed(FIT_LEVELS)]
    segments += [("compare_neg", -COMPARE, HOLD), ("step_neg", -COMPARE - SMALL_STEP, STEP_HOLD),
                 ("settle_pos", COMPARE, HOLD), ("step_pos", COMPARE + SMALL_STEP, STEP_HOLD)]
    segments += [("power_down_pos", COMPARE, FULL_RELEASE), ("burst_pos", COMPARE, BURST),
                 ("power_down_neg", -COMPARE, FULL_RELEASE), ("burst_neg", -COMPARE, BURST)]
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
    """PWL points (time, V) for PD: high through each power_down segment, with one edge at each change."""
    def level(name):
        return vdd if name.startswith("power_down") else 0.0

    points = [(0.0, level(segments[0][0]))]
    for name, start, _, _ in segments[1:]:
        if level(name) != points[-1][1]:
            points += [(start, points[-1][1]), (start + EDGE, level(name))]
    return points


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


# RELEASE

def release_terms(elapsed, t_dead, t_rise, t_overshoot):
    """The model's rise and overshoot terms at elapsed seconds after release, from a step at t_dead.

    The rise r follows the step with t_rise, its lag l follows r with t_overshoot, and the
    overshoot term is r - l. The model's release is r + overshoot * (r - l).
    """
    u = np.maximum(np.asarray(elapsed, float) - t_dead, 0.0)
    rise = 1 - np.exp(-u / t_rise)
    if abs(t_overshoot - t_rise) < 1e-6 * t_overshoot:
        lead = u / t_rise * np.exp(-u / t_rise)
    else:
        lead = t_overshoot * (np.exp(-u / t_overshoot) - np.exp(-u / t_rise)) / (t_overshoot - t_rise)
    return rise, lead


def release_areas(length, t_dead, t_rise, t_overshoot):
    """Integrals over 0..length of 1 - r and of the overshoot term r - l (s)."""
    u = max(length - t_dead, 0.0)
    short = min(t_dead, length) + t_rise * (1 - math.exp(-u / t_rise))
    if abs(t_overshoot - t_rise) < 1e-6 * t_overshoot:
        lead = t_rise * (1 - (1 + u / t_rise) * math.exp(-u / t_rise))
    else:
        lead = t_overshoot * (t_overshoot * (1 - math.exp(-u / t_overshoot))
                              - t_rise * (1 - math.exp(-u / t_rise))) / (t_overshoot - t_rise)
    return short, lead


def release_shape(elapsed, t_dead, t_rise, overshoot, t_overshoot):
    """The model's release, the output over its settled value, at elapsed seconds after release."""
    rise, lead = release_terms(elapsed, t_dead, t_rise, t_overshoot)
    return rise + overshoot * lead


def simplex(cost, start, scale, iterations):
    """Nelder-Mead minimum of cost from start, with a first simplex of the given step in each axis."""
    points = [np.asarray(start, float)]
    for axis, step in enumerate(scale):
        point = np.array(start, float)
        point[axis] += step
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            if expanded_value < value:
                reflected, value = expanded, expanded_value
            points[-1], values[-1] = reflected, value
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [values[0]] + [cost(point) for point in points[1:]]
    best = int(np.argmin(values))
    return points[best], values[best]


def fit_release(elapsed, relative, length):
    """Release parameters of one half from its output over its settled value after release.

    elapsed runs from the release (0) to length, and relative is the output there over its settled
    value. The dead time, the rise and the overshoot's decay are fitted to the waveform by least
    squares; the overshoot's weight then makes the model's charge over the burst the circuit's.
    Two time constants and a weight give the same waveform swapped with another weight, so the
    shorter one is reported as the rise.
    """
    elapsed, relative = np.asarray(elapsed, float), np.asarray(relative, float)
    if elapsed.size < 10 or elapsed.size != relative.size:
        raise MeasureError("a release needs 10 or more samples of time and output")
    if not (np.all(np.isfinite(elapsed)) and np.all(np.isfinite(relative))):
        raise MeasureError("a release sample is not a finite number")
    if np.any(np.diff(elapsed) <= 0) or elapsed[0] > 0 or elapsed[-1] < length * (1 - 1e-9):
        raise MeasureError(f"the release's samples do not run upwards from 0 to {length:g} s")
    grid = np.arange(0, length, RELEASE_GRID)
    measured = np.interp(grid, elapsed, relative)
    inside = elapsed <= length
    short = trapezoid(*clipped(elapsed[inside], 1 - relative[inside], 0.0, length))

    def weight(t_dead, t_rise, t_overshoot):
        dead_rise, lead = release_areas(length, t_dead, t_rise, t_overshoot)
        return (dead_rise - short) / lead

    def unpack(point):
        return point[0] * 1e-6, math.exp(point[1]) * 1e-6, math.exp(point[2]) * 1e-6

    def cost(point):
        t_dead, t_rise, t_overshoot = unpack(point)
        if not (0 <= t_dead < length / 2 and 1e-9 <= t_rise <= length / 5 and 1e-9 <= t_overshoot <= length / 5):
            return math.inf
        overshoot = weight(t_dead, t_rise, t_overshoot)
        if overshoot < -1:
            return math.inf
        return float(np.sum((release_shape(grid, t_dead, t_rise, overshoot, t_overshoot) - measured) ** 2))

    reached = np.flatnonzero(measured >= 0.5)
    if reached.size == 0:
        raise MeasureError("the output never reaches half its settled value after release")
    dead_start = max(grid[reached[0]] - RELEASE_RISES[0], 0.0)
    best, best_cost = None, math.inf
    for t_rise in RELEASE_RISES:
        for t_overshoot in RELEASE_OVERSHOOTS:
            start = [dead_start * 1e6, math.log(t_rise * 1e6), math.log(t_overshoot * 1e6)]
            point, value = simplex(cost, start, [0.2, 0.5, 0.5], RELEASE_ITERATIONS)
            if value < best_cost:
                best, best_cost = point, value
    if not math.isfinite(best_cost):
        raise MeasureError("no release parameters within bounds fit the waveform")
    t_dead, t_rise, t_overshoot = unpack(best)
    overshoot = weight(t_dead, t_rise, t_overshoot)

    # the same waveform with the time constants swapped, so that the rise is the shorter one
    if t_rise > t_overshoot * (1 + 1e-6):
        slow = -1 - overshoot * t_overshoot / (t_overshoot - t_rise)
        t_rise, t_overshoot = t_overshoot, t_rise
        overshoot = slow * (t_overshoot - t_rise) / t_overshoot
    return {"t_dead": t_dead, "t_rise": t_rise, "overshoot": overshoot, "t_overshoot": t_overshoot,
            "short": short, "rms": math.sqrt(best_cost / grid.size)}


def release_of(time, iout, segments, name):
    """Release fit and measured figures of the burst segment name: the release is PD's mid edge."""
    _, start, length, _ = segment(segments, name)
    final = settled(time, iout, segments, name)
    if final <= 0:
        raise MeasureError(f"the output settles at {final:g} A in {name}, not a sink")
    release = start + EDGE / 2
    span = length - EDGE / 2
    t, y = clipped(time, iout, release, release + span)
    fitted = fit_release(t - release, y / final, span)
    fitted["peak"] = float(np.max(y)) / final
    fitted["settle"] = settle_time(time, iout, release, final_after=span - EDGE, tol=SETTLE_BAND)
    return fitted


def burst_charge(time, iout, segments, name):
    """Charge of the burst segment name, from release to power-down entry (C)."""
    _, start, length, _ = segment(segments, name)
    if start < time[0] or start + length > time[-1]:
        raise MeasureError(f"{name} lies outside the data")
    return trapezoid(*clipped(time, iout, start, start + length))


def relative_errors(transistor, model, segments, names, measure, quantity, unit):
    """Relative errors (%) of measure(time, iout, segments, name) on the model against the transistors."""
    errors = {}
    for name in names:
        reference = measure(transistor["time"], transistor["iout"], segments, name)
        value = measure(model["time"], model["iout"], segments, name)
        if reference <= 0:
            raise MeasureError(f"the transistors' {quantity} in {name} is {reference:g} {unit}, not a sink")
        errors[name] = 100 * (value / reference - 1)
    return errors


def burst_errors(transistor, model, segments):
    """Relative errors (%) of the model's charge in each burst against the transistors'."""
    return relative_errors(transistor, model, segments, ("burst_pos", "burst_neg"), burst_charge, "charge", "C")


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

    for half in ("pos", "neg"):
        fitted = release_of(time, iout, segments, f"burst_{half}")
        for name, value in fitted.items():
            result[f"{name}_{half}"] = value

    for name, value in result.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    for name in ("bandwidth", "t_wake", "idd", "r_ret", "r_ref"):
        if result[name] <= 0:
            raise MeasureError(f"{name} {result[name]:g} is not positive")
    return result


def compare(transistor, model, segments):
    """Relative errors (%) of the model's settled output at +50 and -50 mV, from columns time, iout."""
    return relative_errors(transistor, model, segments, ("compare_pos", "compare_neg"), settled, "output", "A")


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
