#!/usr/bin/env python3
# -------------------------------------------------------------------
# make_filter_run.py  a synthetic filter run folder with known figures
# -------------------------------------------------------------------
# python3 tests/cases/make_filter_run.py FOLDER
# Writes filter_tran.raw, filter_ac.raw, filter_ac_step1.raw and filter_noise.raw as ngspice's
# binary raw files, with the vectors that the filter bench writes, built from the formulas below;
# KNOWN holds the figures that the post step must find in them.
import math
import sys
from pathlib import Path

import numpy as np

# timeline
VDD = 1.8
T_REL = 2.0e-6                  # rst_n released
T_CLK = 100e-9                  # rising edges at k*T_CLK + T_CLK/2
T_DONE = 3.02e-6                # done rises: edges 2.05 .. 2.95 us
T_PRE = 2.25e-6                 # first trial
T_SIG = 6.0e-6                  # the 200 kHz input starts
T_END = 16.5e-6
STEP = 5e-9

# start-up: the bias current and the output common mode settle exponentially from zero
I_REF, TAU_I = 10e-6, 0.12e-6
V_CM, TAU_CM = 0.9, 0.15e-6

# comparator: strobes, inputs and decisions (read at the next rising clock edge)
STROBES = [2.32e-6, 2.52e-6, 2.72e-6, 2.92e-6]
CMP_IN = [5e-3, -3e-3, 0.1e-3, -4e-3]
CMP_OUT = [1, 0, 0, 1]          # the third within the 0.2 mV margin, the fourth wrong

# output: offset after done, then the tone with its third harmonic
VOS = 3e-3
A1, HD3_DB = 0.2, -50.0
I_VDD = -2e-3                   # the source's branch current: 2 mA drawn from vdd

CODE = 25
FC_CODE, FC_NEXT = 0.98e6, 1.02e6   # f3db at the frozen code and at code + 1
VN = 200e-9

KNOWN = {
    "done_cycles": 10,
    "vos_mv": 1e3 * VOS,
    "hd3_dbc": HD3_DB,
    "power_mw": -1e3 * VDD * I_VDD,
    "decisions": 4,
    "cmp_wrong": 1,
    "cmp_in_min_mv": 0.1,
    "bias_start_us": 1e6 * TAU_I * math.log(100),
    "cm_start_us": 1e6 * TAU_CM * math.log(V_CM / 0.01),
    "first_trial_us": 1e6 * T_PRE,
    "start_margin_us": 1e6 * (T_PRE - TAU_CM * math.log(V_CM / 0.01)),
    "f3db_mhz": FC_CODE / 1e6,
    "gain_db": 0.0,
    "vn_nv": 1e9 * VN,
    "code_next": CODE + 1,
    "f3db_next_mhz": FC_NEXT / 1e6,
    "code_miss_lsb": CODE - (CODE + (1e6 - FC_CODE) / (FC_NEXT - FC_CODE)),
}


def write_raw(path: Path, plotname: str, names: list[str], cols: list[np.ndarray],
              complex_: bool = False) -> None:
    n = len(cols[0])
    head = [f"Title: synthetic filter run (tests/cases/make_filter_run.py)",
            "Date: (fixed by make_filter_run.py)",
            f"Plotname: {plotname}",
            f"Flags: {'complex' if complex_ else 'real'}",
            f"No. Variables: {len(names)}",
            f"No. Points: {n}",
            "Variables:"]
    head += [f"\t{i}\t{nm}\t{'frequency' if i == 0 and complex_ else 'voltage'}"
             for i, nm in enumerate(names)]
    head.append("Binary:")
    if complex_:
        data = np.zeros((n, 2 * len(cols)))
        for i, c in enumerate(cols):
            c = np.asarray(c, complex)
            data[:, 2 * i], data[:, 2 * i + 1] = c.real, c.imag
    else:
        data = np.column_stack([np.asarray(c, float) for c in cols])
    path.write_bytes(("\n".join(head) + "\n").encode() + data.astype("<f8").tobytes())


def step(t, t0, lo=0.0, hi=VDD):
    """A level from lo to hi, ramped over one time step at t0."""
    return lo + (hi - lo) * np.clip((t - t0) / STEP + 1, 0, 1)


def tran(folder: Path) -> None:
    t = np.arange(0, T_END + STEP / 2, STEP)
    clk = np.where((np.round(t / STEP).astype(int) % round(T_CLK / STEP)) >= round(T_CLK / STEP) / 2,
                   VDD, 0.0)
    pre = np.zeros_like(t)
    for k in range(4):
        t0 = T_PRE + k * 200e-9
        pre = np.maximum(pre, step(t, t0) - step(t, t0 + 50e-9))
    strobe = np.zeros_like(t)
    cmp_in = np.zeros_like(t)
    cmp = np.zeros_like(t)
    for ts, v, d in zip(STROBES, CMP_IN, CMP_OUT):
        strobe = np.maximum(strobe, step(t, ts) - step(t, ts + 10e-9))
        cmp_in[t >= ts - 20e-9] = v
        cmp[t >= ts + 5e-9] = VDD if d else 0.0
    w = 2 * math.pi * 200e3
    on = t >= T_SIG
    vd = np.where(on, 0.1 * np.sin(w * (t - T_SIG)), 0.0)
    out_d = np.where(t >= T_DONE, VOS, 0.0)
    out_d = out_d + np.where(on, A1 * np.sin(w * (t - T_SIG))
                             + A1 * 10 ** (HD3_DB / 20) * np.sin(3 * w * (t - T_SIG)), 0.0)
    out_cm = V_CM * (1 - np.exp(-t / TAU_CM))
    bits = [(CODE >> k) & 1 for k in range(6)]
    cols = {
        "time": t,
        "v(vdd)": np.full_like(t, VDD),
        "v(rst_n)": step(t, T_REL),
        "v(done)": step(t, T_DONE),
        "v(clk)": clk,
        "v(pre)": pre,
        "v(vd)": vd,
        "v(outp)": out_cm + out_d / 2,
        "v(outn)": out_cm - out_d / 2,
        "i(vdd)": np.full_like(t, I_VDD),
        "v(xcore.xmas.cmpp)": 0.6 + cmp_in / 2,
        "v(xcore.xmas.cmpn)": 0.6 - cmp_in / 2,
        "v(xcore.xmas.strobe)": strobe,
        "v(cmp)": cmp,
        "i(v.xcore.xbias.vsns)": I_REF * (1 - np.exp(-t / TAU_I)),
    }
    for k, b in enumerate(bits):
        cols[f"v(code{k})"] = step(t, T_DONE - 50e-9) if b else np.zeros_like(t)
    write_raw(folder / "filter_tran.raw", "Transient Analysis", list(cols), list(cols.values()))


def butterworth3(f, fc):
    s = 1j * f / fc
    return 1 / (s ** 3 + 2 * s ** 2 + 2 * s + 1)


def ac(path: Path, fc: float) -> None:
    f = np.logspace(4, 7, 121)
    h = butterworth3(f, fc)
    write_raw(path, "AC Analysis", ["frequency", "v(outp)", "v(outn)"], [f, h / 2, -h / 2], True)


def noise(folder: Path) -> None:
    f = np.logspace(4, 6, 41)
    write_raw(folder / "filter_noise.raw", "Noise Spectral Density Curves - (V^2 or A^2)/Hz",
              ["frequency", "inoise_spectrum", "onoise_spectrum"],
              [f, np.full_like(f, VN), np.full_like(f, VN)])


def main(folder: Path) -> int:
    folder.mkdir(parents=True, exist_ok=True)
    tran(folder)
    ac(folder / "filter_ac.raw", FC_CODE)
    ac(folder / "filter_ac_step1.raw", FC_NEXT)
    noise(folder)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: make_filter_run.py FOLDER", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(Path(sys.argv[1])))
