# ------------------------------------------------------------------
# test_lock.py  lock figures and the replica copy of the SRO stage
# ------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from linco import MeasurementError
from linco.lock import (
    circulating_edges,
    lock_figures,
    revolutions,
    start_figures,
    worst_count,
)

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-9


def square(period, stop, step=10e-12, start=0.0):
    """A 0-to-1.2 V square wave of the given period, as an SRO output."""
    t = np.arange(0.0, stop, step)
    phase = ((t - start) / period) % 1.0
    return t, np.where(phase < 0.5, 1.2, 0.0)


def settling_record(final_period, stop, settle_at, first_period):
    """Revolution ends and periods that move linearly to final_period by settle_at."""
    ends, periods, now = [], [], 0.0
    while now < stop:
        if now < settle_at:
            period = first_period + (final_period - first_period) * now / settle_at
        else:
            period = final_period
        now += period
        ends.append(now)
        periods.append(period)
    return np.array(ends), np.array(periods)


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_revolutions_of_a_square_wave():
    t, v = square(21.7e-9, 1e-6)
    ends, periods = revolutions(t, v, 0.6)
    assert np.allclose(periods, 21.7e-9, rtol=1e-3)
    assert len(ends) == len(periods)


def test_count_of_a_steady_ring():
    t, v = square(21.7e-9, 1.52e-6)
    ends, periods = revolutions(t, v, 0.6)
    result = lock_figures(ends, periods, PERIOD, 18e-9, 1.52e-6)
    assert result["sro_count"] == pytest.approx(8 * 10 / 21.7, rel=1e-3)
    assert result["ripple_pct"] < 0.1


def test_count_catches_a_factor_of_two():
    t, v = square(2 * 21.7e-9, 1.52e-6)
    ends, periods = revolutions(t, v, 0.6)
    result = lock_figures(ends, periods, PERIOD, 18e-9, 1.52e-6)
    assert result["sro_count"] == pytest.approx(8 * 10 / 43.4, rel=1e-3)
    assert abs(result["sro_count"] - 3.687) > 1.5


def test_settling_time():
    ends, periods = settling_record(21.7e-9, 1.52e-6, 300e-9, 12e-9)
    result = lock_figures(ends, periods, PERIOD, 0.0, 1.52e-6)
    # the period enters 2% of its final value at about 0.98 of the ramp
    last_out = ends[np.abs(periods / 21.7e-9 - 1) > 0.02][-1]
    assert result["settle_cycles"] == pytest.approx(last_out / PERIOD)
    assert 25 < result["settle_cycles"] < 31


def test_ripple_of_a_limit_cycle():
    periods = np.tile([21.0e-9, 22.0e-9], 40)
    ends = np.cumsum(periods)
    result = lock_figures(ends, periods, PERIOD, 0.0, ends[-1])
    # the final window holds an odd number of revolutions, so the mean is
    # within half a nanosecond of 21.5 ns
    assert result["ripple_pct"] == pytest.approx(100 * 1.0 / 21.5, rel=0.01)


# ------------------------------------------------------------------
# Start with a late clock: a ring that may not run
# ------------------------------------------------------------------

def test_start_figures_of_a_dead_ring():
    t = np.arange(0.0, 1.12e-6, 1e-11)
    result = start_figures(t, np.zeros_like(t), 0.6, PERIOD, 120e-9, 1.12e-6)
    assert result["settle_cycles"] == pytest.approx(100)
    assert result["sro_count"] == 0
    assert result["ripple_pct"] is None


def test_start_figures_of_a_ring_that_barely_runs():
    # a 170 ns period from 60 ns rises at 740, 910 and 1080 ns, three
    # rises in the last 500 ns
    t, v = square(170e-9, 1.12e-6, start=60e-9)
    result = start_figures(t, v, 0.6, PERIOD, 120e-9, 1.12e-6)
    assert result["settle_cycles"] == pytest.approx(100)
    assert result["sro_count"] == pytest.approx(8 * 3 / 50)
    assert result["ripple_pct"] is None


def test_start_figures_of_a_running_ring_are_the_lock_figures():
    t, v = square(21.7e-9, 1.12e-6)
    result = start_figures(t, v, 0.6, PERIOD, 120e-9, 1.12e-6)
    ends, periods = revolutions(t, v, 0.6)
    assert result == lock_figures(ends, periods, PERIOD, 120e-9, 1.12e-6)
    assert result["sro_count"] == pytest.approx(8 * 10 / 21.7, rel=1e-3)


def test_worst_count_in_both_orders():
    assert worst_count([3.70, 3.50]) == 3.50
    assert worst_count([3.50, 3.70]) == 3.50
    assert worst_count([3.98, 3.60]) == 3.98
    assert worst_count([3.60, 3.98]) == 3.98


def test_edge_count_of_a_twisted_ring():
    assert circulating_edges([0, 0, 0, 0]) == 1
    assert circulating_edges([1, 1, 0, 0]) == 1
    assert circulating_edges([1, 1, 1, 1]) == 1
    assert circulating_edges([0, 1, 0, 0]) == 3
    assert circulating_edges([1, 0, 1, 0]) == 3


# ------------------------------------------------------------------
# Missing and garbled records
# ------------------------------------------------------------------

def test_dead_output_fails():
    t = np.arange(0.0, 1e-6, 1e-11)
    with pytest.raises(MeasurementError):
        revolutions(t, np.zeros_like(t), 0.6)


def test_short_record_fails():
    t, v = square(21.7e-9, 1.52e-6)
    ends, periods = revolutions(t, v, 0.6)
    keep = ends < 1.0e-6
    with pytest.raises(MeasurementError):
        lock_figures(ends[keep], periods[keep], PERIOD, 18e-9, 1.52e-6)


def test_garbled_record_fails():
    ends = np.array([1e-8, 2e-8, np.nan, 4e-8])
    periods = np.array([1e-8, 1e-8, 1e-8, 1e-8])
    with pytest.raises(MeasurementError):
        lock_figures(ends, periods, PERIOD, 0.0, 4e-8)
    with pytest.raises(MeasurementError):
        lock_figures(ends[:3], periods, PERIOD, 0.0, 4e-8)
    with pytest.raises(MeasurementError):
        lock_figures(np.array([1e-8, 2e-8]), np.array([1e-8, -1e-8]), PERIOD, 0.0, 2e-8)


def test_mismatched_arrays_fail():
    t = np.arange(0.0, 1e-7, 1e-11)
    with pytest.raises(MeasurementError):
        revolutions(t, np.zeros(10), 0.6)


# ------------------------------------------------------------------
# Replica cells
# ------------------------------------------------------------------

def device_lines(path, name):
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt {name} .*?^\.ends {name}", text, re.S | re.M)
    assert body, f"{name} missing from {path}"
    lines = [line.split() for line in body.group(0).splitlines()[1:-1]
             if line and line[0] in "xc"]
    return [[word.replace("sro_", "lock_") for word in line] for line in lines]


# The output buffer of sro_cell may change without the replica, since
# only the stage core and the correction paths set the stage delay.
@pytest.mark.parametrize("name", ["stage", "fix"])
def test_replica_cells_equal_the_ring_cells(name):
    ring = device_lines(ROOT / "circuits" / "sro_pair.sp", f"sro_{name}")
    replica = device_lines(ROOT / "circuits" / "sro_lock.sp", f"lock_{name}")
    assert ring == replica


# ------------------------------------------------------------------
# Lock bench decks
# ------------------------------------------------------------------

@pytest.fixture
def lock_bench(tmp_path, monkeypatch):
    import lock
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text(f"* {name}\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    cells = tmp_path / "kit" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    cells.mkdir(parents=True)
    (cells / "sg13g2_stdcell.spice").write_text("* kit cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return lock


def test_lock_deck_of_a_running_clock(tmp_path, lock_bench):
    lock_bench.write_deck(tmp_path, "clk_running", 1.2, 1e-6, ("gear", "100p"))
    deck = (tmp_path / "run.sp").read_text()
    assert "sg13g2_stdcell.spice" in deck
    assert "vclk  clks 0    pulse(0 1.2 0 100p 100p 4.9n 10n)" in deck
    assert "xckb  clk  clks vdd 0 sg13g2_buf_4" in deck


def test_lock_deck_of_a_clock_idling_high(tmp_path, lock_bench):
    lock_bench.write_deck(tmp_path, "clk_high_1us", 1.2, 2.02e-6, ("gear", "100p"))
    deck = (tmp_path / "run.sp").read_text()
    # high from t = 0, first falls 1 us after the 20 ns ramp
    assert "vclk  clks 0    pulse(1.2 0 1.02e-06 100p 100p 4.9n 10n)" in deck
    assert "xckb  clk  clks vdd 0 sg13g2_buf_4" in deck


def test_lock_deck_of_the_bench_clock(tmp_path, lock_bench):
    lock_bench.write_deck(tmp_path, "clk_100ns", 1.2, 1.12e-6, ("gear", "100p"))
    deck = (tmp_path / "run.sp").read_text()
    assert "vclk  clks 0    pulse(0 1.2 1.2e-07 50p 50p 4.95n 10n)" in deck
    assert "rclk  clks clk  50" in deck
    assert "stdcell" not in deck
