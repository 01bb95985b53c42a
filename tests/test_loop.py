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
    assert "cin   iin  0    100f" in deck
    assert "sg13g2_inv_1" not in deck


def test_start_up_deck_ramps_the_reference_and_loads_the_pin(tmp_path, signoff_env):
    loop.write_deck(tmp_path, "S", [(-20e-6, 100)], 1.2, ramped=True)
    deck = (tmp_path / "run.sp").read_text()
    assert "iref  vdd  iref pwl(0 0 2e-08 10u)" in deck
    assert "cpin  iref 0    5p" in deck
    assert "cref" not in deck
    assert "iin   0    iin  pwl(0 0 2e-08 -2e-05" in deck
    assert "v(xcore.vbn)" in deck and "v(iref)" in deck


def kit_tree(tmp_path, monkeypatch):
    """A kit folder holding a standard-cell netlist."""
    cells = tmp_path / "kit" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    cells.mkdir(parents=True)
    (cells / "sg13g2_stdcell.spice").write_text("* cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    return cells / "sg13g2_stdcell.spice"


def test_running_clock_deck_buffers_a_clock_from_t_zero(tmp_path, signoff_env, monkeypatch):
    library = kit_tree(tmp_path, monkeypatch)
    loop.write_deck(tmp_path, "SC", [(-20e-6, 60)], 1.2, ramped=True, clock="running")
    deck = (tmp_path / "run.sp").read_text()
    assert f".include {library}" in deck
    assert "vclk  clks 0    pulse(0 1.2 0 100p 100p 4.9n 10n)" in deck
    assert "xckb  clk  clks vdd 0 sg13g2_buf_4" in deck
    assert "rclk" not in deck


def test_restart_of_a_running_clock_keeps_its_edges(tmp_path, signoff_env, monkeypatch):
    kit_tree(tmp_path, monkeypatch)
    loop.write_deck(tmp_path, "SC", [(-20e-6, 60)], 1.2, ramped=True, clock="running",
                    state=["a"], start=(123e-9, {"a": 0.5}))
    deck = (tmp_path / "run.sp").read_text()
    # source edges at 0, 10, 20 ns and on: the next one after 123 ns is at 130 ns
    assert "pulse(0 1.2 7e-09 100p" in deck


def test_running_clock_without_the_kit_fails(tmp_path, signoff_env, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasurementError, match="standard-cell"):
        loop.write_deck(tmp_path, "SC", [(-20e-6, 60)], 1.2, ramped=True, clock="running")


def test_power_up_deck_ramps_a_bare_reference_and_loads_the_code(tmp_path, signoff_env,
                                                                 monkeypatch):
    library = kit_tree(tmp_path, monkeypatch)
    loop.write_deck(tmp_path, "R2", [(-20e-6, 60), (20e-6, 300)], 1.32, ramped=True,
                    clock="running", **loop.RAMPED_POWER_UP)
    deck = (tmp_path / "run.sp").read_text()
    assert deck.count(f".include {library}") == 1
    assert "iref  vdd  iref pwl(0 0 2e-08 10u)" in deck
    assert "cpin" not in deck and "cref" not in deck
    assert "cin   iin  0    200f" in deck
    assert "iin   0    iin  pwl(0 0 2e-08 -2e-05" in deck
    for pin in ["dp0", "dp3", "dm0", "dm3"]:
        assert f" {pin} vdd 0 sg13g2_inv_1" in deck
        assert f" {pin} 0    5f" in deck
    assert "sg13g2_buf_4" in deck


def test_code_load_with_the_bench_clock_includes_the_kit_cells(tmp_path, signoff_env,
                                                              monkeypatch):
    library = kit_tree(tmp_path, monkeypatch)
    loop.write_deck(tmp_path, "R1", [(-20e-6, 60)], 1.32, ramped=True, code_load=True)
    deck = (tmp_path / "run.sp").read_text()
    assert f".include {library}" in deck
    assert "sg13g2_inv_1" in deck and "sg13g2_buf_4" not in deck


def test_power_up_runs_hold_their_segments():
    class Args:
        ramped_negative_cycles, ramped_lead_cycles, positive_cycles = 260, 60, 300
    runs = loop.power_up_runs(Args)
    assert runs["R1"] == [(-20e-6, 260)]
    assert runs["R2"] == [(-20e-6, 60), (20e-6, 300)]


def test_bench_clock_deck_has_no_buffer(tmp_path, signoff_env):
    loop.write_deck(tmp_path, "S", [(-20e-6, 60)], 1.2, ramped=True)
    deck = (tmp_path / "run.sp").read_text()
    assert "sg13g2_buf_4" not in deck and "stdcell" not in deck
    assert "vclk  clks 0    pulse(0 1.2 2e-08 50p 50p 4.95n 10n)" in deck


# ------------------------------------------------------------------
# A stand-in ngspice for the loop decks
# ------------------------------------------------------------------

def write_raw(path, names, columns):
    """A binary transient (or operating-point) raw file."""
    lines = ["Title: loop test case", "Date: none", "Plotname: case", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(columns[0])}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
              for index, name in enumerate(names)]
    lines.append("Binary:")
    data = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\n").encode("ascii") + data)


# what `rusage all` prints, 3 iterations a point
RUSAGE = ("echo 'Transient iterations = 300'\n"
          "echo 'Accepted timepoints = 100'\n"
          "echo 'Rejected timepoints = 2'\n"
          "echo 'Transient analysis time = 2.0'\n"
          "echo 'Transient load time = 1.5'\n")

PROBE_NAMES = ["time", "v(ckp)", "i(vdd)"]


def loop_ngspice(tmp_path, fake_ngspice, transient):
    """An ngspice that answers the node-list deck, and runs transient otherwise.

    The node list names a, b, the supply, a model's internal node and a
    branch current; a and b carry the state.
    """
    write_raw(tmp_path / "nodes.raw", ["v(a)", "v(b)", "v(vdd)", "v(n.xm#gp)", "i(vdd)"],
              [[0.1], [0.2], [0.0], [0.0], [0.0]])
    fake_ngspice(f"if grep -q '^op$' run.sp; then cp {tmp_path / 'nodes.raw'} run.raw; exit 0; fi\n"
                 + transient)


def stalling_ngspice(tmp_path, fake_ngspice, always=False):
    """The first setting stops at 50 ns and writes its snapshot; later ones run through.

    The run of segments [(0.0, 10)] stops at 120 ns. Its last point with
    CLK low at least 2 ns before the stop is 37 ns, 7 ns after an edge.
    """
    times = np.array([0.0, 10.0, 20.0, 27.0, 37.0, 50.0]) * 1e-9
    ramp = np.linspace(0.0, 1.0, len(times))
    write_raw(tmp_path / "short.raw", PROBE_NAMES, [times, ramp, -ramp])
    write_raw(tmp_path / "snapshot.raw", PROBE_NAMES + ["v(a)", "v(b)"],
              [times, ramp, -ramp, 0.5 + ramp, 0.7 - ramp])
    rest = np.array([0.0, 20.0, 40.0, 60.0, 83.0]) * 1e-9
    write_raw(tmp_path / "rest.raw", PROBE_NAMES, [rest, rest * 1e7, -rest * 1e7])
    stall = (f"cp {tmp_path / 'short.raw'} run.raw; cp {tmp_path / 'snapshot.raw'} snapshot.raw; "
             "echo 'doAnalyses: TRAN:  Timestep too small'")
    first = "true" if always else "grep -q ' 100p$' run.sp"
    loop_ngspice(tmp_path, fake_ngspice,
                 f"if {first}; then {stall}; else cp {tmp_path / 'rest.raw'} run.raw; fi\n"
                 + RUSAGE)


# ------------------------------------------------------------------
# Failed simulations
# ------------------------------------------------------------------

def test_failed_ngspice_fails(tmp_path, fake_ngspice, signoff_env):
    loop_ngspice(tmp_path, fake_ngspice, "exit 1\n")
    with pytest.raises(MeasurementError, match="run A: ngspice exited with 1"):
        loop.simulate(tmp_path / "run", "A", [(0.0, 10)], 1.2)


def test_failed_node_list_fails(tmp_path, fake_ngspice, signoff_env):
    fake_ngspice("exit 1\n")
    with pytest.raises(MeasurementError, match="run A: node list: ngspice exited with 1"):
        loop.simulate(tmp_path / "run", "A", [(0.0, 10)], 1.2)


def test_missing_raw_fails(tmp_path, fake_ngspice, signoff_env):
    loop_ngspice(tmp_path, fake_ngspice, "exit 0\n")
    with pytest.raises(MeasurementError):
        loop.simulate(tmp_path / "run", "A", [(0.0, 10)], 1.2)


def test_short_transient_is_taken_as_a_stall(tmp_path, fake_ngspice, signoff_env):
    # a run that ends at 50 ns of 120 ns, with no stall in its log and no
    # snapshot: it is taken up again only from a snapshot
    write_raw(tmp_path / "short.raw", PROBE_NAMES, [np.array([0.0, 50e-9])] * 3)
    loop_ngspice(tmp_path, fake_ngspice, f"cp {tmp_path / 'short.raw'} run.raw\n" + RUSAGE)
    with pytest.raises(MeasurementError, match="run A: the stalled run left no state"):
        loop.simulate(tmp_path / "run_a", "A", [(0.0, 10)], 1.2)


# ------------------------------------------------------------------
# Going on after a solver stall
# ------------------------------------------------------------------

def test_node_list_keeps_the_nodes_that_carry_state(tmp_path, fake_ngspice, signoff_env):
    loop_ngspice(tmp_path, fake_ngspice, "exit 1\n")
    nodes = loop.state_nodes(tmp_path / "nodes", "A", [(0.0, 10)], 1.2, None, "klu", False)
    assert nodes == ["a", "b"]
    assert "\nop\n" in (tmp_path / "nodes" / "run.sp").read_text()


def test_stall_goes_on_from_the_state_before_it(tmp_path, fake_ngspice, signoff_env):
    stalling_ngspice(tmp_path, fake_ngspice)
    record, cpu, stop, retried, statistics = loop.simulate(tmp_path / "run_a", "A",
                                                           [(0.0, 10)], 1.2)
    assert retried == 1
    assert stop == pytest.approx(120e-9)
    # the stalled run up to 37 ns, then the restart from there
    assert record["time"] == pytest.approx(np.array([0, 10, 20, 27, 37, 57, 77, 97, 120]) * 1e-9)
    assert record["v(ckp)"][4] == pytest.approx(0.8)
    assert record["v(ckp)"][5] == pytest.approx(0.2)
    assert statistics["accepted"] == 200 and statistics["iterations_per_point"] == pytest.approx(3.0)

    deck = (tmp_path / "run_a" / "run.sp").read_text()
    assert "method=trap" in deck and " 80p\n" in deck
    assert ".ic v(a)=1.3\n" in deck and ".ic v(b)=-0.1\n" in deck
    # sources seen from 37 ns: the supply is up, the next CLK edge is at 40 ns
    assert "pwl(0 1.2)" in deck
    assert "pulse(0 1.2 3e-09 " in deck
    assert "tran 10p 8.3e-08 " in deck
    stalled = tmp_path / "run_a_stalled1"
    assert " 100p\n" in (stalled / "run.sp").read_text()
    assert not (stalled / "snapshot.raw").exists()


def test_restart_deck_shifts_the_input_step(tmp_path, signoff_env):
    segments = [(-20e-6, 50), (20e-6, 10)]
    loop.write_deck(tmp_path, "A2", segments, 1.2, state=["a"], start=(123e-9, {"a": 0.5}))
    deck = (tmp_path / "run.sp").read_text()
    # the step at 521 ns of the run lies at 398 ns of this deck
    assert "iin   0    iin  pwl(0 -2e-05 3.97e-07 -2e-05 3.98e-07 2e-05 4.97e-07 2e-05)" in deck
    assert "pulse(0 1.2 7e-09 " in deck
    assert "tran 10p 4.97e-07 " in deck


def test_restart_deck_of_the_start_up_run_holds_the_reference(tmp_path, signoff_env):
    loop.write_deck(tmp_path, "S", [(-20e-6, 60)], 1.2, ramped=True, state=["a"],
                    start=(10e-9, {"a": 0.5}))
    deck = (tmp_path / "run.sp").read_text()
    assert "iref  vdd  iref pwl(0 5e-06 1e-08 1e-05)" in deck
    assert "vdd   vdd  0 pwl(0 0.6 1e-08 1.2)" in deck


def test_stall_without_a_quiet_point_fails(tmp_path, fake_ngspice, signoff_env):
    # stops at 31 ns: no point before 29 ns lies in a CLK low phase after 20 ns
    times = np.array([0.0, 21e-9, 31e-9])
    write_raw(tmp_path / "short.raw", PROBE_NAMES, [times, times, times])
    write_raw(tmp_path / "snapshot.raw", PROBE_NAMES + ["v(a)", "v(b)"], [times] * 5)
    loop_ngspice(tmp_path, fake_ngspice,
                 f"cp {tmp_path / 'short.raw'} run.raw; cp {tmp_path / 'snapshot.raw'} ."
                 "\necho 'Timestep too small'\n" + RUSAGE)
    with pytest.raises(MeasurementError, match="run A: no point with CLK low"):
        loop.simulate(tmp_path / "run_a", "A", [(0.0, 10)], 1.2)


def test_stall_without_a_snapshot_fails(tmp_path, fake_ngspice, signoff_env):
    times = np.array([0.0, 10e-9, 50e-9])
    write_raw(tmp_path / "short.raw", PROBE_NAMES, [times] * 3)
    loop_ngspice(tmp_path, fake_ngspice,
                 f"cp {tmp_path / 'short.raw'} run.raw\necho 'Timestep too small'\n" + RUSAGE)
    with pytest.raises(MeasurementError, match="run A: the stalled run left no state"):
        loop.simulate(tmp_path / "run_a", "A", [(0.0, 10)], 1.2)


def test_run_that_stalls_after_every_restart_fails(tmp_path, fake_ngspice, signoff_env):
    stalling_ngspice(tmp_path, fake_ngspice, always=True)
    with pytest.raises(MeasurementError, match="run A: "):
        loop.simulate(tmp_path / "run_a", "A", [(0.0, 100)], 1.2)
    assert (tmp_path / "run_a_stalled1" / "run.sp").exists()


def test_failed_ngspice_is_not_retried(tmp_path, fake_ngspice, signoff_env):
    loop_ngspice(tmp_path, fake_ngspice, "exit 1\n")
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


def test_run_without_statistics_fails(tmp_path, fake_ngspice, signoff_env):
    write_raw(tmp_path / "long.raw", PROBE_NAMES, [np.array([0.0, 120e-9])] * 3)
    loop_ngspice(tmp_path, fake_ngspice, f"cp {tmp_path / 'long.raw'} run.raw\n")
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
