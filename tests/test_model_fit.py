import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from acarect import model_bench, model_fit as fit

MeasureError = fit.MeasureError
ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

KNOWN = {"g_pos": 1.02e-4, "g_neg": 0.97e-4, "vos": 0.2e-3, "vdz": 0.5e-3, "i0": 70e-9}
DYNAMICS = {"tau": 0.4e-6, "t_wake": 2e-6, "idd": 44e-6, "ipd": 0.3e-9, "r_ret": 99e3, "r_ref": 650e3}
RELEASES = {"pos": {"t_dead": 5.3e-6, "t_rise": 0.12e-6, "overshoot": 9.0, "t_overshoot": 0.45e-6},
            "neg": {"t_dead": 0.6e-6, "t_rise": 0.8e-6, "overshoot": 0.15, "t_overshoot": 2.5e-6}}
SHAPE = ("t_dead", "t_rise", "overshoot", "t_overshoot")


# HELPERS

def formula(vid, known):
    positive = known["g_pos"] * max(vid - known["vos"] - known["vdz"], 0)
    negative = known["g_neg"] * max(known["vos"] - vid - known["vdz"], 0)
    return positive + negative + known["i0"]


def levels_of(known):
    values = [v for v in fit.FIT_LEVELS] + [-v for v in fit.FIT_LEVELS]
    return {v: formula(v, known) for v in values}


def transient(known, dynamics, releases=RELEASES, step=10e-9):
    """Columns of the transistor run for a circuit that is the formula behind first-order lags.

    Each burst follows the model's release from PD's mid edge, with the half's values in releases.
    """
    segments = fit.schedule()
    time = np.arange(0, fit.stop_time(segments) + step / 2, step)
    iout = np.zeros_like(time)
    isup = np.zeros_like(time)
    iret = np.zeros_like(time)
    previous = 0.0
    for name, start, length, vid in segments:
        inside = (time >= start) & (time < start + length + (step if name == segments[-1][0] else 0))
        elapsed = time[inside] - start
        if name.startswith("power_down"):
            iout[inside] = 0.0
            isup[inside] = dynamics["ipd"]
            target = 0.0
        elif name.startswith("burst_"):
            target = formula(vid, known)
            shape = [releases[name[len("burst_"):]][key] for key in SHAPE]
            iout[inside] = target * fit.release_shape(elapsed - fit.EDGE / 2, *shape)
            isup[inside] = dynamics["idd"]
        else:
            target = formula(vid, known)
            tau = dynamics["t_wake"] if name == "compare_pos" else dynamics["tau"]
            iout[inside] = target + (previous - target) * np.exp(-elapsed / tau)
            isup[inside] = dynamics["idd"]
        iret[inside] = -(vid - known["vos"]) / dynamics["r_ret"]
        previous = target
    viref = np.full_like(time, 1e-6 / (1 / dynamics["r_ref"] + 1 / fit.REFERENCE_SHUNT))
    return {"time": time, "iout": iout, "isup": isup, "iret": iret, "viref": viref}, segments


# TRANSFER

def test_transfer_parameters_recovers_known_values():
    found = fit.transfer_parameters(levels_of(KNOWN), KNOWN["i0"])
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name


def test_doubled_gain_doubles_its_half_only():
    doubled = dict(KNOWN, g_pos=2 * KNOWN["g_pos"])
    found = fit.transfer_parameters(levels_of(doubled), KNOWN["i0"])
    assert found["g_pos"] == pytest.approx(2.04e-4, rel=1e-6)
    assert found["g_neg"] == pytest.approx(0.97e-4, rel=1e-6)


def test_unequal_halves_in_both_orders():
    swapped = dict(KNOWN, g_pos=KNOWN["g_neg"], g_neg=KNOWN["g_pos"], vos=-KNOWN["vos"])
    found = fit.transfer_parameters(levels_of(swapped), KNOWN["i0"])
    assert found["g_pos"] == pytest.approx(0.97e-4, rel=1e-6)
    assert found["g_neg"] == pytest.approx(1.02e-4, rel=1e-6)
    assert found["vos"] == pytest.approx(-0.2e-3, rel=1e-6)


def test_overlap_gives_negative_dead_zone():
    overlap = dict(KNOWN, vos=0.1e-3, vdz=-0.3e-3)
    found = fit.transfer_parameters(levels_of(overlap), KNOWN["i0"])
    assert found["vdz"] == pytest.approx(-0.3e-3, rel=1e-6)
    assert found["vos"] == pytest.approx(0.1e-3, rel=1e-6)


def test_zero_on_a_half_fails():
    offset = dict(KNOWN, vos=2e-3)
    with pytest.raises(MeasureError):
        fit.transfer_parameters(levels_of(offset), formula(0.0, offset))


def test_half_with_swapped_sign_fails():
    levels = levels_of(KNOWN)
    flipped = {v: (2 * KNOWN["i0"] - i if v > 0 else i) for v, i in levels.items()}
    with pytest.raises(MeasureError):
        fit.transfer_parameters(flipped, KNOWN["i0"])


def test_too_few_levels_fail():
    levels = {0.1: 1e-5, 0.05: 5e-6, -0.1: 1e-5, -0.05: 5e-6, -0.02: 2e-6}
    with pytest.raises(MeasureError):
        fit.transfer_parameters(levels, 0.0)


def test_nan_level_fails():
    levels = levels_of(KNOWN)
    levels[0.03] = float("nan")
    with pytest.raises(MeasureError):
        fit.transfer_parameters(levels, KNOWN["i0"])


# DYNAMICS

def test_rise_time_constant_of_an_exponential():
    time = np.linspace(0, 20e-6, 20001)
    start, tau = 5e-6, 0.7e-6
    y = np.where(time < start, 1.0, 3.0 - 2.0 * np.exp(-(time - start) / tau))
    assert fit.rise_time_constant(time, y, start, 20e-6) == pytest.approx(tau, rel=2e-3)
    falling = 4.0 - y
    assert fit.rise_time_constant(time, falling, start, 20e-6) == pytest.approx(tau, rel=2e-3)


def test_step_without_change_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError):
        fit.rise_time_constant(time, np.ones_like(time), 5e-6, 20e-6)


# WHOLE FIT

def test_parameters_of_a_known_transient():
    data, segments = transient(KNOWN, DYNAMICS)
    found = fit.parameters(data, segments)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=1e-6 * 1e-3), name
    assert 1 / (2 * math.pi * found["bandwidth"]) == pytest.approx(DYNAMICS["tau"], rel=0.02)
    assert found["t_wake"] == pytest.approx(DYNAMICS["t_wake"], rel=0.02)
    for name in ("idd", "ipd", "r_ret", "r_ref"):
        assert found[name] == pytest.approx(DYNAMICS[name], rel=1e-3), name
    for half, release in RELEASES.items():
        for name in ("t_dead", "t_rise"):
            assert found[f"{name}_{half}"] == pytest.approx(release[name], rel=0.02), (name, half)
        shape = [found[f"{name}_{half}"] for name in SHAPE]
        grid = np.arange(0, 20e-6, 10e-9)
        assert found[f"peak_{half}"] == pytest.approx(np.max(fit.release_shape(grid, *shape)), rel=0.01), half


def test_releases_of_the_halves_in_both_orders():
    swapped = {"pos": RELEASES["neg"], "neg": RELEASES["pos"]}
    data, segments = transient(KNOWN, DYNAMICS, releases=swapped)
    found = fit.parameters(data, segments)
    for half, release in swapped.items():
        assert found[f"t_dead_{half}"] == pytest.approx(release["t_dead"], rel=0.02), half
        assert found[f"t_rise_{half}"] == pytest.approx(release["t_rise"], rel=0.02), half
    assert found["overshoot_neg"] == pytest.approx(9.0, rel=0.02)
    assert found["peak_neg"] > 5 and found["peak_pos"] < 1.2


def test_missing_column_fails():
    data, segments = transient(KNOWN, DYNAMICS)
    del data["iret"]
    with pytest.raises(MeasureError):
        fit.parameters(data, segments)


def test_short_run_fails():
    data, segments = transient(KNOWN, DYNAMICS)
    keep = data["time"] < 300e-6
    with pytest.raises(MeasureError):
        fit.parameters({name: values[keep] for name, values in data.items()}, segments)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "transistors.dat"
    path.write_text(" time iout isup iret viref\n 0 1 2 3 4\n 1e-6 1 2 x 4\n")
    with pytest.raises(MeasureError):
        model_bench.columns(path, ["iout", "isup", "iret", "viref"])


def test_compare_signs_and_sizes():
    data, segments = transient(KNOWN, DYNAMICS)
    model = {"time": data["time"], "iout": data["iout"] * 1.01}
    errors = fit.compare(data, model, segments)
    assert errors["compare_pos"] == pytest.approx(1.0, rel=1e-6)
    assert errors["compare_neg"] == pytest.approx(1.0, rel=1e-6)
    model["iout"] = np.where(data["time"] > segments[2][1], data["iout"] * 0.5, data["iout"])
    errors = fit.compare(data, model, segments)
    assert errors["compare_pos"] == pytest.approx(0.0, abs=1e-9)
    assert errors["compare_neg"] == pytest.approx(-50.0, rel=1e-6)


# RELEASE

def numeric_integral(function, length, count=200001):
    grid = np.linspace(0, length, count)
    return fit.trapezoid(grid, function(grid))


@pytest.mark.parametrize("t_rise, t_overshoot", [(0.2e-6, 1e-6), (1e-6, 0.2e-6), (0.5e-6, 0.5e-6)])
def test_release_areas_are_the_integrals_of_the_terms(t_rise, t_overshoot):
    length, t_dead = 20e-6, 3e-6
    short, lead = fit.release_areas(length, t_dead, t_rise, t_overshoot)
    rise = numeric_integral(lambda t: 1 - fit.release_terms(t, t_dead, t_rise, t_overshoot)[0], length)
    bump = numeric_integral(lambda t: fit.release_terms(t, t_dead, t_rise, t_overshoot)[1], length)
    assert short == pytest.approx(rise, rel=1e-5)
    assert lead == pytest.approx(bump, rel=1e-5)
    assert short == pytest.approx(t_dead + t_rise, rel=1e-6)
    assert lead == pytest.approx(t_overshoot, rel=1e-6)


def synthetic_release(release, length=50e-6, step=10e-9):
    elapsed = np.arange(0, length + step / 2, step)
    return elapsed, fit.release_shape(elapsed, *[release[key] for key in SHAPE])


@pytest.mark.parametrize("half", ["pos", "neg"])
def test_fit_release_recovers_a_known_release(half):
    release = RELEASES[half]
    elapsed, relative = synthetic_release(release)
    found = fit.fit_release(elapsed, relative, 50e-6)
    for name in SHAPE:
        assert found[name] == pytest.approx(release[name], rel=0.02), name
    assert found["short"] == pytest.approx(release["t_dead"] + release["t_rise"]
                                           - release["overshoot"] * release["t_overshoot"], rel=1e-3)


def test_fit_release_follows_a_doubled_dead_time_and_a_negative_overshoot():
    release = dict(RELEASES["neg"], t_dead=1.2e-6, overshoot=-0.3)
    elapsed, relative = synthetic_release(release)
    found = fit.fit_release(elapsed, relative, 50e-6)
    assert found["t_dead"] == pytest.approx(1.2e-6, rel=0.02)
    assert found["overshoot"] == pytest.approx(-0.3, rel=0.05)


def test_fit_release_keeps_the_charge_of_a_shape_it_cannot_follow():
    # a ramp to three times the settled value and a sudden fall, as the negative half shows today
    elapsed = np.arange(0, 50e-6 + 5e-9, 10e-9)
    relative = np.interp(elapsed, [0, 8e-6, 11.5e-6, 12e-6, 50e-6], [0, 0, 3.3, 1.0, 1.0])
    found = fit.fit_release(elapsed, relative, 50e-6)
    # 8 us with no output, less the excess of the ramp (mean 1.65) and of the fall (mean 2.15)
    assert found["short"] == pytest.approx(8e-6 - 3.5e-6 * 0.65 - 0.5e-6 * 1.15, rel=1e-3)
    grid = np.arange(0, 50e-6, 10e-9)
    shape = [found[name] for name in SHAPE]
    charge = fit.trapezoid(grid, fit.release_shape(grid, *shape))
    assert charge == pytest.approx(50e-6 - found["short"], rel=1e-3)


def test_fit_release_of_garbled_input_fails():
    elapsed, relative = synthetic_release(RELEASES["pos"])
    broken = relative.copy()
    broken[1000] = float("nan")
    with pytest.raises(MeasureError):
        fit.fit_release(elapsed, broken, 50e-6)
    with pytest.raises(MeasureError):
        fit.fit_release(elapsed[::-1], relative, 50e-6)
    with pytest.raises(MeasureError):
        fit.fit_release(elapsed[:2000], relative[:2000], 50e-6)
    with pytest.raises(MeasureError):
        fit.fit_release(elapsed, 0.3 * np.ones_like(elapsed), 50e-6)
    with pytest.raises(MeasureError):
        fit.fit_release(elapsed[:5], relative[:5], 40e-9)


def test_power_down_is_high_in_its_segments_only():
    segments = fit.schedule()
    points = fit.pd_pwl(segments, 1.8)
    times, levels = zip(*points)
    assert list(times) == sorted(times)
    for name, start, length, _ in segments:
        level = np.interp(start + length / 2, times, levels)
        assert level == (1.8 if name.startswith("power_down") else 0.0), name
    assert sum(1 for name, *_ in segments if name.startswith("power_down")) == 3
    assert levels[-1] == 0.0


def test_burst_before_settling_fails():
    data, segments = transient(KNOWN, DYNAMICS)
    _, start, length, _ = fit.segment(segments, "burst_neg")
    late = (data["time"] > start + length - 0.8e-6) & (data["time"] < start + length - 0.2e-6)
    data["iout"] = np.where(late, data["iout"] * 1.05, data["iout"])
    with pytest.raises(MeasureError):
        fit.parameters(data, segments)


def test_burst_that_sources_fails():
    data, segments = transient(KNOWN, DYNAMICS)
    _, start, length, _ = fit.segment(segments, "burst_pos")
    inside = (data["time"] >= start) & (data["time"] <= start + length)
    data["iout"] = np.where(inside, -data["iout"], data["iout"])
    with pytest.raises(MeasureError):
        fit.parameters(data, segments)


def test_burst_errors_signs_sizes_and_halves():
    data, segments = transient(KNOWN, DYNAMICS)
    model = {"time": data["time"], "iout": data["iout"] * 1.01}
    errors = fit.burst_errors(data, model, segments)
    assert errors["burst_pos"] == pytest.approx(1.0, rel=1e-6)
    assert errors["burst_neg"] == pytest.approx(1.0, rel=1e-6)
    for halved, kept in (("burst_neg", "burst_pos"), ("burst_pos", "burst_neg")):
        _, start, length, _ = fit.segment(segments, halved)
        inside = (data["time"] >= start) & (data["time"] <= start + length)
        model["iout"] = np.where(inside, data["iout"] * 0.5, data["iout"])
        errors = fit.burst_errors(data, model, segments)
        assert errors[kept] == pytest.approx(0.0, abs=1e-9)
        assert errors[halved] == pytest.approx(-50.0, rel=1e-6)


def test_burst_charge_of_a_known_release():
    data, segments = transient(KNOWN, DYNAMICS)
    _, _, length, vid = fit.segment(segments, "burst_pos")
    release = RELEASES["pos"]
    lost = release["t_dead"] + release["t_rise"] - release["overshoot"] * release["t_overshoot"]
    expected = formula(vid, KNOWN) * (length - fit.EDGE / 2 - lost)
    assert fit.burst_charge(data["time"], data["iout"], segments, "burst_pos") == pytest.approx(expected, rel=1e-3)


# RECORD

def test_burst_windows_and_charges():
    windows = fit.burst_windows([(100e-6, 170e-6), (600e-6, 670e-6)], 20e-6, 10e-9, 1e-3)
    assert len(windows) == 2
    assert windows[0] == pytest.approx((120.01e-6, 170e-6))
    time = np.linspace(0, 1e-3, 1001)
    assert fit.window_charge(time, np.full_like(time, 2e-6), windows) == pytest.approx(2e-6 * 2 * 49.99e-6)
    vid = np.where(time < 0.5e-3, 0.05, -0.03)
    ideal = fit.ideal_charge(time, vid, windows)
    assert ideal == pytest.approx(1e-4 * (0.05 + 0.03) * 49.99e-6, rel=1e-3)


def test_record_ending_in_a_burst_fails():
    with pytest.raises(MeasureError):
        fit.burst_windows([(1e-4, 2e-4)], 20e-6, 10e-9, 2e-4)


def test_committed_record_is_its_generator_output(tmp_path):
    fresh = tmp_path / "record.txt"
    subprocess.run([sys.executable, str(CASES / "bridge_record.py"), str(fresh)], check=True)
    assert fresh.read_text() == (CASES / "bridge_record.txt").read_text()


def test_record_covers_both_polarities_and_bursts():
    vid, bursts = model_bench.read_record(CASES / "bridge_record.txt")
    values = np.array([v for _, v in vid])
    assert vid[-1][0] == pytest.approx(0.1)
    assert values.min() < -0.05 and values.max() > 0.05
    assert np.count_nonzero(np.diff(np.sign(values))) >= 2
    assert len(bursts) >= 100


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("vid 0 0.01\nvid 1e-3 zero\nburst 1e-4 2e-4\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_record(path)
    path.write_text("vid 0 0.01\nvid 1e-3 0.02\nburst 2e-4 1e-4\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_record(path)
