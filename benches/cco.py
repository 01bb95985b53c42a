#!/usr/bin/env python3
# ------------------------------------------------------------------
# cco.py  CCO pair frequency, gain, tails and injection pull
# ------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linco import MeasurementError, bench_main, edges, print_figures, run_ngspice  # noqa: E402
from linco.pull import beat_pull  # noqa: E402

# ------------------------------------------------------------------
# Pull run
# ------------------------------------------------------------------
DETUNE  = 0.002
RAMP    = 20e-9
SETTLE  = 300e-9
BEATS   = 2.2

PULL_DECK = """\
* cco pull run
.include {header}
.include {netlist}

vdd   vdd 0 pwl(0 0 {ramp} {vdd})
iref  vdd iref 10u
rref  vdd iref 10meg

xbias iref vbp vbpc vbn vbnc vdd 0 bias
xcco  inp inm ckp ckm vbp vbpc vdd 0 cco_pair
xpfd  ckp ckm up dn vdd 0 pfd

* Both rings at the zero-input point of 85 uA, CCO_M slowed by the
* detuning sink, so that they beat instead of locking.
ism   inm 0 {sink:.6g}

.options klu

.control
set num_threads=1
set filetype=binary
save v(ckp) v(ckm) v(inp) v(inm)
tran 50p {stop:.6g} 0 50p
write {raw}
quit
.endc
.end
"""


GAIN_FIGURES = ["vinp85_v", "f85_mhz", "gain_mhz_per_ua", "gain_m_mhz_per_ua", "gain_diff_pct"]
FULL_FIGURES = GAIN_FIGURES + ["tail_p_ua", "tail_m_ua", "vinp_v", "vinm_v", "fcco_mhz",
                               "fcco_m_mhz"]
GAIN_STOP = "695n"
FULL_MARK = "* 75 uA points"


def points(folder, vdd, sample):
    """The point run of benches/cco.sp and its printed figures.

    A mismatch sample needs only the gain points, so its run stops after
    them and leaves out the 75 uA points.
    """
    text = (ROOT / "benches" / "cco.sp").read_text().replace("{vdd}", str(vdd))
    title, body = text.split("\n", 1)
    includes = (f".include {os.environ['SIGNOFF_HEADER']}\n"
                f".include {os.environ['SIGNOFF_NETLIST']}\n")
    tran = re.search(r"^tran (\S+) (\S+)n\s*$", body, re.M)
    if tran is None or FULL_MARK not in body:
        raise MeasurementError(f"benches/cco.sp has no 'tran STEP STOPn' line or no '{FULL_MARK}'")
    figures = FULL_FIGURES
    if sample:
        body = (body[:tran.start()] + f"tran {tran.group(1)} {GAIN_STOP}"
                + body[tran.end():body.index(FULL_MARK)] + body[body.index(".endc"):])
        figures = GAIN_FIGURES
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"{title}\n{includes}{body}")
    stop = re.search(r"^tran \S+ (\S+)n\s*$", body, re.M).group(1)
    run_ngspice(folder, float(stop) * 1e-9)

    log = (folder / "ngspice.log").read_text()
    found = dict(re.findall(r"^(\w+)\s+=\s+(\S+)\s*$", log, re.M))
    missing = [name for name in figures if name not in found]
    if missing:
        raise MeasurementError(f"{folder}/ngspice.log prints no {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in figures}
    except ValueError as error:
        raise MeasurementError(f"{folder}/ngspice.log: {error}") from None


def pull(folder, vdd, f85_mhz, gain_mhz_per_ua):
    """Lock range of the pair, input-referred, from one detuned run."""
    gain = gain_mhz_per_ua * 1e12
    sink = DETUNE * f85_mhz * 1e6 / gain
    stop = RAMP + SETTLE + BEATS / (DETUNE * f85_mhz * 1e6)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(PULL_DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        ramp=RAMP, vdd=vdd, sink=sink, stop=stop, raw=folder / "run.raw"))
    record, cpu = run_ngspice(folder, stop)
    half = vdd / 2
    ckp = edges(record, "ckp", half)
    ckm = edges(record, "ckm", half)
    printed = {"pull_detune_na": sink * 1e9, "pull_cpu_seconds": cpu}
    try:
        rate, swing, resolution, beats = beat_pull(ckp, ckm, RAMP + SETTLE, stop - 10e-9)
    except MeasurementError as error:
        if "locked" not in str(error):
            raise
        # A locked pair has a lock range beyond the detuning, so the
        # detuning is printed as a lower bound of the pull.
        print(f"pull run: {error}; pull_na is a lower bound", file=sys.stderr)
        printed.update({"pull_locked": 1, "pull_na": sink * 1e9})
        return printed
    printed.update({
        "pull_locked":        0,
        "pull_na":            swing / gain * 1e9,
        "pull_resolution_na": resolution / gain * 1e9,
        "pull_beat_khz":      rate / 1e3,
        "pull_beat_periods":  beats,
    })
    return printed


def main():
    parser = argparse.ArgumentParser(description="Linco CCO pair bench")
    parser.add_argument("--pull-corners", default="typical",
                        help="corners, with commas between them, that run the pull")
    args = parser.parse_args()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    work = Path(os.environ.get("SIGNOFF_DIR", "build/cco"))
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    sample = os.environ.get("SIGNOFF_SEED", "0") not in ("", "0")
    printed = points(work / "points", vdd, sample)

    # The pull run is long, so mismatch samples and other corners leave
    # it out unless asked.
    if sample or corner not in args.pull_corners.split(","):
        print(f"pull run left out at {corner}{' sample' if sample else ''}", file=sys.stderr)
    else:
        printed.update(pull(work / "pull", vdd, printed["f85_mhz"], printed["gain_mhz_per_ua"]))
    print_figures(printed)


if __name__ == "__main__":
    bench_main(main, "cco")
