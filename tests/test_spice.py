# ------------------------------------------------------------------
# test_spice.py  ngspice batch runs and record lookups
# ------------------------------------------------------------------

import numpy as np
import pytest

from linco import (MeasurementError, edges, read_raw, run_ngspice, signal,
                   solver_statistics, toggles)
from linco.spice import run_ngspice_retry

TIME = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
CKP  = np.array([0.0, 0.9, 1.8, 0.9, 0.0])


# ------------------------------------------------------------------
# Batch run
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["good_ascii.raw", "good_binary.raw"])
def test_good_run_reads(cases, tmp_path, fake_ngspice, name):
    fake_ngspice(f"cp {cases / name} run.raw\n")
    record, cpu = run_ngspice(tmp_path, 4e-9)
    np.testing.assert_allclose(record["time"], TIME, rtol=1e-12)
    np.testing.assert_allclose(record["v(ckp)"], CKP, rtol=1e-12)
    assert cpu >= 0.0
    assert (tmp_path / "ngspice.log").exists()


def test_run_within_a_nanosecond_of_stop_passes(cases, tmp_path, fake_ngspice):
    fake_ngspice(f"cp {cases / 'good_ascii.raw'} run.raw\n")
    record, _ = run_ngspice(tmp_path, 4.9e-9)
    assert record["time"][-1] == pytest.approx(4e-9)


def test_short_run_fails(cases, tmp_path, fake_ngspice):
    fake_ngspice(f"cp {cases / 'good_ascii.raw'} run.raw\n")
    with pytest.raises(MeasurementError, match="transient stopped at 4e-09 s of 1.2e-07 s"):
        run_ngspice(tmp_path, 120e-9)


def test_failed_exit_fails(tmp_path, fake_ngspice):
    fake_ngspice("exit 3\n")
    with pytest.raises(MeasurementError, match="ngspice exited with 3, see .*ngspice.log"):
        run_ngspice(tmp_path, 4e-9)


def test_missing_raw_fails(tmp_path, fake_ngspice):
    fake_ngspice("exit 0\n")
    with pytest.raises(MeasurementError, match="cannot read"):
        run_ngspice(tmp_path, 4e-9)


def test_run_is_logged(tmp_path, fake_ngspice):
    fake_ngspice('echo "ngspice $*"\nexit 1\n')
    with pytest.raises(MeasurementError):
        run_ngspice(tmp_path, 4e-9)
    assert (tmp_path / "ngspice.log").read_text() == "ngspice -b run.sp\n"


# ------------------------------------------------------------------
# Record lookups
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, key", [
    ("ckp",                     "v(ckp)"),
    ("v(ckp)",                  "v(ckp)"),
    ("i(vdd)",                  "vdd#branch"),
    ("xsro.xnt.nsg13_lv_nmos",  "i(@n.xsro.xnt.nsg13_lv_nmos[ids])"),
    ("xlock.xnt.nsg13_lv_nmos", "@n.xlock.xnt.nsg13_lv_nmos[ids]"),
])
def test_signal_key_forms(name, key):
    record = {"time": TIME, key: CKP}
    trace = signal(record, name)
    assert trace.dtype == np.float64
    np.testing.assert_array_equal(trace, CKP)


def test_exact_key_comes_first():
    record = {"time": TIME, "i(vdd)": CKP, "vdd#branch": -CKP}
    np.testing.assert_array_equal(signal(record, "i(vdd)"), CKP)


def test_missing_key_fails(cases):
    _, record = read_raw(cases / "good_ascii.raw")
    with pytest.raises(MeasurementError, match="signal ckm missing from the record"):
        signal(record, "ckm")
    with pytest.raises(MeasurementError):
        edges(record, "ckm", 0.9)


def test_edges_and_toggles(cases):
    _, record = read_raw(cases / "good_ascii.raw")
    rise = 1e-9 + 1e-9 / 9
    fall = 2e-9 + 8e-9 / 9
    np.testing.assert_allclose(edges(record, "ckp", 1.0), [rise], rtol=1e-12)
    np.testing.assert_allclose(edges(record, "ckp", 1.0, "fall"), [fall], rtol=1e-12)
    np.testing.assert_allclose(toggles(record, "ckp", 1.0), [rise, fall], rtol=1e-12)


# ------------------------------------------------------------------
# Solver statistics
# ------------------------------------------------------------------
RUSAGE = """\
Total iterations = 20251
Transient iterations = 20248
Transient timepoints = 10125
Accepted timepoints = 10124
Rejected timepoints = 1
Total analysis time (seconds) = 0.0565186
Transient analysis time = 0.0562747
Transient load time = 0.0103941
"""


def test_statistics_of_a_run(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Circuit: loop run A1\n" + RUSAGE)
    values = solver_statistics(log)
    assert values["iterations"] == 20248
    assert values["accepted"] == 10124
    assert values["rejected"] == 1
    assert values["iterations_per_point"] == pytest.approx(20248 / 10124)
    assert values["load_s"] == pytest.approx(0.0103941)


def test_statistics_take_the_last_block(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text(RUSAGE.replace("20248", "40496") + RUSAGE)
    assert solver_statistics(log)["iterations_per_point"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("line", ["Accepted timepoints", "Transient iterations"])
def test_statistics_without_a_line_fail(tmp_path, line):
    log = tmp_path / "ngspice.log"
    log.write_text("".join(row + "\n" for row in RUSAGE.splitlines() if not row.startswith(line)))
    with pytest.raises(MeasurementError, match=line):
        solver_statistics(log)


def test_garbled_statistics_fail(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text(RUSAGE.replace("Accepted timepoints = 10124", "Accepted timepoints = ten"))
    with pytest.raises(MeasurementError, match="reads 'ten'"):
        solver_statistics(log)


def test_no_accepted_point_fails(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text(RUSAGE.replace("Accepted timepoints = 10124", "Accepted timepoints = 0"))
    with pytest.raises(MeasurementError, match="no accepted time point"):
        solver_statistics(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        solver_statistics(tmp_path / "ngspice.log")


# ------------------------------------------------------------------
# Retry after a stall
# ------------------------------------------------------------------

def test_stall_that_exits_non_zero_runs_again(cases, tmp_path, fake_ngspice):
    # the first setting stops and its measures fail, as a deck that
    # measures after its transient does; the second runs to the end
    fake_ngspice("if grep -q 'setting one' run.sp; then "
                 "echo 'doAnalyses: TRAN:  Timestep too small; time = 1e-9'; exit 1; fi\n"
                 f"cp {cases / 'good_ascii.raw'} run.raw\n")
    folder = tmp_path / "run"

    def write_deck(setting):
        (folder / "run.sp").write_text(f"* {setting}\n")

    record, _, retries = run_ngspice_retry(folder, 4e-9, write_deck, ["setting one", "setting two"])
    assert retries == 1
    assert record["time"][-1] == pytest.approx(4e-9)
    assert (tmp_path / "run_stalled1" / "ngspice.log").exists()


def test_failure_without_a_stall_is_not_retried(tmp_path, fake_ngspice):
    fake_ngspice("echo 'Error: no such model'; exit 1\n")
    folder = tmp_path / "run"
    with pytest.raises(MeasurementError, match="exited with 1"):
        run_ngspice_retry(folder, 4e-9, lambda setting: (folder / "run.sp").write_text("*\n"),
                          ["one", "two"])
    assert not (tmp_path / "run_stalled1").exists()
