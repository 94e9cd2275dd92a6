import re
from pathlib import Path

import pytest

from pohsib import loopgain, post
from pohsib.deck import extracted_names, inline

ROOT = Path(__file__).resolve().parents[1]
DECKS = sorted(path for path in (ROOT / "bench").glob("*.sp") if not path.read_text().startswith("*"))
NODE = re.compile(r"(?i)\bv\(([\w.]+)\)")
DEVICE = re.compile(r"(?i)@\w\.([\w.]+)\[\w+\]")


def logical(text):
    lines = [line.strip() for line in text.split("\n")]
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def instances(lines):
    """{instance: (nodes, subcircuit or model)} of the X lines, nodes before the first parameter."""
    found = {}
    for line in lines:
        name, *words = line.split()
        if name[0].lower() == "x":
            words = [word.lower() for word in words if "=" not in word]
            found[name.lower()] = (words[:-1], words[-1])
    return found


def schematics():
    """{subcircuit: (ports, instances)} of every file in ip/."""
    cells = {}
    for path in (ROOT / "ip").glob("*.sp"):
        name, body = None, []
        for line in logical(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                name, ports, body = words[1].lower(), [word.lower() for word in words[2:]], []
            elif words[0].lower() == ".ends":
                cells[name] = (ports, instances(body))
            elif name:
                body.append(line)
    return cells


CELLS = schematics()


def top_level(path):
    """Top instances of a deck with its fixture written out, less the subcircuits that it defines."""
    text = re.sub(r"(?ims)^\s*\.subckt\b.*?^\s*\.ends\b.*?$", "", inline(path, ROOT))
    text = re.sub(r"(?ims)^\s*\.control\b.*?^\s*\.endc\b", "", text)
    return instances(logical(text))


def resolve(top, path):
    """The subcircuit that holds the last part of a dotted path, and that part."""
    *levels, last = path.lower().split(".")
    cell, inside = None, top
    for level in levels:
        if level not in inside or inside[level][1] not in CELLS:
            return None, last
        cell = inside[level][1]
        inside = CELLS[cell][1]
    return cell, last


def inner_net(top, path):
    """Whether a dotted path names a net that ngspice keeps under that name: inside a cell and none of its ports."""
    cell, net = resolve(top, path)
    if cell is None:
        return False
    ports, inside = CELLS[cell]
    return net not in ports and any(net in nodes for nodes, _ in inside.values())


def device(top, path):
    """Whether a dotted device path names a kit device inside a cell (@n.xdut.xcore.xminj.nsg13_hv_nmos)."""
    *levels, model = path.lower().split(".")
    cell, name = resolve(top, ".".join(levels))
    return cell is not None and CELLS[cell][1].get(name, ([], ""))[1] == model.removeprefix("n")


def probes(path):
    text = inline(path, ROOT)
    nodes = [name for name in NODE.findall(text) if "." in name]
    return nodes, DEVICE.findall(text)


# every dotted probe of a deck reaches a net or a device of the schematic

@pytest.mark.parametrize("path", DECKS, ids=[path.stem for path in DECKS])
def test_deck_probes_name_inner_nets(path):
    top = top_level(path)
    nodes, devices = probes(path)
    for name in nodes:
        assert inner_net(top, name), f"{path.name}: v({name}) names no inner net"
    for name in devices:
        assert device(top, name), f"{path.name}: @{name} names no device"


def test_whole_circuit_decks_hold_the_macro():
    ports = CELLS["pohsib"][0]
    assert ports[:2] == ["vdd", "vss"]
    for path in DECKS:
        top = top_level(path)
        if path.stem == "core":
            assert top["xcore"][1] == "pohsib_core" and top["xenable"][1] == "bias_enable"
            assert "xdut" not in top
        else:
            assert top["xdut"] == (["vdd_ip", "0", *ports[2:]], "pohsib"), path.name


def test_node_sets_that_matter_are_checked():
    names = {path.stem: probes(path)[0] for path in DECKS}
    for stem in ("line", "model_core", "model_circuit"):
        assert "xdut.xcore.xloop.x" in names[stem]
    assert "xcore.xloop.x" in names["core"]


def test_command_bench_probes_reach_the_schematic():
    top = top_level(ROOT / "bench" / "loopgain.sp")
    for net in loopgain.SCHEMATIC.nets.values():
        assert inner_net(top, net), net
    assert device(top, DEVICE.fullmatch(post.INJECTOR)[1])


# the flat extraction keeps the schematic's net names, with x1/n joined as x1_n

def flat_nets(cell, prefix=""):
    ports, inside = CELLS[cell]
    nets = set()
    for name, (nodes, child) in inside.items():
        nets |= {f"{prefix}{node}" for node in nodes if node not in ports or prefix == ""}
        if child in CELLS:
            nets |= flat_nets(child, f"{prefix}{name}_")
    return nets


def test_renamed_probes_name_nets_of_the_flat_macro():
    flat = flat_nets("pohsib")
    for path in DECKS:
        if path.stem == "core":
            continue
        for name in probes(path)[0]:
            renamed = extracted_names(f"v({name})")[2:-1]
            assert renamed.startswith("xdut.") and renamed.removeprefix("xdut.") in flat, (path.name, renamed)
    for net in loopgain.EXTRACTED.nets.values():
        assert net.removeprefix("xdut.") in flat
