from .errors import MeasureError, NotSettled
from .waveform import (
    amplitude,
    count_edges,
    crossings,
    envelope_at,
    envelope_move,
    frequency,
    period_amplitudes,
    settle_and_overshoot,
    thd,
    time_mean,
    worst,
)
from .wrdata import read_wrdata, signal

__all__ = [
    "MeasureError",
    "NotSettled",
    "amplitude",
    "count_edges",
    "crossings",
    "envelope_at",
    "envelope_move",
    "frequency",
    "period_amplitudes",
    "read_wrdata",
    "settle_and_overshoot",
    "signal",
    "thd",
    "time_mean",
    "worst",
]
