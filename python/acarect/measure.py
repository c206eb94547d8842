#!/usr/bin/env python3
"""Figures that ngspice cannot compute itself, from the data files that the benches write with wrdata."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

FULL_SCALE = 0.1  # V, end of each half of the dc sweep
SAME_POINT = 1e-7  # V, visits of one sweep point closer than this are merged
SWEEP_SLACK = 0.5e-3  # V, one sweep step short of full scale is accepted
BRANCH_GUARD = 1e-3  # V past a crossing or the vertex before one branch alone conducts
SMALL_SIGNAL = 2e-3  # V
MIN_POINTS = 10
MAX_PASSES = 50
FINAL_WINDOW = 1e-6  # s, averaged for the final value of a settling waveform

SCALE_NAMES = {
    "vid": ("vid", "v-sweep"),
    "time": ("time",),
    "frequency": ("frequency",),
}


class MeasureError(Exception):
    pass


# DATA FILES

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_columns(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name.

    A complex vector is written as two columns under the same name, real then imaginary,
    and comes back as one complex array.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0][1].split()
    if is_number(header[0]):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")

    layout = []
    index = 0
    while index < len(header):
        name = header[index]
        if name in (entry[0] for entry in layout):
            raise MeasureError(f"{path}: column {name} appears twice apart (set wr_singlescale)")
        width = 2 if index + 1 < len(header) and header[index + 1] == name else 1
        layout.append((name, index, width))
        index += width

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows")

    table = np.array(rows)
    columns = {}
    for name, first, width in layout:
        if width == 2:
            columns[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            columns[name] = table[:, first]
    return {"path": path, "scale": header[0], "columns": columns}


def column(data, name, real=True):
    if name not in data["columns"]:
        raise MeasureError(f"{data['path']}: no column {name} (has {', '.join(data['columns'])})")
    values = data["columns"][name]
    if real and np.iscomplexobj(values):
        raise MeasureError(f"{data['path']}: column {name} is complex")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{data['path']}: column {name} holds NaN or infinite values")
    return values


def scale_column(data, quantity):
    for name in SCALE_NAMES[quantity]:
        if name in data["columns"]:
            return column(data, name)
    raise MeasureError(f"{data['path']}: no {quantity} column (has {', '.join(data['columns'])})")


def increasing(data, values, quantity):
    if np.any(np.diff(values) < 0):
        raise MeasureError(f"{data['path']}: {quantity} does not increase")
    return values


# SHARED HELPERS

def fit_line(x, y):
    """Least-squares line through the points; returns (slope, intercept)."""
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def trapezoid(x, y):
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def clipped(time, y, t0, t1):
    """The samples strictly inside t0..t1, with y interpolated at both ends added."""
    inside = (time > t0) & (time < t1)
    t = np.concatenate(([t0], time[inside], [t1]))
    v = np.concatenate(([np.interp(t0, time, y)], y[inside], [np.interp(t1, time, y)]))
    return t, v


def mean_between(time, y, t0, t1):
    """Trapezoidal average of y over t0..t1, with the ends interpolated."""
    if not t1 > t0:
        raise MeasureError(f"averaging window {t0:g}..{t1:g} s is empty")
    if t0 < time[0] or t1 > time[-1]:
        raise MeasureError(f"averaging window {t0:g}..{t1:g} s is outside the data {time[0]:g}..{time[-1]:g} s")
    t, v = clipped(time, y, t0, t1)
    if len(t) < 4:
        raise MeasureError(f"fewer than 2 samples inside {t0:g}..{t1:g} s")
    return trapezoid(t, v) / (t1 - t0)


# DC TRANSFER

def branch_window(vid, lines, side):
    """Points where one branch alone conducts: from past both its crossing and the vertex, to full scale.

    A pedestal moves each crossing outwards past the vertex, where the other branch still conducts,
    so the window starts at whichever of the two lies further out on the branch's side.
    """
    slope_pos, intercept_pos = lines["pos"]
    slope_neg, intercept_neg = lines["neg"]
    slope, intercept = lines["pos" if side > 0 else "neg"]
    vertex = (intercept_neg - intercept_pos) / (slope_pos - slope_neg)
    start = max(side * -intercept / slope, side * vertex) + BRANCH_GUARD
    return (vid * side >= start) & (vid * side <= FULL_SCALE + 1e-9)


def branch_lines(vid, iout, lines):
    """Line of each branch fitted over its own window, starting from the first fits of the halves.

    The windows are moved to the crossings and vertex of the lines they give until their sets of
    points repeat. A single pass from the first-fit crossings takes in points of the other branch
    once the offset passes about 5 mV, because the first fit's crossing is pulled towards zero.
    """
    seen = set()
    for _ in range(MAX_PASSES):
        fits, key = {}, ()
        for side, label in ((1, "pos"), (-1, "neg")):
            window = branch_window(vid, lines, side)
            if np.count_nonzero(window) < MIN_POINTS:
                raise MeasureError(f"{label} branch has fewer than {MIN_POINTS} points where it alone conducts")
            slope, intercept = fit_line(vid[window], iout[window])
            if slope * side <= 0:
                raise MeasureError(f"{label} branch slope {slope:g} A/V has the wrong sign")
            fits[label] = (slope, intercept)
            key += tuple(np.flatnonzero(window)[[0, -1]])
        if key in seen:
            return fits
        seen.add(key)
        lines = fits
    raise MeasureError(f"branch windows did not settle in {MAX_PASSES} passes")


def settled_transfer(vid, iout):
    """Sweep sorted by Vid, with repeated visits of a point merged into their highest reading.

    A visit that has just crossed the vertex reads low while G is still in the gate gap, with
    both followers off, and a settled visit is never below it.
    """
    order = np.argsort(vid, kind="stable")
    vid, iout = vid[order], iout[order]
    starts = np.concatenate(([0], np.flatnonzero(np.diff(vid) > SAME_POINT) + 1))
    return vid[starts], np.maximum.reduceat(iout, starts)


def dc_figures(vid, iout):
    """Transfer figures of the rectifier from a sweep of Vid (V) against the sink current (A)."""
    vid, iout = settled_transfer(vid, iout)
    if vid[0] > -FULL_SCALE + SWEEP_SLACK or vid[-1] < FULL_SCALE - SWEEP_SLACK:
        raise MeasureError(f"sweep {vid[0] * 1e3:.2f}..{vid[-1] * 1e3:.2f} mV does not reach +-100 mV")

    # FIRST FIT OF EACH HALF
    halves = {}
    for side, label in ((1, "pos"), (-1, "neg")):
        half = (vid * side >= 0) & (vid * side <= FULL_SCALE + 1e-9)
        if np.count_nonzero(half) < MIN_POINTS:
            raise MeasureError(f"{label} half has fewer than {MIN_POINTS} points")
        slope, intercept = fit_line(vid[half], iout[half])
        full = slope * side * FULL_SCALE + intercept
        if full <= 0 or slope * side <= 0:
            raise MeasureError(f"{label} half fit does not rise towards full scale")
        deviation = np.max(np.abs(iout[half] - (slope * vid[half] + intercept)))
        halves[label] = (slope, intercept, 100 * deviation / full)

    # SECOND FIT OF EACH BRANCH
    lines = branch_lines(vid, iout, {label: halves[label][:2] for label in halves})
    slope_pos, intercept_pos = lines["pos"]
    slope_neg, intercept_neg = lines["neg"]
    crossing_pos = -intercept_pos / slope_pos
    crossing_neg = -intercept_neg / slope_neg

    # BENDING OF EACH BRANCH, OFFSET LEFT OUT
    bending = {}
    for side, label in ((1, "pos"), (-1, "neg")):
        slope, intercept = lines[label]
        window = branch_window(vid, lines, side)
        deviation = np.max(np.abs(iout[window] - (slope * vid[window] + intercept)))
        bending[label] = 100 * deviation / (slope * side * FULL_SCALE + intercept)

    # SMALL SIGNAL
    out_p2mv = np.interp(SMALL_SIGNAL, vid, iout)
    out_n2mv = np.interp(-SMALL_SIGNAL, vid, iout)
    near = np.abs(vid) <= SMALL_SIGNAL
    out_min = float(np.min(np.concatenate((iout[near], [out_p2mv, out_n2mv]))))
    level_pos = (out_min - intercept_pos) / slope_pos
    level_neg = (out_min - intercept_neg) / slope_neg

    return {
        "nl_pos_pct": halves["pos"][2],
        "nl_neg_pct": halves["neg"][2],
        "nl_branch_pos_pct": bending["pos"],
        "nl_branch_neg_pct": bending["neg"],
        "slope_match_pct": 100 * (slope_pos / abs(slope_neg) - 1),
        "offset_mv": 1e3 * (crossing_pos + crossing_neg) / 2,
        "dead_zone_mv": 1e3 * (crossing_pos - crossing_neg) / 2,
        "out_p2mv_na": 1e9 * out_p2mv,
        "out_n2mv_na": 1e9 * out_n2mv,
        "i0_na": 1e9 * np.interp(0.0, vid, iout),
        "out_min_na": 1e9 * out_min,
        "p2mv_above_min_na": 1e9 * (out_p2mv - out_min),
        "n2mv_above_min_na": 1e9 * (out_n2mv - out_min),
        "dead_zone_corr_mv": 1e3 * (level_pos - level_neg) / 2,
    }


# SETTLING

def settle_time(time, y, start, final_after=40e-6, tol=0.01):
    """Time from start to the last moment y is outside +-tol of its final value (s).

    The final value is the mean over the FINAL_WINDOW that ends at start + final_after. The moment
    y leaves the band for the last time is interpolated between samples. A waveform outside the
    band anywhere in that final window has not settled and raises.
    """
    end = start + final_after
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"window {start:g}..{end:g} s is outside the data {time[0]:g}..{time[-1]:g} s")
    final = mean_between(time, y, end - FINAL_WINDOW, end)
    if final == 0:
        raise MeasureError("final value is zero, so a relative band is undefined")
    band = tol * abs(final)

    t, v = clipped(time, y, start, end)
    if len(t) < MIN_POINTS:
        raise MeasureError(f"fewer than {MIN_POINTS} samples between {start:g} and {end:g} s")
    outside = np.abs(v - final) > band
    if np.any(outside & (t >= end - FINAL_WINDOW)):
        raise MeasureError(f"still outside +-{tol:g} of the final value {final:g} at {end:g} s")
    if not np.any(outside):
        return 0.0

    last = int(np.flatnonzero(outside)[-1])
    edge = final + np.sign(v[last] - final) * band
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


# LOOP GAIN

def loop_gain(v_inj_v, v_inj_i, i_inj_v, i_inj_i):
    """Loop gain T by Tian's method from the two AC runs of a probe at a broken net.

    Probe: a 0 V source vprobe with its + node on the driving side and its - node on the
    driven (gate) side, and a current source iprobe from ground into the driving side,
    the + node of vprobe.
    Run 1, voltage injection: vprobe ac 1, iprobe ac 0. Run 2, current injection: vprobe ac 0,
    iprobe ac 1. In each run v is the voltage of the driving-side node and i the branch current
    of vprobe (from the driving side through the source to the driven side), as ngspice reports it.

        X = 2 (i1 v2 - v1 i2) + v1 + i2,   T = X / (1 - X) = -1 / (1 - 1/X)

    with run 1 giving v1, i1 and run 2 giving v2, i2. Seen as a two-port between the driven
    side b and the driving side a, T = (y21 + y12) / (y11 + y22): forward and reverse
    transmission over the loading of both sides, so neither side's impedance need be ideal.
    T is positive at low frequency for negative feedback and the loop is unstable at T = -1.
    """
    x = 2 * (v_inj_i * i_inj_v - v_inj_v * i_inj_i) + v_inj_v + i_inj_i
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = x / (1 - x)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain is not finite at some frequency")
    return gain


def loop_columns(data):
    """Frequency and loop gain of a file of the two Tian runs, columns v_inj_v, v_inj_i, i_inj_v, i_inj_i."""
    frequency = scale_column(data, "frequency")
    probe = [column(data, name, real=False) for name in ("v_inj_v", "v_inj_i", "i_inj_v", "i_inj_i")]
    return frequency, loop_gain(*probe)


def loop_margins(frequency, gain):
    """Unity-gain frequency and phase margin at the last 0 dB crossing, and the gain at the lowest frequency.

    The phase is unwrapped from the lowest frequency and the margin is 180 degrees plus the phase
    at the crossing. Where the gain crosses 0 dB more than once the highest-frequency crossing
    is taken, the conservative reading.
    """
    if len(frequency) < MIN_POINTS:
        raise MeasureError(f"fewer than {MIN_POINTS} frequencies")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies are not positive and increasing")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    gain_db = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    if gain_db[-1] > 0:
        raise MeasureError(f"loop gain is still {gain_db[-1]:.2f} dB at the highest frequency {frequency[-1]:g} Hz")
    above = gain_db > 0
    crossings = np.flatnonzero(above[:-1] & ~above[1:])
    if len(crossings) == 0:
        raise MeasureError(f"loop gain never crosses 0 dB (at most {gain_db.max():.2f} dB)")

    last = int(crossings[-1])
    fraction = gain_db[last] / (gain_db[last] - gain_db[last + 1])
    log_frequency = np.log10(frequency[last]) + fraction * np.log10(frequency[last + 1] / frequency[last])
    crossing_phase = phase[last] + fraction * (phase[last + 1] - phase[last])
    return {
        "pm_deg": 180 + crossing_phase,
        "ugf_hz": 10 ** log_frequency,
        "gain_db_dc": gain_db[0],
    }


# COMMAND LINE

def named(figure, name):
    """pm_deg with name main_pos becomes pm_main_pos_deg, as the sign-off figures are spelled."""
    if not name:
        return figure
    head, _, tail = figure.partition("_")
    return f"{head}_{name}_{tail}"


def measure(arguments):
    path = arguments.file
    if path is None:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / f"{arguments.kind}.dat"
    data = read_columns(path)

    if arguments.kind == "dc":
        return dc_figures(scale_column(data, "vid"), column(data, "iout"))

    if arguments.kind == "settle":
        time = increasing(data, scale_column(data, "time"), "time")
        value = settle_time(time, column(data, arguments.column), arguments.start,
                            arguments.final_after, arguments.tol)
        return {arguments.name: 1e6 * value}

    if arguments.kind == "mean":
        time = increasing(data, scale_column(data, "time"), "time")
        value = mean_between(time, column(data, arguments.column), arguments.start, arguments.stop)
        return {arguments.name: arguments.factor * value}

    figures = loop_margins(*loop_columns(data))
    return {named(figure, arguments.name): value for figure, value in figures.items()}


def parser():
    top = argparse.ArgumentParser(description="Figures from the data files of the acarect benches.")
    kinds = top.add_subparsers(dest="kind", required=True)

    dc = kinds.add_parser("dc", help="transfer figures from columns vid (or the v-sweep scale) and iout")
    dc.add_argument("file", nargs="?")

    settle = kinds.add_parser("settle", help="settling time from columns time and iout")
    settle.add_argument("file", nargs="?")
    settle.add_argument("--start", type=float, required=True, help="release time, s")
    settle.add_argument("--final-after", type=float, default=40e-6,
                        help="the final value is the mean over the last 1 us before start + this, s")
    settle.add_argument("--tol", type=float, default=0.01, help="band, relative to the final value")
    settle.add_argument("--name", default="settle_us")
    settle.add_argument("--column", default="iout")

    loop = kinds.add_parser("loop", help="Tian loop gain from columns frequency, v_inj_v, v_inj_i, i_inj_v, i_inj_i")
    loop.add_argument("file", nargs="?")
    loop.add_argument("--name", default="", help="inserted after the first word of each figure")

    mean = kinds.add_parser("mean", help="trapezoidal average of a column of a transient")
    mean.add_argument("file", nargs="?")
    mean.add_argument("--from", dest="start", type=float, required=True, help="s")
    mean.add_argument("--to", dest="stop", type=float, required=True, help="s")
    mean.add_argument("--name", default="mean")
    mean.add_argument("--column", default="iout")
    mean.add_argument("--factor", type=float, default=1.0, help="multiplies the printed value, e.g. 1e6 for uA")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures = measure(arguments)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure.py {arguments.kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value + 0.0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
