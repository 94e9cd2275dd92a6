from pathlib import Path

import pytest

from pohsib import deck
from pohsib.deck import (DeckError, compose, environment, extracted_names, header_at, inline, level_includes,
                         read_printed, run_ngspice, set_params, split_template, template)

ROOT = Path(__file__).resolve().parents[1]
CORE = "i(v.xdut.xcore.xloop.vcore)"


@pytest.fixture
def quiet_ngspice(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    return tmp_path


def project(tmp_path):
    """A project copy with ip/ and bench/, where the fixture includes a level and a deeper file."""
    (tmp_path / "ip").mkdir()
    (tmp_path / "bench").mkdir()
    (tmp_path / "ip" / "pohsib.sp").write_text(".subckt pohsib a b\n.ends pohsib\n")
    (tmp_path / "bench" / "loads.sp").write_text("Rload out 0 1k\n")
    (tmp_path / "bench" / "fixture.sp").write_text(".include ../ip/pohsib.sp\n.include loads.sp\nVin in 0 1\n")
    return tmp_path


# include inlining

def test_inline_writes_out_includes_and_leaves_the_levels(tmp_path):
    root = project(tmp_path)
    path = root / "bench" / "deck.sp"
    path.write_text("title\n.include fixture.sp\n.param a=1\n")
    text = inline(path, root)
    assert text.split("\n") == ["title", "* .include fixture.sp", "* .include loads.sp", "Rload out 0 1k", "",
                                "Vin in 0 1", "", ".param a=1", ""]
    assert "pohsib" not in text


def test_inline_of_a_missing_include_fails(tmp_path):
    root = project(tmp_path)
    path = root / "bench" / "deck.sp"
    path.write_text("title\n.inc 'absent.sp'\n")
    with pytest.raises(DeckError, match="cannot read"):
        inline(path, root)


def test_inline_refuses_a_loop_of_includes(tmp_path):
    root = project(tmp_path)
    path = root / "bench" / "deck.sp"
    path.write_text("title\n.include deck.sp\n")
    with pytest.raises(DeckError, match="too deep"):
        inline(path, root)


def test_split_template_writes_out_the_fixture():
    path = ROOT / "bench" / "loopgain.sp"
    title, body, tran = split_template(path.read_text(), path, ROOT)
    assert title == path.read_text().split("\n")[0]
    assert tran == "20n 24u"
    assert "Xdut vdd_ip 0 en range" in body
    assert not any(line.lower().startswith((".include", ".tran", ".end")) for line in body.split("\n"))


def test_split_template_needs_a_title_and_one_tran(tmp_path):
    path = tmp_path / "deck.sp"
    with pytest.raises(DeckError, match="title"):
        split_template("* no title\n.tran 1n 1u\n.end\n", path, tmp_path)
    with pytest.raises(DeckError, match=".tran"):
        split_template("title\n.tran 1n 1u\n.tran 1n 2u\n.end\n", path, tmp_path)
    with pytest.raises(DeckError, match=".tran"):
        split_template("title\nR1 a 0 1k\n.end\n", path, tmp_path)


def test_split_template_refuses_a_control_section(tmp_path):
    with pytest.raises(DeckError, match="control"):
        split_template("title\n.tran 1n 1u\n.control\nrun\n.endc\n.end\n", tmp_path / "deck.sp", tmp_path)


def test_template_of_the_model_bench():
    title, body = template(ROOT / "bench" / "model_circuit.sp", ROOT)
    assert title == (ROOT / "bench" / "model_circuit.sp").read_text().split("\n")[0]
    assert "Xdut vdd_ip 0 en range" in body
    assert not any(line.lower().startswith(".include") for line in body.split("\n"))


def test_template_with_its_own_analysis_fails(tmp_path):
    (tmp_path / "bench").mkdir()
    path = tmp_path / "bench" / "bad.sp"
    path.write_text("title\nR1 a 0 1k\n.control\nop\n.endc\n")
    with pytest.raises(DeckError, match="no analysis"):
        template(path, tmp_path)
    path.write_text("title\nR1 a 0 1k\n.tran 1n 1u\n")
    with pytest.raises(DeckError, match="no analysis"):
        template(path, tmp_path)


def test_template_without_a_title_fails(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text(".param a=1\nR1 a 0 1k\n")
    with pytest.raises(DeckError, match="title"):
        template(path, tmp_path)


# parameters, header and names

def test_set_params():
    text = "t\n.param range_level=1 oe_level=1\n.param tstep=2u\n"
    changed = set_params(text, {"range_level": 0, "oe_level": 1})
    assert ".param range_level=0 oe_level=1" in changed
    assert ".param tstep=2u" in changed
    with pytest.raises(DeckError, match="gain_level"):
        set_params(text, {"gain_level": 1})
    with pytest.raises(DeckError, match="oe_level"):
        set_params(text + ".param oe_level=0\n", {"oe_level": 1})


def test_header_temperature_is_replaced():
    header = "* tt\n.lib models mos_tt\n.temp 27\n.param vdd=3.3\n"
    assert header_at(header, -40.0) == "* tt\n.lib models mos_tt\n.temp -40\n.param vdd=3.3\n"


def test_header_without_a_temperature_fails():
    with pytest.raises(DeckError, match="exactly one"):
        header_at("* tt\n.param vdd=3.3\n", 27.0)


def test_header_with_two_temperatures_fails():
    with pytest.raises(DeckError, match="exactly one"):
        header_at(".temp 27\n.temp 85\n", 27.0)


def test_probe_names_follow_the_extraction():
    text = ".nodeset v(xdut.xcore.pg)=2 v(xdut.xcore.xloop.x)=1.45 v(XDUT.xcore.xarray.ngd)=1.15 v(xdut.enb)=0"
    assert extracted_names(text) == (
        ".nodeset v(xdut.xcore_pg)=2 v(xdut.xcore_xloop_x)=1.45 v(XDUT.xcore_xarray_ngd)=1.15 v(xdut.enb)=0")


def test_probe_names_leave_devices_and_other_instances():
    text = "save @n.xdut.xcore.xstartup.xminj.nsg13_hv_nmos[ids] i(v.xdut.xcore.xloop.vcore) v(xcore.xloop.x) v(xdut2.xa.b)"
    assert extracted_names(text) == text


# deck text

def test_level_included_only_where_the_netlist_lacks_it(tmp_path):
    schematic = ".subckt bias_enable vdd vss en enb\n.ends bias_enable\n"
    assert level_includes(tmp_path, schematic) == f".include {tmp_path / 'ip' / 'pohsib.sp'}"
    assert level_includes(tmp_path, schematic + ".SUBCKT pohsib a b\n.ends\n") == ""


def test_compose_keeps_the_order_of_its_parts(tmp_path):
    text = compose("title", tmp_path / "header.spice", ["netlist", "", "body"], "op")
    assert text == f"title\n.include {tmp_path / 'header.spice'}\nnetlist\n\nbody\n.control\nop\n.endc\n.end\n"


# environment

def test_environment_names_every_missing_variable(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", "")
    assert environment(("SIGNOFF_DIR",)) == {"SIGNOFF_DIR": "/tmp/run"}
    with pytest.raises(DeckError, match="needs SIGNOFF_NETLIST, SIGNOFF_HEADER in its environment"):
        environment(("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"))


# ngspice

DIVIDER = "divider\nV1 in 0 3\nR1 in out 2k\nR2 out 0 1k\n.control\nop\nprint v(out) > divider.txt\n.endc\n.end\n"


def test_run_ngspice_writes_the_deck_and_its_log(quiet_ngspice):
    folder = quiet_ngspice
    log = run_ngspice(folder, "divider", DIVIDER)
    assert (folder / "divider.sp").read_text() == DIVIDER
    assert (folder / "divider.log").read_text() == log
    assert read_printed(folder / "divider.txt", "v(out)") == pytest.approx(1.0, rel=1e-9)


def test_run_ngspice_fails_on_an_error_line(quiet_ngspice):
    with pytest.raises(DeckError, match="ngspice failed"):
        run_ngspice(quiet_ngspice, "broken", DIVIDER.replace("R2 out 0 1k", "X2 out 0 missing_cell"))


def test_run_ngspice_fails_on_a_node_set_of_a_missing_node(quiet_ngspice):
    with pytest.raises(DeckError, match="non-existent node - xdut.xcore.pg"):
        run_ngspice(quiet_ngspice, "nodeset", DIVIDER.replace(".control", ".nodeset v(xdut.xcore.pg)=1\n.control"))


def test_run_ngspice_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(DeckError, match="not on the PATH"):
        run_ngspice(tmp_path, "divider", DIVIDER)


def test_failure_lines():
    assert deck.FAILURE.search("Error: no such vector v(out)")
    assert deck.FAILURE.search("doAnalyses: TRAN:  Timestep too small; time = 1e-06")
    assert deck.FAILURE.search("Warning : Nodeset on non-existent node - xdut.xcore.xloop.x, ignored")
    assert deck.FAILURE.search("Warning : IC on non-existent node - xdut.xcore_pg, ignored")
    assert not deck.FAILURE.search("errors = 0")


def test_read_printed(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(f"{CORE} = 5.134075e-06\n")
    assert read_printed(path, CORE) == pytest.approx(5.134075e-06)
    path.write_text(f"{CORE} = 5.1e-06\n{CORE} = 5.2e-06\n")
    with pytest.raises(DeckError, match="found 2"):
        read_printed(path, CORE)
    path.write_text("")
    with pytest.raises(DeckError, match="found 0"):
        read_printed(path, CORE)
    with pytest.raises(DeckError, match="cannot read"):
        read_printed(tmp_path / "missing.txt", CORE)
