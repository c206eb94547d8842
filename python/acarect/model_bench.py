#!/usr/bin/env python3
"""Model bench: fits the Verilog-A model to this corner's transistors, compares and runs the record."""
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit as fit  # noqa: E402
import trim  # noqa: E402
import trim_bench  # noqa: E402
from decks import (FIXTURE, ROOT, BenchError, columns, environment, print_figures, pwl,  # noqa: E402
                   spice, top_includes)
from measure import MeasureError  # noqa: E402

MODEL_SOURCE = ROOT / "model" / "acarect.va"
RECORD = ROOT / "tests" / "cases" / "bridge_record.txt"
RECORD_SETTLE = 0.0  # s after each release before the integration starts: the record counts the release
PD_EDGE = 10e-9  # s
INSTANCE = "vdd 0 inp inn vret iref pd iout"
TRANSISTOR_PINS = "cal cmp trim5 trim4 trim3 trim2 trim1 trim0"


# DECKS

def sources(env, vid_points, pd_points):
    return "\n".join([f"vsup vdd 0 {env['vdd']}", f"vcm cm 0 {env['vcm']}",
                      f"vid vid 0 {pwl(vid_points)}", f"vpd pd_src 0 {pwl(pd_points)}"])


def parameter_lines(env):
    return "\n".join([f".param vdd={env['vdd']} vcm={env['vcm']} vret={env['vret']} vload={env['vload']}",
                      f".temp {env['temp']}"])


def transistor_deck(env, segments, code):
    includes = "\n".join(f".include {path}" for path in top_includes())
    stop = fit.stop_time(segments)
    return f"""acarect model bench, transistors
.include {env['header']}
.include {env['netlist']}
{includes}
.include {FIXTURE}
xdut {INSTANCE} {TRANSISTOR_PINS} acarect
{sources(env, fit.vid_pwl(segments), fit.pd_pwl(segments, float(env['vdd'])))}
vcal cal_src 0 0
{trim.trim_sources(code, float(env['vdd']))}

.control
save i(vload) i(vsup) i(vretm) v(iref)
tran 20n {stop:.9g} 0 50n
let iout = -i(vload)
let isup = -i(vsup)
let iret = i(vretm)
let viref = v(iref)
set wr_singlescale
set wr_vecnames
wrdata transistors.dat iout isup iret viref
.endc
.end
"""


def gain_card(values, code):
    """Each half's current gain through the resistor, and the string scaled by the fitted resistance."""
    scale = values["r_ret"] / trim.resistance(code)
    return {"a_pos": values["g_pos"] * values["r_ret"], "a_neg": values["g_neg"] * values["r_ret"],
            "code": code, "r_fixed": trim.R_FIXED * scale, "r_step": trim.R_STEP * scale}


def model_card(env, values):
    names = ["a_pos", "a_neg", "code", "r_fixed", "r_step", "vos", "vdz", "i0", "bandwidth", "t_wake",
             "idd", "ipd", "r_ref"]
    names += [f"{name}_{half}" for half in ("pos", "neg")
              for name in ("t_dead", "t_rise", "overshoot", "t_overshoot")]
    body = "\n+ ".join(f"{name}={values[name]:.9g}" if name != "code" else f"code={values[name]:d}"
                        for name in names)
    return f"* model parameters fitted at corner {env['corner']} by python/acarect/model_bench.py\n" \
           f".model acarect_model acarect {body}\n"


def model_deck(env, title, vid_points, pd_points, stop, step, output):
    return f"""{title}
{parameter_lines(env)}
.include parameters.spice
.include {FIXTURE}
ndut {INSTANCE} acarect_model
{sources(env, vid_points, pd_points)}

.control
save i(vload)
tran {step:.9g} {stop:.9g} 0 {step:.9g}
let iout = -i(vload)
set wr_singlescale
set wr_vecnames
wrdata {output} iout
.endc
.end
"""


# RECORD

def read_record(path):
    vid, bursts = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number in '{line}'") from None
        if words[0] == "vid" and len(values) == 2:
            vid.append(values)
        elif words[0] == "burst" and len(values) == 2 and values[1] > values[0]:
            bursts.append(values)
        else:
            raise BenchError(f"{path}:{number}: unread line '{line}'")
    if len(vid) < 2 or not bursts:
        raise BenchError(f"{path}: no bridge voltage or no burst")
    return vid, bursts


def record_pd(bursts, vdd, stop):
    points = [(0.0, vdd)]
    for release, end in bursts:
        if release <= points[-1][0] or end >= stop:
            raise BenchError("the record's bursts overlap or run past its end")
        points += [(release, vdd), (release + PD_EDGE, 0.0), (end, 0.0), (end + PD_EDGE, vdd)]
    return points


# RUNS

def compile_model(folder):
    target = folder / "acarect.osdi"
    log = folder / "openvaf.log"
    if target.exists():
        target.unlink()
    # openvaf exits 0 without writing the file when it finds no linker
    with open(log, "w") as handle:
        result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(target)], stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or not target.exists():
        raise BenchError(f"openvaf failed on {MODEL_SOURCE}; see {log}")
    return target


def main():
    env = environment()
    folder = Path(env["dir"])
    segments = fit.schedule()

    code, _, _ = trim_bench.search(env, folder)
    spice(folder, "transistors.sp", transistor_deck(env, segments, code))
    transistors = columns(folder / "transistors.dat", ["iout", "isup", "iret", "viref"])
    values = fit.parameters(transistors, segments)
    values.update(gain_card(values, code))
    (folder / "parameters.spice").write_text(model_card(env, values))

    osdi = compile_model(folder)
    vdd = float(env["vdd"])
    spice(folder, "compare.sp", model_deck(env, "acarect model bench, model at the transistors' levels",
                                           fit.vid_pwl(segments), fit.pd_pwl(segments, vdd),
                                           fit.stop_time(segments), 20e-9, "compare.dat"), osdi)
    model = columns(folder / "compare.dat", ["iout"])
    errors = fit.compare(transistors, model, segments)
    bursts_error = fit.burst_errors(transistors, model, segments)

    vid, bursts = read_record(RECORD)
    stop = vid[-1][0]
    spice(folder, "record.sp", model_deck(env, "acarect model bench, bridge record", vid,
                                          record_pd(bursts, vdd, stop), stop, 1e-6, "record.dat"), osdi)
    record = columns(folder / "record.dat", ["iout"])
    time, bridge = zip(*vid)
    windows = fit.burst_windows(bursts, RECORD_SETTLE, PD_EDGE, stop)
    delivered = fit.window_charge(record["time"], record["iout"], windows)
    ideal = fit.ideal_charge(time, bridge, windows)
    charge_error = 100 * (delivered / ideal - 1)

    figures = [("code", code), ("err_pct", abs(errors["compare_pos"])), ("err_pct", abs(errors["compare_neg"])),
               ("err_pos_pct", errors["compare_pos"]), ("err_neg_pct", errors["compare_neg"]),
               ("g_pos_us", values["g_pos"] * 1e6), ("g_neg_us", values["g_neg"] * 1e6),
               ("vos_mv", values["vos"] * 1e3), ("vdz_mv", values["vdz"] * 1e3),
               ("i0_na", values["i0"] * 1e9), ("bandwidth_khz", values["bandwidth"] * 1e-3),
               ("wake_us", values["wake_settle"] * 1e6), ("t_wake_us", values["t_wake"] * 1e6),
               ("idd_ua", values["idd"] * 1e6), ("ipd_na", values["ipd"] * 1e9),
               ("r_ret_kohm", values["r_ret"] * 1e-3), ("r_ref_kohm", values["r_ref"] * 1e-3)]
    for half in ("pos", "neg"):
        figures += [(f"dead_{half}_us", values[f"t_dead_{half}"] * 1e6),
                    (f"rise_{half}_us", values[f"t_rise_{half}"] * 1e6),
                    (f"overshoot_{half}", values[f"overshoot_{half}"]),
                    (f"overshoot_time_{half}_us", values[f"t_overshoot_{half}"] * 1e6),
                    (f"release_fit_rms_{half}", values[f"rms_{half}"]),
                    (f"release_peak_{half}", values[f"peak_{half}"]),
                    (f"release_settle_{half}_us", values[f"settle_{half}"] * 1e6),
                    (f"release_short_{half}_pct", 100 * values[f"short_{half}"] / fit.BURST)]
    figures += [("model_burst_pct", bursts_error["burst_pos"]), ("model_burst_pct", bursts_error["burst_neg"]),
                ("model_burst_pos_pct", bursts_error["burst_pos"]),
                ("model_burst_neg_pct", bursts_error["burst_neg"]),
                ("charge_err_pct", abs(charge_error)), ("charge_err_signed_pct", charge_error),
                ("charge_delivered_nc", delivered * 1e9), ("charge_ideal_nc", ideal * 1e9)]
    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        sys.exit(f"model bench: {error}")
