# ------------------------------------------------------------------
# errors.py  exception raised by failed measurements
# ------------------------------------------------------------------


class MeasurementError(Exception):
    """A record is missing, unreadable or too poor to measure."""
