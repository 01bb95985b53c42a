#!/usr/bin/env python3
# ------------------------------------------------------------------
# pfd.py  phase detector against the saturating five-state machine
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linco import (  # noqa: E402
    MeasurementError,
    bench_main,
    edges,
    five_state_overflows,
    pfd_disagreements,
    print_figures,
    run_ngspice_retry,
    signal,
)

# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------
RAMP   = 20e-9
START  = 25e-9
EDGE   = 100e-12
SETTLE = 60e-9

# CKP runs ahead of CKM, then behind it, far enough to saturate at +2
# and then at -2 (segment end, CKP period, CKM period)
PLAN = [(310e-9, 1 / 150e6, 1 / 130e6),
        (640e-9, 1 / 110e6, 1 / 130e6)]

# Close edges: both clocks at one period, CKP leading CKM by each lead
# in turn. The pairs start in states 0, +1 and -1, where the order of two
# close edges cannot change the state they leave, so the ideal machine
# holds for any lead. The leads from state 0 run to 320 ps so that a
# dead zone wider than 160 ps is still bracketed.
CLOSE_PERIOD = 1 / 130e6
CLOSE_GAP    = 5e-9
LEADS_ZERO   = [320e-12, 240e-12, 160e-12, 120e-12, 80e-12, 60e-12, 40e-12, 20e-12,
                10e-12, 5e-12, 0.0, -5e-12, -10e-12, -20e-12, -40e-12, -60e-12,
                -80e-12, -120e-12, -160e-12, -240e-12, -320e-12]
LEADS_SIDE   = [20e-12, 0.0, -20e-12]
TAIL         = 20e-9

# a pulse must reach the SRO gate inside this window after the pair
PULSE_WINDOW = 1.5e-9

# Solver settings (integration, step cap) in the order they are tried.
# The first is the setting this bench always used. The fast run stalled
# once with "timestep too small" at 492.5 ns, between clock edges with
# every node within 0.1 V of a rail, the kind of stall met in the loop
# runs, so a stall is run again on the next setting.
SETTINGS = [("gear", "50p"), ("trap", "50p"), ("gear", "40p")]

DECK = """\
* pfd run
.include {header}
.include {netlist}

vdd   vdd  0 pwl(0 0 {ramp} {vdd})
vpfd  vddp 0 pwl(0 0 {ramp} {vdd})

* CCO outputs through 100 ohm with 100 ps edges
vckp  ckps 0 pwl({ckp})
vckm  ckms 0 pwl({ckm})
rckp  ckps ckp 100
rckm  ckms ckm 100

* the SRO pair is the load, biased from the bench; the detector has
* its own supply for its current
vbs   vbss 0 {vbs}
rbs   vbss vbs 10k
xpfd  ckp ckm up dn vddp 0 pfd
xsro  up dn vbs pp0 pp1 pp2 pp3 pm0 pm1 pm2 pm3 vdd 0 sro_pair

.options reltol=1e-3 method={method}

.control
set num_threads=1
set filetype=binary
save v(ckp) v(ckm) v(up) v(dn) i(vpfd)
tran 10p {stop} 0 {step}
write {raw}
quit
.endc
.end
"""


def plan_toggles(segments):
    """Toggle times of a square wave whose period changes per segment."""
    toggles, time = [], START
    for end, period in segments:
        while time + period / 2 < end:
            toggles.append(time)
            time += period / 2
    if len(toggles) % 2:
        toggles.append(time)
    return toggles


def wave(toggles, vdd):
    """PWL points of a wave that starts low and flips at each toggle."""
    points, level = [(0.0, 0.0)], 0.0
    for time in toggles:
        points.append((time, level))
        level = vdd - level
        points.append((time + EDGE, level))
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


def close_segment(start, state):
    """Rise times of CKP and CKM, and the pairs, for the close-edge segment."""
    ckp, ckm, pairs = [], [], []
    time = start

    def level(target):
        nonlocal time, state
        while state != target:
            (ckp if state < target else ckm).append(time)
            state += 1 if state < target else -1
            time += CLOSE_PERIOD

    def run(leads):
        nonlocal time
        for lead in leads:
            ckm.append(time)
            ckp.append(time - lead)
            pairs.append((state, lead, time))
            time += CLOSE_PERIOD

    level(0)
    run(LEADS_ZERO)
    level(1)
    run(LEADS_SIDE)
    level(-1)
    run(LEADS_SIDE)
    return ckp, ckm, pairs, time


def with_falls(rises):
    return [t for rise in rises for t in (rise, rise + CLOSE_PERIOD / 2)]


def pulse_width(t, v, half, t_from, t_to):
    """Time that v spends above half inside [t_from, t_to]."""
    inside = (t >= t_from) & (t <= t_to)
    if not np.any(inside):
        return 0.0
    tt, vv = t[inside], v[inside]
    return float(np.sum(np.diff(tt) * (vv[:-1] > half)))


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    work = Path(os.environ.get("SIGNOFF_DIR", "build/pfd"))
    work.mkdir(parents=True, exist_ok=True)

    # Square-wave segments, then the close pairs. The machine has
    # saturated at -2 by the end of the square waves, so its state there
    # is known whatever it started from.
    ckp_toggles = plan_toggles([(end, ckp) for end, ckp, _ in PLAN])
    ckm_toggles = plan_toggles([(end, ckm) for end, _, ckm in PLAN])
    planned = [five_state_overflows(ckp_toggles[::2], ckm_toggles[::2], start)[1][1][-1]
               for start in range(-2, 3)]
    if len(set(planned)) != 1:
        raise MeasurementError("the square-wave segments do not settle the machine")
    close_start = max(ckp_toggles[-1], ckm_toggles[-1]) + CLOSE_GAP
    ckp_close, ckm_close, pairs, close_end = close_segment(close_start, planned[0])
    ckp_toggles += with_falls(ckp_close)
    ckm_toggles += with_falls(ckm_close)
    stop = close_end + TAIL

    folder = work / "run"

    def write_deck(setting):
        method, step = setting
        text = DECK.format(
            header=os.environ["SIGNOFF_HEADER"],
            netlist=os.environ["SIGNOFF_NETLIST"],
            ramp=f"{RAMP:.4g}",
            vdd=vdd,
            vbs=0.4,
            ckp=wave(ckp_toggles, vdd),
            ckm=wave(ckm_toggles, vdd),
            method=method,
            step=step,
            stop=f"{stop:.4g}",
            raw=folder / "run.raw",
        )
        (folder / "run.sp").write_text(text)

    record, _, retried = run_ngspice_retry(folder, stop, write_deck, SETTINGS)

    t = record["time"]
    half = vdd / 2
    up = signal(record, "up")
    dn = signal(record, "dn")
    ckp = edges(record, "ckp", half)
    ckm = edges(record, "ckm", half)

    # The stimulus must drive the ideal machine into both ends
    t_from, t_to = START + SETTLE, stop - 1e-9
    up_high = np.interp(t_from, t, up) > half
    dn_high = np.interp(t_from, t, dn) > half
    starts = (1, 2) if up_high else (-1, -2) if dn_high else (0,)
    ends = []
    for start in starts:
        _, (times, states) = five_state_overflows(ckp[ckp > t_from], ckm[ckm > t_from], start)
        ends.append((int(np.any(states == 2)), int(np.any(states == -2))))
    reached_plus, reached_minus = min(ends)

    powered = t > RAMP
    both = int(np.sum((up[powered] > half) & (dn[powered] > half)))
    disagreements = pfd_disagreements(t, up, dn, half, ckp, ckm, t_from, t_to,
                                      min_width=1.5e-9)
    delays = [edges(record, "up", half), edges(record, "dn", half)]
    lags = []
    for rises, clock in zip(delays, (ckp, ckm)):
        rises = rises[rises > t_from]
        index = np.searchsorted(clock, rises) - 1
        lags.append(rises[index >= 0] - clock[index[index >= 0]])
    lags = np.concatenate(lags)

    # Supply current of the detector alone over the first segment, with
    # both clocks running and the machine between +1 and +2 most of it
    window = (t > t_from) & (t < PLAN[0][0])
    current = -np.trapezoid(signal(record, "i(vpfd)")[window], t[window]) / np.ptp(t[window])

    # Close pairs from state 0: the output of the leading clock must
    # reach half the supply; the dead zone is the widest lead that fails
    pulses = {}
    dead_zone = 0.0
    for state, lead, time in pairs:
        if state != 0 or lead == 0.0:
            continue
        wave_out = up if lead > 0 else dn
        width = pulse_width(t, wave_out, half, time - abs(lead) - 0.1e-9, time + PULSE_WINDOW)
        name = f"pulse_{'up' if lead > 0 else 'dn'}_{abs(lead) * 1e12:.0f}ps_ps"
        pulses[name] = width * 1e12
        if width == 0.0:
            dead_zone = max(dead_zone, abs(lead))

    printed = {
        "disagreements":     disagreements,
        "both_high_points":  both,
        "reached_plus_two":  reached_plus,
        "reached_minus_two": reached_minus,
        "delay_max_ns":      float(lags.max()) * 1e9 if len(lags) else float("nan"),
        "supply_ua":         current * 1e6,
        "dead_zone_ps":      dead_zone * 1e12,
        "close_pairs":       len(pairs),
        "solver_retries":    retried,
    }
    printed.update(pulses)
    print_figures(printed)


if __name__ == "__main__":
    bench_main(main, "pfd")
