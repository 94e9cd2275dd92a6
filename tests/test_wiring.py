import pytest

from pohsib.wiring import WiringError, capacitors, main, per_net, spice_number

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
