# ------------------------------------------------------------------
# measure.py  converter measurements on ngspice records
# ------------------------------------------------------------------

import numpy as np

from .errors import MeasurementError


# ------------------------------------------------------------------
# Waveform primitives
# ------------------------------------------------------------------

def crossings(t, v, level, direction):
    """Times where v crosses level ("rise" or "fall"), linearly interpolated."""
    t = np.asarray(t, dtype=float)
    offset = np.asarray(v, dtype=float) - level
    if t.shape != offset.shape:
        raise MeasurementError("time and value arrays differ in length")

    before, after = offset[:-1], offset[1:]
    if direction == "rise":
        index = np.nonzero((before < 0) & (after >= 0))[0]
    elif direction == "fall":
        index = np.nonzero((before >= 0) & (after < 0))[0]
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    fraction = -before[index] / (after[index] - before[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_code(t, dp, dm, clk_rise, threshold, lead=1e-9):
    """Output code at every rising CLK edge.

    Each bit is read at tc - lead. Edges whose sample instant falls
    outside the record are dropped. Returns (codes, edge_times).
    """
    if len(dp) != len(dm):
        raise MeasurementError("DP and DM bit counts differ")

    edges = np.asarray(clk_rise, dtype=float)
    edges = edges[(edges - lead >= t[0]) & (edges - lead <= t[-1])]
    instants = edges - lead

    codes = np.zeros(len(edges), dtype=int)
    for bit in dp:
        codes += np.interp(instants, t, bit) > threshold
    for bit in dm:
        codes -= np.interp(instants, t, bit) > threshold
    return codes, edges


# ------------------------------------------------------------------
# Decimation and static figures
# ------------------------------------------------------------------

def sinc2_average(codes, span=200):
    """Sinc2 (triangle) weighted average of the last span codes."""
    if span < 2 or span % 2:
        raise ValueError("span must be an even number of at least 2")
    codes = np.asarray(codes, dtype=float)
    if len(codes) < span:
        raise MeasurementError(f"{len(codes)} codes recorded, {span} needed")

    # The triangle has span - 1 taps, so the oldest code gets no weight
    box = np.ones(span // 2)
    weights = np.concatenate(([0.0], np.convolve(box, box)))
    return float(np.dot(weights, codes[-span:]) / weights.sum())


def figures(avg_neg, avg_pos, avg_zero, i_neg=-20e-6, i_pos=20e-6,
            lsb=6e-6, fs_codes=20 / 6):
    """Gain, offset and tracking errors from the three sinc2 averages."""
    span = 2 * fs_codes
    errors = [abs(avg - current / lsb)
              for avg, current in ((avg_neg, i_neg), (avg_pos, i_pos), (avg_zero, 0.0))]
    return {
        "gain_error_pct":        100 * ((avg_pos - avg_neg) / span - 1),
        "offset_pct_fs":         100 * avg_zero / span,
        "tracking_error_pct_fs": 100 * max(errors) / span,
    }


# ------------------------------------------------------------------
# Five-state phase detector
# ------------------------------------------------------------------

def _merge_edges(ckp_times, ckm_times):
    # CKM sorts ahead of CKP at equal times
    times = np.concatenate((np.asarray(ckm_times, float), np.asarray(ckp_times, float)))
    steps = np.concatenate((-np.ones(len(ckm_times), int), np.ones(len(ckp_times), int)))
    order = np.lexsort((steps, times))
    return times[order], steps[order]


def _run_machine(times, steps, start_state):
    states = np.empty(len(steps), dtype=int)
    overflow = np.zeros(len(steps), dtype=bool)
    state = start_state
    for index, step in enumerate(steps):
        if state + step > 2 or state + step < -2:
            overflow[index] = True
        else:
            state += step
        states[index] = state
    return states, overflow


def five_state_overflows(ckp_times, ckm_times, start_state=0,
                         t_from=-np.inf, t_to=np.inf):
    """Count edges lost by the saturating five-state machine.

    A CKP edge in state +2 or a CKM edge in state -2 is an overflow.
    The machine runs from the first edge, and only overflows within
    [t_from, t_to] are counted. On an exact tie CKM is processed first.
    Returns (count, (times, states)) with the state after every edge.
    """
    if start_state not in range(-2, 3):
        raise ValueError(f"start state {start_state} is outside -2..2")
    times, steps = _merge_edges(ckp_times, ckm_times)
    states, overflow = _run_machine(times, steps, start_state)
    counted = overflow & (times >= t_from) & (times <= t_to)
    return int(counted.sum()), (times, states)


def settled_start(t_from, ckp_times, ckm_times, delay):
    """The first time from t_from at which no CK edge lies within delay before it.

    UP and DN show the state of the real PFD only once it has answered the
    last CK edge, so a comparison that reads its start state from them must
    start where no edge is still in flight.
    """
    edges = np.sort(np.concatenate((np.asarray(ckp_times, float),
                                    np.asarray(ckm_times, float))))
    start = t_from
    while True:
        recent = edges[(edges > start - delay) & (edges <= start)]
        if len(recent) == 0:
            return start
        start = recent[-1] + delay


def pfd_disagreements(t, up, dn, threshold, ckp_times, ckm_times, t_from, t_to,
                      min_width=0.3e-9):
    """Count intervals where the simulated PFD departs from the ideal machine.

    The ideal machine starts at t_from in a state that matches UP and DN
    there. Every maximal interval in which UP or DN differs for longer
    than min_width counts once. When UP or DN is high the start state is
    ambiguous (1 or 2), so both are tried and the smaller count is kept.
    """
    t = np.asarray(t, dtype=float)
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasurementError("comparison window lies outside the record")

    # Candidate start states
    up_high = np.interp(t_from, t, up) > threshold
    dn_high = np.interp(t_from, t, dn) > threshold
    if up_high and dn_high:
        raise MeasurementError(f"UP and DN are both high at {t_from:.4g} s")
    candidates = (1, 2) if up_high else (-1, -2) if dn_high else (0,)

    # Segments on which every signal is constant
    ckp = np.asarray(ckp_times, float)
    ckm = np.asarray(ckm_times, float)
    ckp = ckp[(ckp > t_from) & (ckp <= t_to)]
    ckm = ckm[(ckm > t_from) & (ckm <= t_to)]
    breaks = [np.array([t_from, t_to]), ckp, ckm]
    for wave in (up, dn):
        for direction in ("rise", "fall"):
            found = crossings(t, wave, threshold, direction)
            breaks.append(found[(found > t_from) & (found < t_to)])
    bounds = np.unique(np.concatenate(breaks))
    middles = 0.5 * (bounds[:-1] + bounds[1:])
    widths = np.diff(bounds)
    up_sim = np.interp(middles, t, up) > threshold
    dn_sim = np.interp(middles, t, dn) > threshold

    times, steps = _merge_edges(ckp, ckm)
    last = np.searchsorted(times, middles, side="right") - 1

    counts = []
    for start in candidates:
        states, _ = _run_machine(times, steps, start)
        ideal = np.where(last < 0, start, states[np.maximum(last, 0)])
        wrong = (up_sim != (ideal > 0)) | (dn_sim != (ideal < 0))
        counts.append(_long_runs(wrong, widths, min_width))
    return min(counts)


def _long_runs(flags, widths, min_width):
    count = 0
    length = 0.0
    for flag, width in zip(flags, widths):
        if flag:
            length += width
            continue
        count += length > min_width
        length = 0.0
    return int(count + (length > min_width))


# ------------------------------------------------------------------
# Ring oscillator quantizer
# ------------------------------------------------------------------

def sro_overflows(stage_toggle_times, sample_times):
    """Count sample periods in which any SRO stage toggles more than once."""
    samples = np.asarray(sample_times, dtype=float)
    if len(samples) < 2:
        raise MeasurementError("fewer than two sample instants")

    crowded = np.zeros(len(samples) - 1, dtype=bool)
    for toggles in stage_toggle_times:
        position = np.searchsorted(np.sort(np.asarray(toggles, float)), samples, side="right")
        crowded |= np.diff(position) > 1
    return int(crowded.sum())


# ------------------------------------------------------------------
# Start-up, activity and power
# ------------------------------------------------------------------

def startup_cycles(codes, target=-10 / 3, window=20, tolerance=0.25):
    """Clock cycles until every later window mean stays near target."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) < window:
        raise MeasurementError(f"{len(codes)} codes recorded, {window} needed")

    running = np.concatenate(([0.0], np.cumsum(codes)))
    means = (running[window:] - running[:-window]) / window
    settled = np.abs(means - target) <= tolerance
    if not settled[-1]:
        raise MeasurementError(
            f"output never settles to {target:.4g} (last window mean {means[-1]:.4g})")
    outside = np.nonzero(~settled)[0]
    return int(outside[-1] + 1) if len(outside) else 0


def check_activity(named_toggle_times, minimum=10):
    """Raise unless every block toggles at least minimum times."""
    counts = {name: len(times) for name, times in named_toggle_times.items()}
    idle = [f"{name} ({count})" for name, count in counts.items() if count < minimum]
    if idle:
        raise MeasurementError(
            f"blocks with fewer than {minimum} toggles: {', '.join(idle)}")
    return counts


def check_segment_activity(cco_toggles, sro_toggles, sign, minimum=10):
    """Raise unless both CCOs toggle and the SRO of the input's sign does.

    cco_toggles holds CCO_P and CCO_M over the run, sro_toggles SRO_P and
    SRO_M over the segment. At -FS the loop holds the phase below zero,
    so SRO_P may rightly stay idle, and at +FS SRO_M. A segment at zero
    input asks for the CCOs alone.
    """
    needed = dict(cco_toggles)
    if sign > 0:
        needed["SRO_P"] = sro_toggles["SRO_P"]
    elif sign < 0:
        needed["SRO_M"] = sro_toggles["SRO_M"]
    return check_activity(needed, minimum)


def supply_power(t, v_vdd, i_vdd, segments):
    """Largest time-averaged supply power over the segments, in watts.

    ngspice gives the current of a voltage source flowing from + to -
    through the source, so a source delivering power shows a negative
    i(vdd). The sign is inverted to report drawn power as positive.
    """
    t = np.asarray(t, dtype=float)
    power = -np.asarray(v_vdd, dtype=float) * np.asarray(i_vdd, dtype=float)
    if not segments:
        raise MeasurementError("no power segments given")

    averages = []
    for start, stop in segments:
        if not t[0] <= start < stop <= t[-1]:
            raise MeasurementError(f"segment ({start:.4g}, {stop:.4g}) lies outside the record")
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.concatenate(([np.interp(start, t, power)], power[inside],
                                 [np.interp(stop, t, power)]))
        averages.append(np.trapezoid(values, times) / (stop - start))
    return float(max(averages))
