# ------------------------------------------------------------------
# pull.py  injection pull of two detuned rings from their beat
# ------------------------------------------------------------------

import numpy as np

from .errors import MeasurementError


def cycle_count(edge_times, instants):
    """Cycles of a ring at each instant, interpolated between its edges."""
    edge_times = np.asarray(edge_times, dtype=float)
    if len(edge_times) < 2 or np.any(np.diff(edge_times) <= 0):
        raise MeasurementError("a ring needs at least two rising edges in time order")
    if instants[0] < edge_times[0] or instants[-1] > edge_times[-1]:
        raise MeasurementError("the beat window reaches beyond a ring's edges")
    return np.interp(instants, edge_times, np.arange(len(edge_times), dtype=float))


def beat_pull(fast_edges, slow_edges, start, stop, window, min_beats=2.0):
    """Lock range of two detuned rings, in Hz, from their beat.

    By Adler's relation the beat rate of two rings detuned by df, whose
    lock range is dfl, is df - dfl sin(2 pi phi) for a phase difference
    phi in cycles, so the rate swings by dfl either side of df. The rate
    is taken over disjoint windows and fitted against sin and cos of
    phi. Returns the mean beat rate, dfl (half the peak-to-peak swing of
    the fitted rate), its resolution (three standard errors of dfl, the
    smallest swing that the run tells from zero) and the number of beat
    periods. Fewer than min_beats beat periods fail: the rings are locked
    or the run is too short.
    """
    if window <= 0 or stop - start < 8 * window:
        raise MeasurementError("the beat window needs at least eight rate windows")
    instants = np.arange(start, stop + window / 2, window)
    phase = cycle_count(fast_edges, instants) - cycle_count(slow_edges, instants)
    beats = phase[-1] - phase[0]
    if abs(beats) < min_beats:
        raise MeasurementError(f"only {beats:.3g} beat periods in the window: "
                               f"the rings are locked or the run is too short")
    rate = np.diff(phase) / window
    middle = 2 * np.pi * (phase[:-1] + phase[1:]) / 2
    basis = np.column_stack((np.ones_like(middle), np.sin(middle), np.cos(middle)))
    coefficients, *_ = np.linalg.lstsq(basis, rate, rcond=None)
    residual = rate - basis @ coefficients
    count = len(rate)
    sigma = np.sqrt(np.sum(residual ** 2) / (count - 3))
    covariance = sigma ** 2 * np.linalg.inv(basis.T @ basis)
    swing = float(np.hypot(coefficients[1], coefficients[2]))
    error = float(np.sqrt(max(covariance[1, 1], covariance[2, 2])))
    return float(coefficients[0]), swing, 3 * error, float(beats)
