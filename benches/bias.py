#!/usr/bin/env python3
# ------------------------------------------------------------------
# bias.py  bias reference input against pin capacitance
# ------------------------------------------------------------------
# The bias block is loaded as the core loads it: the DAC with every unit
# parked and INP and INM held at 0.65 V, and a copy of each CCO tail with
# its drain held there too. The bench reference is an ideal 10 uA with
# 10 Mohm that rises with the supply ramp, and the IREF pin carries a
# capacitance to ground, as a pad, package and board put there.

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linco import MeasurementError, bench_main, print_figures, run_ngspice, signal  # noqa: E402

# ------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------
PIN_PF   = [0, 20, 100]
RAMP     = 20e-9
STOP     = 12e-6
WINDOW   = 1e-6
# VBN counts as settled once it stays this close to its final value
SETTLED  = 1e-3
VCCO     = 0.65

LOADS = """\
* DAC with every unit parked, CCO nodes held
vinp  inp 0 {vcco}
vinm  inm 0 {vcco}
{selects}
xdac  inp inm tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7
+     vbn vbnc vdd 0 dac

* CCO tail copies, drains held at the CCO node voltage
xtpt  tpt vbp  vdd vdd sg13_lv_pmos w=34u l=1.0u ng=17 as=6.120p ad=6.120p ps=42.12u pd=42.12u
xtpc  tpd vbpc tpt vdd sg13_lv_pmos w=56u l=0.5u ng=17 as=9.520p ad=9.520p ps=45.72u pd=45.72u
vtp   tpd 0 {vcco}
xtmt  tmt vbp  vdd vdd sg13_lv_pmos w=34u l=1.0u ng=17 as=6.120p ad=6.120p ps=42.12u pd=42.12u
xtmc  tmd vbpc tmt vdd sg13_lv_pmos w=56u l=0.5u ng=17 as=9.520p ad=9.520p ps=45.72u pd=45.72u
vtm   tmd 0 {vcco}
"""

TRAN_DECK = """\
* bias start-up and stability, {pin_pf} pF on IREF
.include {header}
.include {netlist}

vdd   vdd  0 pwl(0 0 {ramp} {vdd})
iref  vdd  iref pwl(0 0 {ramp} 10u)
rref  vdd  iref 10meg
cpin  iref 0 {pin_pf}p

xbias iref vbp vbpc vbn vbnc vdd 0 bias
{loads}
.control
set num_threads=1
set filetype=binary
save v(vbn) v(vbnc) v(vbp) v(vbpc) v(iref) i(vtp) i(vtm)
tran 1n {stop} 0 2n
write run.raw
quit
.endc
.end
"""

# The loop through the input device is opened at that device's gate by
# a series AC source, and v(gate)/v(fb) is the return ratio of a positive
# loop. Above some hundred MHz the gate capacitance loads the node that
# drives it, which shows as a quadrature term, so the figure is the real
# part.
AC_DECK = """\
* bias input stage loop gain, {pin_pf} pF on IREF
.include {header}
.include {netlist}
{bias_open}

vdd   vdd  0 {vdd}
iref  vdd  iref 10u
rref  vdd  iref 10meg
cpin  iref 0 {pin_pf}p

xbias iref vbp vbpc vbn vbnc vdd 0 gate fb bias_open
vinj  fb gate dc 0 ac 1
{loads}
.control
set num_threads=1
op
echo operating point: iref $&v(iref) V vbn $&v(vbn) V
ac dec 50 1k 1g
let loop_real = real(v(gate)/v(fb))
let loop_mag = mag(v(gate)/v(fb))
wrdata loop.txt loop_real loop_mag
quit
.endc
.end
"""


def open_input_loop(text):
    """circuits/bias.sp with the input device's gate on a port of its own.

    The input device is the one whose source is IREF. Its gate goes to
    the new port FB, and the node it was on to the new port GATE.
    """
    header = re.search(r"^\.subckt bias (.*?)$", text, flags=re.M)
    if header is None:
        raise MeasurementError("no .subckt bias line in circuits/bias.sp")
    device = re.compile(r"^(x\w+\s+\S+\s+)(\S+)(\s+IREF\s+VDD\s)", flags=re.M)
    found = device.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"expected one device with its source on IREF, found {len(found)}")
    gate = found[0][1]
    text = device.sub(r"\1FB\3", text)
    text = text.replace(header.group(0), f".subckt bias_open {header.group(1)} GATE FB")
    text = re.sub(r"^\.ends bias\s*$", ".ends bias_open", text, flags=re.M)
    # the old gate node is now the GATE port
    body_start = text.index(".subckt bias_open")
    head, body = text[:body_start], text[body_start:]
    lines = body.split("\n")
    lines[1:] = [re.sub(rf"(?<=\s){re.escape(gate)}(?=\s|$)", "GATE", line)
                 if not line.startswith("*") else line for line in lines[1:]]
    return head + "\n".join(lines)


def run(folder, text, stop=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    if stop is not None:
        return run_ngspice(folder, stop)
    log_path = folder / "ngspice.log"
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (folder / "loop.txt").exists():
        raise MeasurementError(f"ngspice failed in {folder}, see {log_path}")
    return None


def settle_time(t, v, final, band):
    """Last time at which v is outside final +- band; the run's end if it never settles."""
    outside = np.nonzero(np.abs(v - final) > band)[0]
    return float(t[outside[-1]]) if len(outside) else 0.0


def transient(work, pin_pf, vdd, loads):
    folder = work / f"tran_{pin_pf}pf"
    text = TRAN_DECK.format(pin_pf=pin_pf, header=os.environ["SIGNOFF_HEADER"],
                            netlist=os.environ["SIGNOFF_NETLIST"], ramp=f"{RAMP:.4g}",
                            vdd=vdd, loads=loads, stop=f"{STOP:.4g}")
    record, _ = run(folder, text, STOP)
    t = record["time"]
    last = t >= STOP - WINDOW
    vbn = signal(record, "vbn")
    tail_p = signal(record, "i(vtp)") * 1e6
    tail_m = signal(record, "i(vtm)") * 1e6
    final = float(np.mean(vbn[last]))
    return t, vbn, {
        f"vbn_pp_mv_{pin_pf}pf":      float(np.ptp(vbn[last])) * 1e3,
        f"vbn_v_{pin_pf}pf":          final,
        f"iref_v_{pin_pf}pf":         float(np.mean(signal(record, "iref")[last])),
        f"vbp_v_{pin_pf}pf":          float(np.mean(signal(record, "vbp")[last])),
        f"vbpc_v_{pin_pf}pf":         float(np.mean(signal(record, "vbpc")[last])),
        f"vbnc_v_{pin_pf}pf":         float(np.mean(signal(record, "vbnc")[last])),
        f"tail_p_min_ua_{pin_pf}pf":  float(tail_p[last].min()),
        f"tail_p_max_ua_{pin_pf}pf":  float(tail_p[last].max()),
        f"tail_m_min_ua_{pin_pf}pf":  float(tail_m[last].min()),
        f"tail_m_max_ua_{pin_pf}pf":  float(tail_m[last].max()),
    }


def loop_gain(work, pin_pf, vdd, loads, bias_open):
    folder = work / f"ac_{pin_pf}pf"
    table = folder / "loop.txt"
    if table.exists():
        table.unlink()
    text = AC_DECK.format(pin_pf=pin_pf, header=os.environ["SIGNOFF_HEADER"],
                          netlist=os.environ["SIGNOFF_NETLIST"], bias_open=bias_open,
                          vdd=vdd, loads=loads)
    run(folder, text)
    gain, freq, mag = in_phase_gain(table)
    return {
        f"loop_gain_{pin_pf}pf":         gain,
        f"loop_gain_mhz_{pin_pf}pf":     freq / 1e6,
        f"loop_gain_mag_max_{pin_pf}pf": mag,
    }


def in_phase_gain(table):
    """Largest real part of the return ratio, its frequency, and the largest magnitude.

    A positive loop whose return ratio has a real part below one nowhere
    encircles +1, whatever the pin capacitance did to its phase.
    """
    rows = np.loadtxt(table, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] < 4 or not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{table} does not hold frequency, real part and magnitude")
    freq, real, mag = rows[:, 0], rows[:, 1], rows[:, 3]
    peak = int(np.argmax(real))
    return float(real[peak]), float(freq[peak]), float(mag.max())


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    work = Path(os.environ.get("SIGNOFF_DIR", "build/bias"))
    selects = "\n".join(f"vtp{k} tp{k} 0 0\nvtm{k} tm{k} 0 0" for k in range(8))
    loads = LOADS.format(vcco=VCCO, selects=selects)
    bias_open = open_input_loop((ROOT / "circuits" / "bias.sp").read_text())

    with ThreadPoolExecutor(max_workers=len(PIN_PF)) as pool:
        trans = [pool.submit(transient, work, pin_pf, vdd, loads) for pin_pf in PIN_PF]
        acs = [pool.submit(loop_gain, work, pin_pf, vdd, loads, bias_open) for pin_pf in PIN_PF]
        results = [future.result() for future in trans + acs]

    # Each case settles to the VBN of the case without pin capacitance
    printed = {}
    target = results[0][2][f"vbn_v_{PIN_PF[0]}pf"]
    for pin_pf, (t, vbn, result) in zip(PIN_PF, results[:len(PIN_PF)]):
        printed.update(result)
        printed[f"settle_us_{pin_pf}pf"] = settle_time(t, vbn, target, SETTLED) * 1e6
    for result in results[len(PIN_PF):]:
        printed.update(result)
    printed["settle_us"] = max(printed[f"settle_us_{pin_pf}pf"] for pin_pf in PIN_PF)
    printed["vbn_pp_mv"] = max(printed[f"vbn_pp_mv_{pin_pf}pf"] for pin_pf in PIN_PF)
    printed["input_loop_gain"] = max(printed[f"loop_gain_{pin_pf}pf"] for pin_pf in PIN_PF)
    print_figures(printed)


if __name__ == "__main__":
    bench_main(main, "bias")
