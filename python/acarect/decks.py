"""Deck helpers shared by the command benches."""
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import column, read_columns  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SURROUNDINGS = ROOT / "benches" / "surroundings.inc"
FIXTURE = ROOT / "benches" / "fixture.inc"


class BenchError(Exception):
    pass


# ENVIRONMENT

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_VCM", "SIGNOFF_VRET", "SIGNOFF_VLOAD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + " ".join(missing))
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}


def top_includes():
    """The top level and the wire loads that surroundings.inc adds to the leaf cells."""
    includes = []
    for line in SURROUNDINGS.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = words[1]
            if path == "netlists/acarect.sp" or path.startswith("netlists/wires/"):
                includes.append(ROOT / path)
    if ROOT / "netlists/acarect.sp" not in includes:
        raise BenchError(f"{SURROUNDINGS} no longer includes netlists/acarect.sp")
    return includes


def pwl(points):
    body = " ".join(f"{time:.9g} {value:.9g}" for time, value in points)
    return f"pwl({body})"


def spice(folder, deck_name, text, osdi=None):
    (folder / deck_name).write_text(text)
    # the kit's ss pshort bins carry a negative Pclm, which ngspice's model check rejects
    init = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue"]
    if osdi:
        init.append(f"osdi {osdi}")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    log = folder / (Path(deck_name).stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {deck_name}; see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if line.lower().startswith("error") or "simulation(s) aborted" in line.lower():
            raise BenchError(f"ngspice reported '{line.strip()}' on {deck_name}; see {log}")


def columns(path, names):
    data = read_columns(path)
    result = {"time": column(data, "time")}
    for name in names:
        result[name] = column(data, name)
    return result


def print_figures(figures):
    """Prints each (name, value) as the sign-off reads it; a value that is not finite stops the bench."""
    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}")
