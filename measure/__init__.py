"""Figures computed from ngspice output."""

from measure.readers import MeasureError, read_figures, read_wrdata, run_folder, transient_fallbacks
from measure.transient import overshoot_pct, settled_error_mv, settling_time, value_at
from measure.trim import CODES, RESET_CODE, adjacent_steps, smallest_step, trim_figures
from measure.worst import worst_magnitude

__all__ = [
    "CODES",
    "MeasureError",
    "RESET_CODE",
    "adjacent_steps",
    "overshoot_pct",
    "read_figures",
    "read_wrdata",
    "run_folder",
    "settled_error_mv",
    "settling_time",
    "smallest_step",
    "transient_fallbacks",
    "trim_figures",
    "value_at",
    "worst_magnitude",
]
