import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from pohsib.views import (ViewError, joined_cards, lef_pins, lef_problems, rtlil_ports, subckt_calls,
                          subckt_ports)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "views"
TIMEOUT = 120
SUPPLIES = ["VDD", "VSS"]
LOADS = re.compile(r"(?i)r(bat|en|range|oes(nk|rc)\d)|vp?(snk|src)\d|xls(nk|rc)\d")

# the kit's MOS symbols leave area and perimeter to the model, which takes them from w
IGNORED = ("as=", "ad=", "ps=", "pd=", "ng=", "m=")


def macro_ports():
    return subckt_ports((ROOT / "ip" / "pohsib.sp").read_text(), "pohsib")


def expected_direction(port):
    if port in SUPPLIES:
        return "inout"
    if port.startswith(("SNK", "SRC")):
        return "output"
    return "input"


# tools

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run(command, **options):
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT,
                            **options)
    assert result.returncode == 0, f"{Path(command[0]).name} exited {result.returncode}:\n{result.stdout}{result.stderr}"
    return result


def xschem_netlist(tmp_path):
    """SPICE netlist of the testbench schematic, written by xschem in batch."""
    xschem = tool("xschem")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so xschem cannot find the kit's symbols")

    # xschem can exit 1 without a netlist when HOME has no .xschem folder, and runs started
    # in the same second can fail unless their undo is kept in memory. Without -r, its
    # readline front end keeps the messages off the pipes.
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    folder = tmp_path / "netlist"
    folder.mkdir()
    result = run([xschem, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(ROOT / "xschem" / "xschemrc"),
                  "--tcl", "set undo_type memory", "-o", str(folder), "--netlist_filename", "pohsib_tb.spice",
                  str(ROOT / "xschem" / "pohsib_tb.sch")],
                 env=dict(os.environ, HOME=str(home)), cwd=tmp_path)

    netlist = folder / "pohsib_tb.spice"
    assert netlist.is_file(), f"xschem wrote no netlist:\n{result.stdout}{result.stderr}"
    text = netlist.read_text()
    assert "Symbol not found" not in result.stdout + result.stderr and "IS MISSING" not in text, text
    return text


def yosys_ports(tmp_path, defines):
    """[(name, direction)] of the Verilog module pohsib, as yosys reads it."""
    yosys = tool("yosys")
    rtlil = tmp_path / "pohsib.il"

    # read_slang of this yosys numbers inout ports out of their declared order, so the order
    # is taken from read_verilog
    flags = " ".join(f"-D{name}" for name in defines)
    run([yosys, "-q", "-p", f"read_verilog {flags} verilog/pohsib.v; write_rtlil {rtlil}"], cwd=ROOT)
    return rtlil_ports(rtlil.read_text(), "pohsib")


# SPICE helpers

def test_subckt_ports_of_the_macro():
    ports = macro_ports()
    assert len(ports) == 23
    assert ports[:4] == ["VDD", "VSS", "EN", "RANGE"]
    assert ports[-6:] == ["SNK0", "SNK1", "SNK2", "SNK3", "SRC0", "SRC1"]
    assert ports[10:17] == [f"TRIM{bit}" for bit in range(7)]


def test_subckt_ports_of_continued_and_parameterised_cards():
    text = "* title\n.SUBCKT Cell a b\n+ c w=1u\nR1 a b 1k\n.ends\n.subckt other x\n.ends\n"
    assert subckt_ports(text, "cell") == ["a", "b", "c"]
    assert subckt_ports(text, "other") == ["x"]
    assert [card.split() for card in joined_cards("R1 a\n* note\n+ b 1k\n")] == [["R1", "a", "b", "1k"]]


def test_subckt_ports_of_missing_doubled_and_empty_definitions():
    with pytest.raises(ViewError, match="no .subckt"):
        subckt_ports("**.subckt cell a\n", "cell")
    with pytest.raises(ViewError, match="defined 2 times"):
        subckt_ports(".subckt cell a\n.ends\n.subckt cell b\n.ends\n", "cell")
    with pytest.raises(ViewError, match="no ports"):
        subckt_ports(".subckt cell\n.ends\n", "cell")


def test_subckt_calls():
    text = "x1 a b\n+ c cell\nX2 d e f cell m=2\nXother a b other\n*x3 a b c cell\n"
    assert subckt_calls(text, "cell") == {"x1": ["a", "b", "c"], "X2": ["d", "e", "f"]}


# schematic

def test_testbench_calls_the_macro_in_port_order(tmp_path):
    text = xschem_netlist(tmp_path)
    calls = subckt_calls(text, "pohsib")
    assert list(calls) == ["x1"]
    assert calls["x1"] == [port.lower() for port in macro_ports()]

    # the symbol is a view of ip/pohsib.sp, never a second definition
    assert not re.search(r"(?im)^\s*\.subckt\s+pohsib\s", text)


def fixture_cards(text, ground):
    """{name: fields} of the battery resistor, control resistors, ammeters and load diodes."""
    found = {}
    for card in joined_cards(text):
        name, *fields = card.split()
        if LOADS.fullmatch(name):
            fields = ["0" if field == ground else field for field in fields if not field.startswith(IGNORED)]
            if name[0] in "rR":
                fields[:2] = sorted(fields[:2])
            found[name.lower()] = fields
    return found


def test_testbench_loads_match_the_fixture(tmp_path):
    schematic = fixture_cards(xschem_netlist(tmp_path), "GND")
    text = "\n".join((ROOT / "bench" / name).read_text() for name in ("fixture.sp", "board.sp"))
    bench = fixture_cards(text, "0")
    assert len(bench) == 27
    for name, fields in bench.items():
        assert schematic.get(name) == fields, name


# Verilog

def test_rtlil_ports_follow_port_numbers():
    text = ("module \\cell\n  attribute \\src \"cell.v:1\"\n  wire output 3 \\Y\n  wire width 4 input 1 \\A\n"
            "  cell $not $1\n    connect \\A \\A\n  end\n  wire inout 2 \\P\nend\n"
            "module \\other\n  wire input 1 \\Z\nend\n")
    assert rtlil_ports(text, "cell") == [("A", "input"), ("P", "inout"), ("Y", "output")]
    with pytest.raises(ViewError, match="no module"):
        rtlil_ports(text, "pohsib")
    with pytest.raises(ViewError, match="not 1 to 2"):
        rtlil_ports("module \\cell\n  wire input 1 \\A\n  wire input 3 \\B\nend\n", "cell")


@pytest.mark.parametrize("power_pins", [True, False], ids=["power_pins", "no_power_pins"])
def test_verilog_ports_follow_the_subcircuit(tmp_path, power_pins):
    ports = yosys_ports(tmp_path, ["USE_POWER_PINS"] if power_pins else [])
    expected = [port for port in macro_ports() if power_pins or port not in SUPPLIES]
    assert ports == [(port, expected_direction(port)) for port in expected]


# LEF

def test_lef_pins_of_the_case():
    pins = lef_pins((CASES / "pohsib.lef").read_text(), "pohsib")
    assert list(pins) == macro_ports()
    assert pins["VDD"] == ("INOUT", "POWER") and pins["VSS"] == ("INOUT", "GROUND")
    assert pins["EN"] == ("INPUT", "SIGNAL")
    assert pins["SNK0"] == ("OUTPUT", "ANALOG")
    assert lef_pins((CASES / "pohsib.lef").read_text(), "pohsib_spare") == {"EN": ("OUTPUT", "SIGNAL")}


@pytest.mark.parametrize("old, new, message", [
    ("    DIRECTION INPUT ;\n    PORT", "    PORT", "PIN EN has no DIRECTION"),
    ("DIRECTION OUTPUT ;\n    USE ANALOG", "DIRECTION FEEDTHRU ;\n    USE ANALOG", "not INPUT, OUTPUT or INOUT"),
    ("USE GROUND", "USE GND", "USE of PIN VSS"),
    ("  END SRC1\n", "", "PIN SRC1 is not closed"),
    ("  PIN RANGE", "  PIN EN", "PIN EN is defined twice"),
    ("MACRO pohsib\n", "MACRO pohsib_core\n", "no MACRO pohsib"),
    ("END pohsib\n", "", "MACRO pohsib is not closed"),
])
def test_lef_pins_of_broken_cases(old, new, message):
    text = (CASES / "pohsib.lef").read_text()
    assert old in text
    with pytest.raises(ViewError, match=message):
        lef_pins(text.replace(old, new, 1), "pohsib")


def test_lef_problems_of_the_case():
    ports = macro_ports()
    verilog = [(port, expected_direction(port)) for port in ports]
    pins = lef_pins((CASES / "pohsib.lef").read_text(), "pohsib")
    assert lef_problems(pins, ports, verilog) == []

    pins["VSS"] = ("INOUT", "POWER")
    pins["SNK0"] = ("INOUT", "ANALOG")
    pins["SPARE"] = ("INPUT", "SIGNAL")
    del pins["SRC1"]
    assert lef_problems(pins, ports, verilog) == [
        "no PIN for SRC1", "PIN SPARE is not a port of the subcircuit", "PIN VSS is USE POWER instead of GROUND",
        "PIN SNK0 is DIRECTION INOUT, but the Verilog port is output"]


def test_macro_lef_agrees_with_the_views(tmp_path):
    path = ROOT / "build" / "lef" / "pohsib.lef"
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing, make lef writes it"
    pins = lef_pins(path.read_text(), "pohsib")
    assert lef_problems(pins, macro_ports(), yosys_ports(tmp_path, ["USE_POWER_PINS"])) == []
