# ------------------------------------------------------------------
# test_park.py  park driver loop-gain reading
# ------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from linco import MeasurementError
from park import margin, open_loop_dac

ROOT = Path(__file__).resolve().parent.parent


def two_pole_table(path, gain, first, second):
    """An AC table as the bench writes it (100 points a decade), for A/((1+s/p1)(1+s/p2))."""
    freq = np.logspace(3, 10, 701)
    loop = gain / ((1 + 1j * freq / first) * (1 + 1j * freq / second))
    deg = np.degrees(np.unwrap(np.angle(loop)))
    np.savetxt(path, np.column_stack((freq, np.abs(loop), freq, deg)))
    # the same loop on a fine grid, for the expected figures
    fine = np.logspace(3, 10, 200001)
    fine_loop = gain / ((1 + 1j * fine / first) * (1 + 1j * fine / second))
    k = np.argmax(np.abs(fine_loop) < 1.0)
    return fine[k], 180.0 + np.degrees(np.angle(fine_loop[k]))


def test_two_pole_loop_reads_its_margin(tmp_path):
    ugf, pm = two_pole_table(tmp_path / "t.txt", 700.0, 1e5, 200e6)
    dc_db, got_ugf, got_pm = margin(tmp_path / "t.txt")
    assert dc_db == pytest.approx(20 * np.log10(700.0), abs=0.01)
    assert got_ugf == pytest.approx(ugf, rel=0.02)
    assert got_pm == pytest.approx(pm, abs=0.5)


def test_second_pole_twice_as_far_raises_the_margin(tmp_path):
    _, near = margin_of(tmp_path, 20e6)
    _, far = margin_of(tmp_path, 40e6)
    assert far > near + 5.0


def margin_of(folder, second):
    path = folder / f"t{second:.0f}.txt"
    two_pole_table(path, 700.0, 1e4, second)
    _, ugf, pm = margin(path)
    return ugf, pm


def test_loop_that_never_crosses_unity_fails(tmp_path):
    two_pole_table(tmp_path / "t.txt", 0.5, 1e4, 20e6)
    with pytest.raises(MeasurementError, match="never crosses unity"):
        margin(tmp_path / "t.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        margin(tmp_path / "absent.txt")


def test_open_loop_dac_moves_both_gates():
    text = open_loop_dac((ROOT / "circuits" / "dac.sp").read_text())
    assert re.search(r"^\.subckt dac_open .* PARK FB$", text, flags=re.M)
    assert len(re.findall(r"^xpi[cd]\s+pb\s+FB\s+pt\b", text, flags=re.M)) == 2
    assert not re.search(r"^xpi[cd]\s+pb\s+park\b", text, flags=re.M)
    assert "dac_unit_open" in text


def test_open_loop_dac_without_the_gates_fails():
    text = (ROOT / "circuits" / "dac.sp").read_text()
    text = re.sub(r"^xpid.*$", "", text, flags=re.M)
    with pytest.raises(MeasurementError, match="found 1"):
        open_loop_dac(text)
