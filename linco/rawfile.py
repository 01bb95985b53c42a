# ------------------------------------------------------------------
# rawfile.py  ngspice transient raw file reader
# ------------------------------------------------------------------

import numpy as np

from .errors import MeasurementError


# ------------------------------------------------------------------
# Header
# ------------------------------------------------------------------

def _parse_header(blob, path):
    fields = {}
    names = []
    position = 0

    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasurementError(f"{path}: header ends without data section")
        line = blob[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1

        if line in ("Binary:", "Values:"):
            return fields, names, line[:-1].lower(), position

        if line == "Variables:":
            count = _header_int(fields, "no. variables", path)
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise MeasurementError(f"{path}: variable list is cut short")
                parts = blob[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    raise MeasurementError(f"{path}: bad variable line {parts!r}")
                names.append(parts[1].lower())
            continue

        key, colon, value = line.partition(":")
        if not colon:
            raise MeasurementError(f"{path}: unparsed header line {line!r}")
        fields[key.strip().lower()] = value.strip()


def _header_int(fields, key, path):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: header lacks a valid '{key}' field") from None
    if value <= 0:
        raise MeasurementError(f"{path}: '{key}' is {value}")
    return value


# ------------------------------------------------------------------
# Data sections
# ------------------------------------------------------------------

def _read_binary(blob, start, nvars, npoints, path):
    size = nvars * npoints * 8
    if len(blob) - start < size:
        raise MeasurementError(
            f"{path}: binary data holds {len(blob) - start} bytes, expected {size}")
    return np.frombuffer(blob, dtype="<f8", count=nvars * npoints, offset=start)


def _read_ascii(blob, start, nvars, npoints, path):
    text = blob[start:].decode("ascii", errors="replace")

    # Stop at the next plot, if any
    cut = text.find("\nTitle:")
    if cut >= 0:
        text = text[:cut]

    tokens = text.split()
    if len(tokens) != npoints * (nvars + 1):
        raise MeasurementError(
            f"{path}: ASCII data holds {len(tokens)} tokens, "
            f"expected {npoints * (nvars + 1)}")

    rows = np.array(tokens, dtype=object).reshape(npoints, nvars + 1)
    for index, label in enumerate(rows[:, 0]):
        if label != str(index):
            raise MeasurementError(f"{path}: point {index} is labelled {label!r}")
    try:
        return np.array(rows[:, 1:].ravel(), dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed value ({error})") from None


# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------

def _header(path):
    """The file's bytes, its header fields, its names and where its data start."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error.strerror})") from None
    fields, names, kind, start = _parse_header(blob, path)
    if len(names) != _header_int(fields, "no. variables", path):
        raise MeasurementError(f"{path}: header lists no variables")
    return blob, fields, names, kind, start


def raw_names(path):
    """The lower-case variable names of an ngspice raw file, of any plot."""
    return _header(path)[2]


def read_raw(path):
    """Read the first plot of an ngspice raw file.

    Returns the lower-case variable names and a dict of float64 arrays
    keyed by those names.
    """
    blob, fields, names, kind, start = _header(path)
    nvars = len(names)
    npoints = _header_int(fields, "no. points", path)

    if "complex" in fields.get("flags", "real").lower():
        raise MeasurementError(f"{path}: complex data is not supported")
    if "time" not in names:
        raise MeasurementError(f"{path}: no 'time' variable")

    if kind == "binary":
        flat = _read_binary(blob, start, nvars, npoints, path)
    else:
        flat = _read_ascii(blob, start, nvars, npoints, path)

    table = flat.reshape(npoints, nvars)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: data contains NaN or infinite values")

    data = {name: table[:, column].copy() for column, name in enumerate(names)}
    if np.any(np.diff(data["time"]) < 0):
        raise MeasurementError(f"{path}: time is not non-decreasing")
    return names, data
