# ------------------------------------------------------------------
# test_bias.py  reference input loop and settling readings
# ------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from bias import in_phase_gain, open_input_loop, settle_time
from linco import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

# the positive loop of a common-gate input whose gate diode copies the mirror
SELF_BIASED = """\
.subckt bias IREF VBP VBPC VBN VBNC VDD VSS
xin    VBN  vg   IREF VDD sg13_lv_pmos w=4.0u l=0.5u
xvgp   vg   vg   VDD  VDD sg13_lv_pmos w=2.0u l=0.5u
xvgn   vg   VBN  VSS  VSS sg13_lv_nmos w=6.0u l=6.0u
* vg comment stays
.ends bias
"""


def table(path, freq, loop):
    """An AC table as wrdata writes it: frequency, real part, frequency, magnitude."""
    np.savetxt(path, np.column_stack((freq, loop.real, freq, np.abs(loop))))
    return path


def test_open_input_loop_moves_the_gate_of_the_input_device():
    text = open_input_loop(SELF_BIASED)
    assert re.search(r"^\.subckt bias_open .* GATE FB$", text, flags=re.M)
    assert re.search(r"^xin\s+VBN\s+FB\s+IREF\s+VDD\b", text, flags=re.M)
    assert re.search(r"^xvgp\s+GATE\s+GATE\s+VDD\b", text, flags=re.M)
    assert re.search(r"^xvgn\s+GATE\s+VBN\b", text, flags=re.M)
    assert "* vg comment stays" in text
    assert re.search(r"^\.ends bias_open$", text, flags=re.M)


def test_open_input_loop_reads_the_block():
    text = open_input_loop((ROOT / "circuits" / "bias.sp").read_text())
    assert len(re.findall(r"\sFB\s+IREF\s+VDD\s", text)) == 1


def test_open_input_loop_without_an_input_device_fails():
    with pytest.raises(MeasurementError, match="found 0"):
        open_input_loop(SELF_BIASED.replace("IREF VDD", "iref2 VDD"))


def test_open_input_loop_without_the_block_fails():
    with pytest.raises(MeasurementError, match="no .subckt bias"):
        open_input_loop(SELF_BIASED.replace(".subckt bias", ".subckt other"))


def test_in_phase_gain_of_a_known_loop(tmp_path):
    # a band-pass return ratio: 1.2 in phase at 1 MHz
    freq = np.logspace(3, 9, 301)
    s = 1j * freq / 1e6
    loop = 1.2 * 2 * s / (1 + s) ** 2
    gain, at, mag = in_phase_gain(table(tmp_path / "t.txt", freq, loop))
    assert gain == pytest.approx(1.2, rel=1e-3)
    assert at == pytest.approx(1e6, rel=0.05)
    assert mag == pytest.approx(1.2, rel=1e-3)


def test_in_phase_gain_ignores_a_quadrature_return(tmp_path):
    freq = np.logspace(3, 9, 301)
    loop = -2j * np.ones_like(freq) + 0.01
    gain, _, mag = in_phase_gain(table(tmp_path / "t.txt", freq, loop))
    assert gain == pytest.approx(0.01)
    assert mag == pytest.approx(2.0, rel=1e-3)


def test_in_phase_gain_of_a_garbled_table_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("1e3 0.5\n")
    with pytest.raises(MeasurementError):
        in_phase_gain(path)
    path.write_text("1e3 nan 1e3 1\n1e4 0.2 1e4 0.3\n")
    with pytest.raises(MeasurementError):
        in_phase_gain(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        in_phase_gain(tmp_path / "absent.txt")


def test_settle_time_of_an_exponential():
    t = np.linspace(0, 10e-6, 100001)
    v = 0.5 + 0.1 * np.exp(-t / 1e-6)
    # 0.1 exp(-t/tau) falls below 1 mV at tau ln(100)
    assert settle_time(t, v, 0.5, 1e-3) == pytest.approx(1e-6 * np.log(100), rel=1e-3)


def test_settle_time_of_a_run_that_never_settles_is_its_end():
    t = np.linspace(0, 8e-6, 801)
    v = 0.5 + 0.2 * np.sin(2 * np.pi * t / 554e-9)
    assert settle_time(t, v, 0.5, 1e-3) == pytest.approx(8e-6, rel=0.01)


def test_settle_time_of_a_settled_run_is_zero():
    t = np.linspace(0, 1e-6, 11)
    assert settle_time(t, np.full_like(t, 0.5), 0.5, 1e-3) == 0.0
