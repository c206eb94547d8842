import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "acarect.va"
OSDI = ROOT / "build" / "model" / "acarect.osdi"

R_FIXED, R_STEP, CODE = 83.78e3, 579.3, 28  # the model's defaults
R_DEFAULT = R_FIXED + CODE * R_STEP

SKEWED = {"g_pos": 1.02e-4, "g_neg": 0.97e-4, "vos": 2e-3, "vdz": 0.5e-3, "i0": 70e-9}
DEFAULTS = {"g_pos": 1e-4, "g_neg": 1e-4, "vos": 0.0, "vdz": 0.0, "i0": 0.0}

BENCH = """acarect model bench
.options method=gear
vsup vdd 0 1.8
vcm cm 0 0.925
vid vid 0 {vid}
ep inp cm vid 0 0.5
en inn cm vid 0 -0.5
vr vret 0 0.8
ir 0 iref 1u
vpd pd 0 {pd}
vload iout 0 {load}
Nacarect vdd 0 inp inn vret iref pd iout acarect_model
.model acarect_model acarect {params}
.control
set numdgt=12
{control}
.endc
.end
"""

PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on the PATH"
    return path


def sink(vid, params):
    return (
        params["g_pos"] * max(vid - params["vos"] - params["vdz"], 0)
        + params["g_neg"] * max(params["vos"] - vid - params["vdz"], 0)
        + params["i0"]
    )


@pytest.fixture(scope="module")
def osdi():
    compiler = tool("openvaf")
    if not OSDI.exists() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        OSDI.parent.mkdir(parents=True, exist_ok=True)

        # compile beside the target and rename, so that a parallel run never loads half a file
        partial = OSDI.with_name(f"acarect.{os.getpid()}.osdi")
        result = subprocess.run([compiler, str(SOURCE), "-o", str(partial)], capture_output=True, text=True)
        log = result.stdout + result.stderr

        # openvaf exits 0 when it finds no linker (ld), leaving only its object files
        for leftover in [partial.with_suffix(".o"), *partial.parent.glob(f"{partial.stem}.o[0-9]*")]:
            leftover.unlink(missing_ok=True)
        assert result.returncode == 0 and "error" not in log.lower() and partial.exists(), log
        os.replace(partial, OSDI)
    return OSDI


def card(params):
    """Model parameters, each half's transconductance given as the current gain through the resistor."""
    params = dict(params or {})
    resistance = R_FIXED + params.get("code", CODE) * R_STEP
    for half in ("pos", "neg"):
        if f"g_{half}" in params:
            params[f"a_{half}"] = params.pop(f"g_{half}") * resistance
    return params


def simulate(folder, osdi, control, vid="0.05", pd="0", load="0.5", params=None):
    # osdi must load from .spiceinit: in .control only pre_osdi works, and pre_osdi is unknown in .spiceinit
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    text = " ".join(f"{name}={value!r}" for name, value in card(params).items())
    deck = BENCH.format(vid=vid, pd=pd, load=load, params=text, control=control)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run([tool("ngspice"), "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log
    return {name: float(value) for name, value in PRINTED.findall(result.stdout)}, log


def printed(values, log, *names):
    missing = [name for name in names if name not in values]
    assert not missing, f"not printed: {missing}\n{log}"
    return [values[name] for name in names]


# DC TRANSFER


def test_transfer_both_halves(tmp_path, osdi):
    control = """op
let sink_pos = -i(vload)
print sink_pos
alter vid dc=-0.05
op
let sink_neg = -i(vload)
print sink_neg"""
    values, log = simulate(tmp_path, osdi, control, params=SKEWED)
    positive, negative = printed(values, log, "sink_pos", "sink_neg")
    assert positive == pytest.approx(sink(0.05, SKEWED), rel=1e-6)
    assert negative == pytest.approx(sink(-0.05, SKEWED), rel=1e-6)


def test_overlap(tmp_path, osdi):
    params = dict(SKEWED, vdz=-1e-3)
    control = """op
let sink_vos = -i(vload)
print sink_vos"""
    values, log = simulate(tmp_path, osdi, control, vid=repr(params["vos"]), params=params)
    (overlap,) = printed(values, log, "sink_vos")
    assert overlap == pytest.approx((params["g_pos"] + params["g_neg"]) * 1e-3 + params["i0"], rel=1e-6)


def test_compliance(tmp_path, osdi):
    control = """op
let sink_low = -i(vload)
print sink_low
alter vload dc=0
op
let sink_zero = -i(vload)
print sink_zero"""
    values, log = simulate(tmp_path, osdi, control, load="0.025", params=DEFAULTS)
    low, zero = printed(values, log, "sink_low", "sink_zero")
    assert low == pytest.approx(sink(0.05, DEFAULTS) * math.tanh(0.5), rel=1e-6)
    assert abs(zero) < 1e-15


# RETURN PIN


def test_return_current(tmp_path, osdi):
    control = """op
let return_on = i(vr)
print return_on"""
    values, log = simulate(tmp_path, osdi, control, params=SKEWED)
    (returned,) = printed(values, log, "return_on")

    # positive: out of the VRET pin into the source
    assert returned == pytest.approx((0.05 - SKEWED["vos"]) / R_DEFAULT, rel=1e-6)


def test_code_sets_the_gain_resistor(tmp_path, osdi):
    control = """op
let sink = -i(vload)
let return_on = i(vr)
print sink return_on"""
    results = {}
    for code in (0, 63):
        params = {"a_pos": 10.0, "a_neg": 9.5, "code": code}
        values, log = simulate(tmp_path, osdi, control, params=params)
        results[code] = printed(values, log, "sink", "return_on")
    for code, (sink_current, returned) in results.items():
        resistance = R_FIXED + code * R_STEP
        assert sink_current == pytest.approx(10.0 * 0.05 / resistance, rel=1e-6)
        assert returned == pytest.approx(0.05 / resistance, rel=1e-6)

    # the negative half through the same resistor
    values, log = simulate(tmp_path, osdi, control, vid="-0.05", params={"a_pos": 10.0, "a_neg": 9.5, "code": 63})
    (sink_current, _) = printed(values, log, "sink", "return_on")
    assert sink_current == pytest.approx(9.5 * 0.05 / (R_FIXED + 63 * R_STEP), rel=1e-6)


# POWER-DOWN


def test_power_down(tmp_path, osdi):
    control = """op
let sink_off = -i(vload)
let supply_off = -i(vsup)
let return_off = i(vr)
print sink_off supply_off return_off
alter vpd dc=0
op
let supply_on = -i(vsup)
print supply_on"""
    values, log = simulate(tmp_path, osdi, control, pd="1.8", params=SKEWED)
    sink_off, supply_off, return_off, supply_on = printed(
        values, log, "sink_off", "supply_off", "return_off", "supply_on"
    )
    assert abs(sink_off) < 1e-12
    assert abs(return_off) < 1e-12
    assert supply_off == pytest.approx(1e-9, rel=1e-3)
    assert supply_on == pytest.approx(44e-6, rel=1e-6)


# TIME CONSTANTS


def test_wake_up(tmp_path, osdi):
    final = sink(0.05, DEFAULTS)
    control = f"""tran 10n 20u
let sink = -i(vload)
meas tran t_release when v(pd)=0.9 fall=1
meas tran t_63 when sink={(1 - math.exp(-1)) * final!r} rise=1
let wake_time = t_63 - t_release
print wake_time"""
    values, log = simulate(
        tmp_path, osdi, control, pd="pwl(0 1.8 1u 1.8 1.001u 0)", params={"bandwidth": 100e6}
    )
    (wake_time,) = printed(values, log, "wake_time")
    assert wake_time == pytest.approx(3e-6, rel=0.05)


def test_output_pole(tmp_path, osdi):
    start, end = sink(0.01, DEFAULTS), sink(0.02, DEFAULTS)
    control = f"""tran 5n 6u 0 5n
let sink = -i(vload)
meas tran t_step when v(vid)=0.015 rise=1
meas tran t_63 when sink={start + (1 - math.exp(-1)) * (end - start)!r} rise=1
let pole_time = t_63 - t_step
print pole_time"""
    values, log = simulate(tmp_path, osdi, control, vid="pwl(0 0.01 2u 0.01 2.001u 0.02)")
    (pole_time,) = printed(values, log, "pole_time")
    assert pole_time == pytest.approx(1 / (2 * math.pi * 300e3), rel=0.05)


# RELEASE


def release_shape(elapsed, t_dead, t_rise, overshoot, t_overshoot):
    """Output over its settled value after release: a rise from t_dead plus the overshoot term."""
    u = max(elapsed - t_dead, 0.0)
    rise = 1 - math.exp(-u / t_rise)
    lead = t_overshoot * (math.exp(-u / t_overshoot) - math.exp(-u / t_rise)) / (t_overshoot - t_rise)
    return rise + overshoot * lead


def release_charge(length, t_dead, t_rise, overshoot, t_overshoot):
    """Integral of release_shape over 0..length, by its closed form (s)."""
    u = length - t_dead
    rise = u - t_rise * (1 - math.exp(-u / t_rise))
    lead = t_overshoot * (t_overshoot * (1 - math.exp(-u / t_overshoot))
                          - t_rise * (1 - math.exp(-u / t_rise))) / (t_overshoot - t_rise)
    return rise + overshoot * lead


RELEASE = {"t_dead_pos": 2e-6, "t_rise_pos": 0.1e-6, "t_dead_neg": 4.5e-6, "t_rise_neg": 0.3e-6}
RELEASED = 1.0005e-6  # s, PD's mid edge in the decks below


def test_dead_time_of_each_half(tmp_path, osdi):
    control = f"""tran 5n 10u 0 5n
let sink = -i(vload)
meas tran t_half when sink={0.5 * sink(0.05, DEFAULTS)!r} rise=1
meas tran sink_early find sink at={RELEASED + 0.9 * 2e-6!r}
print t_half sink_early"""
    pd = "pwl(0 1.8 1u 1.8 1.001u 0)"
    for vid, half in (("0.05", "pos"), ("-0.05", "neg")):
        values, log = simulate(tmp_path, osdi, control, vid=vid, pd=pd, params=RELEASE)
        t_half, early = printed(values, log, "t_half", "sink_early")
        expected = RELEASE[f"t_dead_{half}"] + RELEASE[f"t_rise_{half}"] * math.log(2)
        assert t_half - RELEASED == pytest.approx(expected, rel=0.01), half
        assert abs(early) < 1e-3 * sink(0.05, DEFAULTS), half


def test_overshoot_of_each_half(tmp_path, osdi):
    params = {"t_dead_pos": 1e-6, "t_rise_pos": 0.2e-6, "overshoot_pos": 2.0, "t_overshoot_pos": 1e-6,
              "t_dead_neg": 2e-6, "t_rise_neg": 0.5e-6, "overshoot_neg": -0.5, "t_overshoot_neg": 2e-6}
    length = 20e-6
    control = f"""tran 5n {RELEASED + length + 1e-6!r} 0 5n
let sink = -i(vload)
meas tran peak max sink from={RELEASED!r} to={RELEASED + length!r}
meas tran charge integ sink from={RELEASED!r} to={RELEASED + length!r}
print peak charge"""
    pd = "pwl(0 1.8 1u 1.8 1.001u 0)"
    for vid, half in (("0.05", "pos"), ("-0.05", "neg")):
        values, log = simulate(tmp_path, osdi, control, vid=vid, pd=pd, params=params)
        peak, charge = printed(values, log, "peak", "charge")
        shape = [params[f"{name}_{half}"] for name in ("t_dead", "t_rise", "overshoot", "t_overshoot")]
        final = sink(0.05, DEFAULTS)
        highest = max(release_shape(k * 1e-9, *shape) for k in range(int(length / 1e-9)))
        assert peak == pytest.approx(final * max(highest, 1.0), rel=5e-3), half
        assert charge == pytest.approx(final * release_charge(length, *shape), rel=5e-3), half
    # the positive half overshoots by about 77 %, the negative one rises more slowly
    assert max(release_shape(k * 1e-9, 1e-6, 0.2e-6, 2.0, 1e-6) for k in range(5000)) > 1.7


def test_power_down_resets_the_release(tmp_path, osdi):
    # awake for 7 us, well past the dead time, then 1 us of power-down and a second release
    params = {"t_dead_pos": 3e-6, "t_rise_pos": 0.1e-6}
    second = 9.0005e-6
    control = f"""tran 5n 16u 0 5n
let sink = -i(vload)
meas tran sink_first find sink at=7.9u
meas tran sink_off find sink at=8.9u
meas tran sink_dead find sink at={second + 2e-6!r}
meas tran t_half when sink={0.5 * sink(0.05, DEFAULTS)!r} rise=2
print sink_first sink_off sink_dead t_half"""
    pd = "pwl(0 1.8 1u 1.8 1.001u 0 8u 0 8.001u 1.8 9u 1.8 9.001u 0)"
    values, log = simulate(tmp_path, osdi, control, pd=pd, params=params)
    first, off, dead, t_half = printed(values, log, "sink_first", "sink_off", "sink_dead", "t_half")
    final = sink(0.05, DEFAULTS)
    assert first == pytest.approx(final, rel=1e-3)
    assert abs(off) < 1e-3 * final
    assert abs(dead) < 1e-3 * final
    assert t_half - second == pytest.approx(3e-6 + 0.1e-6 * math.log(2), rel=0.01)
