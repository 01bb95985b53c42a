# ------------------------------------------------------------------
# errors.py  exception raised by failed measurements
# ------------------------------------------------------------------


class MeasurementError(Exception):
    """A record is missing, unreadable or too poor to measure.

    cpu_seconds holds the CPU time of a simulation that ran and then
    failed, so that a bench can count it.
    """

    def __init__(self, message, cpu_seconds=0.0):
        super().__init__(message)
        self.cpu_seconds = cpu_seconds
