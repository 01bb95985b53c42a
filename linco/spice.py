# ------------------------------------------------------------------
# spice.py  ngspice batch runs and record lookups
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from .errors import MeasurementError
from .measure import crossings
from .rawfile import read_raw


# ------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------

# CLK sources of the benches. The bench clock is an ideal source through
# 50 ohm at its full swing. A buffered clock comes from a kit buffer on
# VDD, so it follows the supply up; its source has 100 ps edges and
# either toggles from its first rising edge or is held high from t = 0
# and falls at its first edge.
CLOCK_SOURCES = {
    "bench": """\
* clock through 50 ohm, 50 ps edges
vclk  clks 0    pulse(0 {vdd} {delay} 50p 50p 4.95n 10n)
rclk  clks clk  50""",
    "running": """\
* clock from a kit buffer on VDD, its source toggling with 100 ps edges
vclk  clks 0    pulse(0 {vdd} {delay} 100p 100p 4.9n 10n)
xckb  clk  clks vdd 0 sg13g2_buf_4""",
    "high": """\
* clock from a kit buffer on VDD, its source high from t = 0 until its first edge
vclk  clks 0    pulse({vdd} 0 {delay} 100p 100p 4.9n 10n)
xckb  clk  clks vdd 0 sg13g2_buf_4""",
}


def clock_source(kind, vdd, delay):
    """The deck lines of a CLK source (a key of CLOCK_SOURCES) and the
    include of the kit's cells that a buffered one needs."""
    cells = "" if kind == "bench" else f".include {kit_cells()}\n"
    return CLOCK_SOURCES[kind].format(vdd=vdd, delay=delay), cells


def kit_cells():
    """The kit's standard-cell netlist, for the benches' clock buffer."""
    path = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" \
        / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise MeasurementError(f"no kit standard-cell netlist at {path}")
    return path


# ------------------------------------------------------------------
# Batch run
# ------------------------------------------------------------------

def run_ngspice(folder, stop):
    """Run run.sp in folder and read the run.raw it writes.

    The transient must reach stop to within 1 ns. Returns the record
    and the CPU seconds of the ngspice process.
    """
    folder = Path(folder)
    log_path = folder / "ngspice.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        # wait4 rather than wait, for the child's own CPU time
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise MeasurementError(f"ngspice exited with {process.returncode}, see {log_path}", cpu)

    try:
        _, record = read_raw(folder / "run.raw")
    except MeasurementError as error:
        raise MeasurementError(str(error), cpu) from None
    end = record["time"][-1]
    if end < stop - 1e-9:
        raise MeasurementError(f"transient stopped at {end:.4g} s of {stop:.4g} s", cpu)
    return record, cpu


def stalled_run(folder, error):
    """True if a failed run stopped on "timestep too small".

    A deck that measures after its transient exits non-zero when the
    transient stops early, so the log decides as well as the record.
    """
    if "transient stopped" in str(error):
        return True
    try:
        log = (Path(folder) / "ngspice.log").read_text(errors="replace")
    except OSError:
        return False
    return "Timestep too small" in log


def run_ngspice_retry(folder, stop, write_deck, settings):
    """A run on the first solver setting, and on the next ones if it stalls.

    The kit's PSP devices stop a long run now and then with "timestep
    too small", at a time and node that are repeatable for one deck and
    that changed with every solver setting tried. write_deck(
    setting) writes run.sp into folder for one entry of settings. Each
    stalled run is kept beside the next as folder_stalled1, 2 and so on,
    so folder must be a run folder of its own, never the bench's folder.
    Returns the record, the CPU seconds of every attempt and the number
    of retries. A failure other than a stall is not retried.
    """
    folder = Path(folder)
    spent = 0.0
    for attempt, setting in enumerate(settings):
        if attempt:
            stalled = folder.with_name(f"{folder.name}_stalled{attempt}")
            if stalled.exists():
                shutil.rmtree(stalled)
            folder.rename(stalled)
        folder.mkdir(parents=True, exist_ok=True)
        write_deck(setting)
        try:
            record, cpu = run_ngspice(folder, stop)
            return record, cpu + spent, attempt
        except MeasurementError as error:
            spent += error.cpu_seconds
            last = attempt == len(settings) - 1
            if not stalled_run(folder, error) or last:
                raise MeasurementError(str(error), spent) from None
            print(f"{error}; run again with {settings[attempt + 1]}", file=sys.stderr)
    raise MeasurementError("no solver setting given")


# ------------------------------------------------------------------
# Solver statistics
# ------------------------------------------------------------------
# Lines that ngspice's `rusage all` prints after a transient
STATISTICS = {
    "iterations": "Transient iterations",
    "accepted":   "Accepted timepoints",
    "rejected":   "Rejected timepoints",
    "load_s":     "Transient load time",
    "analysis_s": "Transient analysis time",
}


def solver_statistics(log_path):
    """Transient iterations, accepted and rejected points of one run.

    Reads the last `rusage all` block of an ngspice log. Every line of
    STATISTICS must be present with a number, and at least one point
    must have been accepted.
    """
    log_path = Path(log_path)
    try:
        text = log_path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {log_path}: {error}") from None
    values = {}
    for key, label in STATISTICS.items():
        found = re.findall(rf"^{label}(?: \(seconds\))? = (\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise MeasurementError(f"{log_path}: no '{label}' line; the deck needs rusage all")
        try:
            values[key] = float(found[-1])
        except ValueError:
            raise MeasurementError(f"{log_path}: '{label}' reads {found[-1]!r}") from None
    if values["accepted"] < 1:
        raise MeasurementError(f"{log_path}: no accepted time point")
    values["iterations_per_point"] = values["iterations"] / values["accepted"]
    return values


# ------------------------------------------------------------------
# Record lookups
# ------------------------------------------------------------------

def signal(record, name):
    """The trace of a node, device or source, by any key ngspice writes.

    name is tried as given, as a node voltage, as a MOSFET drain current
    (the device's instance path) and, for i(source), as a branch.
    """
    keys = [name, f"v({name})", f"i(@n.{name}[ids])", f"@n.{name}[ids]"]
    if name.startswith("i(") and name.endswith(")"):
        keys.append(f"{name[2:-1]}#branch")
    for key in keys:
        if key in record:
            return np.asarray(record[key], dtype=float)
    raise MeasurementError(f"signal {name} missing from the record")


def edges(record, name, threshold, direction="rise"):
    """Crossing times of one signal through threshold."""
    return crossings(record["time"], signal(record, name), threshold, direction)


def toggles(record, name, threshold):
    """Rising and falling crossing times of one signal, sorted."""
    both = np.concatenate((edges(record, name, threshold, "rise"),
                           edges(record, name, threshold, "fall")))
    return np.sort(both)


# ------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------

def print_figures(printed):
    """One `name = value` line a figure, as the sign-off reads them."""
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


def bench_main(main, bench):
    """Run a bench's main, and exit 1 with the reason if a measurement fails."""
    try:
        main()
    except MeasurementError as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        sys.exit(1)
