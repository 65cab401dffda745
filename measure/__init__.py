# ------------------------------------------------------------------------------
# __init__.py    Eye, margin and de-emphasis measurement
# ------------------------------------------------------------------------------

from measure.deemph import Deemphasis, measure_deemphasis
from measure.duty import duty_cycle_pct
from measure.eye import Eye, EyeMeasurement, measure_eye, sampling_edges
from measure.margins import BoundaryMargin, DataLine, boundary_margin
from measure.waveforms import MeasureError, Table, crossing_times, read_raw, read_wrdata

__all__ = [
    "BoundaryMargin",
    "DataLine",
    "Deemphasis",
    "Eye",
    "EyeMeasurement",
    "MeasureError",
    "Table",
    "boundary_margin",
    "duty_cycle_pct",
    "crossing_times",
    "measure_deemphasis",
    "measure_eye",
    "read_raw",
    "read_wrdata",
    "sampling_edges",
]
