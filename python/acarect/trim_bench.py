#!/usr/bin/env python3
"""Trim bench: plays the test program's search for the gain code, then reads the trimmed gain."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402
from decks import (FIXTURE, BenchError, columns, environment, print_figures, pwl, spice,  # noqa: E402
                   top_includes)
from measure import MeasureError  # noqa: E402
from model_fit import REFERENCE_CURRENT, REFERENCE_SHUNT  # noqa: E402

PINS = "vdd 0 inp inn vret iref pd iout cal cmp trim5 trim4 trim3 trim2 trim1 trim0"
# the top unit of rref, which carries the string's whole current
RREF_PROBE = "@r.xdut.xref.xrc63_7.rbody[i]"
DRIFT_TEMPERATURES = [-40, 85]  # C, after a trim at 27 C


def transistor_deck(env, header, output, code=None):
    """The search when code is None, else the same schedule with the code applied and CAL low."""
    vdd = float(env["vdd"])
    includes = "\n".join(f".include {path}" for path in top_includes())
    if code is None:
        cal, body = pwl(trim.cal_points(vdd)), "\n".join(trim.search_control())
    else:
        cal, body = "0", f"tran 20n {trim.stop_time():.9g} 0 50n"
    return f"""acarect trim bench
.include {header}
.include {env['netlist']}
{includes}
.include {FIXTURE}
xdut {PINS} acarect
vsup vdd 0 {env['vdd']}
vcm cm 0 {env['vcm']}
vid vid 0 {pwl(trim.vid_points())}
vpd pd_src 0 {pwl(trim.pd_points(vdd))}
vcal cal_src 0 {cal}
{trim.trim_sources(code or 0, vdd)}

.control
save i(vload) i(vsup) i(vretm) v(iref) v(cmp) v(vdd) {RREF_PROBE}
{body}
let iout = -i(vload)
let isup = -i(vsup)
let iret = i(vretm)
let viref = v(iref)
let vcmp = v(cmp)
let irref = -{RREF_PROBE}
set wr_singlescale
set wr_vecnames
wrdata {output} iout isup iret viref vcmp irref
.endc
.end
"""


def header_at(source, folder, temp):
    """A copy of the corner's header at another temperature."""
    text = Path(source).read_text()
    lines = text.splitlines()
    temps = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(temps) != 1:
        raise BenchError(f"{source} has {len(temps)} .temp lines, not one")
    lines[temps[0]] = f".temp {temp}"
    path = folder / f"header_{temp}.spice".replace("-", "m")
    path.write_text("\n".join(lines) + "\n")
    return path


def mismatch_off(header):
    return re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", Path(header).read_text(), re.M) is not None


def run(env, folder, name, header, code=None):
    spice(folder, f"{name}.sp", transistor_deck(env, header, f"{name}.dat", code))
    data = columns(folder / f"{name}.dat", ["iout", "isup", "iret", "viref", "vcmp", "irref"])
    return data, (folder / f"{name}.log").read_text(errors="replace")


def search(env, folder):
    """Runs the search on this corner's transistors; returns the code and the run's columns."""
    data, log = run(env, folder, "search", env["header"])
    code, readings = trim.read_search(log)
    trim.check_code(code, readings, float(env["vdd"]))
    return code, readings, data


def main():
    env = environment()
    folder = Path(env["dir"])
    code, readings, data = search(env, folder)
    time = data["time"]
    gain_pos, gain_neg = trim.half_gains(time, data["iout"])
    in_cal, awake = trim.cal_supply(time, data["isup"])
    pin = trim.in_cal(time, data["viref"])
    pin_current = REFERENCE_CURRENT - pin / REFERENCE_SHUNT
    rref_current = trim.in_cal(time, data["irref"])

    figures = [("code", code), ("gain_pos_us", gain_pos * 1e6), ("gain_neg_us", gain_neg * 1e6),
               ("gain_pos_err_pct", 100 * (gain_pos / trim.TARGET - 1)),
               ("gain_neg_err_pct", 100 * (gain_neg / trim.TARGET - 1)),
               ("iref_pin_v", pin), ("rref_current_pct", 100 * (rref_current / pin_current - 1)),
               ("cal_current_ua", (in_cal - awake) * 1e6)]
    figures += [("cmp_bit_v", level) for _, level in readings]

    if env["corner"] == "tt" and mismatch_off(env["header"]):
        for temp in DRIFT_TEMPERATURES:
            drifted, _ = run(env, folder, f"drift_{temp}".replace("-", "m"),
                             header_at(env["header"], folder, temp), code)
            pos, neg = trim.half_gains(drifted["time"], drifted["iout"])
            side = "cold" if temp < 27 else "hot"
            figures += [(f"drift_{side}_pos_pct", 100 * (pos / gain_pos - 1)),
                        (f"drift_{side}_neg_pct", 100 * (neg / gain_neg - 1))]

    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError, ValueError) as error:
        sys.exit(f"trim bench: {error}")
