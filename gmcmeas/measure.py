# -------------------------------------------------------------------
# measure.py  the specification's figures from arrays
# -------------------------------------------------------------------
from __future__ import annotations

import numpy as np

F_REF = 10e3        # Hz: the pass-band reference of f3db
DROP_DB = 3.01      # dB below the reference
CMP_MARGIN = 0.2e-3  # V: about 3 sigma of the comparator's offset


class MeasureError(Exception):
    """A figure that the data can't give: it is never replaced by a number."""


def _interp_logf(freq, y, f):
    freq = np.asarray(freq, float)
    if f < freq[0] or f > freq[-1]:
        raise MeasureError(f"{f:g} Hz lies outside the sweep {freq[0]:g}..{freq[-1]:g} Hz")
    return float(np.interp(np.log10(f), np.log10(freq), np.asarray(y, float)))


def f3db(freq, h, f_ref: float = F_REF) -> float:
    """-3.01 dB frequency of the response h(freq) (complex or magnitude), in Hz."""
    freq = np.asarray(freq, float).real
    mag_db = 20 * np.log10(np.maximum(np.abs(np.asarray(h)), 1e-300))
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequency vector is not a rising sweep")
    ref = _interp_logf(freq, mag_db, f_ref)
    target = ref - DROP_DB
    start = np.searchsorted(freq, f_ref)
    below = np.nonzero(mag_db[start:] <= target)[0]
    if len(below) == 0:
        raise MeasureError(f"|H| never falls {DROP_DB} dB below its value at {f_ref:g} Hz")
    i = start + below[0]
    if i == 0:
        raise MeasureError("the response starts below the -3 dB level")
    # cubic through the four points around the crossing, in dB against log f: a straight line
    # there reads a third-order Butterworth 0.12% low at 40 points a decade (its dB curve is
    # concave); the cubic is solved by bisection between the two points that bracket the level
    x = np.log10(freq)
    lo = int(np.clip(i - 2, 0, max(len(freq) - 4, 0)))
    sel = slice(lo, min(lo + 4, len(freq)))
    poly = np.polyfit(x[sel] - x[i - 1], mag_db[sel], min(3, len(x[sel]) - 1))
    a, b = 0.0, x[i] - x[i - 1]
    for _ in range(60):
        m = 0.5 * (a + b)
        if np.polyval(poly, m) > target:
            a = m
        else:
            b = m
    return float(10 ** (x[i - 1] + 0.5 * (a + b)))


def _uniform(t, v, t0, t1, n):
    t = np.asarray(t, float)
    if t0 < t[0] or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0:g}..{t1:g} s lies outside the run {t[0]:g}..{t[-1]:g} s")
    tu = t0 + (t1 - t0) * np.arange(n) / n
    return np.interp(tu, t, np.asarray(v, float))


def hd3_dbc(t, v, f0: float, t0: float, periods: int, points_per_period: int = 256) -> float:
    """HD3 in dBc of v over `periods` whole periods of f0 from t0 (resampled uniformly)."""
    if periods < 1:
        raise MeasureError("at least one whole period is needed")
    n = periods * points_per_period
    x = _uniform(t, v, t0, t0 + periods / f0, n)
    spec = np.abs(np.fft.rfft(x - np.mean(x)))
    fund, third = spec[periods], spec[3 * periods]
    if fund <= 0:
        raise MeasureError("no fundamental in the window")
    return float(20 * np.log10(max(third, 1e-30) / fund))


def window_mean(t, v, t0: float, t1: float) -> float:
    """Time-weighted mean of v over t0..t1."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if not t[0] <= t0 < t1 <= t[-1] + 1e-15:
        raise MeasureError(f"window {t0:g}..{t1:g} s lies outside the run {t[0]:g}..{t[-1]:g} s")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (t1 - t0))


def crossings(t, v, level: float, rising: bool = True) -> np.ndarray:
    """Times where v crosses level upward (or downward), linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    return t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def rising_edges(t, v, level: float, t0: float, t1: float) -> int:
    """Rising crossings of level with t0 < time <= t1."""
    c = crossings(t, v, level)
    return int(np.count_nonzero((c > t0) & (c <= t1)))


def settle_time(t, v, final: float, tol: float, t_end: float) -> float:
    """The last time before t_end at which v leaves final +- tol*|final| (a fraction)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if final == 0 or tol <= 0:
        raise MeasureError("a settling band needs a non-zero final value and a positive tolerance")
    if not t[0] < t_end <= t[-1] + 1e-15:
        raise MeasureError(f"{t_end:g} s lies outside the run {t[0]:g}..{t[-1]:g} s")
    upto = t <= t_end
    err = np.abs(v[upto] - final) - tol * abs(final)
    if err[-1] > 0:
        raise MeasureError(f"the waveform is still outside its band at {t_end:g} s")
    out = np.nonzero(err > 0)[0]
    if len(out) == 0:
        return float(t[0])
    i = out[-1]
    return float(t[i] - err[i] * (t[i + 1] - t[i]) / (err[i + 1] - err[i]))


def code_miss(f3db_by_code: dict[int, float], frozen: int, target: float = 1e6) -> float:
    """Frozen code minus the fractional code whose f3db is the target, interpolated linearly
    between the two codes that bracket it (or extrapolated from the nearest two)."""
    codes = sorted(f3db_by_code)
    if len(codes) < 2:
        raise MeasureError("code_miss needs f3db at two codes or more")
    freqs = [f3db_by_code[c] for c in codes]
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise MeasureError(f"f3db does not rise with the code: {dict(zip(codes, freqs))}")
    k = int(np.clip(np.searchsorted(freqs, target), 1, len(codes) - 1))
    (c0, c1), (f0, f1) = codes[k - 1:k + 1], freqs[k - 1:k + 1]
    return float(frozen - (c0 + (target - f0) * (c1 - c0) / (f1 - f0)))


def spread(values) -> float:
    """Sigma (n - 1) over mean."""
    x = np.asarray(values, float)
    if len(x) < 2:
        raise MeasureError("a spread needs two figures or more")
    return float(np.std(x, ddof=1) / np.mean(x))


def input_referred_noise(freq, onoise, h, f: float) -> float:
    """Input-referred density at f: output density over |H| from the one differential source."""
    dens = np.abs(np.asarray(onoise)) / np.maximum(np.abs(np.asarray(h)), 1e-300)
    return 10 ** _interp_logf(freq, np.log10(dens), f)


def read_decisions(t, strobe, v_in, out, clk, level: float) -> list[tuple[float, float, bool]]:
    """Each strobe as (time, input, decision): v_in at the strobe's rising crossing, the decision
    out at the next rising clock edge, where the SAR reads it (out high means v_in > 0)."""
    t = np.asarray(t, float)
    arrays = [np.asarray(a, float) for a in (strobe, v_in, out, clk)]
    if any(a.shape != t.shape for a in arrays):
        raise MeasureError("the time vector and the waveforms differ in length")
    strobe, v_in, out, clk = arrays
    fires = crossings(t, strobe, level)
    if len(fires) == 0:
        raise MeasureError("the comparator is never strobed")
    edges = crossings(t, clk, level)
    found = []
    for ts in fires:
        later = edges[edges > ts]
        if len(later) == 0:
            raise MeasureError(f"no clock edge reads the decision strobed at {ts:g} s")
        found.append((float(ts), float(np.interp(ts, t, v_in)),
                      float(np.interp(later[0], t, out)) > level))
    return found


def count_wrong(found, margin: float = CMP_MARGIN) -> int:
    """Decisions of read_decisions that disagree with their input's sign by more than margin."""
    return sum(1 for _, v, high in found if abs(v) > margin and (v > 0) != high)


def wrong_decisions(t, strobe, v_in, out, clk, level: float,
                    margin: float = CMP_MARGIN) -> tuple[int, int]:
    """Strobes, and those whose decision disagrees with the input's sign by more than margin."""
    found = read_decisions(t, strobe, v_in, out, clk, level)
    return len(found), count_wrong(found, margin)
