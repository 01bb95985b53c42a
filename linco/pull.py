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


def beat_pull(fast_edges, slow_edges, start, stop, min_beats=2.0):
    """Lock range of two detuned rings, in Hz, from their beat.

    By Adler's relation the beat rate of two rings detuned by df, whose
    lock range is dfl, is df - dfl sin(2 pi phi) for a phase difference
    phi in cycles. Integrated, phi rides on its linear advance with a
    ripple of amplitude dfl / (2 pi df), so the rate swings by dfl either
    side of its mean. phi is read at every rising edge of the slow ring
    between start and stop and fitted with a line plus the sine and
    cosine of the beat phase. Returns the mean beat rate, dfl (half the
    peak-to-peak swing of the rate), its resolution (three standard
    errors of dfl, the smallest swing that the run tells from zero) and
    the number of beat periods. Fewer than min_beats beat periods fail:
    the rings are locked or the run is too short.
    """
    slow_edges = np.asarray(slow_edges, dtype=float)
    instants = slow_edges[(slow_edges >= start) & (slow_edges <= stop)]
    if len(instants) < 16:
        raise MeasurementError("the beat window holds fewer than 16 edges of the slow ring")
    phase = cycle_count(fast_edges, instants) - cycle_count(slow_edges, instants)
    beats = phase[-1] - phase[0]
    if abs(beats) < min_beats:
        raise MeasurementError(f"only {beats:.3g} beat periods in the window: "
                               f"the rings are locked or the run is too short")

    time = instants - instants[0]
    slope, offset = np.polyfit(time, phase, 1)
    angle = 2 * np.pi * (offset + slope * time)
    basis = np.column_stack((np.ones_like(time), time, np.cos(angle), np.sin(angle)))
    coefficients, *_ = np.linalg.lstsq(basis, phase, rcond=None)
    residual = phase - basis @ coefficients
    sigma = np.sqrt(np.sum(residual ** 2) / (len(phase) - len(coefficients)))
    covariance = sigma ** 2 * np.linalg.inv(basis.T @ basis)
    rate = coefficients[1]
    scale = 2 * np.pi * abs(rate)
    swing = scale * float(np.hypot(coefficients[2], coefficients[3]))
    error = scale * float(np.sqrt(max(covariance[2, 2], covariance[3, 3])))
    return float(rate), swing, 3 * error, float(beats)
