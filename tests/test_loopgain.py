import math
import re
from pathlib import Path

import numpy as np
import pytest

from pohsib import loopgain
from pohsib.deck import extracted_names, run_ngspice, split_template
from pohsib.loopgain import (
    EXTRACTED,
    SCHEMATIC,
    PROBE_CURRENT,
    PROBE_VOLTAGE,
    LoopgainError,
    farthest,
    mirror_gain,
    phase_margin,
    probe_lines,
    places,
    probe_loop,
    read_ac,
    refusal,
    spread,
    tian_control,
    tian_loop_gain,
    tian_result,
    unity_crossings,
    within,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "loopgain"
FREQ = np.logspace(0, 10, 201)


def two_pole(freq, gain, first, second):
    return gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))


def two_pole_margin(gain, first, second):
    # |T| = 1 is a quadratic in f squared
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - gain**2))) / (2 * a)
    unity = math.sqrt(square)
    return unity, 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))


def probe_results(y11, y12, y21, y22):
    # nodal solution of the probe runs: source from x (+) to the gate, 1 A into x
    results = []
    for volts, amps in ((1, 0), (0, 1)):
        voltage, current = [], []
        for a11, a12, a21, a22 in zip(y11, y12, y21, y22):
            matrix = np.array([[1, -1, 0], [a11, a12, 1], [a21, a22, -1]], dtype=complex)
            v_x, v_gate, through = np.linalg.solve(matrix, [volts, amps, 0])
            voltage.append(v_x)
            current.append(through)
        results += [np.array(voltage), np.array(current)]
    return results


def stand_in():
    return (CASES / "netlist.sp").read_text()


def extracted():
    return (CASES / "extracted.sp").read_text()


# tian_loop_gain

def test_tian_returns_a_unilateral_two_pole_loop():
    s = 2j * np.pi * FREQ
    known = two_pole(FREQ, 300.0, 2e3, 4e7)
    y11, y22, y21 = 1e-4 + s * 1e-12, 2e-5 + s * 3e-13, np.zeros_like(s)
    loop = tian_loop_gain(*probe_results(y11, known * (y11 + y22) - y21, y21, y22))
    np.testing.assert_allclose(loop, known, rtol=1e-7)


def test_tian_returns_a_loop_with_reverse_transmission():
    s = 2j * np.pi * FREQ
    known = two_pole(FREQ, 80.0, 1e4, 1e7)
    y11, y22, y21 = 1e-4 + s * 1e-12, 2e-5 + s * 3e-13, -s * 5e-14
    loop = tian_loop_gain(*probe_results(y11, known * (y11 + y22) - y21, y21, y22))
    np.testing.assert_allclose(loop, known, rtol=1e-7)


def test_tian_rejects_unequal_runs():
    with pytest.raises(LoopgainError):
        tian_loop_gain([1, 2], [1, 2], [1, 2], [1])
    with pytest.raises(LoopgainError):
        tian_loop_gain([], [], [], [])


# unity crossing and phase margin

def test_phase_margin_of_two_pole_loop():
    unity, margin = phase_margin(FREQ, two_pole(FREQ, 100.0, 1e3, 1e5))
    expected_unity, expected_margin = two_pole_margin(100.0, 1e3, 1e5)
    assert margin == pytest.approx(expected_margin, abs=0.1)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert 45 < margin < 60


def test_phase_margin_goes_negative_past_180_degrees():
    loop = two_pole(FREQ, 1e4, 1e2, 1e4) / (1 + 1j * FREQ / 1e4)
    _, margin = phase_margin(FREQ, loop)
    assert margin < 0


def crossing_case(phases):
    # crossings at the geometric midpoints of 10-100, 1k-10k and 10k-100k Hz
    freq = np.logspace(0, 6, 7)
    size = np.array([20, 2, 0.5, 0.5, 2, 0.5, 0.1])
    return freq, size * np.exp(1j * np.radians(phases))


def test_worst_crossing_is_the_later_one():
    freq, loop = crossing_case([-10, -120, -120, -150, -150, -100, -100])
    assert [round(margin, 6) for _, margin in unity_crossings(freq, loop)] == [60, 30, 55]
    unity, margin = phase_margin(freq, loop)
    assert margin == pytest.approx(30)
    assert unity == pytest.approx(math.sqrt(1e3 * 1e4))


def test_worst_crossing_is_the_earlier_one():
    freq, loop = crossing_case([-10, -150, -150, -120, -120, -100, -100])
    assert [round(margin, 6) for _, margin in unity_crossings(freq, loop)] == [30, 60, 70]
    unity, margin = phase_margin(freq, loop)
    assert margin == pytest.approx(30)
    assert unity == pytest.approx(math.sqrt(10 * 100))


def test_phase_margin_needs_a_crossing():
    with pytest.raises(LoopgainError, match="never crosses"):
        phase_margin(FREQ, two_pole(FREQ, 0.5, 1e3, 1e6))


def test_phase_margin_needs_the_sweep_past_the_crossing():
    with pytest.raises(LoopgainError, match="top of the sweep"):
        phase_margin(FREQ, two_pole(FREQ, 1e12, 1e3, 1e12))


def test_phase_margin_rejects_positive_feedback_at_dc():
    with pytest.raises(LoopgainError, match="not negative feedback"):
        phase_margin(FREQ, -two_pole(FREQ, 100.0, 1e3, 1e5))


def test_phase_margin_rejects_garbled_input():
    with pytest.raises(LoopgainError):
        phase_margin(FREQ[::-1], two_pole(FREQ, 100.0, 1e3, 1e5))
    with pytest.raises(LoopgainError):
        phase_margin(FREQ, np.full(FREQ.shape, np.nan, dtype=complex))
    with pytest.raises(LoopgainError):
        phase_margin(FREQ[:-1], two_pole(FREQ, 100.0, 1e3, 1e5))


# mirror gain

def test_mirror_gain_keeps_its_sign():
    assert mirror_gain(0.0859 + 1e-8j) == pytest.approx(0.0859)
    assert mirror_gain(-0.2 + 0j) == pytest.approx(-0.2)
    assert mirror_gain(0.3, 2.0) == pytest.approx(0.15)


def test_mirror_gain_rejects_a_quadrature_answer():
    with pytest.raises(LoopgainError):
        mirror_gain(0.05 + 0.05j)
    with pytest.raises(LoopgainError):
        mirror_gain(complex("nan"))


# operating point checks

def test_farthest_in_both_orders():
    assert farthest([5.1e-6, 6.5e-6], 5e-6) == 6.5e-6
    assert farthest([6.5e-6, 5.1e-6], 5e-6) == 6.5e-6
    assert farthest([4.0e-6, 5.5e-6], 5e-6) == 4.0e-6
    assert farthest([5.5e-6, 4.0e-6], 5e-6) == 4.0e-6
    with pytest.raises(LoopgainError):
        farthest([], 5e-6)


def test_within_twenty_percent():
    assert within(5.9e-6, 5e-6)
    assert within(4.1e-6, 5e-6)
    assert not within(6.1e-6, 5e-6)
    assert not within(3.9e-6, 5e-6)


def test_refusal_judges_the_worst_point_in_both_orders():
    assert refusal(5e-6, [5.1e-6, 4.3e-6]) is None
    assert refusal(5e-6, [4.3e-6, 5.1e-6]) is None
    assert "more than 20 %" in refusal(5e-6, [5.1e-6, 6.5e-6])
    assert "more than 20 %" in refusal(5e-6, [6.5e-6, 5.1e-6])


def test_refusal_of_a_dead_core():
    assert "not started" in refusal(2e-12, [2e-12, 2e-12])
    assert "not started" in refusal(float("nan"), [5e-6, 5e-6])


def test_spread_of_the_settled_window():
    t = np.linspace(0, 10e-6, 101)
    assert spread(t, np.full(t.shape, 5e-6)) == 0
    ramp = 5e-6 * (1 + 0.01 * t / 10e-6)
    assert spread(t, ramp) == pytest.approx(0.001, rel=0.01)
    assert spread(t, np.zeros(t.shape)) == math.inf


# netlist surgery

def test_tian_surgery_on_the_stand_in():
    text = probe_loop(stand_in(), "tian")
    loop = text[text.index(".subckt bias_loop"):text.index(".ends bias_loop")]
    assert "xmn2 mn2_drain mn2_gate ng vss sg13_hv_nmos w=20u l=1u" in loop
    assert "Vcore pg mn2_drain 0" in loop
    assert "\n".join(probe_lines("x", "mn2_gate")) in loop
    assert loop.count(" x pg vdd vdd") == 10
    assert text.split(".subckt bias_loop")[0] == stand_in().split(".subckt bias_loop")[0]
    assert text.split(".ends bias_loop")[1] == stand_in().split(".ends bias_loop")[1]


def test_mirror_surgery_on_the_stand_in():
    text = probe_loop(stand_in(), "mirror")
    loop = text[text.index(".subckt bias_loop"):text.index(".ends bias_loop")]
    assert loop.count(" x mp2_gate vdd vdd") == 10
    assert "xmp1_0 pg pg vdd vdd" in loop
    assert "xmn2 mn2_drain x ng vss" in loop
    assert "Vmirror mp2_gate 0 dc {mirror_volts} ac 1" in loop
    assert "xmp2_0 ng pg vdd vdd" in text


def test_running_surgery_adds_only_the_ammeter():
    before = stand_in().split("\n")
    after = probe_loop(stand_in(), "running").split("\n")
    added = [line for line in after if line not in before]
    assert added == ["xmn2 mn2_drain x ng vss sg13_hv_nmos w=20u l=1u", "Vcore pg mn2_drain 0"]


def test_surgery_on_the_project_loop():
    netlist = (ROOT / "ip" / "bias_loop.sp").read_text()
    for kind in ("running", "tian", "mirror"):
        assert "Vcore" in probe_loop(netlist, kind)


def test_surgery_without_mn2():
    with pytest.raises(LoopgainError, match="no NMOS with its gate on x"):
        probe_loop(stand_in().replace("xmn2 pg x", "xmn2 pg ng"), "tian")


def test_surgery_moves_every_mn2_finger():
    text = stand_in().replace("xmn1 x ng vss", "xmn1 pg x ng")
    loop = probe_loop(text, "tian")
    assert "xmn1 mn2_drain mn2_gate ng" in loop
    assert "xmn2 mn2_drain mn2_gate ng" in loop


def test_surgery_with_nine_mp2_units():
    text = stand_in().replace("xmp2_9 x pg vdd vdd sg13_hv_pmos w=1u l=10u\n", "")
    loop = probe_loop(text, "mirror")
    assert loop.count(" x mp2_gate vdd vdd") == 9


def test_surgery_without_mp2():
    text = stand_in()
    for unit in range(10):
        text = text.replace(f"xmp2_{unit} x pg", f"xmp2_{unit} x ng")
    with pytest.raises(LoopgainError, match="no PMOS with its gate on pg"):
        probe_loop(text, "mirror")


# extracted macro

def test_places_by_netlist_kind():
    assert places(stand_in()) is SCHEMATIC
    assert places(extracted()) is EXTRACTED
    with pytest.raises(LoopgainError, match="neither"):
        places(".subckt bias_enable vdd vss en enb\n.ends bias_enable\n")


def test_places_refuse_a_core_extracted_apart_from_the_macro():
    core = extracted().replace(".subckt pohsib ", ".subckt pohsib_core ").replace(".ends pohsib", ".ends pohsib_core")
    with pytest.raises(LoopgainError, match="neither"):
        places(core)
    with pytest.raises(LoopgainError, match="neither"):
        places(core + ".subckt pohsib vdd vss\nXcore vdd vss pohsib_core\n.ends pohsib\n")


def test_tian_surgery_on_the_extracted_macro():
    text = probe_loop(extracted(), "tian")
    macro = text[text.index(".subckt pohsib"):text.index(".ends pohsib")]
    assert "X6 mn2_drain mn2_gate xcore_ng vss sg13_hv_nmos w=10u l=1u" in macro
    assert "X7 xcore_ng mn2_gate mn2_drain vss sg13_hv_nmos w=10u l=1u" in macro
    assert "Vcore xcore_pg mn2_drain 0" in macro
    assert "\n".join(probe_lines("xcore_xloop_x", "mn2_gate")) in macro
    assert "X5 xcore_xloop_x xcore_ng vss vss" in macro
    assert "X9 xcore_xloop_x enb vss vss" in macro
    assert text.split(".subckt pohsib")[0] == extracted().split(".subckt pohsib")[0]


def test_mirror_surgery_on_the_extracted_macro():
    text = probe_loop(extracted(), "mirror")
    assert "X3 xcore_xloop_x mp2_gate vdd vdd" in text
    assert "X4 vdd mp2_gate xcore_xloop_x vdd" in text
    assert "X2 xcore_pg xcore_pg vdd vdd" in text
    assert "X8 xcore_xarray_ngd xcore_pg vdd vdd" in text


def test_extracted_probe_names():
    assert EXTRACTED.core == "i(v.xdut.vcore)"
    assert EXTRACTED.probe_voltage == "v(xdut.xcore_xloop_x)"
    assert EXTRACTED.probe_current == "i(v.xdut.vprobe)"
    assert EXTRACTED.injection == "i.xdut.iprobe"
    assert EXTRACTED.returned == "v(xdut.xcore_pg)"
    assert SCHEMATIC.core == "i(v.xdut.xcore.xloop.vcore)"
    assert SCHEMATIC.probe_voltage == "v(xdut.xcore.xloop.x)"
    assert SCHEMATIC.nets["ngd"] == "xdut.xcore.xarray.ngd" and EXTRACTED.nets["ngd"] == "xdut.xcore_xarray_ngd"


def test_extracted_nets_follow_the_renamed_schematic_probes():
    for name, net in SCHEMATIC.nets.items():
        assert extracted_names(f"v({net})") == f"v({EXTRACTED.nets[name]})"
    flat = extracted()
    for net in EXTRACTED.nets.values():
        assert re.search(rf"\s{net.removeprefix('xdut.')}\s", flat)


def test_surgery_leaves_a_unit_on_another_gate():
    text = stand_in().replace("xmp2_4 x pg", "xmp2_4 x ng")
    loop = probe_loop(text, "mirror")
    assert "xmp2_4 x ng vdd vdd" in loop
    assert loop.count(" x mp2_gate vdd vdd") == 9


def test_surgery_with_two_loops():
    text = stand_in() + stand_in()[stand_in().index(".subckt bias_loop"):]
    with pytest.raises(LoopgainError, match="2 times"):
        probe_loop(text, "tian")


def test_surgery_with_a_taken_name():
    text = stand_in().replace("xcx x vss", "xcx x mn2_gate")
    with pytest.raises(LoopgainError, match="mn2_gate"):
        probe_loop(text, "tian")


# deck text

def test_deck_defines_each_level_once(tmp_path):
    path = ROOT / "bench" / "loopgain.sp"
    title, body, tran = split_template(path.read_text(), path, ROOT)
    netlists = {"tian": probe_loop(stand_in(), "tian")}
    setup = loopgain.Setup(ROOT, tmp_path, tmp_path / "header.spice", title, body, tran, netlists)
    text = loopgain.deck(setup, "tian", body, "op")
    assert text.startswith(title + "\n")
    assert text.count(".subckt bias_loop") == 1
    includes = [line.split()[1] for line in text.split("\n") if line.startswith(".include")]
    assert includes == [str(tmp_path / "header.spice"), str(ROOT / "ip" / "pohsib.sp")]
    assert text.rstrip().endswith(".endc\n.end")


def test_deck_of_the_extracted_macro_loads_no_level(tmp_path):
    path = ROOT / "bench" / "loopgain.sp"
    title, body, tran = split_template(path.read_text(), path, ROOT)
    netlists = {"tian": probe_loop(extracted(), "tian")}
    setup = loopgain.Setup(ROOT, tmp_path, tmp_path / "header.spice", title, body, tran, netlists, EXTRACTED)
    text = loopgain.deck(setup, "tian", body, "op")
    includes = [line.split()[1] for line in text.split("\n") if line.startswith(".include")]
    assert includes == [str(tmp_path / "header.spice")]
    assert loopgain.nodeset_card({"pg": 1.0, "ng": 0.5, "x": 1.5, "ngd": 1.1}, EXTRACTED) == (
        ".nodeset v(xdut.xcore_pg)=1 v(xdut.xcore_ng)=0.5 v(xdut.xcore_xloop_x)=1.5 v(xdut.xcore_xarray_ngd)=1.1")


# result files

def test_read_ac_sample():
    freq, columns = read_ac(CASES / "tian_voltage.txt", [PROBE_VOLTAGE, PROBE_CURRENT])
    assert freq[0] == 1.0 and freq.size == 4
    assert columns[PROBE_VOLTAGE][0] == pytest.approx(0.989827864 - 1.67347483e-08j)
    assert columns[PROBE_CURRENT][0].imag == pytest.approx(-1.86828160e-15)


def test_read_ac_rejects_empty_and_garbled_files(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(LoopgainError, match="no data"):
        read_ac(empty, [PROBE_VOLTAGE])
    with pytest.raises(LoopgainError, match="columns"):
        read_ac(CASES / "tian_voltage.txt", [PROBE_VOLTAGE])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0 0.5 nan\n")
    with pytest.raises(LoopgainError, match="nan"):
        read_ac(garbled, [PROBE_VOLTAGE])
    with pytest.raises(LoopgainError, match="cannot read"):
        read_ac(tmp_path / "missing.txt", [PROBE_VOLTAGE])


# probe conventions in ngspice

LINEAR_LOOP = """tian probe on a linear loop
.subckt bias_loop ref
G2 n ref mn2_gate ref {gm2}
Rn n ref {rn}
Cn n ref {cn}
G1 ref x n ref {gm1}
Rx x ref {rx}
Cx x ref {cx}
Rg mn2_gate ref {rg}
Cg mn2_gate ref {cg}
Cc x mn2_gate {cc}
Vcore idle ref 0
Ridle idle ref 1k
PROBE
.ends bias_loop
.subckt pohsib_core ref
Xloop ref bias_loop
.ends pohsib_core
.subckt pohsib ref
Xcore ref pohsib_core
.ends pohsib
Xdut 0 pohsib
.param gm1=1m gm2=1m rn=100k cn=1.6n rx=10k cx=32p rg=10k cg=32p cc=CC
"""


def linear_loop_gain(freq, cc):
    s = 2j * np.pi * freq
    forward = 1e-3 * 1e-3 * 100e3 / (1 + s * 100e3 * 1.6e-9)
    return (forward - 2 * s * cc) / (1 / 10e3 + s * 32e-12 + 1 / 10e3 + s * 32e-12 + 2 * s * cc)


@pytest.mark.parametrize("cc", [0.0, 2e-12])
def test_probe_in_ngspice_returns_the_linear_loop(tmp_path, monkeypatch, cc):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    circuit = LINEAR_LOOP.replace("PROBE", "\n".join(probe_lines("x", "mn2_gate"))).replace("CC", repr(cc))
    run_ngspice(tmp_path, "linear", f"{circuit}.control\n{tian_control('linear')}\n.endc\n.end\n")

    current, freq, loop = tian_result(tmp_path, "linear")
    assert current == 0
    known = linear_loop_gain(freq, cc)
    np.testing.assert_allclose(loop, known, rtol=1e-5, atol=1e-6)
    unity, margin = phase_margin(freq, loop)
    expected_unity, expected_margin = phase_margin(freq, known)
    assert margin == pytest.approx(expected_margin, abs=0.01)
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    if cc == 0:
        # gm1 gm2 Rn (Rx || Rg) = 500 with poles near 1 kHz and 500 kHz
        assert margin == pytest.approx(two_pole_margin(500, 1 / (2 * np.pi * 160e-6), 1 / (2 * np.pi * 5e3 * 64e-12))[1], abs=0.1)
