"""Measurements on ngspice raw files for the BROSCA benches."""

from .errors import MeasureError, RawError, VectorNotFound
from .pick import Worst, worst
from .raw import Plot, find_plot, read_raw
from .report import emit
from .response import (
    count_rhp,
    current_injection_ratio,
    dc_gain_db,
    double_injection_loop_gain,
    phase_margin,
    unity_gain_frequency,
    voltage_injection_ratio,
)
from .transient import average, edges, first_time_outside, first_time_within, settling_error_pct, value_at
