# ------------------------------------------------------------------
# test_measure.py  converter measurement tests on synthetic records
# ------------------------------------------------------------------

import numpy as np
import pytest

from linco import (
    MeasurementError,
    check_activity,
    check_segment_activity,
    crossings,
    figures,
    five_state_overflows,
    pfd_disagreements,
    settled_start,
    sample_code,
    sinc2_average,
    sro_overflows,
    startup_cycles,
    supply_power,
)

VDD = 1.8


# ------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------

def test_crossings_triangle():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    np.testing.assert_allclose(crossings(t, v, 0.25, "fall"), [1.75, 3.75])


def test_crossings_sine():
    t = np.linspace(0, 1e-6, 20001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 5e6 * t)
    np.testing.assert_allclose(crossings(t, v, 0.9, "rise")[:3], [0.2e-6, 0.4e-6, 0.6e-6], atol=1e-12)
    np.testing.assert_allclose(crossings(t, v, 0.9, "fall")[:3], [0.1e-6, 0.3e-6, 0.5e-6], atol=1e-12)


def test_crossings_bad_direction():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


# ------------------------------------------------------------------
# Code sampling
# ------------------------------------------------------------------

def test_sample_code_reads_before_edge():
    t = np.linspace(0, 40e-9, 4001)
    period = 10e-9
    clk_rise = np.arange(0, 40e-9, period)

    # DP0 rises exactly at each clock edge, so only a read ahead of the edge sees it low
    dp = [np.where((t % period) < 5e-9, VDD, 0.0)] + [np.full_like(t, VDD)] * 3
    dm = [np.where(t >= 25e-9, VDD, 0.0)] + [np.zeros_like(t)] * 3

    codes, edges = sample_code(t, dp, dm, clk_rise, VDD / 2)
    np.testing.assert_allclose(edges, clk_rise[1:])
    np.testing.assert_array_equal(codes, [3, 3, 2])


def test_sample_code_full_scale():
    t = np.linspace(0, 10e-9, 101)
    high, low = np.full_like(t, VDD), np.zeros_like(t)
    codes, _ = sample_code(t, [high] * 4, [low] * 4, [5e-9], VDD / 2)
    assert codes.tolist() == [4]
    codes, _ = sample_code(t, [low] * 4, [high] * 4, [5e-9], VDD / 2)
    assert codes.tolist() == [-4]


# ------------------------------------------------------------------
# Sinc2 average and static figures
# ------------------------------------------------------------------

def test_sinc2_constant():
    assert sinc2_average(np.full(300, -3)) == pytest.approx(-3.0)


def test_sinc2_alternating():
    codes = 2 + np.where(np.arange(401) % 2, 1, -1)
    assert sinc2_average(codes) == pytest.approx(2.0, abs=1e-12)


def test_sinc2_ramp():
    # The triangle peaks on the 100th code from the end
    assert sinc2_average(np.arange(1000)) == pytest.approx(900.0)
    assert sinc2_average(np.arange(1000), span=20) == pytest.approx(990.0)


def test_sinc2_uses_last_codes():
    codes = np.concatenate((np.full(100, 4), np.full(200, -1)))
    assert sinc2_average(codes) == pytest.approx(-1.0)


def test_sinc2_short_record():
    with pytest.raises(MeasurementError):
        sinc2_average(np.ones(199))


def test_figures_ideal():
    result = figures(-20 / 6, 20 / 6, 0.0)
    assert result["gain_error_pct"] == pytest.approx(0.0, abs=1e-12)
    assert result["offset_pct_fs"] == pytest.approx(0.0, abs=1e-12)
    assert result["tracking_error_pct_fs"] == pytest.approx(0.0, abs=1e-12)


def test_figures_values():
    span = 40 / 6
    result = figures(-3.2, 3.4, 0.05)
    assert result["gain_error_pct"] == pytest.approx(100 * (6.6 / span - 1))
    assert result["gain_error_pct"] < 0
    assert result["offset_pct_fs"] == pytest.approx(100 * 0.05 / span)
    assert result["tracking_error_pct_fs"] == pytest.approx(100 * (20 / 6 - 3.2) / span)


@pytest.mark.parametrize("avg_neg, avg_pos, worst", [
    (-20 / 6 + 0.1, 20 / 6 + 0.3, 0.3),
    (-20 / 6 - 0.3, 20 / 6 - 0.1, 0.3),
    (-20 / 6, 20 / 6 + 0.1, 0.2),
])
def test_figures_tracking_picks_worst(avg_neg, avg_pos, worst):
    avg_zero = 0.2 if worst == 0.2 else 0.0
    result = figures(avg_neg, avg_pos, avg_zero)
    assert result["tracking_error_pct_fs"] == pytest.approx(100 * worst / (40 / 6))


def test_figures_offset_sign():
    assert figures(-20 / 6, 20 / 6, -0.1)["offset_pct_fs"] == pytest.approx(-1.5)


# ------------------------------------------------------------------
# Five-state machine
# ------------------------------------------------------------------

def fast_slow(blocks=30):
    # Per 20 ns block: P, M, P, P, M, so the state gains one per block
    ckp = (np.arange(3 * blocks) + 0.1) / 150e6
    ckm = (np.arange(2 * blocks) + 0.5) / 100e6
    return ckp, ckm


def test_overflow_fast_ckp():
    ckp, ckm = fast_slow()
    count, (times, states) = five_state_overflows(ckp, ckm)
    assert count == 29
    assert len(times) == 150
    assert states.max() == 2 and states.min() == 0
    assert states[-1] == 1


def test_overflow_start_state():
    ckp, ckm = fast_slow()
    assert five_state_overflows(ckp, ckm, start_state=2)[0] == 31
    assert five_state_overflows(ckp, ckm, start_state=-2)[0] == 27


def test_overflow_window():
    ckp, ckm = fast_slow()
    assert five_state_overflows(ckp, ckm, t_from=200e-9)[0] == 20
    assert five_state_overflows(ckp, ckm, t_from=200e-9, t_to=400e-9)[0] == 10


def test_overflow_swapped_clocks():
    ckp, ckm = fast_slow()
    count, (_, states) = five_state_overflows(ckm, ckp)
    assert count == 29
    assert states.min() == -2 and states[-1] == -1


def test_overflow_equal_frequency():
    period = 10e-9
    ckp = np.arange(1000) * period
    ckm = ckp + 0.5 * period
    assert five_state_overflows(ckp, ckm)[0] == 0
    assert five_state_overflows(ckm, ckp)[0] == 0


def test_overflow_tie_takes_ckm_first():
    count, (_, states) = five_state_overflows([1.0], [1.0], start_state=2)
    assert count == 0
    assert states.tolist() == [1, 2]
    assert five_state_overflows([1.0], [1.0], start_state=-2)[0] == 1


# ------------------------------------------------------------------
# PFD agreement
# ------------------------------------------------------------------

def pfd_record(ckp, ckm, delay, start_state=0, lose=None, t_stop=None):
    """UP and DN of a PFD following the five-state machine.

    The lose argument drops that CKP edge index to model a missed edge.
    """
    if lose is not None:
        ckp = np.delete(ckp, lose)
    _, (times, states) = five_state_overflows(ckp, ckm, start_state)
    t_stop = t_stop or times[-1] + 5e-9
    t = np.arange(0, t_stop, 20e-12)
    last = np.searchsorted(times, t - delay, side="right") - 1
    state = np.where(last < 0, start_state, states[np.maximum(last, 0)])
    return t, VDD * (state > 0), VDD * (state < 0)


def test_pfd_agrees_with_small_delay():
    ckp, ckm = fast_slow(10)
    t, up, dn = pfd_record(ckp, ckm, 0.1e-9)
    assert pfd_disagreements(t, up, dn, VDD / 2, ckp, ckm, 0.0, t[-1]) == 0


def test_pfd_long_delay_counts():
    # UP toggles on all 98 edges, and each late edge counts once
    period = 10e-9
    ckp = np.arange(1, 50) * period
    ckm = ckp + 0.5 * period
    t, up, dn = pfd_record(ckp, ckm, 0.6e-9)
    assert pfd_disagreements(t, up, dn, VDD / 2, ckp, ckm, 0.0, t[-1]) == 98
    assert pfd_disagreements(t, up, dn, VDD / 2, ckp, ckm, 0.0, t[-1], min_width=1e-9) == 0


def test_pfd_lost_edge():
    ckp, ckm = fast_slow(10)

    # CKP edge 3 arrives in state +1
    _, (_, states) = five_state_overflows(ckp[:3], ckm[:2])
    assert states[-1] == 1
    t, up, dn = pfd_record(ckp, ckm, 0.1e-9, lose=3)
    assert pfd_disagreements(t, up, dn, VDD / 2, ckp, ckm, 0.0, t[-1]) >= 1


def test_pfd_lost_edge_swapped():
    ckp, ckm = fast_slow(10)
    t, dn, up = pfd_record(ckp, ckm, 0.1e-9, lose=3)
    assert pfd_disagreements(t, up, dn, VDD / 2, ckm, ckp, 0.0, t[-1]) >= 1
    assert pfd_disagreements(t, up, dn, VDD / 2, ckp, ckm, 0.0, t[-1]) >= 1


@pytest.mark.parametrize("start_state", [1, 2, -1, -2])
def test_pfd_ambiguous_start(start_state):
    period = 10e-9
    ckp = np.arange(1, 50) * period
    ckm = ckp + 0.5 * period
    t, up, dn = pfd_record(ckp, ckm, 0.1e-9, start_state=start_state)
    assert pfd_disagreements(t, up, dn, VDD / 2, ckp, ckm, 1e-9, t[-1]) == 0


def test_pfd_both_high():
    t = np.linspace(0, 10e-9, 101)
    high = np.full_like(t, VDD)
    with pytest.raises(MeasurementError):
        pfd_disagreements(t, high, high, VDD / 2, [5e-9], [6e-9], 0.0, 10e-9)


# ------------------------------------------------------------------
# SRO overflow
# ------------------------------------------------------------------

def test_sro_overflows():
    samples = np.arange(0, 11) * 10.0
    stages = [
        np.array([5.0, 15.0, 22.0, 28.0, 45.0]),
        np.array([1.0, 12.0, 61.0, 62.0, 63.0, 85.0, 90.0, 90.5]),
    ]
    assert sro_overflows(stages, samples) == 3
    assert sro_overflows(stages[:1], samples) == 1
    assert sro_overflows(stages[::-1], samples) == 3


def test_sro_boundary_sample():
    # A toggle on a sample instant belongs to the period it closes
    assert sro_overflows([np.array([10.0, 15.0])], [0.0, 10.0, 20.0]) == 0
    assert sro_overflows([np.array([10.0, 15.0])], [0.0, 9.0, 20.0]) == 1


def test_sro_slow_ring_never_overflows():
    samples = np.arange(200) * 10e-9
    assert sro_overflows([np.arange(1, 300) * 10.5e-9], samples) == 0
    assert sro_overflows([np.arange(1, 600) * 4.1e-9], samples) == 199


# ------------------------------------------------------------------
# Start-up and activity
# ------------------------------------------------------------------

def settling_codes(dead=50, total=400):
    pattern = np.resize([-3, -3, -4], total - dead)
    return np.concatenate((np.zeros(dead, int), pattern))


def test_startup_cycles():
    assert startup_cycles(settling_codes()) == 49
    assert startup_cycles(settling_codes(dead=0)) == 0


def test_startup_wrong_target():
    with pytest.raises(MeasurementError):
        startup_cycles(settling_codes(), target=-20 / 3)
    with pytest.raises(MeasurementError):
        startup_cycles(settling_codes(), target=10 / 3)


def test_startup_late_upset():
    codes = settling_codes()
    codes[300:310] = 4
    assert startup_cycles(codes) == 310


def test_startup_dead_converter():
    with pytest.raises(MeasurementError):
        startup_cycles(np.zeros(400, int))


def test_startup_short_record():
    with pytest.raises(MeasurementError):
        startup_cycles(settling_codes(dead=0, total=19))


def test_activity_passes():
    counts = check_activity({"cco_p": np.arange(50.0), "sro": np.arange(10.0)})
    assert counts == {"cco_p": 50, "sro": 10}


def test_activity_names_every_dead_block():
    with pytest.raises(MeasurementError) as failure:
        check_activity({"cco_p": np.arange(50.0), "cco_m": np.array([]), "sro": np.arange(9.0)})
    message = str(failure.value)
    assert "cco_m" in message and "sro" in message and "cco_p" not in message


def test_dead_record_fails_activity():
    t = np.linspace(0, 1e-6, 10001)
    flat = np.full_like(t, VDD)
    toggles = np.concatenate((crossings(t, flat, VDD / 2, "rise"), crossings(t, flat, VDD / 2, "fall")))
    with pytest.raises(MeasurementError):
        check_activity({"cco_p": toggles})


CCOS = {"CCO_P": np.arange(50.0), "CCO_M": np.arange(50.0)}


@pytest.mark.parametrize("sign, idle", [(-1, "SRO_P"), (1, "SRO_M")])
def test_segment_activity_other_sign_idle(sign, idle):
    sros = {"SRO_P": np.arange(40.0), "SRO_M": np.arange(40.0)}
    sros[idle] = np.array([])
    counts = check_segment_activity(CCOS, sros, sign)
    assert idle not in counts


@pytest.mark.parametrize("sign, active", [(-1, "SRO_M"), (1, "SRO_P")])
def test_segment_activity_dead_active_sro(sign, active):
    sros = {"SRO_P": np.arange(40.0), "SRO_M": np.arange(40.0)}
    sros[active] = np.arange(3.0)
    with pytest.raises(MeasurementError, match=active):
        check_segment_activity(CCOS, sros, sign)


def test_segment_activity_zero_input_needs_ccos():
    idle = {"SRO_P": np.array([]), "SRO_M": np.array([])}
    assert set(check_segment_activity(CCOS, idle, 0)) == {"CCO_P", "CCO_M"}
    with pytest.raises(MeasurementError, match="CCO_M"):
        check_segment_activity({"CCO_P": np.arange(50.0), "CCO_M": np.array([])}, idle, 0)


# ------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------

def test_power_sign():
    t = np.linspace(0, 1e-6, 11)
    v = np.full_like(t, VDD)
    assert supply_power(t, v, np.full_like(t, -1e-3), [(0, 1e-6)]) == pytest.approx(1.8e-3)
    assert supply_power(t, v, np.full_like(t, 1e-3), [(0, 1e-6)]) == pytest.approx(-1.8e-3)


def test_power_time_average():
    # Dense samples near zero would pull a plain sample mean well below the time average
    t = np.concatenate((np.linspace(0, 0.1, 1001)[:-1], np.linspace(0.1, 2.0, 20)))
    current = -t / VDD
    assert supply_power(t, np.full_like(t, VDD), current, [(0.0, 2.0)]) == pytest.approx(1.0)
    assert supply_power(t, np.full_like(t, VDD), current, [(0.5, 1.5)]) == pytest.approx(1.0)


@pytest.mark.parametrize("segments", [[(0.0, 1.0), (1.0, 2.0)], [(1.0, 2.0), (0.0, 1.0)]])
def test_power_largest_segment(segments):
    t = np.linspace(0, 2, 201)
    current = np.where(t < 1.0, -1e-3, -2e-3)
    current[100] = -1.5e-3
    expected = VDD * 2e-3 - VDD * 0.5e-3 * 0.01 / 2
    assert supply_power(t, np.full_like(t, VDD), current, segments) == pytest.approx(expected)


def test_power_segment_outside_record():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        supply_power(t, np.ones_like(t), -np.ones_like(t), [(0.5, 1.5)])


# ------------------------------------------------------------------
# Settled start of a PFD comparison
# ------------------------------------------------------------------

def test_settled_start_keeps_a_quiet_start():
    assert settled_start(10e-9, [5e-9, 15e-9], [7e-9], 1.5e-9) == 10e-9


def test_settled_start_waits_for_an_edge_in_flight():
    assert settled_start(10e-9, [9.6e-9], [3e-9], 1.5e-9) == pytest.approx(11.1e-9)


def test_settled_start_waits_through_a_chain_of_edges():
    assert settled_start(10e-9, [9.6e-9, 11.0e-9], [12.2e-9], 1.5e-9) == pytest.approx(13.7e-9)


def lead_by(fraction, cycles=60, period=10e-9):
    """CKP leading CKM by a fraction of a period, from 5 ns."""
    ckp = 5e-9 + np.arange(cycles) * period
    return ckp, ckp + fraction * period


def test_start_read_while_an_edge_is_in_flight_miscounts():
    # The PFD answers 0.4 ns late; the window opens 0.2 ns after a CKP
    # edge, while UP and DN still show the state before it. Read there,
    # the ideal machine starts one state low and departs every cycle.
    ckp, ckm = lead_by(0.9)
    t, up, dn = pfd_record(ckp, ckm, 0.4e-9)
    t_from = ckp[20] + 0.2e-9
    assert pfd_disagreements(t, up, dn, VDD / 2, ckp, ckm, t_from, t[-1], min_width=1.5e-9) > 20
    start = settled_start(t_from, ckp, ckm, 1.5e-9)
    assert pfd_disagreements(t, up, dn, VDD / 2, ckp, ckm, start, t[-1], min_width=1.5e-9) == 0


def test_lost_edge_after_a_settled_start_still_counts():
    ckp, ckm = lead_by(0.9)
    t, up, dn = pfd_record(ckp, ckm, 0.4e-9, lose=40)
    start = settled_start(ckp[20] + 0.2e-9, ckp, ckm, 1.5e-9)
    assert pfd_disagreements(t, up, dn, VDD / 2, ckp, ckm, start, t[-1], min_width=1.5e-9) >= 1
