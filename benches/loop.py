#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop.py  converter loop bench on transistors
# ------------------------------------------------------------------

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linco import (  # noqa: E402
    MeasurementError,
    bench_main,
    check_segment_activity,
    edges,
    figures,
    clock_source,
    kit_cells,
    five_state_overflows,
    pfd_disagreements,
    print_figures,
    read_raw,
    run_ngspice,
    sample_code,
    settled_start,
    signal,
    sinc2_average,
    solver_statistics,
    sro_overflows,
    stalled_run,
    startup_cycles,
    supply_power,
    toggles,
)
from linco.netlist import block_counts  # noqa: E402
from linco.rawfile import raw_names  # noqa: E402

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
# bound on the PFD's answer to a CK edge, 0.5 to 0.7 ns at typical
PFD_DELAY  = 1.5e-9

PROBES = (["ckp", "ckm", "up", "dn"]
          + [f"pp{k}" for k in range(4)] + [f"pm{k}" for k in range(4)])
PINS   = [f"dp{k}" for k in range(4)] + [f"dm{k}" for k in range(4)]
BIAS_NODES = ["vbn", "vbp", "vbs"]

DECK = """\
* loop run {name}
.include {header}
.include {netlist}
.include {core}
{cells}
* supply ramp, no initial conditions
vdd   vdd  0 pwl({supply})

{reference}

* bench input, ideal current with 10 Mohm and {input_ff} fF
iin   0    iin  pwl({input})
rin   iin  0    10meg
cin   iin  0    {input_ff}f

{clock}
{code_load}
xcore iin iref clk dp0 dp1 dp2 dp3 dm0 dm1 dm2 dm3 vdd 0 linco_core

* The configuration's reltol holds here as in the block benches. The
* step cap holds the edge timing.
.options method={method}{solver}
{initial}
.control
set num_threads=1
set filetype=binary
{control}
quit
.endc
.end
"""

# The transient. Every node that carries the state of the run is saved
# as well, and written to the snapshot file if the transient stops short.
TRANSIENT = """\
save {saves}
{state_saves}
tran 10p {stop} 0 {step_cap}
write {raw} {saves}
let tend = time[length(time) - 1]
if tend < {short}
  write {snapshot}
end
rusage all"""

# The operating point at power-up, whose file names every node of the deck
NODE_LIST = """\
op
write {raw}"""

# Bench reference. In the runs that measure the converter it is on
# before the supply ramps, with 1 pF across it. The start-up run lets it
# rise with the supply, with a pin capacitance to ground.
REFERENCES = {
    "early": """\
* bench reference, ideal 10 uA with 10 Mohm and 1 pF, on before the ramp
iref  vdd  iref 10u
rref  vdd  iref 10meg
cref  vdd  iref 1p""",
    "ramped": """\
* bench reference, ideal 10 uA with 10 Mohm rising with the supply, and
* the pin capacitance of a pad, package and board
iref  vdd  iref pwl({reference})
rref  vdd  iref 10meg
cpin  iref 0    {pin_pf}p""",
    "ramped_bare": """\
* bench reference, ideal 10 uA with 10 Mohm rising with the supply
iref  vdd  iref pwl({reference})
rref  vdd  iref 10meg""",
}
PIN_PF = 5

# The code bits of the power-up runs each drive a kit inverter and 5 fF,
# as the decimator's input flops and their wiring would.
CODE_LOAD = "".join(f"xld{k}  ld{k} {pin} vdd 0 sg13g2_inv_1\ncld{k}  {pin} 0    5f\n"
                    for k, pin in enumerate([f"dp{k}" for k in range(4)]
                                            + [f"dm{k}" for k in range(4)]))

# The power-up runs R1 and R2 measure the gain error with the input and
# the reference rising with the supply ramp, the input with 10 Mohm and
# 0.2 pF, the reference with 10 Mohm and no capacitance, and CLK from a
# kit buffer whose source toggles from t = 0.
RAMPED_POWER_UP = {"input_ff": 200, "reference": "ramped_bare", "code_load": True}

# Clocks (linco.spice.CLOCK_SOURCES). The bench clock's first rising
# edge comes 5 ns after the supply ramp. The running clock's source
# toggles from t = 0 and reaches CLK through a kit buffer on VDD, so its
# first edges fall in the ramp, as a clock that runs before the chip's
# supply is up.
CLOCK_FIRST = {"bench": FIRST_EDGE - 5e-9, "running": 0.0}


# Sparse-matrix solvers: KLU for the transients, the default one for a
# comparison profile. KLU is never used in a .noise deck.
SOLVERS = {"klu": " klu", "sparse": ""}


def input_points(segments, ramped=False):
    """PWL points for consecutive (current, cycles) segments, 1 ns steps.

    The input is on before the supply ramp, or rises with it if ramped.
    Returns the points and the end of the last segment.
    """
    points = [(0.0, 0.0), (RAMP, segments[0][0])] if ramped else [(0.0, segments[0][0])]
    start = RAMP
    for current, cycles in segments:
        if current != points[-1][1]:
            points.append((start, points[-1][1]))
            points.append((start + 1e-9, current))
        start += cycles * PERIOD
    points.append((start, points[-1][1]))
    return points, start


def pwl_text(points):
    return " ".join(f"{time:.10g} {value:.10g}" for time, value in points)


def input_wave(segments, ramped=False):
    """The input's PWL text and the end of the last segment."""
    points, stop = input_points(segments, ramped)
    return pwl_text(points), stop


def shifted_points(points, start):
    """PWL points of a source as seen from a run that begins at start."""
    times = [time for time, _ in points]
    values = [value for _, value in points]
    later = [(time - start, value) for time, value in points if time > start]
    return [(0.0, float(np.interp(start, times, values)))] + later


def next_clock_edge(start, first=FIRST_EDGE - 5e-9):
    """Time of the first rising CLK edge at or after start."""
    if start <= first:
        return first
    return first + np.ceil((start - first) / PERIOD - 1e-9) * PERIOD


# Core variants for tracing an offset: INM loaded as the bench loads
# INP, or the phase detector fed from the other ring with its outputs
# swapped back, so that the loop polarity is kept.
VARIANTS = {
    "balanced": [("\n.ends linco_core", "\nrinm inm VSS 10meg\ncinm inm VSS 100f\n.ends linco_core")],
    "swapped":  [("ckp ckm up dn VDD VSS pfd", "ckm ckp dn up VDD VSS pfd")],
}


def core_file(folder, variant):
    """The core netlist, or a changed copy of it in the run folder."""
    core = ROOT / "circuits" / "linco_core.sp"
    if variant is None:
        return core
    text = core.read_text()
    for old, new in VARIANTS[variant]:
        if old not in text:
            raise MeasurementError(f"variant {variant}: {old.strip()!r} not in the core netlist")
        text = text.replace(old, new)
    copy = folder / "linco_core.sp"
    copy.write_text(text)
    return copy


def write_deck(folder, name, segments, vdd, variant=None, setting=("trap", "100p"),
               solver="klu", ramped=False, state=(), start=None, node_list=False,
               clock="bench", input_ff=100, reference=None, code_load=False):
    """The deck of one run, in folder/run.sp. Returns the run's stop time.

    state names the nodes that are saved for a restart. start, if
    given, is (time, node voltages): the deck then begins at that time
    of the run, with its sources shifted and those voltages as initial
    conditions. node_list writes the operating-point deck that names
    the nodes instead. clock is "bench" or "running". input_ff is the
    input source's capacitance, reference a key of REFERENCES (by
    default "ramped" if ramped, else "early"), and code_load loads each
    code bit with a kit inverter and 5 fF.
    """
    points, stop = input_points(segments, ramped)
    supply = [(0.0, 0.0), (RAMP, vdd)]
    rising = [(0.0, 0.0), (RAMP, 10e-6)]
    clock_delay, begin, initial = CLOCK_FIRST[clock], 0.0, ""
    if start is not None:
        begin, voltages = start
        points, supply, rising = (shifted_points(wave, begin)
                                  for wave in (points, supply, rising))
        clock_delay = next_clock_edge(begin, CLOCK_FIRST[clock]) - begin
        initial = "\n* the state of the run at {:.6g} s, where this deck begins\n{}\n".format(
            begin, "\n".join(f".ic v({node})={value:.12g}" for node, value in voltages.items()))
    reference = REFERENCES[reference or ("ramped" if ramped else "early")].format(
        reference=f"0 0 {RAMP:.4g} 10u" if start is None else pwl_text(rising), pin_pf=PIN_PF)
    saves = ["v(vdd)", "i(vdd)", "v(clk)"]
    saves += [f"v(xcore.{node})" for node in PROBES]
    saves += [f"v({pin})" for pin in PINS]
    if ramped:
        saves += ["v(iref)"] + [f"v(xcore.{node})" for node in BIAS_NODES]
    state_saves = [f"v({node})" for node in state if f"v({node})" not in saves]
    if node_list:
        control = NODE_LIST.format(raw=folder / "run.raw")
    else:
        control = TRANSIENT.format(
            saves=" ".join(saves),
            state_saves="\n".join("save " + " ".join(state_saves[index:index + 16])
                                   for index in range(0, len(state_saves), 16)),
            stop=f"{stop - begin:.10g}",
            short=f"{stop - begin - 1e-9:.10g}",
            step_cap=setting[1],
            raw=folder / "run.raw",
            snapshot=folder / "snapshot.raw",
        )
    source, cells = clock_source(clock, vdd, f"{clock_delay:.10g}")
    if code_load and not cells:
        cells = f".include {kit_cells()}\n"
    text = DECK.format(
        name=name,
        header=os.environ["SIGNOFF_HEADER"],
        netlist=os.environ["SIGNOFF_NETLIST"],
        core=core_file(folder, variant),
        cells=cells,
        clock=source,
        supply=f"0 0 {RAMP:.4g} {vdd}" if start is None else pwl_text(supply),
        vdd=vdd,
        reference=reference,
        input=pwl_text(points),
        input_ff=input_ff,
        code_load="\n* code bit load\n" + CODE_LOAD if code_load else "",
        method=setting[0],
        solver=SOLVERS[solver],
        initial=initial,
        control=control,
    )
    (folder / "run.sp").write_text(text)
    return stop


# ------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------

# Solver settings (integration, step cap), taken in turn by the first
# attempt of a run and by each restart after a stall.
SETTINGS = [("trap", "100p"), ("trap", "80p"), ("gear", "60p")]

# Every stall ("timestep too small") run with ngspice's debug output was
# NaN. In the one traced, a Newton step diverged while a latch
# regenerated within one time step; the kit's PSP model, which has no
# voltage limiting, was evaluated at the megavolt iterate and its
# junction model returned NaN, and ngspice starts every shorter step
# from that NaN, so the step falls to its floor (design notes 2.56). The run
# then goes on from the node voltages of an accepted point before the
# stall, which hold the whole state of the loop (ring phases, SRO, lock
# and bias nodes): a new deck begins at that time with its sources
# shifted and those voltages as initial conditions.
RESTART_MARGIN = 2e-9                # the state is taken this long before the stop or more
CLOCK_LOW      = (5.5e-9, 9.5e-9)    # after a rising CLK edge: CLK is low, no edge near
RESTARTS       = 4
HELD_NODES     = {"vdd", "clks"}     # nodes that the deck's voltage sources hold


def state_nodes(folder, name, segments, vdd, variant, solver, ramped, clock="bench",
                options=None):
    """Every node of the run's deck that carries state.

    Read from the file of an operating point at power-up; the kit
    models' internal nodes (named with '#') follow their terminals.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_deck(folder, name, segments, vdd, variant, solver=solver, ramped=ramped,
               node_list=True, clock=clock, **(options or {}))
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasurementError(f"node list: ngspice exited with {done.returncode}, "
                               f"see {folder / 'ngspice.log'}")
    names = raw_names(folder / "run.raw")
    nodes = [name[2:-1] for name in names
             if name.startswith("v(") and "#" not in name and name[2:-1] not in HELD_NODES]
    if not nodes:
        raise MeasurementError(f"node list: {folder / 'run.raw'} names no node")
    return nodes


def restart_state(folder, begin, state, first=FIRST_EDGE - 5e-9):
    """The part of a stalled run to keep, and the state to go on from.

    Returns the kept record (time from the run's own start), the time of
    its last point within the run, and the node voltages there.
    """
    _, probes = read_raw(folder / "run.raw")
    try:
        _, snapshot = read_raw(folder / "snapshot.raw")
    except MeasurementError as error:
        raise MeasurementError(f"the stalled run left no state: {error}") from None
    t = snapshot["time"]
    if len(t) != len(probes["time"]) or np.any(t != probes["time"]):
        raise MeasurementError("the snapshot and the run file hold different points")
    absolute = t + begin
    phase = (absolute - first) % PERIOD
    quiet = ((phase > CLOCK_LOW[0]) & (phase < CLOCK_LOW[1])) | (absolute < first)
    usable = np.nonzero((t > 0) & (t <= t[-1] - RESTART_MARGIN) & quiet)[0]
    if not len(usable):
        raise MeasurementError(f"no point with CLK low at least {RESTART_MARGIN:.0e} s "
                               f"before the stop at {absolute[-1]:.4g} s")
    last = usable[-1]
    missing = [node for node in state if f"v({node})" not in snapshot]
    if missing:
        raise MeasurementError(f"the snapshot lacks {len(missing)} nodes, first {missing[0]}")
    kept = {key: values[:last + 1] for key, values in probes.items()}
    voltages = {node: float(snapshot[f"v({node})"][last]) for node in state}
    # the snapshot holds every node at every point: read once, not kept
    (folder / "snapshot.raw").unlink()
    return kept, float(t[last]), voltages


def joined_record(pieces):
    """One record from (begin, record) pieces of a run, each from its begin on."""
    keys = set(pieces[0][1])
    joined = {key: [] for key in keys}
    for index, (begin, record) in enumerate(pieces):
        if set(record) != keys:
            raise MeasurementError("the parts of a restarted run hold different traces")
        # a restart's first point repeats the last kept point
        first = 1 if index else 0
        for key in keys:
            values = record[key][first:]
            joined[key].append(values + begin if key == "time" else values)
    return {key: np.concatenate(parts) for key, parts in joined.items()}


def summed_statistics(parts):
    total = {key: sum(part[key] for part in parts)
             for key in ("iterations", "accepted", "rejected", "load_s", "analysis_s")}
    total["iterations_per_point"] = total["iterations"] / total["accepted"]
    return total


def simulate(folder, name, segments, vdd, variant=None, solver="klu", ramped=False,
             clock="bench", options=None):
    """One run, taken up again after each solver stall.

    options holds further write_deck arguments (input_ff, reference,
    code_load).

    Returns the record, the CPU seconds of every attempt, the stop time,
    the number of restarts and the solver statistics of all attempts.
    A stalled attempt is kept as folder_stalled1, 2 and so on.
    """
    folder = Path(folder)
    _, stop = input_points(segments)
    pieces, statistics, cpu, begin, start, restarts = [], [], 0.0, 0.0, None, 0
    try:
        state = state_nodes(folder.with_name(folder.name + "_nodes"), name, segments, vdd,
                            variant, solver, ramped, clock, options)
        while True:
            folder.mkdir(parents=True, exist_ok=True)
            setting = SETTINGS[restarts % len(SETTINGS)]
            write_deck(folder, name, segments, vdd, variant, setting, solver, ramped,
                       state, start, clock=clock, **(options or {}))
            try:
                record, spent = run_ngspice(folder, stop - begin)
            except MeasurementError as error:
                cpu += error.cpu_seconds
                if not stalled_run(folder, error) or restarts == RESTARTS:
                    raise MeasurementError(str(error), cpu) from None
                statistics.append(solver_statistics(folder / "ngspice.log"))
                kept, taken, voltages = restart_state(folder, begin, state, CLOCK_FIRST[clock])
                pieces.append((begin, kept))
                begin += taken
                start = (begin, voltages)
                restarts += 1
                print(f"run {name}: {error}; goes on from {begin:.6g} s with "
                      f"{SETTINGS[restarts % len(SETTINGS)]}", file=sys.stderr)
                stalled = folder.with_name(f"{folder.name}_stalled{restarts}")
                if stalled.exists():
                    shutil.rmtree(stalled)
                folder.rename(stalled)
                continue
            cpu += spent
            statistics.append(solver_statistics(folder / "ngspice.log"))
            pieces.append((begin, record))
            break
        record = joined_record(pieces)
    except MeasurementError as error:
        raise MeasurementError(f"run {name}: {error}", error.cpu_seconds or cpu) from None
    return record, cpu, stop, restarts, summed_statistics(statistics)


# ------------------------------------------------------------------
# Measurements of one run
# ------------------------------------------------------------------

def read_code(record, vdd):
    """CLK edges, code bits and the code read before each rising edge."""
    t = record["time"]
    half = vdd / 2
    clk = edges(record, "clk", half)
    dp = [signal(record, pin) for pin in PINS[:4]]
    dm = [signal(record, pin) for pin in PINS[4:]]
    codes, code_edges = sample_code(t, dp, dm, clk, half, lead=LEAD)
    return clk, dp, dm, codes, code_edges


def analyse(record, vdd, segments):
    """Codes, segment averages and block activity of one run.

    segments holds (start, stop, sign, averaged) for each input step.
    """
    t = record["time"]
    half = vdd / 2
    clk, dp, dm, codes, code_edges = read_code(record, vdd)
    instants = code_edges - LEAD
    bits_p = [np.interp(instants, t, bit) > half for bit in dp]
    bits_m = [np.interp(instants, t, bit) > half for bit in dm]

    pp = [toggles(record, f"xcore.pp{k}", half) for k in range(4)]
    pm = [toggles(record, f"xcore.pm{k}", half) for k in range(4)]
    ckp = edges(record, "xcore.ckp", half)
    ckm = edges(record, "xcore.ckm", half)

    averages, windows = [], []
    for start, stop, sign, averaged in segments:
        sros = {name: np.concatenate([times[(times > start) & (times <= stop)]
                                      for times in stages])
                for name, stages in (("SRO_P", pp), ("SRO_M", pm))}
        check_segment_activity({"CCO_P": ckp, "CCO_M": ckm}, sros, sign)
        if not averaged:
            averages.append(None)
            windows.append(None)
            continue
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
    t_to = min(t_to, t[-1])
    # The PFD answers a CK edge 0.5 to 0.7 ns late at typical, so the
    # start state is read where no edge is in flight (design notes 2.33).
    t_from = settled_start(t_from, run["ckp"], run["ckm"], PFD_DELAY)
    up = signal(record, "xcore.up")
    dn = signal(record, "xcore.dn")
    up_high = np.interp(t_from, t, up) > half
    dn_high = np.interp(t_from, t, dn) > half
    starts = (1, 2) if up_high else (-1, -2) if dn_high else (0,)
    ckp = run["ckp"][run["ckp"] > t_from]
    ckm = run["ckm"][run["ckm"] > t_from]
    ideal = min(five_state_overflows(ckp, ckm, start, t_from, t_to)[0] for start in starts)
    # Only a departure longer than that bound counts as a lost or extra edge.
    real = pfd_disagreements(t, up, dn, half, run["ckp"], run["ckm"], t_from, t_to,
                             min_width=PFD_DELAY)

    samples = run["clk"][(run["clk"] >= t_from) & (run["clk"] <= t_to)]
    sro = sro_overflows(run["pp"] + run["pm"], samples)
    return ideal + real, sro


def run_segments(segments):
    """(start, stop, sign) of each input segment of a run."""
    bounds, start = [], RAMP
    for current, cycles in segments:
        bounds.append((start, start + cycles * PERIOD, int(np.sign(current))))
        start += cycles * PERIOD
    return bounds


def run_all(work, runs, vdd, variants=None, solvers=None, ramped=(), running=(),
            options=None):
    """Simulate the runs side by side, one ngspice process each.

    options maps a run's name to its further write_deck arguments.
    """
    variants = variants or {}
    solvers = solvers or {}
    options = options or {}
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {name: pool.submit(simulate, work / f"run_{name.lower()}", name,
                                     segments, vdd, variants.get(name),
                                     solvers.get(name, "klu"), name in ramped,
                                     "running" if name in running else "bench",
                                     options.get(name))
                   for name, segments in runs.items()}
        return {name: future.result() for name, future in futures.items()}


def solver_figures(results):
    """CPU seconds, points, iterations a point and retries of each run."""
    printed = {}
    for name, (_, cpu, stop, retried, statistics) in results.items():
        suffix = name.lower()
        printed[f"cpu_seconds_{suffix}"] = cpu
        printed[f"solver_retries_{suffix}"] = retried
        printed[f"accepted_points_{suffix}"] = statistics["accepted"]
        printed[f"rejected_points_{suffix}"] = statistics["rejected"]
        printed[f"iterations_per_point_{suffix}"] = statistics["iterations_per_point"]
        printed[f"load_share_{suffix}"] = statistics["load_s"] / statistics["analysis_s"]
        printed[f"rate_ns_per_cpu_s_{suffix}"] = stop * 1e9 / cpu
    return printed


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def ramped_startup(record, vdd, segments, prefix="startup_ramped"):
    """Start-up figures of run S or SC, whose reference rises with the supply.

    A run that never settles reports its whole length, which fails the
    row, and so does one whose converter never starts.
    """
    t = record["time"]
    codes, code_edges = read_code(record, vdd)[3:]
    first = code_edges > 0.9 * RAMP
    codes = codes[first]
    try:
        cycles, settled = startup_cycles(codes, segments[0][0] / LSB), 1
    except MeasurementError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        cycles, settled = len(codes), 0
    nonzero = np.nonzero(codes)[0]
    printed = {
        f"{prefix}_cycles":      cycles,
        f"{prefix}_settled":     settled,
        f"{prefix}_first_code":  int(nonzero[0]) if len(nonzero) else len(codes),
    }
    # bias and lock nodes within 2% of their final swing from power-up
    for node in ["iref"] + BIAS_NODES:
        trace = signal(record, node if node == "iref" else f"xcore.{node}")
        final = float(np.mean(trace[t >= t[-1] - 20 * PERIOD]))
        away = np.nonzero(np.abs(trace - final) > 0.02 * vdd)[0]
        printed[f"{prefix}_{node}_ns"] = float(t[away[-1]]) * 1e9 if len(away) else 0.0
        printed[f"{prefix}_{node}_v"] = final
    return printed


def startup_only(args, vdd, work):
    """Runs S and SC alone, for work on the start-up."""
    runs = {"S": [(-FULL_SCALE, args.startup_cycles)], "SC": [(-FULL_SCALE, args.startup_cycles)]}
    results = run_all(work, runs, vdd, ramped=("S", "SC"), running=("SC",))
    printed = ramped_startup(results["S"][0], vdd, runs["S"])
    printed.update(ramped_startup(results["SC"][0], vdd, runs["SC"], "startup_running"))
    printed.update(solver_figures(results))
    return printed


def power_up_runs(args):
    """Runs R1 (-FS) and R2 (-FS, then +FS) of the power-up with the
    input and the reference rising with the supply."""
    return {
        "R1": [(-FULL_SCALE, args.ramped_negative_cycles)],
        "R2": [(-FULL_SCALE, args.ramped_lead_cycles), (FULL_SCALE, args.positive_cycles)],
    }


def power_up_figures(results, runs, vdd):
    """Gain error of runs R1 and R2, and what it rests on: the ring
    rates and the time share of UP and DN in each averaging window, and
    the overflows after R2's step."""
    half = vdd / 2
    averages, printed = {}, {}
    for name, index, label in (("R1", 0, "negative"), ("R2", 1, "positive")):
        record = results[name][0]
        marked = [(start, stop, sign, position == index)
                  for position, (start, stop, sign) in enumerate(run_segments(runs[name]))]
        run = analyse(record, vdd, marked)
        window = run["windows"][index]
        averages[label] = run["averages"][index]
        t = record["time"]
        inside = (t >= window[0]) & (t <= window[1])
        printed[f"average_{label}_ramped"] = averages[label]
        printed[f"cco_rate_p_{label}_ramped_mhz"] = cco_rate(run["ckp"], window) / 1e6
        printed[f"cco_rate_m_{label}_ramped_mhz"] = cco_rate(run["ckm"], window) / 1e6
        for node in ("up", "dn"):
            high = (signal(record, f"xcore.{node}")[inside] > half).astype(float)
            printed[f"{node}_share_{label}_ramped"] = float(np.trapezoid(high, t[inside])
                                                           / (t[inside][-1] - t[inside][0]))
        if name == "R2":
            step = run_segments(runs[name])[1][0]
            pfd, sro = overflows(record, run, half, step, results[name][2])
            printed["pfd_overflows_ramped"] = pfd
            printed["sro_overflows_ramped"] = sro
    result = figures(averages["negative"], averages["positive"], 0.0, -FULL_SCALE, FULL_SCALE,
                     LSB, FULL_SCALE / LSB)
    printed["gain_error_ramped_pct"] = result["gain_error_pct"]
    return printed


def ramped_only(args, vdd, work):
    """Runs R1 and R2 alone, for work on the gain error after a power-up
    with the input and the reference rising with the supply."""
    runs = power_up_runs(args)
    options = {name: RAMPED_POWER_UP for name in runs}
    results = run_all(work, runs, vdd, ramped=tuple(runs), running=tuple(runs), options=options)
    printed = power_up_figures(results, runs, vdd)
    printed.update(solver_figures(results))
    return printed


def converter(args, vdd, work):
    """Runs A1, A2, B, S and SC and the converter figures, and R1 and R2
    at the corners named by --ramped-corners."""
    runs = {
        "A1": [(-FULL_SCALE, args.negative_cycles)],
        "A2": [(-FULL_SCALE, args.lead_cycles), (FULL_SCALE, args.positive_cycles)],
        "B":  [(0.0, args.zero_cycles)],
        "S":  [(-FULL_SCALE, args.startup_cycles)],
        "SC": [(-FULL_SCALE, args.startup_cycles)],
    }
    corner = os.environ.get("SIGNOFF_CORNER", "")
    power_up = power_up_runs(args) if corner in args.ramped_corners.split(",") else {}
    runs.update(power_up)
    options = {name: RAMPED_POWER_UP for name in power_up}
    results = run_all(work, runs, vdd, ramped=("S", "SC") + tuple(power_up),
                      running=("SC",) + tuple(power_up), options=options)
    startup_run = runs.pop("S")
    running_run = runs.pop("SC")
    for name in power_up:
        runs.pop(name)
    half = vdd / 2
    ramp_done = 0.9 * RAMP

    analysed, records = {}, {}
    for name, segments in runs.items():
        record = results[name][0]
        bounds = run_segments(segments)
        # every segment but A2's short lead is averaged
        marked = [(start, stop, sign, not (name == "A2" and index == 0))
                  for index, (start, stop, sign) in enumerate(bounds)]
        analysed[name] = analyse(record, vdd, marked)
        records[name] = record
    a1, a2, b = analysed["A1"], analysed["A2"], analysed["B"]

    # Static figures
    (avg_neg,) = a1["averages"]
    avg_pos = a2["averages"][1]
    (avg_zero,) = b["averages"]
    result = figures(avg_neg, avg_pos, avg_zero, -FULL_SCALE, FULL_SCALE, LSB, FULL_SCALE / LSB)

    # Overflows after the step, and during start-up in A1
    step = RAMP + args.lead_cycles * PERIOD
    stop_a2 = results["A2"][2]
    pfd_after, sro_after = overflows(records["A2"], a2, half, step, stop_a2)
    pfd_start, sro_start = overflows(records["A1"], a1, half, ramp_done + PERIOD,
                                     results["A1"][2])

    # Start-up from VDD at 90%, run A1
    first = a1["code_edges"] > ramp_done
    # A run that never settles reports the whole segment, which fails the row
    try:
        startup = startup_cycles(a1["codes"][first], -FULL_SCALE / LSB)
        settled = 1
    except MeasurementError as error:
        print(f"start-up: {error}", file=sys.stderr)
        startup, settled = int(first.sum()), 0

    # Power, largest of the averaging windows
    power = max(supply_power(records[name]["time"], signal(records[name], "vdd"),
                             signal(records[name], "i(vdd)"),
                             [window for window in analysed[name]["windows"] if window])
                for name in runs)

    # Loop parameters
    g_p = sro_count(records["A2"], a2["pp"], "xcore.up", half, a2["windows"][1])
    g_m = sro_count(records["A1"], a1["pm"], "xcore.dn", half, a1["windows"][0])
    currents_p, currents_m, rates_p, rates_m = [], [], [], []
    for run, window, current in ((a1, a1["windows"][0], -FULL_SCALE),
                                 (a2, a2["windows"][1], FULL_SCALE),
                                 (b, b["windows"][0], 0.0)):
        inside = (run["code_edges"] > window[0]) & (run["code_edges"] <= window[1])
        bits_p = np.sum(run["bits_p"], axis=0)
        bits_m = np.sum(run["bits_m"], axis=0)
        currents_p.append(current - LSB * np.mean(bits_p[inside]))
        currents_m.append(-LSB * np.mean(bits_m[inside]))
        rates_p.append(cco_rate(run["ckp"], window))
        rates_m.append(cco_rate(run["ckm"], window))
    k_p = np.polyfit(np.array(currents_p) * 1e6, np.array(rates_p) / 1e6, 1)[0]
    k_m = np.polyfit(np.array(currents_m) * 1e6, np.array(rates_m) / 1e6, 1)[0]

    # At zero input the code may rightly stay at 0 once settled, so a run
    # without code changes is skipped; all three without any still fail.
    delays = []
    for name in runs:
        try:
            delays.append(clk_to_code(records[name], analysed[name]["clk"], half,
                                      ramp_done + 20 * PERIOD))
        except MeasurementError as error:
            print(f"run {name}: {error}", file=sys.stderr)
    if not delays:
        raise MeasurementError("no code bit changed after start-up in any run")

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
        "cco_rate_p_neg_mhz":      rates_p[0] / 1e6,
        "cco_rate_p_pos_mhz":      rates_p[1] / 1e6,
        "clk_to_code_min_ns":      min(delay[0] for delay in delays) * 1e9,
        "clk_to_code_max_ns":      max(delay[1] for delay in delays) * 1e9,
    }
    printed.update(ramped_startup(results["S"][0], vdd, startup_run))
    printed.update(ramped_startup(results["SC"][0], vdd, running_run, "startup_running"))
    if power_up:
        printed.update(power_up_figures(results, power_up, vdd))
    printed.update(solver_figures(results))
    printed.update(device_figures())
    return printed


BLOCKS = ["bias", "sro_lock", "cco_pair", "pfd", "sro_pair", "quantizer", "dac"]


def device_figures():
    """MOSFETs of the core and of each block, as simulated here."""
    counts = block_counts([os.environ["SIGNOFF_NETLIST"], ROOT / "circuits" / "linco_core.sp"],
                          "linco_core", BLOCKS)
    printed = {"mosfets_core": counts["linco_core"]}
    printed.update({f"mosfets_{block}": counts[block] for block in BLOCKS})
    return printed


def overload(args, vdd, work):
    """Overload of each sign, then release to zero input."""
    # The converter starts at zero input, so that start-up codes are not
    # taken for overload codes.
    lead = (0.0, args.overload_lead_cycles)
    runs = {
        "OP": [lead, (args.overload_ua * 1e-6, args.overload_cycles), (0.0, args.release_cycles)],
        "OM": [lead, (-args.overload_ua * 1e-6, args.overload_cycles), (0.0, args.release_cycles)],
    }
    results = run_all(work, runs, vdd)
    half = vdd / 2
    printed = {}
    for name, segments in runs.items():
        record, cpu = results[name][:2]
        (first, start, _), (_, release, sign), (_, stop, _) = run_segments(segments)
        run = analyse(record, vdd, [(first, start, 0, False), (start, release, sign, False),
                                    (release, stop, 0, False)])
        codes, times = run["codes"], run["code_edges"]
        during = (times > start) & (times <= release)
        after = times > release
        suffix = name.lower()
        printed[f"wrong_sign_codes_{suffix}"] = int(np.sum(codes[during] * sign < 0))
        printed[f"wrong_sign_codes_after_{suffix}"] = int(np.sum(codes[after] * sign < 0))
        try:
            printed[f"recovery_cycles_{suffix}"] = startup_cycles(codes[after], 0.0)
        except MeasurementError as error:
            print(f"recovery {name}: {error}", file=sys.stderr)
            printed[f"recovery_cycles_{suffix}"] = int(after.sum())
        pfd, sro = overflows(record, run, half, release, stop)
        printed[f"release_pfd_overflows_{suffix}"] = pfd
        printed[f"release_sro_overflows_{suffix}"] = sro
        printed[f"cpu_seconds_{suffix}"] = cpu
    return printed


def trace(args, vdd, work):
    """Zero-input runs of the plain core and of the two variants."""
    runs = {name: [(0.0, args.zero_cycles)] for name in ("B", "BAL", "SWP")}
    results = run_all(work, runs, vdd, {"BAL": "balanced", "SWP": "swapped"})
    printed = {}
    for name, label in (("B", "plain"), ("BAL", "balanced"), ("SWP", "swapped")):
        record, cpu = results[name][:2]
        marked = [(start, stop, sign, True) for start, stop, sign in run_segments(runs[name])]
        run = analyse(record, vdd, marked)
        printed[f"offset_pct_fs_{label}"] = 100 * run["averages"][0] / (2 * FULL_SCALE / LSB)
        printed[f"cpu_seconds_{label}"] = cpu
    return printed


def profile(args, vdd, work):
    """The first nanoseconds of run A1 on KLU and on the sparse solver."""
    cycles = max(1, round((args.profile_ns * 1e-9 - RAMP) / PERIOD))
    segments = [(-FULL_SCALE, cycles)]
    runs = {"KLU": segments, "SPARSE": segments}
    results = run_all(work, runs, vdd, solvers={"KLU": "klu", "SPARSE": "sparse"})
    return solver_figures(results)


def main():
    parser = argparse.ArgumentParser(
        description="Linco loop bench, runs A1, A2, B, S and SC, and R1 and R2 where asked")
    parser.add_argument("--negative-cycles", type=int, default=230)
    parser.add_argument("--lead-cycles", type=int, default=50)
    parser.add_argument("--positive-cycles", type=int, default=300)
    parser.add_argument("--zero-cycles", type=int, default=230)
    parser.add_argument("--startup-cycles", type=int, default=60)
    parser.add_argument("--ramped-negative-cycles", type=int, default=260)
    parser.add_argument("--ramped-lead-cycles", type=int, default=60)
    parser.add_argument("--ramped-corners", default="",
                        help="corners (comma-separated) at which runs R1 and R2 run too, "
                             "the power-up with the input and the reference rising with "
                             "the supply")
    parser.add_argument("--ramped-only", action="store_true",
                        help="only runs R1 and R2")
    parser.add_argument("--startup-only", action="store_true",
                        help="only runs S and SC, the start-up with the reference rising "
                             "with the supply, SC with the clock running through the ramp")
    parser.add_argument("--trace", action="store_true",
                        help="zero-input runs of the core and its offset-tracing variants")
    parser.add_argument("--overload", action="store_true",
                        help="overload and release runs in place of A1, A2 and B")
    parser.add_argument("--overload-ua", type=float, default=30.0)
    parser.add_argument("--overload-lead-cycles", type=int, default=30)
    parser.add_argument("--overload-cycles", type=int, default=50)
    parser.add_argument("--release-cycles", type=int, default=100)
    parser.add_argument("--profile-ns", type=float, default=0,
                        help="only profile the solvers over the first nanoseconds of run A1")
    args = parser.parse_args()

    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    work = Path(os.environ.get("SIGNOFF_DIR", "build/loop"))
    if args.profile_ns:
        printed = profile(args, vdd, work)
    elif args.startup_only:
        printed = startup_only(args, vdd, work)
    elif args.ramped_only:
        printed = ramped_only(args, vdd, work)
    elif args.overload:
        printed = overload(args, vdd, work)
    elif args.trace:
        printed = trace(args, vdd, work)
    else:
        printed = converter(args, vdd, work)
    print_figures(printed)


if __name__ == "__main__":
    bench_main(main, "loop")
