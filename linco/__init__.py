# ------------------------------------------------------------------
# __init__.py  linco measurement package
# ------------------------------------------------------------------

from .errors import MeasurementError
from .rawfile import read_raw
from .measure import (
    check_activity,
    check_segment_activity,
    crossings,
    figures,
    five_state_overflows,
    pfd_disagreements,
    sample_code,
    settled_start,
    sinc2_average,
    sro_overflows,
    startup_cycles,
    supply_power,
)
from .spice import (
    bench_main,
    edges,
    clock_source,
    kit_cells,
    print_figures,
    run_ngspice,
    run_ngspice_retry,
    signal,
    stalled_run,
    solver_statistics,
    toggles,
)

__all__ = [
    "MeasurementError",
    "bench_main",
    "print_figures",
    "kit_cells",
    "clock_source",
    "read_raw",
    "stalled_run",
    "check_activity",
    "check_segment_activity",
    "crossings",
    "figures",
    "five_state_overflows",
    "pfd_disagreements",
    "settled_start",
    "sample_code",
    "sinc2_average",
    "sro_overflows",
    "startup_cycles",
    "supply_power",
    "edges",
    "run_ngspice",
    "run_ngspice_retry",
    "signal",
    "solver_statistics",
    "toggles",
]
