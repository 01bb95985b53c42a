#!/usr/bin/env python3
# ------------------------------------------------------------------
# park.py  loop gain of the DAC park driver
# ------------------------------------------------------------------
# The park driver is a unity-gain follower: its park-side input pair
# senses the park node it drives. The loop is opened at those two gates
# by a series AC source, whose far side (the gates) draws only gate
# current, so T = -v(park)/v(fb) is the loop gain. The DAC is the schematic of
# circuits/dac.sp with only that connection changed, so the bench reads
# the driver as drawn there. The load is the range the core gives it:
# all eight units parked (48 uA into the driver's output device besides
# its 12 uA sink) and none parked.

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linco import MeasurementError, bench_main, print_figures  # noqa: E402

DECK = """\
* park driver loop gain, {case}
.include {header}
.include {netlist}
{dac}

vdd   vdd 0 {vdd}
iref  vdd iref 10u
rref  vdd iref 10meg
xbias iref vbp vbpc vbn vbnc vdd 0 bias

* CCO nodes held at their mean voltage at the 75 uA point
vinp  inp 0 {vcco}
vinm  inm 0 {vcco}
{selects}
xdac  inp inm tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm7
+     vbn vbnc vdd 0 park fb dac_open
vinj  fb park dc 0 ac 1

.control
set num_threads=1
op
echo operating point: park $&v(park) V supply $&i(vdd) A
ac dec 100 1k 10g
let loopgain = -v(park)/v(fb)
let gain_mag = mag(loopgain)
let gain_deg = 180/pi*cph(loopgain)
wrdata {table} gain_mag gain_deg
quit
.endc
.end
"""

CASES = {"parked": "0", "steered": "{vdd}"}


def open_loop_dac(text):
    """The text of circuits/dac.sp with the park-side gates on a port of their own."""
    text = re.sub(r"\.subckt dac_unit\b", ".subckt dac_unit_open", text)
    text = re.sub(r"\bdac_unit\s*$", "dac_unit_open", text, flags=re.M)
    text = re.sub(r"\.ends dac_unit\b", ".ends dac_unit_open", text)
    header = re.search(r"^\.subckt dac (.*?)$", text, flags=re.M)
    if header is None:
        raise MeasurementError("no .subckt dac line in circuits/dac.sp")
    text = text.replace(header.group(0), f".subckt dac_open {header.group(1)} PARK FB")
    text = re.sub(r"^\.ends dac\s*$", ".ends dac_open", text, flags=re.M)
    gates = re.findall(r"^(xpi[cd]\s+pb\s+)park(\s+pt\b)", text, flags=re.M)
    if len(gates) != 2:
        raise MeasurementError(f"expected the two park-side input gates, found {len(gates)}")
    text = re.sub(r"^(xpi[cd]\s+pb\s+)park(\s+pt\b)", r"\1FB\2", text, flags=re.M)
    return text


def margin(table):
    """DC gain, unity-gain frequency and phase margin from the AC table."""
    rows = np.loadtxt(table)
    freq, mag, deg = rows[:, 0], rows[:, 1], rows[:, 3]
    below = np.nonzero(mag < 1.0)[0]
    if mag[0] <= 1.0 or len(below) == 0:
        raise MeasurementError(f"loop gain never crosses unity in {table}")
    k = below[0]
    # log-linear interpolation between the two points around the crossing
    x = np.log(mag[k - 1]) / (np.log(mag[k - 1]) - np.log(mag[k]))
    ugf = np.exp(np.log(freq[k - 1]) + x * (np.log(freq[k]) - np.log(freq[k - 1])))
    phase = deg[k - 1] + x * (deg[k] - deg[k - 1])
    # the continuous phase starts near a multiple of 360 degrees at DC
    turns = 360.0 * np.round(deg[0] / 360.0)
    return 20 * np.log10(mag[0]), ugf, 180.0 + phase - turns


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    work = Path(os.environ.get("SIGNOFF_DIR", "build/park"))
    dac = open_loop_dac((ROOT / "circuits" / "dac.sp").read_text())
    printed = {}
    for case, level in CASES.items():
        folder = work / case
        folder.mkdir(parents=True, exist_ok=True)
        level = level.format(vdd=vdd)
        selects = "\n".join(f"vtp{k} tp{k} 0 {level}\nvtm{k} tm{k} 0 0" for k in range(8))
        table = folder / "loop.txt"
        if table.exists():
            table.unlink()
        (folder / "run.sp").write_text(DECK.format(
            case=case, header=os.environ["SIGNOFF_HEADER"],
            netlist=os.environ["SIGNOFF_NETLIST"], dac=dac, vdd=vdd,
            vcco=0.6, selects=selects, table=table))
        with open(folder / "ngspice.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                  stdout=log, stderr=subprocess.STDOUT)
        if done.returncode != 0 or not table.exists():
            raise MeasurementError(f"ngspice failed in {folder}, see ngspice.log")
        point = re.search(r"operating point: park (\S+) V supply (\S+) A",
                          (folder / "ngspice.log").read_text())
        if point is None:
            raise MeasurementError(f"no operating point in {folder}/ngspice.log")
        printed[f"park_v_{case}"] = float(point.group(1))
        printed[f"supply_ua_{case}"] = -float(point.group(2)) * 1e6
        dc_db, ugf, pm = margin(table)
        printed[f"dc_gain_db_{case}"] = dc_db
        printed[f"ugf_mhz_{case}"] = ugf / 1e6
        printed[f"phase_margin_deg_{case}"] = pm
    printed["phase_margin_deg"] = min(printed["phase_margin_deg_parked"],
                                      printed["phase_margin_deg_steered"])
    print_figures(printed)


if __name__ == "__main__":
    bench_main(main, "park")
