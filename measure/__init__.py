"""Post-processing of ngspice results for the coopif testbenches."""

from .figures import (
    MeasureError,
    bandwidth,
    common,
    differential,
    hd3_dbc,
    level_db,
    phase_margin,
    settle_time,
    tian_loop_gain,
    tone_amplitude,
    tone_residual,
    worst,
)
from .raw import MissingVariableError, Plot, RawData, RawFileError, read_raw

__all__ = [
    "MeasureError",
    "MissingVariableError",
    "Plot",
    "RawData",
    "RawFileError",
    "bandwidth",
    "common",
    "differential",
    "hd3_dbc",
    "level_db",
    "phase_margin",
    "read_raw",
    "settle_time",
    "tian_loop_gain",
    "tone_amplitude",
    "tone_residual",
    "worst",
]
