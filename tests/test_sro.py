# ------------------------------------------------------------------
# test_sro.py  SRO skew and gate-pulse gain measurement
# ------------------------------------------------------------------

import numpy as np
import pytest

from linco import MeasurementError
from linco.sro import (
    pulse_gain_error,
    pulse_widths,
    revolution_rate,
    skew,
    write_delays,
)

EDGE_GAP = 2.5e-9
REVOLUTION = 8 * EDGE_GAP


# ------------------------------------------------------------------
# Ideal ring record
# ------------------------------------------------------------------

def ring_edges(stop, hold, release, widths, spacing, first, advance=0.0):
    """Edge times of an ideal ring that is held and pulsed.

    Each pulse moves the phase by its width plus advance (in edges), and
    so does the release after the hold, so advance is the gain error the
    measurement must return. Also returns the revolution marks (every
    eighth edge, as one output's rises).
    """
    segments = [(0.0, hold, hold / EDGE_GAP)]
    for k, width in enumerate(widths):
        start = first + k * spacing
        segments.append((start, start + width, width / EDGE_GAP + advance))
    segments.append((release, release + 1e-9, 1e-9 / EDGE_GAP + advance))
    segments.append((release + 1e-9, stop, (stop - release - 1e-9) / EDGE_GAP))

    numbers, times, phase = [], [], 0.0
    for begin, end, total in segments:
        for number in range(int(np.floor(phase)) + 1, int(np.floor(phase + total)) + 1):
            numbers.append(number)
            times.append(begin + (number - phase) / total * (end - begin))
        phase += total
    numbers, times = np.array(numbers), np.array(times)
    return times, times[numbers % 8 == 0]


PULSES = [1e-9] * 20


def run_error(advance, widths=PULSES, rate=1 / REVOLUTION):
    edges, marks = ring_edges(1.2e-6, 400e-9, 700e-9, widths, 10e-9, 410e-9, advance)
    return pulse_gain_error(edges, marks, 400e-9, 700e-9, widths, rate, 40e-9)


# ------------------------------------------------------------------
# Gate-pulse gain
# ------------------------------------------------------------------

def test_exact_pulses_give_no_error():
    assert run_error(0.0) == pytest.approx(0.0, abs=1e-9)


def test_known_excess_is_found():
    assert run_error(0.25) == pytest.approx(0.25, abs=1e-9)
    assert run_error(-0.1) == pytest.approx(-0.1, abs=1e-9)


def test_rate_off_by_two_is_caught():
    error = run_error(0.0, rate=2 / REVOLUTION)
    assert abs(error) > 0.05


def test_rate_of_a_steady_ring():
    marks = np.arange(0, 40) * REVOLUTION
    assert revolution_rate(marks, 0, 1e-6) == pytest.approx(1 / REVOLUTION)


def test_widths_of_gate_pulses():
    rises = np.array([10e-9, 20e-9, 30e-9])
    falls = rises + 0.3e-9
    assert pulse_widths(rises, falls, 0, 1e-6) == pytest.approx([0.3e-9] * 3)


def test_unended_pulse_fails():
    with pytest.raises(MeasurementError):
        pulse_widths([10e-9, 20e-9], [10.3e-9], 0, 1e-6)


def test_train_without_marks_after_release_fails():
    edges, marks = ring_edges(1.2e-6, 400e-9, 700e-9, PULSES, 10e-9, 410e-9)
    with pytest.raises(MeasurementError):
        pulse_gain_error(edges, marks[marks < 500e-9], 400e-9, 700e-9, PULSES,
                         1 / REVOLUTION, 40e-9)


# ------------------------------------------------------------------
# Skew
# ------------------------------------------------------------------

def square_ring(output_delay_rise, output_delay_fall, count=20):
    """Write times of one stage and the output edges that follow them."""
    m_writes = np.arange(count) * REVOLUTION
    p_writes = m_writes + REVOLUTION / 2
    return m_writes, p_writes, m_writes + output_delay_rise, p_writes + output_delay_fall


def test_skew_of_matched_edges():
    m, p, rises, falls = square_ring(0.3e-9, 0.35e-9)
    value = skew(write_delays(m, rises, 5e-9), write_delays(p, falls, 5e-9))
    assert value == pytest.approx(0.05e-9)


def test_late_fall_is_caught():
    m, p, rises, falls = square_ring(0.3e-9, 1.3e-9)
    value = skew(write_delays(m, rises, 5e-9), write_delays(p, falls, 5e-9))
    assert value == pytest.approx(1.0e-9)


def test_swapped_output_is_caught():
    # an output that follows M instead of P rises half a revolution late
    m, p, rises, falls = square_ring(0.3e-9, 0.3e-9)
    with pytest.raises(MeasurementError):
        write_delays(m, falls, 5e-9)


def test_missing_edges_fail():
    with pytest.raises(MeasurementError):
        write_delays([], [1e-9, 2e-9], 5e-9)
    with pytest.raises(MeasurementError):
        skew([], [1e-10])


def test_garbled_times_fail():
    with pytest.raises(MeasurementError):
        write_delays([0.0, np.nan, 2e-8, 3e-8], [1e-9, 2.1e-8, 3.1e-8, 4.1e-8], 5e-9)
    with pytest.raises(MeasurementError):
        write_delays([3e-8, 2e-8, 1e-8, 0.0], [1e-9, 2.1e-8, 3.1e-8, 4.1e-8], 5e-9)
