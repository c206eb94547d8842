#!/usr/bin/env python3
"""The datasheet's curves, drawn from the data files of sign-off runs at the three corners."""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, column, loop_columns, mean_between, read_columns, scale_column,  # noqa: E402
                     settled_transfer)

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
VIEW = "rect_core from its extracted layout, other blocks from their schematics"
GM = 1e-4  # A/V, 100 uS
SIZE = (6.25, 5.0)  # in, 500 x 400 px at DPI
DPI = 80

RELEASES = ((20e-6, "+100 mV"), (120e-6, "-100 mV"), (172e-6, "+100 mV, 2 us off"))
WAKE_SPAN = 40e-6
LOOP_LEVELS = ((0, "+50 mV", "-"), (1, "-50 mV", "--"))

# burst bench: power-down released for 50 us every 250 us, three bursts at +50 mV, then three at -50 mV
BURST_FIRST = 20e-6
BURST_PERIOD = 250e-6
BURST_LENGTH = 50e-6
BURSTS = 6
SETTLED_FROM = 40e-6  # s after release, start of the return current's average, as the bench takes it


class CurvesError(Exception):
    pass


# DATA

def read(path):
    try:
        return read_columns(path)
    except MeasureError as error:
        raise CurvesError(str(error)) from None
    except (OSError, UnicodeDecodeError) as error:
        raise CurvesError(f"{path}: {error}") from None


def time_columns(path, names, until):
    """Time and the named columns of a transient that must run to at least until (s)."""
    data = read(path)
    try:
        time = scale_column(data, "time")
        values = [column(data, name) for name in names]
    except MeasureError as error:
        raise CurvesError(str(error)) from None
    if np.any(np.diff(time) <= 0):
        raise CurvesError(f"{path}: time does not increase")
    if time[-1] < until:
        raise CurvesError(f"{path}: ends at {time[-1] * 1e6:g} us, before {until * 1e6:g} us")
    return time, values


def transfer_error(path):
    """Settled transfer of a dc.dat: Vid (V), IOUT (A) and IOUT less 100 uS x |Vid| (A)."""
    data = read(path)
    try:
        vid, iout = settled_transfer(scale_column(data, "vid"), column(data, "iout"))
    except MeasureError as error:
        raise CurvesError(str(error)) from None
    return vid, iout, iout - GM * np.abs(vid)


def wake_curves(path):
    """Output after each power-down release: [(label, time from release (s), IOUT (A))]."""
    time, (iout,) = time_columns(path, ["iout"], RELEASES[-1][0] + WAKE_SPAN)
    releases = []
    for release, label in RELEASES:
        inside = (time >= release) & (time <= release + WAKE_SPAN)
        releases.append((label, time[inside] - release, iout[inside]))
    return releases


def loop_curve(path):
    """Tian loop gain of a loop_*.dat: frequency (Hz), |T| (dB) and phase (deg, unwrapped from the lowest frequency)."""
    data = read(path)
    try:
        frequency, gain = loop_columns(data)
    except MeasureError as error:
        raise CurvesError(str(error)) from None
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise CurvesError(f"{path}: frequencies are not positive and increasing")
    if np.any(gain == 0):
        raise CurvesError(f"{path}: loop gain is zero at some frequency")
    return frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


def burst_curves(path):
    """Time (s), IOUT (A) and the ideal output: each burst's settled output while it is on."""
    time, (iout,) = time_columns(path, ["iout"], BURST_FIRST + BURSTS * BURST_PERIOD)
    ideal = np.zeros_like(time)
    for index in range(BURSTS):
        start = BURST_FIRST + index * BURST_PERIOD
        try:
            settled = mean_between(time, iout, start + SETTLED_FROM, start + BURST_LENGTH)
        except MeasureError as error:
            raise CurvesError(f"{path}: {error}") from None
        on = (time >= start) & (time < start + BURST_LENGTH)
        ideal[on] = settled
    return time, iout, ideal


# RUNS

def corner_file(folder, bench, corner, name):
    return Path(folder) / "spec" / bench / corner / name


def load(runs, burst_runs):
    """Every curve of every figure, read before any is drawn."""
    curves = {"transfer": {}, "wake": {}, "loop": {}, "burst": {}}
    for corner in CORNERS:
        curves["transfer"][corner] = transfer_error(corner_file(runs, "dc", corner, "dc.dat"))
        curves["wake"][corner] = wake_curves(corner_file(runs, "wake", corner, "settle.dat"))
        curves["loop"][corner] = [loop_curve(corner_file(runs, "loop", corner, f"loop_main_{index}.dat"))
                                  for index, _, _ in LOOP_LEVELS]

        found = [corner_file(folder, "burst", corner, "burst.dat") for folder in burst_runs]
        found = [path for path in found if path.is_file()]
        if not found:
            raise CurvesError(f"no spec/burst/{corner}/burst.dat under {', '.join(map(str, burst_runs))}")
        curves["burst"][corner] = burst_curves(found[0])
    return curves


# FIGURES

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    module.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})
    return module


def finish(figure, title, source, target):
    figure.suptitle(f"{title}\n{VIEW}", fontsize=8)
    figure.text(0.99, 0.005, f"runs: {source}", ha="right", va="bottom", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(target, dpi=DPI)


def draw_transfer(plt, curves, source, target):
    figure, (transfer, error) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    for corner, (vid, iout, deviation) in curves.items():
        transfer.plot(vid * 1e3, iout * 1e6, color=COLORS[corner], label=corner)
        error.plot(vid * 1e3, deviation * 1e9, color=COLORS[corner], label=corner)
    vid = np.linspace(-0.1, 0.1, 201)
    transfer.plot(vid * 1e3, GM * np.abs(vid) * 1e6, color="gray", linestyle=":", label="100 uS x |Vid|")
    transfer.set_ylabel("IOUT (uA)")
    transfer.legend(loc="upper center")
    error.set_ylabel("IOUT - 100 uS x |Vid| (nA)")
    error.set_xlabel("Vid (mV)")
    for axes in (transfer, error):
        axes.grid(alpha=0.3)
    finish(figure, "DC transfer at tt, ss_cold, ff_hot", source, target)


def draw_wake(plt, curves, source, target):
    figure, panels = plt.subplots(1, len(RELEASES), figsize=SIZE, sharey=True)
    for corner, releases in curves.items():
        for axes, (label, time, iout) in zip(panels, releases):
            axes.plot(time * 1e6, iout * 1e6, color=COLORS[corner], label=corner)
            axes.set_title(f"release at {label}")
    for axes in panels:
        axes.set_xlabel("time from release (us)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("IOUT (uA)")
    panels[0].legend(loc="lower right")
    finish(figure, "Wake-up after power-down release at tt, ss_cold, ff_hot", source, target)


def draw_loop(plt, curves, source, target):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner, levels in curves.items():
        for (_, label, style), (frequency, gain_db, phase_deg) in zip(LOOP_LEVELS, levels):
            magnitude.semilogx(frequency, gain_db, color=COLORS[corner], linestyle=style, label=f"{corner}, {label}")
            phase.semilogx(frequency, phase_deg, color=COLORS[corner], linestyle=style)
    magnitude.axhline(0, color="gray", linewidth=0.8)
    phase.axhline(-180, color="gray", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(loc="lower left", ncol=2)
    for axes in (magnitude, phase):
        axes.grid(alpha=0.3)
    finish(figure, "Main loop gain at +50 and -50 mV, tt, ss_cold, ff_hot", source, target)


def draw_burst(plt, curves, source, target):
    figure = plt.figure(figsize=SIZE)
    record = figure.add_subplot(2, 1, 1)
    first = {"+50 mV": figure.add_subplot(2, 2, 3), "-50 mV": figure.add_subplot(2, 2, 4)}
    starts = {"+50 mV": BURST_FIRST, "-50 mV": BURST_FIRST + BURSTS // 2 * BURST_PERIOD}
    for corner, (time, iout, ideal) in curves.items():
        record.plot(time * 1e6, iout * 1e6, color=COLORS[corner], linewidth=0.8, label=corner)
        record.plot(time * 1e6, ideal * 1e6, color=COLORS[corner], linewidth=1.0, linestyle="--")
        for label, axes in first.items():
            inside = (time >= starts[label] - 5e-6) & (time <= starts[label] + BURST_LENGTH + 10e-6)
            shifted = (time[inside] - starts[label]) * 1e6
            axes.plot(shifted, iout[inside] * 1e6, color=COLORS[corner])
            axes.plot(shifted, ideal[inside] * 1e6, color=COLORS[corner], linewidth=1.0, linestyle="--")
    record.plot([], [], color="gray", linestyle="--", label="settled output")
    record.set_xlabel("time (us)")
    record.set_ylabel("IOUT (uA)")
    record.legend(loc="upper right", ncol=2)
    for label, axes in first.items():
        axes.set_title(f"first burst at {label}")
        axes.set_xlabel("time from release (us)")
    first["+50 mV"].set_ylabel("IOUT (uA)")
    for axes in (record, *first.values()):
        axes.grid(alpha=0.3)
    finish(figure, "Bursts of 50 us every 250 us at tt, ss_cold, ff_hot", source, target)


FIGURES = (("transfer", "transfer.png", draw_transfer), ("wake", "wake.png", draw_wake),
           ("loop", "loop_gain.png", draw_loop), ("burst", "burst.png", draw_burst))


# COMMAND LINE

def parser():
    top = argparse.ArgumentParser(description="Datasheet curves from the dc, wake, loop and burst runs.")
    top.add_argument("runs", help="folder of the sign-off runs, holding spec/")
    top.add_argument("target", help="folder for the PNGs")
    top.add_argument("--burst", nargs="+", metavar="RUNS",
                     help="folders holding spec/burst/CORNER/burst.dat; the first that has a corner serves it "
                          "(default: runs)")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    target = Path(arguments.target)
    if not target.is_dir():
        print(f"curves.py: {target}: no such folder", file=sys.stderr)
        return 1
    burst_runs = arguments.burst or [arguments.runs]
    try:
        curves = load(arguments.runs, burst_runs)
    except CurvesError as error:
        print(f"curves.py: {error}", file=sys.stderr)
        return 1

    plt = pyplot()
    for key, name, draw in FIGURES:
        source = " ".join(burst_runs) if key == "burst" else arguments.runs
        draw(plt, curves[key], source, target / name)
        plt.close("all")
        print(target / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
