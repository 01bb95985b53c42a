#!/usr/bin/env python3
# ------------------------------------------------------------------
# lock.py  SRO rate lock from a supply ramp
# ------------------------------------------------------------------
# Five runs: CLK from the end of the supply ramp, CLK starting 100 ns
# and 1 us later, and CLK from a kit buffer on VDD, either running
# through the ramp or held high from the ramp and toggling from 1 us.
# The first gives the block rows, counted from the end of the ramp as
# before; the late runs give the late-clock rows and the buffered runs
# the buffered-clock rows, each counted from its first clock edge.

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linco import bench_main, clock_source, print_figures, run_ngspice_retry, signal  # noqa: E402
from linco.lock import lock_figures, revolutions, start_figures, worst_count  # noqa: E402

# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------
PERIOD      = 10e-9
RAMP        = 20e-9
CYCLES      = 100
FINAL       = 50

# first CLK edge of each run; a chip's clock may start well after its
# supply, run before it is up, or idle high
FIRST_EDGES = {"ramp": RAMP, "clk_100ns": RAMP + 100e-9, "clk_1us": RAMP + 1e-6,
               "clk_running": 0.0, "clk_high_1us": RAMP + 1e-6}
LATE        = ("clk_100ns", "clk_1us")
BUFFERED    = ("clk_running", "clk_high_1us")

# CLK source of each run (linco.spice.CLOCK_SOURCES); the buffered
# running clock's first rise passes the ramping buffer at about mid-ramp
CLOCKS = {"clk_running": "running", "clk_high_1us": "high"}

REPLICA_TAIL = "xlock.xnt.nsg13_lv_nmos"
RING_TAILS   = {"p": "xsro.xsrop.xnt.nsg13_lv_nmos", "m": "xsro.xsrom.xnt.nsg13_lv_nmos"}

# pump mirror reference, down sink and up source
PUMP_REFERENCE = "xlock.xnum.nsg13_lv_nmos"
PUMP_DOWN      = "xlock.xncs.nsg13_lv_nmos"
PUMP_UP        = "xlock.xpcs.nsg13_lv_pmos"

DECK = """\
* lock run
.include {header}
.include {netlist}
{cells}
* supply ramp, no initial conditions
vdd   vdd  0 pwl(0 0 {ramp} {vdd})

{clock}

xlock clk vbs vdd 0 sro_lock

* both rings held running by a driver
xdp   gate 0 vdd vdd sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn   gate 0 0   0   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsro  gate gate vbs pp0 pp1 pp2 pp3 pm0 pm1 pm2 pm3 vdd 0 sro_pair

xquant clk pp0 pp1 pp2 pp3 pm0 pm1 pm2 pm3 dp0 dp1 dp2 dp3 dm0 dm1 dm2 dm3
+      tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7 vdd 0 quantizer

.options method={method}

.control
set num_threads=1
set filetype=binary
save {saves}
tran 50p {stop} 0 {step_cap}
write {raw}
quit
.endc
.end
"""


def write_deck(folder, name, vdd, stop, setting):
    clock, cells = clock_source(CLOCKS.get(name, "bench"), vdd, f"{FIRST_EDGES[name]:.4g}")
    saves = ["v(vdd)", "v(clk)", "v(vbs)", "v(gate)", "v(xlock.en)"]
    saves += [f"v(pp{k})" for k in range(4)] + [f"v(pm{k})" for k in range(4)]
    saves += [f"@n.{REPLICA_TAIL}[ids]"] + [f"@n.{tail}[ids]" for tail in RING_TAILS.values()]
    saves += [f"@n.{device}[ids]" for device in (PUMP_REFERENCE, PUMP_DOWN, PUMP_UP)]
    saves += ["v(xlock.vbl)"]
    text = DECK.format(
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        cells=cells,
        clock=clock,
        ramp=f"{RAMP:.4g}",
        vdd=vdd,
        saves=" ".join(saves),
        stop=f"{stop:.4g}",
        raw=folder / "run.raw",
        method=setting[0],
        step_cap=setting[1],
    )
    (folder / "run.sp").write_text(text)


# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------

# Solver settings (integration, step cap) in the order they are tried
# after a stall; a stalled run starts again from the beginning. On the
# fast run from the ramp, gear stopped at 402 ns with the 100 ps cap
# and at 281 ns with 80 ps, gear with reltol 1e-4 at 46 and 116 ns, and
# trapezoidal integration with the 100 ps cap rang on the ring driver's
# gate and broke both rings' edges; trapezoidal 80 and 60 ps and gear
# 60 ps ran through (design notes 2.57). On the fast run with the clock
# running through the ramp, gear with the 100 ps cap ran through but
# broke both rings' edges after 780 ns while VBS held, and gear 60 ps
# did not; the buffered runs stopped on "timestep too small" at the
# clock buffer's inner node at typical and fast, the fast run idling
# high on three settings. In clean-clone CI runs the fast run from the
# ramp broke one or both rings' edges on trapezoidal 80 and 60 ps, and
# stopped on gear 60 and 50 ps; gear 40 ps ran it through with clean
# edges (design notes 2.58).
SETTINGS = [("gear", "40p"), ("trap", "40p"), ("gear", "30p"), ("trap", "30p")]


def simulate(folder, vdd, name):
    stop = FIRST_EDGES[name] + CYCLES * PERIOD
    record, cpu, retried = run_ngspice_retry(
        folder, stop, lambda setting: write_deck(folder, name, vdd, stop, setting), SETTINGS)
    return record, cpu, retried, stop


def simulate_all(work, vdd):
    """The runs side by side, one ngspice process each."""
    with ThreadPoolExecutor(max_workers=len(FIRST_EDGES)) as pool:
        futures = {name: pool.submit(simulate, work / f"run_{name}", vdd, name)
                   for name in FIRST_EDGES}
        return {name: future.result() for name, future in futures.items()}


def final_mean(record, name, start):
    t = record["time"]
    inside = t >= start
    return float(np.trapezoid(signal(record, name)[inside], t[inside]) / (t[-1] - start))


def final_peak(record, name, start):
    inside = record["time"] >= start
    return float(np.max(np.abs(signal(record, name)[inside])))


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def value_at(record, name, time):
    return float(np.interp(time, record["time"], signal(record, name)))


def release_time(record, vdd):
    """When the start latch lets go: en first above half the supply, or
    the end of the run where it never does."""
    t = record["time"]
    above = np.nonzero(signal(record, "xlock.en") > vdd / 2)[0]
    if not len(above):
        print("the start latch never lets go (en stays low)", file=sys.stderr)
        return float(t[-1])
    return float(t[above[0]])


def late_figures(record, name, vdd, stop):
    """Start figures of both rings of one late or buffered run, from its first edge."""
    first_edge = FIRST_EDGES[name]
    t = record["time"]
    result = {side: start_figures(t, signal(record, f"p{side}0"), vdd / 2, PERIOD,
                                  first_edge, stop, FINAL)
              for side in ("p", "m")}
    window_start = stop - FINAL * PERIOD
    printed = {
        f"settle_cycles_{name}":     max(result[side]["settle_cycles"] for side in result),
        f"sro_count_{name}":         worst_count(result[side]["sro_count"] for side in result),
        f"release_ns_{name}":        release_time(record, vdd) * 1e9,
        f"vbs_first_edge_v_{name}":  value_at(record, "vbs", first_edge),
        f"vbs_v_{name}":             final_mean(record, "vbs", window_start),
        f"ring_tail_p_ua_{name}":    final_mean(record, RING_TAILS["p"], window_start) * 1e6,
    }
    if first_edge >= 10e-9:
        printed[f"en_before_clock_v_{name}"] = value_at(record, "xlock.en", first_edge - 10e-9)
    ripples = [result[side]["ripple_pct"] for side in result]
    if None not in ripples:
        printed[f"ripple_pct_{name}"] = max(ripples)
    return printed


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    work = Path(os.environ.get("SIGNOFF_DIR", "build/lock"))
    runs = simulate_all(work, vdd)
    record, cpu, retried, stop = runs["ramp"]

    t = record["time"]
    half = vdd / 2
    ramp_done = 0.9 * RAMP
    window_start = stop - FINAL * PERIOD

    result = {}
    for side in ("p", "m"):
        ends, periods = revolutions(t, signal(record, f"p{side}0"), half)
        result[side] = lock_figures(ends, periods, PERIOD, ramp_done, stop, FINAL)

    late = {name: late_figures(runs[name][0], name, vdd, runs[name][3])
            for name in LATE + BUFFERED}

    printed = {
        "settle_cycles":     max(result[side]["settle_cycles"] for side in result),
        "ripple_pct":        max(result[side]["ripple_pct"] for side in result),
        "sro_count":         worst_count(result[side]["sro_count"] for side in result),
        "settle_cycles_late": max(late[name][f"settle_cycles_{name}"] for name in LATE),
        "sro_count_late":    worst_count(late[name][f"sro_count_{name}"] for name in LATE),
        "settle_cycles_buffered": max(late[name][f"settle_cycles_{name}"] for name in BUFFERED),
        "sro_count_buffered": worst_count(late[name][f"sro_count_{name}"] for name in BUFFERED),
        "settle_cycles_p":   result["p"]["settle_cycles"],
        "settle_cycles_m":   result["m"]["settle_cycles"],
        "ripple_pct_p":      result["p"]["ripple_pct"],
        "ripple_pct_m":      result["m"]["ripple_pct"],
        "sro_count_p":       result["p"]["sro_count"],
        "sro_count_m":       result["m"]["sro_count"],
        "replica_tail_ua":   final_mean(record, REPLICA_TAIL, window_start) * 1e6,
        "ring_tail_p_ua":    final_mean(record, RING_TAILS["p"], window_start) * 1e6,
        "ring_tail_m_ua":    final_mean(record, RING_TAILS["m"], window_start) * 1e6,
        "vbs_v":             final_mean(record, "vbs", window_start),
        "vbl_v":             final_mean(record, "xlock.vbl", window_start),
        "pump_ref_ua":       abs(final_mean(record, PUMP_REFERENCE, window_start)) * 1e6,
        "pump_down_peak_ua": final_peak(record, PUMP_DOWN, window_start) * 1e6,
        "pump_up_peak_ua":   final_peak(record, PUMP_UP, window_start) * 1e6,
        "cpu_seconds":       cpu,
        "solver_retries":    retried,
    }
    for name in LATE + BUFFERED:
        printed.update(late[name])
        printed[f"cpu_seconds_{name}"] = runs[name][1]
        printed[f"solver_retries_{name}"] = runs[name][2]
    print_figures(printed)


if __name__ == "__main__":
    bench_main(main, "lock")
