# -------------------------------------------------------------------
# filter.py  post step of the filter bench
# -------------------------------------------------------------------
# Reads filter_tran.raw, filter_ac.raw and filter_noise.raw from the run folder.
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from .measure import (MeasureError, code_miss, crossings, f3db, hd3_dbc, read_decisions,
                      rising_edges, settle_time, count_wrong, window_mean, _interp_logf)
from .sar import codes
from .raw import RawFileError, read_raw

F_SIG = 200e3          # Hz, the HD3 tone
SETTLE_PERIODS = 1     # periods of the tone left out after it starts
FFT_PERIODS = 1        # whole periods in the FFT
VOS_WINDOW = 2e-6      # s after done
F_NOISE = 100e3        # Hz
BIAS_TOL = 0.01        # the start-up row's band
CM_TOL = 10e-3         # V: the output common mode's band
START_WINDOW = 0.5e-6  # s before the release that gives the final values


def _plot(path: Path, want: str):
    for p in read_raw(path):
        if want in p.name.lower():
            return p
    raise RawFileError(path, f"no plot named like '{want}'")


def _vec(plot, path, *names):
    for n in names:
        if n in plot:
            return plot[n].real
    raise RawFileError(path, f"no vector {' or '.join(names)}")


def sine_start(t, vind) -> float:
    """The last time point before the 200 kHz input leaves zero."""
    amp = np.max(np.abs(vind))
    started = np.nonzero(np.abs(vind) > 0.01 * amp)[0] if amp > 0 else []
    if len(started) == 0:
        raise MeasureError("the 200 kHz input never starts")
    return t[max(started[0] - 1, 0)]


def measure_tran(path: Path) -> dict[str, float]:
    p = _plot(path, "transient")
    t = _vec(p, path, "time")
    vdd = _vec(p, path, "v(vdd)", "vdd")
    half = float(np.median(vdd)) / 2
    rst = _vec(p, path, "v(rst_n)", "rst_n")
    done = _vec(p, path, "v(done)", "done")
    clk = _vec(p, path, "v(clk)", "clk")
    vind = _vec(p, path, "v(vd)", "vd")
    out_d = _vec(p, path, "v(outp)", "outp") - _vec(p, path, "v(outn)", "outn")
    i_vdd = _vec(p, path, "i(vdd)", "vdd#branch")
    t_rel = crossings(t, rst, half)
    t_done = crossings(t, done, half)
    if len(t_rel) == 0:
        raise MeasureError("reset is never released")
    if len(t_done) == 0:
        raise MeasureError("done never rises")
    t_rel, t_done = t_rel[0], t_done[0]
    t_sig = sine_start(t, vind)
    if t_done + VOS_WINDOW > t_sig:
        raise MeasureError(f"the offset window ends at {t_done + VOS_WINDOW:g} s, after the sine "
                           f"starts at {t_sig:g} s")
    cmp_in = _vec(p, path, "v(xcore.xmas.cmpp)") - _vec(p, path, "v(xcore.xmas.cmpn)")
    strobe = _vec(p, path, "v(xcore.xmas.strobe)")
    cmp = _vec(p, path, "v(cmp)", "cmp")
    upto = t <= t_done
    found = read_decisions(t[upto], strobe[upto], cmp_in[upto], cmp[upto], clk[upto], half)

    # start-up under reset, with the clock held: the bias (the R_ref string's current) and the
    # ladder's output common mode, each against its value just before the release, then the
    # first trial (pre's first rise after the release)
    i_ref = _vec(p, path, "i(v.xcore.xbias.vsns)", "v.xcore.xbias.vsns#branch")
    out_cm = (_vec(p, path, "v(outp)", "outp") + _vec(p, path, "v(outn)", "outn")) / 2
    before = t_rel - START_WINDOW
    i_final = window_mean(t, i_ref, before, t_rel)
    cm_final = window_mean(t, out_cm, before, t_rel)
    t_bias = settle_time(t, i_ref, i_final, BIAS_TOL, t_rel)
    t_cm = settle_time(t, out_cm, cm_final, CM_TOL / abs(cm_final), t_rel)
    t_pre = crossings(t, _vec(p, path, "v(pre)", "pre"), half)
    t_pre = t_pre[t_pre > t_rel]
    if len(t_pre) == 0:
        raise MeasureError("pre never rises after reset: no trial starts")

    t0 = t_sig + SETTLE_PERIODS / F_SIG
    t1 = t0 + FFT_PERIODS / F_SIG
    figs = {
        "done_cycles": rising_edges(t, clk, half, t_rel, t_done),
        "vos_mv": 1e3 * window_mean(t, out_d, t_done, t_done + VOS_WINDOW),
        "hd3_dbc": hd3_dbc(t, out_d, F_SIG, t0, FFT_PERIODS),
        "power_mw": 1e3 * window_mean(t, -vdd * i_vdd, t0, t1),
        "decisions": len(found),
        "cmp_wrong": count_wrong(found),
        "cmp_in_min_mv": 1e3 * min(abs(v) for _, v, _ in found),
        "bias_start_us": 1e6 * t_bias,
        "cm_start_us": 1e6 * t_cm,
        "first_trial_us": 1e6 * t_pre[0],
        "start_margin_us": 1e6 * (t_pre[0] - max(t_bias, t_cm)),
    }
    for k, (_, v, high) in enumerate(found, 1):
        figs[f"cmp_in_mv_{k}"] = 1e3 * v
        figs[f"cmp_out_{k}"] = int(high)
    return figs


def measure_ac(path: Path) -> dict[str, float]:
    p = _plot(path, "ac")
    f = _vec(p, path, "frequency")
    h = p["v(outp)"] - p["v(outn)"] if "v(outp)" in p else p["outp"] - p["outn"]
    return {
        "f3db_mhz": f3db(f, h) / 1e6,
        "gain_db": _interp_logf(f, 20 * np.log10(np.abs(h)), 10e3),
    }


def frozen_code(path: Path) -> int:
    """The code at the end of the transient, against half the final supply."""
    p = _plot(path, "transient")
    half = _vec(p, path, "v(vdd)", "vdd")[-1] / 2
    bits = [_vec(p, path, f"v(code{k})", f"code{k}")[-1:] for k in range(6)]
    return int(codes(bits, half)[0])


def measure_code_miss(folder: Path, f3db_frozen_mhz: float) -> dict[str, float]:
    """f3db one code away from the frozen one, towards 1.00 MHz (the deck's filter_ac_step1.raw
    or filter_ac_step-1.raw), and the frozen code's miss."""
    frozen = frozen_code(folder / "filter_tran.raw")
    steps = [s for s in (-1, 1) if (folder / f"filter_ac_step{s}.raw").exists()]
    if len(steps) != 1:
        raise MeasureError(f"one neighbour's .ac was expected, found steps {steps}")
    code_next = frozen + steps[0]
    f3db_next_mhz = measure_ac(folder / f"filter_ac_step{steps[0]}.raw")["f3db_mhz"]
    return {"f3db_next_mhz": f3db_next_mhz, "code_next": code_next,
            "code_miss_lsb": code_miss({frozen: f3db_frozen_mhz * 1e6,
                                        code_next: f3db_next_mhz * 1e6}, frozen)}


def measure_noise(path: Path) -> dict[str, float]:
    p = _plot(path, "noise spectral density")
    f = _vec(p, path, "frequency")
    inoise = _vec(p, path, "inoise_spectrum")
    return {"vn_nv": 1e9 * 10 ** _interp_logf(f, np.log10(inoise), F_NOISE)}


def main(argv: list[str]) -> int:
    d = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
    figs: dict[str, float] = {}
    steps = ((measure_tran, "filter_tran.raw"), (measure_ac, "filter_ac.raw"),
             (measure_noise, "filter_noise.raw"))
    for fn, name in steps:
        path = d / name
        try:
            figs.update(fn(path))
        except (RawFileError, MeasureError, KeyError) as e:
            print(f"gmcmeas: {path}: {e}" if not isinstance(e, RawFileError) else f"gmcmeas: {e}",
                  file=sys.stderr)
            return 2
    try:
        figs.update(measure_code_miss(d, figs["f3db_mhz"]))
    except (RawFileError, MeasureError, KeyError) as e:
        print(f"gmcmeas: {d}: {e}", file=sys.stderr)
        return 2
    for k, v in figs.items():
        print(f"{k} = {v:.6g}")
    return 0
