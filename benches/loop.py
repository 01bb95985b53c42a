#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop.py  converter loop bench on transistors, runs A and B
# ------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linco import (  # noqa: E402
    MeasurementError,
    check_activity,
    crossings,
    figures,
    five_state_overflows,
    pfd_disagreements,
    read_raw,
    sample_code,
    sinc2_average,
    sro_overflows,
    startup_cycles,
    supply_power,
)

# ------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------
PERIOD     = 10e-9
RAMP       = 20e-9
FIRST_EDGE = 25e-9
LSB        = 6e-6
FULL_SCALE = 20e-6
SPAN       = 200
LEAD       = 1e-9

PROBES = (["ckp", "ckm", "up", "dn"]
          + [f"pp{k}" for k in range(4)] + [f"pm{k}" for k in range(4)])
PINS   = [f"dp{k}" for k in range(4)] + [f"dm{k}" for k in range(4)]

DECK = """\
* loop run {name}
.include {header}
.include {netlist}
.include {core}

* supply ramp, no initial conditions
vdd   vdd  0 pwl(0 0 {ramp} {vdd})

* bench reference, ideal 10 uA with 10 Mohm
iref  vdd  iref 10u
rref  vdd  iref 10meg

* bench input, ideal current with 10 Mohm and 100 fF
iin   0    iin  pwl({input})
rin   iin  0    10meg
cin   iin  0    100f

* clock through 50 ohm, 50 ps edges
vclk  clks 0    pulse(0 {vdd} {clock_delay} 50p 50p 4.95n 10n)
rclk  clks clk  50

xcore iin iref clk dp0 dp1 dp2 dp3 dm0 dm1 dm2 dm3 vdd 0 linco_core

* Looser reltol than the block benches, because the whole core would
* otherwise run several times slower. The 100 ps step cap holds the
* edge timing.
.options reltol=3e-3 method=gear

.control
set num_threads=1
set filetype=binary
save {saves}
tran 10p {stop} 0 100p
write {raw}
quit
.endc
.end
"""


def input_wave(segments):
    """PWL points for consecutive (current, cycles) segments, 1 ns steps."""
    points = [(0.0, segments[0][0])]
    start = RAMP
    for current, cycles in segments:
        if current != points[-1][1]:
            points.append((start, points[-1][1]))
            points.append((start + 1e-9, current))
        start += cycles * PERIOD
    points.append((start, points[-1][1]))
    return " ".join(f"{time:.4g} {value:.4g}" for time, value in points), start


def write_deck(folder, name, segments, vdd):
    wave, stop = input_wave(segments)
    saves = ["v(vdd)", "i(vdd)", "v(clk)"]
    saves += [f"v(xcore.{node})" for node in PROBES]
    saves += [f"v({pin})" for pin in PINS]
    text = DECK.format(
        name=name,
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        core=ROOT / "circuits" / "linco_core.sp",
        ramp=f"{RAMP:.4g}",
        vdd=vdd,
        input=wave,
        clock_delay=f"{FIRST_EDGE - 5e-9:.4g}",
        saves=" ".join(saves),
        stop=f"{stop:.4g}",
        raw=folder / "run.raw",
    )
    (folder / "run.sp").write_text(text)
    return stop


# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------

def simulate(folder, name, segments, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    stop = write_deck(folder, name, segments, vdd)
    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise MeasurementError(f"run {name}: ngspice exited with {process.returncode}, "
                               f"see {folder / 'ngspice.log'}")
    _, record = read_raw(folder / "run.raw")
    if record["time"][-1] < stop - 1e-9:
        raise MeasurementError(f"run {name}: transient stopped at {record['time'][-1]:.4g} s "
                               f"of {stop:.4g} s")
    return record, cpu, stop


def signal(record, name):
    keys = (name, f"v({name})", name.replace("i(", "").replace(")", "#branch"))
    for key in keys:
        if key in record:
            return np.asarray(record[key], dtype=float)
    raise MeasurementError(f"signal {name} missing from the record")


def edges(record, name, threshold, direction="rise"):
    return crossings(record["time"], signal(record, name), threshold, direction)


def toggles(record, name, threshold):
    both = np.concatenate((edges(record, name, threshold, "rise"),
                           edges(record, name, threshold, "fall")))
    return np.sort(both)


# ------------------------------------------------------------------
# Measurements of one run
# ------------------------------------------------------------------

def analyse(record, vdd, boundaries):
    """Codes, segment averages and block activity of one run."""
    t = record["time"]
    half = vdd / 2
    clk = edges(record, "clk", half)
    dp = [signal(record, pin) for pin in PINS[:4]]
    dm = [signal(record, pin) for pin in PINS[4:]]
    codes, code_edges = sample_code(t, dp, dm, clk, half, lead=LEAD)
    instants = code_edges - LEAD
    bits_p = [np.interp(instants, t, bit) > half for bit in dp]
    bits_m = [np.interp(instants, t, bit) > half for bit in dm]

    pp = [toggles(record, f"xcore.pp{k}", half) for k in range(4)]
    pm = [toggles(record, f"xcore.pm{k}", half) for k in range(4)]
    ckp = edges(record, "xcore.ckp", half)
    ckm = edges(record, "xcore.ckm", half)
    check_activity({"CCO_P": ckp, "CCO_M": ckm,
                    "SRO_P": np.concatenate(pp), "SRO_M": np.concatenate(pm)})

    averages, windows = [], []
    for start, stop in boundaries:
        inside = (code_edges > start) & (code_edges <= stop)
        averages.append(sinc2_average(codes[inside], SPAN))
        last = code_edges[inside][-SPAN:]
        windows.append((last[0] - PERIOD, last[-1]))
    return {"t": t, "codes": codes, "code_edges": code_edges, "clk": clk,
            "pp": pp, "pm": pm, "ckp": ckp, "ckm": ckm,
            "bits_p": bits_p, "bits_m": bits_m,
            "averages": averages, "windows": windows}


def sro_count(record, toggle_list, gate, half, window):
    """Measured g: SRO edges per clock period while the gate is high."""
    t = record["time"]
    start, stop = window
    inside = (t >= start) & (t <= stop)
    high = np.trapezoid((signal(record, gate)[inside] > half).astype(float), t[inside])
    count = sum(int(np.sum((times > start) & (times <= stop))) for times in toggle_list)
    if high <= 0:
        raise MeasurementError(f"{gate} never high in the window")
    return count / high * PERIOD


def cco_rate(edge_times, window):
    start, stop = window
    inside = edge_times[(edge_times > start) & (edge_times <= stop)]
    return (len(inside) - 1) / (inside[-1] - inside[0])


def clk_to_code(record, clk, half, after):
    """Shortest and longest delay from a rising CLK edge to a code bit change."""
    delays = []
    for pin in PINS:
        changes = np.concatenate((edges(record, pin, half, "rise"),
                                  edges(record, pin, half, "fall")))
        changes = changes[changes > after]
        index = np.searchsorted(clk, changes) - 1
        valid = index >= 0
        delays.append(changes[valid] - clk[index[valid]])
    delays = np.concatenate(delays)
    if not len(delays):
        raise MeasurementError("no code bit changed after start-up")
    return float(delays.min()), float(delays.max())


def overflows(record, run, half, t_from, t_to):
    """Ideal five-state overflows plus disagreements of the real PFD."""
    t = record["time"]
    up = signal(record, "xcore.up")
    dn = signal(record, "xcore.dn")
    up_high = np.interp(t_from, t, up) > half
    dn_high = np.interp(t_from, t, dn) > half
    starts = (1, 2) if up_high else (-1, -2) if dn_high else (0,)
    ckp = run["ckp"][run["ckp"] > t_from]
    ckm = run["ckm"][run["ckm"] > t_from]
    ideal = min(five_state_overflows(ckp, ckm, start, t_from, t_to)[0] for start in starts)
    # The PFD answers a CK edge 0.5 to 0.7 ns late at typical, so only a
    # departure longer than 1.5 ns counts as a lost or extra edge.
    real = pfd_disagreements(t, up, dn, half, run["ckp"], run["ckm"], t_from, t_to,
                             min_width=1.5e-9)

    samples = run["clk"][(run["clk"] >= t_from) & (run["clk"] <= t_to)]
    sro = sro_overflows(run["pp"] + run["pm"], samples)
    return ideal + real, sro


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Linco loop bench, runs A and B")
    parser.add_argument("--negative-cycles", type=int, default=230)
    parser.add_argument("--positive-cycles", type=int, default=300)
    parser.add_argument("--zero-cycles", type=int, default=230)
    args = parser.parse_args()

    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    work = Path(os.environ.get("SIGNOFF_DIR", "build/loop"))
    runs = {
        "A": [(-FULL_SCALE, args.negative_cycles), (FULL_SCALE, args.positive_cycles)],
        "B": [(0.0, args.zero_cycles)],
    }

    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(simulate, work / f"run_{name.lower()}", name, segments, vdd)
                   for name, segments in runs.items()}
        results = {name: future.result() for name, future in futures.items()}

    half = vdd / 2
    record_a, cpu_a, stop_a = results["A"]
    record_b, cpu_b, stop_b = results["B"]
    step = RAMP + args.negative_cycles * PERIOD
    run_a = analyse(record_a, vdd, [(RAMP, step), (step, stop_a)])
    run_b = analyse(record_b, vdd, [(RAMP, stop_b)])

    # Static figures
    avg_neg, avg_pos = run_a["averages"]
    (avg_zero,) = run_b["averages"]
    result = figures(avg_neg, avg_pos, avg_zero, -FULL_SCALE, FULL_SCALE, LSB, FULL_SCALE / LSB)

    # Overflows after the step and during start-up
    ramp_done = 0.9 * RAMP
    pfd_after, sro_after = overflows(record_a, run_a, half, step, stop_a)
    pfd_start, sro_start = overflows(record_a, run_a, half, ramp_done + PERIOD, step)

    # Start-up from VDD at 90%
    first = run_a["code_edges"] > ramp_done
    before_step = first & (run_a["code_edges"] <= step)
    # A run that never settles reports the whole segment, which fails the row
    try:
        startup = startup_cycles(run_a["codes"][before_step], -FULL_SCALE / LSB)
        settled = 1
    except MeasurementError as error:
        print(f"start-up: {error}", file=sys.stderr)
        startup, settled = int(before_step.sum()), 0

    # Power, largest of the averaging windows
    power = max(supply_power(record["time"], signal(record, "vdd"), signal(record, "i(vdd)"),
                             run["windows"])
                for record, run in ((record_a, run_a), (record_b, run_b)))

    # Loop parameters
    g_p = sro_count(record_a, run_a["pp"], "xcore.up", half, run_a["windows"][1])
    g_m = sro_count(record_a, run_a["pm"], "xcore.dn", half, run_a["windows"][0])
    currents_p, currents_m, rates_p, rates_m = [], [], [], []
    for run, window, current in ((run_a, run_a["windows"][0], -FULL_SCALE),
                                 (run_a, run_a["windows"][1], FULL_SCALE),
                                 (run_b, run_b["windows"][0], 0.0)):
        inside = (run["code_edges"] > window[0]) & (run["code_edges"] <= window[1])
        bits_p = np.sum(run["bits_p"], axis=0)
        bits_m = np.sum(run["bits_m"], axis=0)
        currents_p.append(current - LSB * np.mean(bits_p[inside]))
        currents_m.append(-LSB * np.mean(bits_m[inside]))
        rates_p.append(cco_rate(run["ckp"], window))
        rates_m.append(cco_rate(run["ckm"], window))
    k_p = np.polyfit(np.array(currents_p) * 1e6, np.array(rates_p) / 1e6, 1)[0]
    k_m = np.polyfit(np.array(currents_m) * 1e6, np.array(rates_m) / 1e6, 1)[0]

    delay_min, delay_max = clk_to_code(record_a, run_a["clk"], half, ramp_done + 20 * PERIOD)
    delay_b = clk_to_code(record_b, run_b["clk"], half, ramp_done + 20 * PERIOD)
    delay_min, delay_max = min(delay_min, delay_b[0]), max(delay_max, delay_b[1])

    printed = {
        "gain_error_pct":          result["gain_error_pct"],
        "offset_pct_fs":           result["offset_pct_fs"],
        "tracking_error_pct_fs":   result["tracking_error_pct_fs"],
        "pfd_overflows":           pfd_after,
        "sro_overflows":           sro_after,
        "startup_cycles":          startup,
        "startup_settled":         settled,
        "power_uw":                power * 1e6,
        "average_negative":        avg_neg,
        "average_zero":            avg_zero,
        "average_positive":        avg_pos,
        "startup_pfd_overflows":   pfd_start,
        "startup_sro_overflows":   sro_start,
        "sro_count_p":             g_p,
        "sro_count_m":             g_m,
        "cco_gain_p_mhz_per_ua":   k_p,
        "cco_gain_m_mhz_per_ua":   k_m,
        "clk_to_code_min_ns":      delay_min * 1e9,
        "clk_to_code_max_ns":      delay_max * 1e9,
        "cpu_seconds_a":           cpu_a,
        "cpu_seconds_b":           cpu_b,
        "rate_ns_per_cpu_s_a":     stop_a * 1e9 / cpu_a,
        "rate_ns_per_cpu_s_b":     stop_b * 1e9 / cpu_b,
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
