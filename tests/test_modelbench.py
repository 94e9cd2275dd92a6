import math
from pathlib import Path

import numpy as np
import pytest

from pohsib import loopgain, modelbench
from pohsib.modelbench import BenchError

FREQ = np.logspace(-1, 5, 121)
ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "loopgain"


# noise integral

def test_white_noise_known_answer():
    density = np.full_like(FREQ, 2e-12)
    expected = 2e-12 * math.sqrt(100e3 - 0.1)
    assert modelbench.integrated_rms(FREQ, density) == pytest.approx(expected, rel=1e-3)


def test_flicker_noise_known_answer():
    # density^2 = K / f integrates to K ln(f_high / f_low)
    k = 1e-18
    density = np.sqrt(k / FREQ)
    assert modelbench.integrated_rms(FREQ, density) == pytest.approx(math.sqrt(k * math.log(1e6)), rel=1e-9)


def test_noise_outside_the_band_is_left_out():
    freq = np.logspace(-2, 6, 161)
    density = np.full_like(freq, 2e-12)
    assert modelbench.integrated_rms(freq, density) == pytest.approx(2e-12 * math.sqrt(100e3), rel=2e-3)


def test_spectrum_short_of_the_band_fails():
    with pytest.raises(BenchError, match="short of"):
        modelbench.integrated_rms(FREQ[FREQ < 5e4], np.ones(int(np.sum(FREQ < 5e4))) * 1e-12)


def test_spectrum_with_nan_fails():
    density = np.full_like(FREQ, 1e-12)
    density[10] = math.nan
    with pytest.raises(BenchError, match="nan"):
        modelbench.integrated_rms(FREQ, density)


def test_negative_noise_fails():
    density = np.full_like(FREQ, 1e-12)
    density[3] = -1e-12
    with pytest.raises(BenchError, match="non-negative"):
        modelbench.integrated_rms(FREQ, density)


def test_spectrum_of_unequal_length_fails():
    with pytest.raises(BenchError, match="equal-length"):
        modelbench.integrated_rms(FREQ, np.ones(FREQ.size - 1))


def test_each_noise_run_writes_its_own_spectrum_plot():
    lines = modelbench.noise_lines("fast")
    plots = [line for line in lines if line.startswith("setplot")]
    assert plots == [f"setplot noise{n}" for n in (1, 3, 5, 7, 9, 11)]
    assert lines[lines.index("setplot noise3") + 1] == "wrdata noise_fast_snk1.txt onoise_spectrum"


# temperatures

def test_check_temperature_lies_inside_the_range_and_off_the_fit():
    for corner in (27.0, -40.0, 85.0, 60.0):
        check = modelbench.check_temperature(corner)
        assert -40 <= check <= 85
        assert check not in modelbench.core_temperatures(corner)
    assert modelbench.check_temperature(27.0) == 57.0
    assert modelbench.check_temperature(85.0) == 55.0


def test_core_temperatures_hold_the_corner():
    assert modelbench.core_temperatures(-40.0) == [-40.0, 27.0, 85.0]
    assert modelbench.core_temperatures(0.0) == [-40.0, 0.0, 27.0, 85.0]


# operating point checks

def test_a_sweep_on_another_operating_point_fails():
    modelbench.agree(5.04e-6, 5.0e-6, "snk0")
    with pytest.raises(BenchError, match="running transient"):
        modelbench.agree(5.06e-6, 5.0e-6, "snk0")
    with pytest.raises(BenchError, match="running transient"):
        modelbench.agree(5.0e-6, 5.06e-6, "snk0")


def test_a_run_in_the_wrong_range_fails():
    modelbench.nominal(5.0e-6, "fast", "snk0")
    modelbench.nominal(0.5e-6, "sleep", "snk0")
    with pytest.raises(BenchError, match="sleep range"):
        modelbench.nominal(5.0e-6, "sleep", "snk0")
    with pytest.raises(BenchError, match="fast range"):
        modelbench.nominal(0.0, "fast", "snk0")


# decks on either netlist

def written_deck(tmp_path, monkeypatch, netlist, template_name):
    written = {}
    monkeypatch.setattr(modelbench, "run_ngspice", lambda folder, name, text: written.setdefault(name, text))
    setup = modelbench.Setup(ROOT, tmp_path, "* tt\n.temp 27\n", netlist, loopgain.places(netlist) is loopgain.EXTRACTED)
    setup.deck("run", template_name, 85.0, "op")
    return written["run"]


@pytest.mark.parametrize("template_name", ["model_core.sp", "model_circuit.sp"])
def test_deck_on_the_extracted_macro_names_its_flat_nets(tmp_path, monkeypatch, template_name):
    text = written_deck(tmp_path, monkeypatch, (CASES / "extracted.sp").read_text(), template_name)
    assert "v(xdut.xcore_xloop_x)=1.45" in text and "v(xdut.xcore_xarray_ngd)=1.15" in text
    assert "xdut.xcore." not in text
    assert "Xdut vdd_ip 0 en range" in text
    assert [line for line in text.split("\n") if line.startswith(".include")] == [f".include {tmp_path / 'header_run.spice'}"]
    assert ".temp 85" in (tmp_path / "header_run.spice").read_text()


def test_deck_on_the_schematic_keeps_the_hierarchy(tmp_path, monkeypatch):
    netlist = (CASES / "netlist.sp").read_text()
    text = written_deck(tmp_path, monkeypatch, netlist, "model_circuit.sp")
    assert "v(xdut.xcore.xloop.x)=1.45" in text
    assert f".include {ROOT / 'ip' / 'pohsib.sp'}" in text
