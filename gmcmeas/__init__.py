"""gmcmeas: measurements of the gmc_filter benches from ngspice raw files.

raw      reads ngspice raw files (binary or ASCII, real or complex, one or more plots)
measure  the specification's figures: -3 dB frequency, HD3 by FFT, offset, spread, noise
filter   the filter bench's post step: reads the bench's raw files and prints its figures
sar      the SAR bench's checks: the code nearest the master's target, each search judged
"""
from .raw import RawFileError, Plot, read_raw
from .measure import (f3db, hd3_dbc, window_mean, spread, input_referred_noise,
                      rising_edges, wrong_decisions, MeasureError)

__all__ = ["RawFileError", "Plot", "read_raw", "f3db", "hd3_dbc", "window_mean", "spread",
           "input_referred_noise", "rising_edges", "wrong_decisions", "MeasureError"]
