import pytest

from pohsib.wiring import WiringError, capacitors, coupling_table, macro_table, main, per_net, spice_number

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


# coupling to the other rail, by mode

COUPLED = """* pohsib, extracted
.subckt pohsib VDD VSS SNK0 SRC0
X0 xcore_xarray_df0 xcore_xarray_ngd net_1 VSS sg13_hv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=9u
X1 net_1 xcore_xarray_ngd VSS VSS sg13_hv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=9u
X2 VDD xcore_pg xcore_xarray_qs0 VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u
X3 xcore_xarray_ngd xcore_xarray_cns0 cap_cmim l=6u w=6u
C0 SNK0 VSS 4f
C1 xcore_xarray_df0 VSS 3f
C2 VDD xcore_xarray_ds0 5f
C3 xcore_xarray_df0 xcore_xarray_ds0 2f
C4 SRC0 VDD 1.5f
C5 xcore_xarray_qs0 xcore_pg 0.5f
C6 xcore_pg VSS 7f
C7 xcore_pg xcore_ng 1f
C8 xcore_xarray_ngd VDD 6f
C9 net_1 xcore_xarray_ngd 2f
C10 xcore_xarray_ngd xcore_xarray_df0 1.5f
.ends pohsib
"""

# zero-bias junctions of the case's devices, fF
NMOS_DRAIN = 0.85856 * 0.34 + 0.024557 * 1.68 + 0.013846
PMOS_SOURCE = 0.8095 * 0.34 + 0.042583 * 1.68 + 0.031


def coupled_rows(text=COUPLED):
    rows, over = coupling_table(text)
    return {tuple(cell.strip() for cell in row.strip("|").split("|")[:2]): row for row in rows[2:]}, over


def test_outputs_against_the_other_rail_in_each_mode():
    rows, over = coupled_rows()

    # fast: SNK0 with DF0 and DS0 sees 4 + 3 fF of VSS, 1.5 fF of NGD and DF0's junction; DS0's
    # 5 fF goes to the rail that it follows, and 2 fF lies inside the output
    assert f"| 8.5 | {NMOS_DRAIN:.1f} | {8.5 + NMOS_DRAIN:.1f} | 25 |" in rows["fast", "snk0"]

    # sleep: DF0 rests at VSS, so it leaves the output and its 2 fF to DS0 joins the other rail
    assert f"| 6.0 | 0.0 | 6.0 | 25 |" in rows["sleep", "snk0"]

    # the source's pin and QS0: 1.5 fF to VDD and 0.5 fF to PG, and QS0's junction in the n-well
    assert f"| 2.0 | {PMOS_SOURCE:.1f} | {2.0 + PMOS_SOURCE:.1f} | 25 |" in rows["fast", "src0"]
    assert ("partial", "src0") not in rows and ("partial", "snk0") not in rows
    assert not over


def test_lines_against_the_other_rail_and_their_idle_plates():
    rows, _ = coupled_rows()
    assert "| 8.5 | | 8.5 with 0 of MIM | 10 |" in rows["fast", "pg"]

    # NGD: 6 fF to VDD and 1.5 fF to DF0 while SNK0 runs fast; in the sleep range DF0 rests at
    # VSS and the idle plate's 55 fF follows VDD
    assert "| 7.5 | | 7.5 with 0 of MIM | 30 |" in rows["fast", "ngd"]
    assert "| 6.0 | | 61.0 with 55 of MIM | 30 |" in rows["sleep", "ngd"]
    assert "| 6.0 | | 61.0 with 55 of MIM | 30 |" in rows["partial", "ngd"]


def test_coupling_over_budget_in_both_orders():
    rows, over = coupled_rows(COUPLED.replace("C0 SNK0 VSS 4f", "C0 VSS SNK0 24f"))
    assert over
    assert "| 28.5 |" in rows["fast", "snk0"]
    _, over = coupled_rows(COUPLED.replace("C6 xcore_pg VSS 7f", "C6 xcore_pg VSS 9.6f"))
    assert over


def test_coupling_refuses_a_net_that_follows_no_known_rail():
    with pytest.raises(WiringError, match="net_9 follows no known rail"):
        coupling_table(COUPLED.replace("C7 xcore_pg xcore_ng 1f", "C7 xcore_pg net_9 1f"))
    with pytest.raises(WiringError, match="too few"):
        coupling_table(COUPLED.replace("X3 xcore_xarray_ngd xcore_xarray_cns0 cap_cmim l=6u w=6u", "X3 cap_cmim"))
    with pytest.raises(WiringError, match="no ad or pd"):
        coupling_table(COUPLED.replace("ad=0.34p pd=2.68u as=0.19p", "as=0.19p"))
