import functools
import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "netlists"
BLOCKS = ["acarect", "bias", "cmp", "core_support", "dda", "rect_core", "rref", "rtrim"]
KIT_MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(" $ ")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return lines


def subcircuits():
    found = {}
    for block in BLOCKS:
        name = None
        for line in logical_lines(NETLISTS / f"{block}.sp"):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1].lower()
                ports = [word.lower() for word in words[2:] if "=" not in word]
                found[name] = {"ports": ports, "instances": [], "nets": set()}
            elif keyword == ".ends":
                name = None
            elif name and keyword[0] == "x":
                nodes = [word.lower() for word in words[1:] if "=" not in word]
                found[name]["instances"].append((keyword, nodes[:-1], nodes[-1], words))
                found[name]["nets"].update(nodes[:-1])
    return found


SUBCIRCUITS = subcircuits()


def resolve(path):
    """True when a hierarchical name from the top instance xdut names an internal net."""
    parts = path.lower().split(".")
    assert parts[0] == "xdut", path
    cell = "acarect"
    for instance in parts[1:-1]:
        match = [entry for entry in SUBCIRCUITS[cell]["instances"] if entry[0] == instance]
        if not match:
            return False
        cell = match[0][2]
        if cell not in SUBCIRCUITS:
            return False
    net = parts[-1]
    return net in SUBCIRCUITS[cell]["nets"] and net not in SUBCIRCUITS[cell]["ports"]


@pytest.mark.parametrize("wires", sorted((NETLISTS / "wires").glob("*.sp")), ids=lambda path: path.name)
def test_wire_loads_reach_internal_nets(wires):
    # ngspice creates a node silently for a misspelt name, so a load can land nowhere
    nodes = [line.split()[1] for line in logical_lines(wires)]
    assert nodes
    missing = [node for node in nodes if not resolve(node)]
    assert not missing


def test_resolve_refuses_ports_and_unknown_nets():
    assert resolve("xdut.xcore.o1")
    assert resolve("xdut.xb")
    assert not resolve("xdut.iout")
    assert not resolve("xdut.xcore.nowhere")
    assert not resolve("xdut.xnone.x")


def test_no_multiplier_on_own_subcircuits():
    for cell in SUBCIRCUITS.values():
        for instance, _, model, words in cell["instances"]:
            if model in SUBCIRCUITS:
                assert not any(word.lower().startswith("m=") for word in words), instance


@pytest.mark.parametrize("block", BLOCKS)
def test_every_mos_has_junction_geometry(block):
    for line in logical_lines(NETLISTS / f"{block}.sp"):
        words = line.split()
        if words[0][0].lower() == "x" and KIT_MOS.match(words[5] if len(words) > 5 else ""):
            keys = {word.split("=")[0].lower() for word in words if "=" in word}
            assert {"ad", "as", "pd", "ps"} <= keys, words[0]


# KIT MODEL BINS
# The kit's own sky130.lib.spice is binned. Plain ngspice picks a bin by an instance's whole width,
# and with ngbehavior=hsa (the kit's spinit) by its width per finger, so both must lie in a bin.
KIT_FET = re.compile(r"sky130_fd_pr__(\w*fet\w*)$")
BIN = re.compile(r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s+wmax\s*=\s*(\S+)", re.I)
PROCESSES = ["tt", "ss", "ff"]


def kit_library():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root) / "sky130A/libs.tech/ngspice/sky130.lib.spice"


def device_files(path, device):
    """The files that path includes for one device, directly or through another file."""
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".include" and f"sky130_fd_pr__{device}__" in words[1]:
            included = path.parent / words[1].strip("\"'")
            yield included
            yield from device_files(included, device)


@functools.lru_cache(maxsize=None)
def kit_bins(library, device, process):
    """(lmin, lmax, wmin, wmax) in um of every bin that a process section of the library gives a device."""
    section = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    assert section, f"{library} has no section {process}"
    bins = []
    for include in re.findall(r"^\.include\s+(\S+)", section[1], re.M):
        for path in device_files(library.parent / include.strip("\"'"), device):
            bins += [tuple(float(value) * 1e6 for value in row) for row in BIN.findall(path.read_text())]
    assert bins, f"no model bins of {device} in section {process} of {library}"
    return bins


def inside(value, low, high):
    return low * (1 - 1e-9) <= value <= high * (1 + 1e-9)


def outside_bins(netlist, library):
    """Kit MOSFETs of a netlist whose whole width, or width per finger, and length fit no bin."""
    found = []
    for line in logical_lines(netlist):
        words = line.split()
        models = [KIT_FET.match(word) for word in words[1:] if "=" not in word]
        if words[0][0].lower() != "x" or not any(models):
            continue
        device = [match for match in models if match][0][1]
        sizes = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        width, length, fingers = float(sizes["w"]), float(sizes["l"]), float(sizes.get("nf", 1))
        for process in PROCESSES:
            bins = kit_bins(library, device, process)
            for size in (width, width / fingers):
                if not any(inside(length, *bin[:2]) and inside(size, *bin[2:]) for bin in bins):
                    found.append(f"{words[0]} w={size:g} l={length:g} ({process})")
    return found


@pytest.mark.parametrize("netlist", sorted(NETLISTS.glob("**/*.sp")), ids=lambda path: str(path.relative_to(NETLISTS)))
def test_kit_mos_inside_library_bins(netlist):
    assert not outside_bins(netlist, kit_library())


def test_bin_check_catches_wide_and_short_devices(tmp_path):
    netlist = tmp_path / "wide.sp"
    netlist.write_text(
        ".subckt wide d g s b\n"
        "XMwide d g s b sky130_fd_pr__nfet_01v8_lvt w=216 l=4 nf=6 ad=62.64 as=62.64 pd=218.32 ps=290.32\n"
        "XMunit d g s b sky130_fd_pr__nfet_01v8_lvt w=36 l=4 ad=10.44 as=10.44 pd=72.58 ps=72.58\n"
        "XMedge d g s b sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5\n"
        "XMshort d g s b sky130_fd_pr__pfet_01v8_lvt w=2 l=0.3 $ pfet_01v8_lvt starts at L=0.35\n"
        "XMnarrow d g s b sky130_fd_pr__nfet_01v8 w=0.6 l=1 nf=2\n"
        ".ends wide\n")
    found = {entry.split()[0] for entry in outside_bins(netlist, kit_library())}
    assert found == {"XMwide", "XMshort", "XMnarrow"}


def test_bin_check_fails_without_kit_files(tmp_path):
    netlist = tmp_path / "unit.sp"
    netlist.write_text("XMunit d g s b sky130_fd_pr__nfet_01v8_lvt w=36 l=4\n")
    with pytest.raises(FileNotFoundError):
        outside_bins(netlist, tmp_path / "sky130.lib.spice")
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.endl tt\n")
    with pytest.raises(AssertionError):
        outside_bins(netlist, library)
