#!/usr/bin/env python3
# ------------------------------------------------------------------
# restart.py  SRO restart and held current, with solver retries
# ------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from linco import MeasurementError, bench_main, print_figures  # noqa: E402
from linco.spice import run_ngspice_retry  # noqa: E402

# The first setting is the deck's own. The kit's devices stop this deck
# now and then with "timestep too small" (at typical once in the last
# sign-off run), at a time that moves with the setting, so a stopped run
# is repeated on the next one.
SETTINGS = [("gear", "10n"), ("gear", "5n"), ("gear", "20n")]

OPTIONS = re.compile(r"^\.options method=\w+ (reltol=\S+)\s*$", re.M)
TRAN = re.compile(r"^tran (\S+) (\S+)u 0 (\S+)\s*$", re.M)
ECHOED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def write_deck(folder, text, setting):
    method, cap = setting
    deck = OPTIONS.sub(lambda match: f".options method={method} {match.group(1)}", text)
    deck = TRAN.sub(lambda match: f"tran {match.group(1)} {match.group(2)}u 0 {cap}", deck)
    (folder / "run.sp").write_text(deck)


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    work = Path(os.environ.get("SIGNOFF_DIR", "build/restart"))
    text = (ROOT / "benches" / "restart.sp").read_text().replace("{vdd}", str(vdd))
    title, body = text.split("\n", 1)
    if not OPTIONS.search(body) or not TRAN.search(body):
        raise MeasurementError("benches/restart.sp has no '.options method=M reltol=R' "
                               "or no 'tran STEP STOPu 0 CAP' line")
    stop = float(TRAN.search(body).group(2)) * 1e-6
    text = (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{body}")

    folder = work / "run"
    _, cpu, retries = run_ngspice_retry(
        folder, stop, lambda setting: write_deck(folder, text, setting), SETTINGS)

    log = (folder / "ngspice.log").read_text(errors="replace")
    printed = {}
    for name, value in ECHOED.findall(log):
        try:
            printed[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{folder}/ngspice.log: {name} reads {value!r}") from None
    if "held_ua" not in printed or "edges_restart" not in printed:
        raise MeasurementError(f"{folder}/ngspice.log prints no held_ua or edges_restart")
    printed.update({"cpu_seconds": cpu, "solver_retries": retries})
    print_figures(printed)


if __name__ == "__main__":
    bench_main(main, "restart")
