import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "netlists"
BLOCKS = ["acarect", "bias", "core_support", "dda", "rect_core", "rret"]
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
