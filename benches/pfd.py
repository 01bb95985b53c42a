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
    bench_main,
    edges,
    five_state_overflows,
    pfd_disagreements,
    print_figures,
    run_ngspice,
    signal,
)

# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------
RAMP   = 20e-9
START  = 25e-9
EDGE   = 100e-12
STOP   = 640e-9
SETTLE = 60e-9

# CKP runs ahead of CKM, then behind it, far enough to saturate at +2
# and then at -2 (segment end, CKP period, CKM period)
PLAN = [(310e-9, 1 / 150e6, 1 / 130e6),
        (STOP,   1 / 110e6, 1 / 130e6)]

DECK = """\
* pfd run
.include {header}
.include {netlist}

vdd   vdd  0 pwl(0 0 {ramp} {vdd})

* CCO outputs through 100 ohm with 100 ps edges
vckp  ckps 0 pwl({ckp})
vckm  ckms 0 pwl({ckm})
rckp  ckps ckp 100
rckm  ckms ckm 100

* the SRO pair is the load, biased from the bench
vbs   vbss 0 {vbs}
rbs   vbss vbs 10k
xpfd  ckp ckm up dn vdd 0 pfd
xsro  up dn vbs pp0 pp1 pp2 pp3 pm0 pm1 pm2 pm3 vdd 0 sro_pair

.options reltol=1e-3 method=gear

.control
set num_threads=1
set filetype=binary
save v(ckp) v(ckm) v(up) v(dn)
tran 10p {stop} 0 50p
write {raw}
quit
.endc
.end
"""


def square_wave(segments, vdd):
    """PWL points of a square wave whose period changes per segment."""
    points, time, high = [(0.0, 0.0)], START, False
    for end, period, _ in segments:
        while time + period / 2 < end:
            level = 0.0 if high else vdd
            points.append((time, vdd - level))
            points.append((time + EDGE, level))
            high = not high
            time += period / 2
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    work = Path(os.environ.get("SIGNOFF_DIR", "build/pfd"))
    work.mkdir(parents=True, exist_ok=True)
    ckm_plan = [(end, ckm, ckm) for end, _, ckm in PLAN]
    text = DECK.format(
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        ramp=f"{RAMP:.4g}",
        vdd=vdd,
        vbs=0.4,
        ckp=square_wave(PLAN, vdd),
        ckm=square_wave(ckm_plan, vdd),
        stop=f"{STOP:.4g}",
        raw=work / "run.raw",
    )
    (work / "run.sp").write_text(text)
    record, _ = run_ngspice(work, STOP)

    t = record["time"]
    half = vdd / 2
    up = signal(record, "up")
    dn = signal(record, "dn")
    ckp = edges(record, "ckp", half)
    ckm = edges(record, "ckm", half)

    # The stimulus must drive the ideal machine into both ends
    t_from, t_to = START + SETTLE, STOP - 1e-9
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

    printed = {
        "disagreements":     disagreements,
        "both_high_points":  both,
        "reached_plus_two":  reached_plus,
        "reached_minus_two": reached_minus,
        "delay_max_ns":      float(lags.max()) * 1e9 if len(lags) else float("nan"),
    }
    print_figures(printed)


if __name__ == "__main__":
    bench_main(main, "pfd")
