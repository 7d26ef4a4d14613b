#!/usr/bin/env python3
# -------------------------------------------------------------------
# plot_filter.py  datasheet plots from one filter bench run
# -------------------------------------------------------------------
# python3 tools/plot_filter.py RUN_FOLDER OUT_FOLDER "SOURCE"
# Generates ac_response.png, calibration_code.png, hd3_spectrum.png and noise_density.png in
# OUT_FOLDER from the raw files of a filter run (benches/filter.sp). SOURCE names the run in each
# plot's footer.
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy import signal  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from gmcmeas import read_raw  # noqa: E402
from gmcmeas.filter import F_NOISE, F_SIG, FFT_PERIODS, SETTLE_PERIODS  # noqa: E402
from gmcmeas.measure import crossings, f3db  # noqa: E402

F0 = 1.00e6          # Hz, the specified -3 dB frequency
SIZE = (6.0, 3.6)    # inches, at 100 dpi


def plot_named(path: Path, want: str):
    for p in read_raw(path):
        if want in p.name.lower():
            return p
    raise SystemExit(f"plot_filter: {path}: no plot named like '{want}'")


def finish(fig, ax, out: Path, source: str):
    ax.grid(True, which="both", alpha=0.3)
    fig.text(0.01, 0.01, source, fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out, dpi=100)
    plt.close(fig)
    print(f"plot_filter: wrote {out}")


def ac_response(run: Path, out: Path, source: str):
    p = plot_named(run / "filter_ac.raw", "ac")
    f = p["frequency"].real
    h = p["v(outp)"] - p["v(outn)"]
    fm = f3db(f, h)

    # ideal Butterworth, third order, at 1.00 MHz
    _, hb = signal.freqs(*signal.butter(3, 2 * np.pi * F0, analog=True), worN=2 * np.pi * f)

    fig, ax = plt.subplots(figsize=SIZE)
    ax.semilogx(f, 20 * np.log10(np.abs(h)), label=f"filter, f3db = {fm / 1e6:.4f} MHz")
    ax.semilogx(f, 20 * np.log10(np.abs(hb)), "--", label="ideal Butterworth, 1.00 MHz")
    ax.set_ylim(-60, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|H| (dB)")
    ax.set_title("AC response at the frozen code")
    ax.legend()
    finish(fig, ax, out / "ac_response.png", source)


def calibration_code(run: Path, out: Path, source: str):
    p = plot_named(run / "filter_tran.raw", "transient")
    t = p["time"].real
    half = float(np.median(p["v(vdd)"].real)) / 2
    code = sum((p[f"v(code{k})"].real > half).astype(int) << k for k in range(6))
    rst = crossings(t, p["v(rst_n)"].real, half)
    done = crossings(t, p["v(done)"].real, half)
    if len(rst) == 0 or len(done) == 0:
        raise SystemExit(f"plot_filter: {run}: reset release or done missing")
    shown = t <= done[0] + 1e-6

    fig, ax = plt.subplots(figsize=SIZE)
    ax.step(1e6 * t[shown], code[shown], where="post")
    ax.axvline(1e6 * rst[0], color="0.5", ls=":", label="rst_n released")
    ax.axvline(1e6 * done[0], color="C3", ls="--", label=f"done, code {code[shown][-1]}")
    ax.set_ylim(-1, 64)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("code")
    ax.set_title("Calibration: the DAC's code against time")
    ax.legend(loc="upper right")
    finish(fig, ax, out / "calibration_code.png", source)


def hd3_spectrum(run: Path, out: Path, source: str):
    p = plot_named(run / "filter_tran.raw", "transient")
    t = p["time"].real
    vind = p["v(vd)"].real
    started = np.nonzero(np.abs(vind) > 0.01 * np.max(np.abs(vind)))[0]
    if len(started) == 0:
        raise SystemExit(f"plot_filter: {run}: the 200 kHz input never starts")
    t0 = t[max(started[0] - 1, 0)] + SETTLE_PERIODS / F_SIG
    n = FFT_PERIODS * 256
    tu = t0 + (FFT_PERIODS / F_SIG) * np.arange(n) / n
    x = np.interp(tu, t, p["v(outp)"].real - p["v(outn)"].real)
    spec = np.abs(np.fft.rfft(x - np.mean(x)))
    harm = np.arange(1, 11)
    dbc = 20 * np.log10(np.maximum(spec[harm * FFT_PERIODS], 1e-30) / spec[FFT_PERIODS])

    fig, ax = plt.subplots(figsize=SIZE)
    ax.vlines(harm * F_SIG / 1e3, -140, dbc)
    ax.plot(harm * F_SIG / 1e3, dbc, "o")
    ax.annotate(f"HD3 {dbc[2]:.1f} dBc", (3 * F_SIG / 1e3, dbc[2]), textcoords="offset points",
                xytext=(8, 8))
    ax.set_ylim(-140, 10)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dBc")
    ax.set_title("Output spectrum, 200 mVpp differential at 200 kHz")
    finish(fig, ax, out / "hd3_spectrum.png", source)


def noise_density(run: Path, out: Path, source: str):
    p = plot_named(run / "filter_noise.raw", "noise spectral density")
    f = p["frequency"].real
    vn = 1e9 * p["inoise_spectrum"].real

    fig, ax = plt.subplots(figsize=SIZE)
    ax.loglog(f, vn)
    at = np.interp(np.log10(F_NOISE), np.log10(f), np.log10(vn))
    ax.plot([F_NOISE], [10 ** at], "o", label=f"{10 ** at:.0f} nV/rtHz at 100 kHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/rtHz)")
    ax.set_title("Input-referred noise density (.noise at the frozen code)")
    ax.legend()
    finish(fig, ax, out / "noise_density.png", source)


def main(argv) -> int:
    if len(argv) != 3:
        print("usage: plot_filter.py RUN_FOLDER OUT_FOLDER SOURCE", file=sys.stderr)
        return 2
    run, out, source = Path(argv[0]), Path(argv[1]), argv[2]
    for name in ("filter_tran.raw", "filter_ac.raw", "filter_noise.raw"):
        if not (run / name).is_file():
            print(f"plot_filter: {run / name} is missing: run the filter bench first", file=sys.stderr)
            return 1
    out.mkdir(parents=True, exist_ok=True)
    ac_response(run, out, source)
    calibration_code(run, out, source)
    hd3_spectrum(run, out, source)
    noise_density(run, out, source)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
