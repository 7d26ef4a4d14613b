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
from gmcmeas import MeasureError, RawFileError  # noqa: E402
from gmcmeas.filter import (F_NOISE, F_SIG, FFT_PERIODS, SETTLE_PERIODS, _plot,  # noqa: E402
                            sine_start)
from gmcmeas.measure import _interp_logf, _uniform, crossings, f3db  # noqa: E402
from gmcmeas.sar import codes  # noqa: E402

F0 = 1.00e6          # Hz, the specified -3 dB frequency
SIZE = (6.0, 3.6)    # inches, at 100 dpi


def finish(fig, ax, out: Path, source: str):
    ax.grid(True, which="both", alpha=0.3)
    fig.text(0.01, 0.01, source, fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out, dpi=100)
    plt.close(fig)
    print(f"plot_filter: wrote {out}")


def ac_response(run: Path, out: Path, source: str):
    p = _plot(run / "filter_ac.raw", "ac")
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


def calibration_code(p, out: Path, source: str):
    t = p["time"].real
    half = float(np.median(p["v(vdd)"].real)) / 2
    code = codes([p[f"v(code{k})"].real for k in range(6)], half)
    rst = crossings(t, p["v(rst_n)"].real, half)
    done = crossings(t, p["v(done)"].real, half)
    if len(rst) == 0 or len(done) == 0:
        raise MeasureError("reset release or done missing")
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


def hd3_spectrum(p, out: Path, source: str):
    t = p["time"].real
    t0 = sine_start(t, p["v(vd)"].real) + SETTLE_PERIODS / F_SIG
    x = _uniform(t, p["v(outp)"].real - p["v(outn)"].real, t0, t0 + FFT_PERIODS / F_SIG,
                 FFT_PERIODS * 256)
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
    p = _plot(run / "filter_noise.raw", "noise spectral density")
    f = p["frequency"].real
    vn = 1e9 * p["inoise_spectrum"].real

    fig, ax = plt.subplots(figsize=SIZE)
    ax.loglog(f, vn)
    at = 10 ** _interp_logf(f, np.log10(vn), F_NOISE)
    ax.plot([F_NOISE], [at], "o", label=f"{at:.0f} nV/rtHz at 100 kHz")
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
    try:
        ac_response(run, out, source)
        tran = _plot(run / "filter_tran.raw", "transient")
        calibration_code(tran, out, source)
        hd3_spectrum(tran, out, source)
        noise_density(run, out, source)
    except (RawFileError, MeasureError, KeyError) as e:
        print(f"plot_filter: {run}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
