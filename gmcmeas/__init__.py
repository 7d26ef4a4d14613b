# -------------------------------------------------------------------
# __init__.py  measurements of the gmc_filter benches
# -------------------------------------------------------------------
from .raw import RawFileError, Plot, read_raw
from .measure import (f3db, hd3_dbc, window_mean, spread, input_referred_noise,
                      rising_edges, read_decisions, wrong_decisions, settle_time,
                      MeasureError)

__all__ = ["RawFileError", "Plot", "read_raw", "f3db", "hd3_dbc", "window_mean", "spread",
           "input_referred_noise", "rising_edges", "read_decisions", "wrong_decisions", "settle_time",
           "MeasureError"]
