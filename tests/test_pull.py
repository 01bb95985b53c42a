# ------------------------------------------------------------------
# test_pull.py  lock range from the beat of two detuned rings
# ------------------------------------------------------------------

import numpy as np
import pytest

from linco import MeasurementError
from linco.pull import beat_pull

F_SLOW = 147.0e6
STOP   = 8e-6


def adler_edges(detune, lock_range, jitter=0.0, seed=1):
    """Rising edges of a slow ring and of a fast ring pulled by Adler's relation."""
    step = 20e-12
    t = np.arange(0, STOP, step)
    phase = np.zeros_like(t)
    for k in range(1, len(t)):
        phase[k] = phase[k - 1] + step * (detune - lock_range * np.sin(2 * np.pi * phase[k - 1]))
    slow = np.arange(0, STOP * F_SLOW) / F_SLOW
    cycles = F_SLOW * t + phase
    fast = np.interp(np.arange(1, int(cycles[-1])), cycles, t)
    rng = np.random.default_rng(seed)
    return (fast + rng.normal(0, jitter, len(fast)),
            slow + rng.normal(0, jitter, len(slow)))


def test_known_lock_range():
    fast, slow = adler_edges(300e3, 20e3)
    rate, swing, resolution, beats = beat_pull(fast, slow, 0.2e-6, 7.8e-6)
    assert swing == pytest.approx(20e3, rel=0.03)
    assert rate == pytest.approx(np.sqrt(300e3 ** 2 - 20e3 ** 2), rel=0.01)
    assert resolution < 200
    assert beats > 2
    assert resolution < 1e3


def test_factor_of_two_is_caught():
    fast, slow = adler_edges(300e3, 40e3)
    _, swing, _, _ = beat_pull(fast, slow, 0.2e-6, 7.8e-6)
    assert swing == pytest.approx(40e3, rel=0.03)


def test_uncoupled_rings_read_near_zero_with_their_resolution():
    fast, slow = adler_edges(300e3, 0.0, jitter=0.2e-12)
    _, swing, resolution, _ = beat_pull(fast, slow, 0.2e-6, 7.8e-6)
    assert swing < resolution
    assert 0 < resolution < 500


def test_swapped_rings_give_the_same_swing():
    fast, slow = adler_edges(300e3, 20e3)
    forward = beat_pull(fast, slow, 0.2e-6, 7.8e-6)
    backward = beat_pull(slow, fast, 0.2e-6, 7.8e-6)
    assert backward[0] == pytest.approx(-forward[0], rel=1e-3)
    assert backward[1] == pytest.approx(forward[1], rel=0.02)


def test_locked_rings_fail():
    fast, slow = adler_edges(10e3, 20e3)
    with pytest.raises(MeasurementError, match="locked or the run is too short"):
        beat_pull(fast, slow, 0.2e-6, 7.8e-6)


def test_window_beyond_the_edges_fails():
    fast, slow = adler_edges(300e3, 20e3)
    with pytest.raises(MeasurementError, match="beyond a ring's edges"):
        beat_pull(fast, slow, 0.2e-6, 9e-6)


def test_garbled_edges_fail():
    fast, slow = adler_edges(300e3, 20e3)
    with pytest.raises(MeasurementError, match="time order"):
        beat_pull(fast[::-1], slow, 0.2e-6, 7.8e-6)


def test_window_ending_inside_the_last_period_passes():
    fast, slow = adler_edges(300e3, 20e3)
    end = min(fast[-1], slow[-1]) - 1e-12
    _, swing, _, _ = beat_pull(fast, slow, 0.2e-6, end)
    assert swing == pytest.approx(20e3, rel=0.03)
