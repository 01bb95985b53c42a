# ------------------------------------------------------------------
# lock.py  SRO revolution periods and lock figures
# ------------------------------------------------------------------

import numpy as np

from .errors import MeasurementError
from .measure import crossings

TOLERANCE = 0.02
MINIMUM_REVOLUTIONS = 3


# ------------------------------------------------------------------
# Revolutions
# ------------------------------------------------------------------

def revolutions(t, v, threshold):
    """End times and periods of the ring revolutions seen on one output.

    An output of a one-edge ring rises once per revolution, so the
    period is the time between successive rising crossings.
    """
    rises = crossings(t, v, threshold, "rise")
    if len(rises) < 2:
        raise MeasurementError("output rises fewer than twice")
    return rises[1:], np.diff(rises)


def _window(ends, periods, start, stop):
    inside = (ends - periods >= start) & (ends <= stop)
    if inside.sum() < MINIMUM_REVOLUTIONS:
        raise MeasurementError(f"only {int(inside.sum())} revolutions in the final window")
    return periods[inside]


# ------------------------------------------------------------------
# Lock figures
# ------------------------------------------------------------------

def lock_figures(ends, periods, clock_period, t_start, t_stop, final_cycles=50,
                 tolerance=TOLERANCE):
    """Settling, ripple and SRO count of one free-running ring.

    The final value is the mean revolution period over the last
    final_cycles clock periods. Settling ends with the last revolution
    outside tolerance of that value and is counted in clock periods
    from t_start. Returns a dict of settle_cycles, ripple_pct,
    sro_count and period_s.
    """
    ends = np.asarray(ends, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if ends.shape != periods.shape or not len(ends):
        raise MeasurementError("no revolutions to judge")
    if not (np.all(np.isfinite(ends)) and np.all(np.isfinite(periods))):
        raise MeasurementError("revolution record holds NaN or infinite values")
    if np.any(periods <= 0):
        raise MeasurementError("revolution periods must be positive")
    if clock_period <= 0 or t_stop <= t_start:
        raise MeasurementError("clock period and record span must be positive")

    final = _window(ends, periods, t_stop - final_cycles * clock_period, t_stop)
    mean = float(np.mean(final))

    judged = ends > t_start
    outside = np.nonzero(judged & (np.abs(periods / mean - 1) > tolerance))[0]
    if len(outside):
        settled_at = ends[outside[-1]]
    else:
        settled_at = ends[judged][0] - periods[judged][0]
    settle = max(0.0, (settled_at - t_start) / clock_period)

    return {
        "settle_cycles": settle,
        "ripple_pct": 100 * (final.max() - final.min()) / mean,
        "sro_count": 8 * clock_period / mean,
        "period_s": mean,
    }


def start_figures(t, v, threshold, clock_period, t_start, t_stop, final_cycles=50):
    """Settling and SRO count of a ring that may not run at all.

    A ring with fewer than three revolutions in the final window has not
    locked: its settling is the whole record from t_start, in clock
    periods, its SRO count is 8 times the rising crossings in that window
    over final_cycles, and its ripple is None. Otherwise the figures are
    those of lock_figures, with settling counted from t_start.
    """
    rises = crossings(t, v, threshold, "rise")
    window = t_stop - final_cycles * clock_period
    if np.count_nonzero(rises > window) <= MINIMUM_REVOLUTIONS:
        return {
            "settle_cycles": (t_stop - t_start) / clock_period,
            "ripple_pct": None,
            "sro_count": 8 * np.count_nonzero(rises > window) / final_cycles,
            "period_s": None,
        }
    return lock_figures(rises[1:], np.diff(rises), clock_period, t_start, t_stop,
                        final_cycles)


def worst_count(counts, centre=3.7):
    """The SRO count furthest from the centre of its window."""
    counts = [float(count) for count in counts]
    if not counts:
        raise MeasurementError("no SRO counts")
    return max(counts, key=lambda count: abs(count - centre))


# ------------------------------------------------------------------
# Edge count of a four-stage twisted ring
# ------------------------------------------------------------------

def circulating_edges(levels):
    """Edges held by a twisted ring from its stage levels (True or False).

    A boundary between neighbouring stages holds an edge where they
    differ, and the closure, which inverts, where they are equal.
    """
    levels = [bool(level) for level in levels]
    if len(levels) < 2:
        raise MeasurementError("a ring needs at least two stages")
    count = sum(a != b for a, b in zip(levels, levels[1:]))
    return count + (levels[-1] == levels[0])
