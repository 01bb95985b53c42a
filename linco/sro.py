# ------------------------------------------------------------------
# sro.py  SRO output skew and gate-pulse gain
# ------------------------------------------------------------------

import numpy as np

from .errors import MeasurementError

EDGES_PER_REVOLUTION = 8
MINIMUM_EDGES = 4


def _times(values, name):
    times = np.asarray(values, dtype=float)
    if times.ndim != 1:
        raise MeasurementError(f"{name} must be a list of times")
    if not np.all(np.isfinite(times)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    if np.any(np.diff(times) < 0):
        raise MeasurementError(f"{name} is not in time order")
    return times


# ------------------------------------------------------------------
# Skew
# ------------------------------------------------------------------

def write_delays(writes, outputs, window):
    """Delay from each output edge back to the latest write before it.

    writes are the crossings of the stage node whose fall writes the
    stage in the direction of these output edges. An output edge with
    no write within window before it fails the measurement, so an
    output that follows the wrong node is caught.
    """
    writes = _times(writes, "writes")
    outputs = _times(outputs, "output edges")
    if len(writes) < MINIMUM_EDGES or len(outputs) < MINIMUM_EDGES:
        raise MeasurementError("too few writes or output edges")
    index = np.searchsorted(writes, outputs, side="right") - 1
    keep = index >= 0
    delays = outputs[keep] - writes[index[keep]]
    if len(delays) < MINIMUM_EDGES:
        raise MeasurementError("too few output edges after a write")
    if np.any(delays > window):
        raise MeasurementError(f"an output edge comes {delays.max() * 1e9:.3g} ns after its write")
    return delays


def skew(rise_delays, fall_delays):
    """Worst difference between a rise-to-write and a fall-to-write delay."""
    rise = _times(np.sort(rise_delays), "rise delays")
    fall = _times(np.sort(fall_delays), "fall delays")
    if not len(rise) or not len(fall):
        raise MeasurementError("no delays to compare")
    return float(max(rise.max() - fall.min(), fall.max() - rise.min()))


# ------------------------------------------------------------------
# Rate and gate-pulse gain
# ------------------------------------------------------------------

def revolution_rate(marks, start, stop):
    """Mean revolution rate f_H from one output's rising edges in a window."""
    marks = _times(marks, "revolution marks")
    inside = marks[(marks >= start) & (marks <= stop)]
    if len(inside) < 3:
        raise MeasurementError("fewer than three revolutions in the rate window")
    return float((len(inside) - 1) / (inside[-1] - inside[0]))


def pulse_gain_error(edges, marks, hold, release, widths, rate, settle):
    """Edges a pulse beyond width * 8 * f_H, from a held pulse train.

    The ring runs, is held at hold, gets the gate pulses of the given
    widths and runs again from release. The advance is counted between
    the last revolution mark (one output's rising edge) at least settle
    before hold and the first mark at least settle after release, so it
    is a whole number of revolutions and the ring runs freely at both
    ends. The hold and release edges act as one more pulse, so the
    excess is shared by len(widths) + 1 pulses.
    """
    edges = _times(edges, "edges")
    marks = _times(marks, "revolution marks")
    widths = np.asarray(widths, dtype=float)
    if not len(widths) or np.any(~np.isfinite(widths)) or np.any(widths <= 0):
        raise MeasurementError("pulse widths must be positive")
    if not rate > 0 or release <= hold:
        raise MeasurementError("rate and hold span must be positive")

    before = marks[marks <= hold - settle]
    after = marks[marks >= release + settle]
    if not len(before) or not len(after):
        raise MeasurementError("no revolution mark on one side of the pulse train")
    start, stop = before[-1], after[0]

    # edges sit exactly on the marks, so take half a gap either way
    advance = np.count_nonzero((edges > start + 1e-13) & (edges <= stop + 1e-13))
    running = (hold - start) + (stop - release) + widths.sum()
    expected = EDGES_PER_REVOLUTION * rate * running
    return float((advance - expected) / (len(widths) + 1))


def pulse_widths(rises, falls, start, stop):
    """Widths of the high pulses whose rising edge lies in a window."""
    rises = _times(rises, "gate rises")
    falls = _times(falls, "gate falls")
    rises = rises[(rises >= start) & (rises <= stop)]
    if not len(rises):
        raise MeasurementError("no gate pulses in the window")
    index = np.searchsorted(falls, rises, side="right")
    if np.any(index >= len(falls)):
        raise MeasurementError("a gate pulse never ends")
    return falls[index] - rises
