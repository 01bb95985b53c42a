#!/usr/bin/env python3
# ------------------------------------------------------------------
# sro.py  SRO pair output skew, gate-pulse gain and rate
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
    print_figures,
    run_ngspice_retry,
    signal,
    toggles,
)
from linco.sro import (  # noqa: E402
    pulse_gain_error,
    pulse_widths,
    revolution_rate,
    skew,
    write_delays,
)

# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------
RAMP        = 20e-9
RATE_START  = 150e-9
HOLD        = 400e-9
FIRST_PULSE = 410e-9
SPACING     = 10e-9
PULSES      = 50
RELEASE     = 920e-9
STOP        = 1120e-9
EDGE        = 50e-12
SETTLE      = 40e-9
SAMPLE      = 10e-9
EDGES_PER_SAMPLE = 8 * SAMPLE

# UP carries the short pulses and DN the long ones
WIDTHS = {"p": 0.3e-9, "m": 1.0e-9}
GATES  = {"p": "up", "m": "dn"}
RINGS  = {"p": "xsro.xsrop", "m": "xsro.xsrom"}

DECK = """\
* sro run
.include {header}
.include {netlist}

* supply ramp, no initial conditions
vdd   vdd  0 pwl(0 0 {ramp} {vdd})

* Bench bias, a ring tail's diode near the locked current. A resistor,
* because an ideal current source into the diode stalls at -40 C. The
* capacitor stands for the lock's filter on VBS, without which the
* gating edges kick VBS through the tail's gate and the rate moves.
rbias vdd  vbs 200k
xnd   vbs  vbs 0 0 sg13_lv_nmos w=1.0u l=4.0u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cbias vbs  0   0.5p

* gates through 50 ohm and two inverters of the PFD's output size
vup   ups  0   pwl({up_pwl})
rup   ups  upa 50
xup1  upb  upa vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xun1  upb  upa 0   0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup2  up   upb vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xun2  up   upb 0   0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vdn   dns  0   pwl({dn_pwl})
rdn   dns  dna 50
xdp1  dnb  dna vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn1  dnb  dna 0   0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp2  dn   dnb vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn2  dn   dnb 0   0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

xsro  up dn vbs pp0 pp1 pp2 pp3 pm0 pm1 pm2 pm3 vdd 0 sro_pair

* quantizer as load, clocked through 50 ohm
vclk  clks 0    pulse(0 {vdd} {ramp} {edge} {edge} 4.95n 10n)
rclk  clks clk  50
xquant clk pp0 pp1 pp2 pp3 pm0 pm1 pm2 pm3 dp0 dp1 dp2 dp3 dm0 dm1 dm2 dm3
+      tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 vdd 0 quantizer

.options method={method} reltol=1e-4

.control
set num_threads=1
set filetype=binary
save {saves}
tran 10p {stop} 0 50p
write {raw}
quit
.endc
.end
"""


def gate_pwl(vdd, width):
    points = [(0.0, vdd), (HOLD, vdd), (HOLD + EDGE, 0.0)]
    for k in range(PULSES):
        start = FIRST_PULSE + k * SPACING
        points += [(start, 0.0), (start + EDGE, vdd),
                   (start + EDGE + width, vdd), (start + 2 * EDGE + width, 0.0)]
    points += [(RELEASE, 0.0), (RELEASE + EDGE, vdd), (STOP, vdd)]
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


def stage_nodes(ring):
    """Write nodes of the four stages, as (P, M) pairs."""
    return [(f"{ring}.t{k}", f"{ring}.c{k}") for k in range(4)]


def write_deck(folder, vdd, method):
    saves = ["v(vdd)", "v(vbs)", "v(up)", "v(dn)"]
    saves += [f"v(pp{k})" for k in range(4)] + [f"v(pm{k})" for k in range(4)]
    for ring in RINGS.values():
        saves += [f"v({node})" for pair in stage_nodes(ring) for node in pair]
        saves += [f"@n.{ring}.xnt.nsg13_lv_nmos[ids]"]
    text = DECK.format(
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        ramp=f"{RAMP:.4g}",
        vdd=vdd,
        edge=f"{EDGE:.4g}",
        up_pwl=gate_pwl(vdd, WIDTHS["p"]),
        dn_pwl=gate_pwl(vdd, WIDTHS["m"]),
        saves=" ".join(saves),
        stop=f"{STOP:.4g}",
        raw=folder / "run.raw",
        method=method,
    )
    (folder / "run.sp").write_text(text)


# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------

# Solver settings in the order they are tried after a stall
SETTINGS = ["trap", "gear"]


def simulate(folder, vdd):
    return run_ngspice_retry(folder, STOP, lambda method: write_deck(folder, vdd, method), SETTINGS)


def window_mean(record, name, start, stop):
    t = record["time"]
    inside = (t >= start) & (t <= stop)
    return float(np.trapezoid(signal(record, name)[inside], t[inside]) / (stop - start))


# ------------------------------------------------------------------
# Figures of one ring
# ------------------------------------------------------------------

def ring_figures(record, side, half):
    ring = RINGS[side]
    outputs = [f"p{side}{k}" for k in range(4)]

    # skew over the free-running window before the hold
    worst = 0.0
    for (node_p, node_m), output in zip(stage_nodes(ring), outputs):
        inside = lambda times: times[(times >= RATE_START) & (times <= HOLD - SETTLE)]
        rises = inside(edges(record, output, half, "rise"))
        falls = inside(edges(record, output, half, "fall"))
        m_writes = edges(record, node_m, half, "fall")
        p_writes = edges(record, node_p, half, "fall")
        rise_delays = write_delays(m_writes, rises, SAMPLE / 2)
        fall_delays = write_delays(p_writes, falls, SAMPLE / 2)
        worst = max(worst, skew(rise_delays, fall_delays))

    marks = edges(record, outputs[0], half, "rise")
    rate = revolution_rate(marks, RATE_START, HOLD - SETTLE)
    late_rate = revolution_rate(marks, RELEASE + SETTLE, STOP)
    ring_edges = np.sort(np.concatenate([toggles(record, output, half) for output in outputs]))

    gate = GATES[side]
    gate_rises = edges(record, gate, half, "rise")
    gate_falls = edges(record, gate, half, "fall")
    widths = pulse_widths(gate_rises, gate_falls, HOLD + EDGE, RELEASE - EDGE)
    if len(widths) != PULSES:
        raise MeasurementError(f"{len(widths)} gate pulses of {PULSES} on {gate}")
    hold = gate_falls[gate_falls >= HOLD - EDGE][0]
    release = gate_rises[gate_rises >= RELEASE - EDGE][0]
    error = pulse_gain_error(ring_edges, marks, hold, release, widths, rate, SETTLE)

    tail = window_mean(record, f"{ring}.xnt.nsg13_lv_nmos", RATE_START, HOLD - SETTLE)
    return {
        "skew_ns":           worst * 1e9,
        "pulse_gain_error":  error,
        "pulse_width_ns":    float(widths.mean()) * 1e9,
        "count":             EDGES_PER_SAMPLE * rate,
        "count_after":       EDGES_PER_SAMPLE * late_rate,
        "tail_ua":           abs(tail) * 1e6,
    }


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    work = Path(os.environ.get("SIGNOFF_DIR", "build/sro")).resolve()
    record, cpu, retried = simulate(work / "run", vdd)

    result = {side: ring_figures(record, side, vdd / 2) for side in RINGS}
    worst_error = max((result[side]["pulse_gain_error"] for side in result), key=abs)

    printed = {
        "skew_ns":             max(result[side]["skew_ns"] for side in result),
        "pulse_gain_error":    worst_error,
        "count_p":             result["p"]["count"],
        "count_m":             result["m"]["count"],
        "count_after_p":       result["p"]["count_after"],
        "count_after_m":       result["m"]["count_after"],
        "tail_p_ua":           result["p"]["tail_ua"],
        "tail_m_ua":           result["m"]["tail_ua"],
        "skew_p_ns":           result["p"]["skew_ns"],
        "skew_m_ns":           result["m"]["skew_ns"],
        "pulse_error_short":   result["p"]["pulse_gain_error"],
        "pulse_error_long":    result["m"]["pulse_gain_error"],
        "pulse_width_short_ns": result["p"]["pulse_width_ns"],
        "pulse_width_long_ns": result["m"]["pulse_width_ns"],
        "vbs_v":               window_mean(record, "vbs", RATE_START, HOLD - SETTLE),
        "cpu_seconds":         cpu,
        "solver_retries":      retried,
    }
    print_figures(printed)


if __name__ == "__main__":
    bench_main(main, "sro")
