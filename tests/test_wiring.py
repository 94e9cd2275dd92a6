import pytest

from pohsib.wiring import WiringError, capacitors, macro_table, main, per_net, spice_number

NETLIST = """* pohsib_core, extracted
.subckt other a b
C9 pg vss 9p
.ends other
.subckt pohsib_core vdd vss pg
X0 pg pg vdd vdd sg13_hv_pmos w=1u l=10u
C0 pg vdd 120f
C1 vss pg
+ 0.03p
C2 xarray_ngd vss 250.5f
C3 xarray_ngd pg 2f
.ends pohsib_core
"""


def test_spice_numbers():
    assert spice_number("120f") == pytest.approx(120e-15)
    assert spice_number("0.03p") == pytest.approx(30e-15)
    assert spice_number("1.5e-15") == pytest.approx(1.5e-15)
    assert spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(WiringError):
        spice_number("fF")


def test_capacitors_of_the_core_only():
    found = capacitors(NETLIST, "pohsib_core")
    assert len(found) == 4
    assert ("vss", "pg", pytest.approx(30e-15)) == found[1]


def test_per_net_in_both_orders():
    elements = capacitors(NETLIST, "pohsib_core")
    total, shares = per_net(elements, "pg")
    assert total == pytest.approx(152e-15)
    assert shares["vdd"] == pytest.approx(120e-15) and shares["vss"] == pytest.approx(30e-15)
    total, shares = per_net(list(reversed(elements)), "xarray_ngd")
    assert total == pytest.approx(252.5e-15) and shares["pg"] == pytest.approx(2e-15)


def test_missing_and_garbled_netlists(tmp_path):
    with pytest.raises(WiringError, match="no capacitor"):
        capacitors(".subckt pohsib_core a\n.ends\n", "pohsib_core")
    with pytest.raises(WiringError, match="too few"):
        capacitors(".subckt pohsib_core a\nC0 a\n.ends\n", "pohsib_core")
    with pytest.raises(WiringError, match="SPICE number"):
        capacitors(".subckt pohsib_core a\nC0 a vss lots\n.ends\n", "pohsib_core")
    assert main(["wiring", str(tmp_path / "missing.spice")]) == 1


def test_main_fails_over_budget(tmp_path, capsys):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    assert main(["wiring", str(path)]) == 0
    path.write_text(NETLIST.replace("120f", "520f"))
    assert main(["wiring", str(path)]) == 1
    assert "| pg | 552.0 |" in capsys.readouterr().out


MACRO = """* pohsib, extracted
.subckt pohsib vdd vss snk0 src0
C0 xcore_pg vdd 121f
C1 vss xcore_pg 30.5f
C2 xcore_xarray_ngd vss 251f
C3 xcore_xarray_ngd xcore_pg 2f
C4 snk0 vss 3f
.ends pohsib
"""


def macro_netlists():
    core = capacitors(NETLIST.replace("C3 xarray_ngd pg 2f", "C3 xarray_ngd pg 2f\nC4 snk0 vss 1f\nC5 src0 vdd 1f"
                                      "\nC6 xloop_x vss 1f\nC7 ng vss 1f\nC8 snk1 vss 1f\nC9 snk2 vss 1f"
                                      "\nC10 snk3 vss 1f\nC11 src1 vdd 1f"), "pohsib_core")
    macro = MACRO.replace("C4 snk0 vss 3f", "C4 snk0 vss 3f\nC5 src0 vdd 1f\nC6 xcore_xloop_x vss 1f"
                          "\nC7 xcore_ng vss 1f\nC8 snk1 vss 1f\nC9 snk2 vss 1f\nC10 snk3 vss 1f\nC11 src1 vdd 1f")
    return core, capacitors(macro, "pohsib")


def test_macro_adds_to_the_lines():
    core, macro = macro_netlists()
    rows, over = macro_table(core, macro)
    assert not over
    assert "| pg | 152.0 | 153.5 | 1.50 | 50 | 0.50 | 5 |" in rows
    assert "| snk0 | 1.0 | 3.0 | 2.00 |  | 2.00 to VSS | 10 |" in rows


def test_macro_over_budget_off_its_rail():
    core, macro = macro_netlists()
    macro.append(("xcore_pg", "en", 6e-15))
    rows, over = macro_table(core, macro)
    assert over
    assert "| pg | 152.0 | 159.5 | 7.50 | 50 | 6.50 | 5 |" in rows


def test_macro_without_the_core_nets():
    core, _ = macro_netlists()
    with pytest.raises(WiringError, match="xcore_pg"):
        macro_table(core, capacitors(".subckt pohsib a\nC0 a vss 1f\n.ends\n", "pohsib"))
