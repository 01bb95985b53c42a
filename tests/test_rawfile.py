# ------------------------------------------------------------------
# test_rawfile.py  ngspice raw file reader tests
# ------------------------------------------------------------------


import numpy as np
import pytest

from linco import MeasurementError, read_raw

TIME = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
CKP  = np.array([0.0, 0.9, 1.8, 0.9, 0.0])
IVDD = np.array([-1e-4, -2e-4, -3e-4, -2e-4, -1e-4])


# ------------------------------------------------------------------
# Good files
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["good_ascii.raw", "good_binary.raw"])
def test_good_files(cases, name):
    names, data = read_raw(cases / name)
    assert names == ["time", "v(ckp)", "i(vdd)"]
    np.testing.assert_allclose(data["time"], TIME, rtol=1e-12)
    np.testing.assert_allclose(data["v(ckp)"], CKP, rtol=1e-12)
    np.testing.assert_allclose(data["i(vdd)"], IVDD, rtol=1e-12)


def test_first_plot_only(cases, tmp_path):
    blob = (cases / "good_ascii.raw").read_bytes()
    path = tmp_path / "two_plots.raw"
    path.write_bytes(blob + blob.replace(b"9.000000000000000e-01", b"5.0"))
    _, data = read_raw(path)
    np.testing.assert_allclose(data["v(ckp)"], CKP, rtol=1e-12)


# ------------------------------------------------------------------
# Broken files
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["truncated_binary.raw", "garbled_ascii.raw", "absent.raw"])
def test_broken_cases(cases, name):
    with pytest.raises(MeasurementError):
        read_raw(cases / name)


def edited(cases, tmp_path, source, old, new):
    blob = (cases / source).read_bytes()
    assert old in blob
    path = tmp_path / "edited.raw"
    path.write_bytes(blob.replace(old, new, 1))
    return path


@pytest.mark.parametrize("source, old, new", [
    ("good_ascii.raw",  b"No. Points: 5",   b"No. Points: 6"),
    ("good_ascii.raw",  b"No. Points: 5",   b"No. Points: 4"),
    ("good_binary.raw", b"No. Points: 5",   b"No. Points: 6"),
    ("good_ascii.raw",  b"No. Points: 5\n", b""),
    ("good_ascii.raw",  b"Plotname:",       b"Plotname"),
    ("good_ascii.raw",  b"\t1\tV(ckp)",     b"\t7\tV(ckp)"),
    ("good_ascii.raw",  b"\t0\ttime\ttime", b"\t0\tstep\ttime"),
    ("good_ascii.raw",  b"Flags: real",     b"Flags: complex"),
    ("good_ascii.raw",  b"9.000000000000000e-01", b"nan"),
    ("good_ascii.raw",  b" 2\t2.000000000000000e-09", b" 2\t5.000000000000000e-09"),
    ("good_ascii.raw",  b" 3\t",            b" 4\t"),
    ("good_ascii.raw",  b"Values:\n",       b"Numbers:\n"),
])
def test_broken_edits(cases, tmp_path, source, old, new):
    with pytest.raises(MeasurementError):
        read_raw(edited(cases, tmp_path, source, old, new))


def test_binary_nan(cases, tmp_path):
    blob = bytearray((cases / "good_binary.raw").read_bytes())
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    blob[start + 8:start + 16] = np.array([np.nan], "<f8").tobytes()
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(blob))
    with pytest.raises(MeasurementError):
        read_raw(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(MeasurementError):
        read_raw(path)
