# ------------------------------------------------------------------
# test_loop.py  loop bench decks and simulation failures
# ------------------------------------------------------------------

import numpy as np
import pytest

import loop
from linco import MeasurementError


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


# ------------------------------------------------------------------
# Input wave
# ------------------------------------------------------------------

def test_input_wave_run_a():
    wave, stop = loop.input_wave([(-20e-6, 230), (20e-6, 300)])
    values = [float(item) for item in wave.split()]
    times, currents = values[0::2], values[1::2]
    assert stop == pytest.approx(20e-9 + 530 * 10e-9)
    assert currents[0] == pytest.approx(-20e-6)
    assert currents[-1] == pytest.approx(20e-6)

    # the step lies after 230 cycles, not before
    step = times[currents.index(20e-6)]
    assert step == pytest.approx(20e-9 + 2300e-9 + 1e-9)
    assert np.interp(20e-9 + 2299e-9, times, currents) == pytest.approx(-20e-6)


def test_input_wave_constant():
    wave, stop = loop.input_wave([(0.0, 230)])
    values = [float(item) for item in wave.split()]
    assert set(values[1::2]) == {0.0}
    assert stop == pytest.approx(20e-9 + 2300e-9)


def test_input_wave_rising_with_the_supply():
    wave, stop = loop.input_wave([(-20e-6, 100)], ramped=True)
    values = [float(item) for item in wave.split()]
    times, currents = values[0::2], values[1::2]
    assert (times[0], currents[0]) == (0.0, 0.0)
    assert np.interp(10e-9, times, currents) == pytest.approx(-10e-6)
    assert np.interp(20e-9, times, currents) == pytest.approx(-20e-6)
    assert currents[-1] == pytest.approx(-20e-6)
    assert stop == pytest.approx(20e-9 + 1000e-9)


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def test_deck_takes_the_signoff_netlist(tmp_path, signoff_env):
    header, netlist = signoff_env
    stop = loop.write_deck(tmp_path, "A", [(-20e-6, 230), (20e-6, 300)], 1.08)
    deck = (tmp_path / "run.sp").read_text()
    assert f".include {header}" in deck
    assert f".include {netlist}" in deck
    assert "linco_core.sp" in deck
    assert "pwl(0 0 2e-08 1.08)" in deck
    assert f"tran 10p {stop:.4g}" in deck
    assert "set num_threads=1" in deck
    assert "iref  vdd  iref 10u" in deck
    assert "cpin" not in deck


def test_start_up_deck_ramps_the_reference_and_loads_the_pin(tmp_path, signoff_env):
    loop.write_deck(tmp_path, "S", [(-20e-6, 100)], 1.2, ramped=True)
    deck = (tmp_path / "run.sp").read_text()
    assert "iref  vdd  iref pwl(0 0 2e-08 10u)" in deck
    assert "cpin  iref 0    5p" in deck
    assert "cref" not in deck
    assert "iin   0    iin  pwl(0 0 2e-08 -2e-05" in deck
    assert "v(xcore.vbn)" in deck and "v(iref)" in deck


# ------------------------------------------------------------------
# Failed simulations
# ------------------------------------------------------------------

def test_failed_ngspice_fails(tmp_path, fake_ngspice, signoff_env):
    fake_ngspice("exit 1\n")
    with pytest.raises(MeasurementError, match="run A: ngspice exited with 1"):
        loop.simulate(tmp_path / "run", "A", [(0.0, 10)], 1.2)


def test_missing_raw_fails(tmp_path, fake_ngspice, signoff_env):
    fake_ngspice("exit 0\n")
    with pytest.raises(MeasurementError):
        loop.simulate(tmp_path / "run", "A", [(0.0, 10)], 1.2)


def test_short_transient_fails(cases, tmp_path, fake_ngspice, signoff_env):
    # a raw file that ends at 50 ns of a 120 ns run
    raw = cases / "good_ascii.raw"
    text = raw.read_text().replace("e-09", "e-08")
    (tmp_path / "short.raw").write_text(text)
    fake_ngspice(f"cp {tmp_path / 'short.raw'} run.raw\n")
    with pytest.raises(MeasurementError, match="run A: transient stopped"):
        loop.simulate(tmp_path / "run", "A", [(0.0, 10)], 1.2)


# ------------------------------------------------------------------
# Retry after a solver stall
# ------------------------------------------------------------------

def stalling_ngspice(cases, tmp_path, fake_ngspice, always):
    """An ngspice that stops short with the first solver setting, or always."""
    text = (cases / "good_ascii.raw").read_text()
    (tmp_path / "short.raw").write_text(text.replace("e-09", "e-08"))
    (tmp_path / "long.raw").write_text(text.replace("e-09", "e-07"))
    later = "short" if always else "long"
    fake_ngspice(f"if grep -q ' 100p$' run.sp; then cp {tmp_path / 'short.raw'} run.raw; "
                 f"else cp {tmp_path / (later + '.raw')} run.raw; fi\n" + RUSAGE)


# what `rusage all` prints, 3 iterations a point
RUSAGE = ("echo 'Transient iterations = 300'\n"
          "echo 'Accepted timepoints = 100'\n"
          "echo 'Rejected timepoints = 2'\n"
          "echo 'Transient analysis time = 2.0'\n"
          "echo 'Transient load time = 1.5'\n")


def test_stall_runs_again_with_the_next_setting(cases, tmp_path, fake_ngspice, signoff_env):
    stalling_ngspice(cases, tmp_path, fake_ngspice, always=False)
    record, _, stop, retried, statistics = loop.simulate(tmp_path / "run_a", "A",
                                                         [(0.0, 10)], 1.2)
    assert retried == 1
    assert statistics["iterations_per_point"] == pytest.approx(3.0)
    assert record["time"][-1] >= stop - 1e-9
    deck = (tmp_path / "run_a" / "run.sp").read_text()
    assert "method=trap" in deck and deck.count(" 80p\n") == 1
    assert " 100p\n" in (tmp_path / "run_a_stalled1" / "run.sp").read_text()


def test_stall_with_every_setting_fails(cases, tmp_path, fake_ngspice, signoff_env):
    stalling_ngspice(cases, tmp_path, fake_ngspice, always=True)
    with pytest.raises(MeasurementError, match="run A: transient stopped"):
        loop.simulate(tmp_path / "run_a", "A", [(0.0, 10)], 1.2)
    for attempt in range(1, len(loop.SETTINGS)):
        assert (tmp_path / f"run_a_stalled{attempt}" / "run.raw").exists()
    assert "method=gear" in (tmp_path / "run_a" / "run.sp").read_text()


def test_failed_ngspice_is_not_retried(tmp_path, fake_ngspice, signoff_env):
    fake_ngspice("exit 1\n")
    with pytest.raises(MeasurementError, match="run A: ngspice exited with 1"):
        loop.simulate(tmp_path / "run_a", "A", [(0.0, 10)], 1.2)
    assert not (tmp_path / "run_a_stalled1").exists()


# ------------------------------------------------------------------
# Solver and its statistics
# ------------------------------------------------------------------

def test_loop_decks_use_klu_and_print_statistics(tmp_path, signoff_env):
    loop.write_deck(tmp_path, "A1", [(-20e-6, 10)], 1.2)
    deck = (tmp_path / "run.sp").read_text()
    assert ".options method=trap klu" in deck
    assert not [line for line in deck.splitlines() if line.startswith(".options") and "reltol" in line]
    assert "rusage all" in deck
    loop.write_deck(tmp_path, "A1", [(-20e-6, 10)], 1.2, solver="sparse")
    assert ".options method=trap\n" in (tmp_path / "run.sp").read_text()


def test_run_without_statistics_fails(cases, tmp_path, fake_ngspice, signoff_env):
    raw = (cases / "good_ascii.raw").read_text().replace("e-09", "e-07")
    (tmp_path / "long.raw").write_text(raw)
    fake_ngspice(f"cp {tmp_path / 'long.raw'} run.raw\n")
    with pytest.raises(MeasurementError, match="run A: .*no 'Transient iterations' line"):
        loop.simulate(tmp_path / "run_a", "A", [(0.0, 10)], 1.2)


def test_solver_figures_of_two_runs():
    statistics = {"iterations": 600.0, "accepted": 100.0, "rejected": 0.0,
                  "load_s": 9.0, "analysis_s": 10.0, "iterations_per_point": 6.0}
    faster = dict(statistics, iterations_per_point=4.0)
    printed = loop.solver_figures({"A1": (None, 100.0, 2e-6, 0, statistics),
                                   "A2": (None, 50.0, 1e-6, 1, faster)})
    assert printed["iterations_per_point_a1"] == 6.0
    assert printed["iterations_per_point_a2"] == 4.0
    assert printed["solver_retries_a2"] == 1
    assert printed["rate_ns_per_cpu_s_a1"] == pytest.approx(20.0)
    assert printed["load_share_a1"] == pytest.approx(0.9)
