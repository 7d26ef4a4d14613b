#!/usr/bin/env python3
# -------------------------------------------------------------------
# plot_model.py  datasheet plots from the model's sweeps
# -------------------------------------------------------------------
# python3 tools/plot_model.py SWEEP_FOLDER OUT_FOLDER "SOURCE"
# Generates f3db_vs_code.png and code_vs_fclk.png in OUT_FOLDER from the CSV files that
# `make sweeps` writes (f3db_CORNER.csv, calibration_CORNER.csv). SOURCE names the run.
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
SIZE = (6.0, 3.6)


def read(path: Path, x: str, y: str):
    if not path.is_file():
        raise SystemExit(f"plot_model: {path} is missing: run make sweeps first")
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    if not rows:
        raise SystemExit(f"plot_model: {path} holds no rows")
    try:
        return [float(r[x]) for r in rows], [float(r[y]) for r in rows]
    except (KeyError, ValueError) as e:
        raise SystemExit(f"plot_model: {path}: unreadable row ({e})")


def finish(fig, ax, out: Path, source: str):
    ax.grid(True, alpha=0.3)
    ax.legend()
    fig.text(0.01, 0.01, source, fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out, dpi=100)
    plt.close(fig)
    print(f"plot_model: wrote {out}")


def main(argv) -> int:
    if len(argv) != 3:
        print("usage: plot_model.py SWEEP_FOLDER OUT_FOLDER SOURCE", file=sys.stderr)
        return 2
    sweep, out, source = Path(argv[0]), Path(argv[1]), argv[2]
    out.mkdir(parents=True, exist_ok=True)

    # f3db against code
    fig, ax = plt.subplots(figsize=SIZE)
    for c in CORNERS:
        code, f3 = read(sweep / f"f3db_{c}.csv", "code", "f3db_mhz")
        ax.plot(code, f3, label=c)
    ax.axhspan(0.96, 1.04, color="0.85", label="1.00 MHz +-4%")
    ax.set_xlabel("code")
    ax.set_ylabel("f3db (MHz)")
    ax.set_title("Model: -3 dB frequency against code")
    finish(fig, ax, out / "f3db_vs_code.png", source)

    # calibration code against f_clk
    fig, ax = plt.subplots(figsize=SIZE)
    for c in CORNERS:
        fclk, code = read(sweep / f"calibration_{c}.csv", "f_clk_mhz", "code")
        ax.step(fclk, code, where="mid", label=c)
    ax.set_xlabel("clk frequency (MHz)")
    ax.set_ylabel("calibrated code")
    ax.set_title("Model: calibrated code against clock frequency")
    finish(fig, ax, out / "code_vs_fclk.png", source)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
