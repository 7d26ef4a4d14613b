# -------------------------------------------------------------------
# model.py  model bench: Verilog-A filter against transistors
# -------------------------------------------------------------------
from __future__ import annotations

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, f3db
from .raw import RawFileError, read_raw

ROOT = Path(__file__).resolve().parents[1]

FIT_CODES = (0, 16, 32, 48, 63)
AC_CODES = (0, 32, 63)
ALL_CODES = tuple(range(64))
F_CLK_SWEEP = tuple(round(9e6 + 0.1e6 * k, 1) for k in range(21))

I_BASE = 42.5              # filter outputs' Itune at code 0, in I_lsb
I_BASE_REP = 42.0          # the replica's, half an I_lsb below
I_REF = 20e-6              # A, Itune of the pole and g_o fits
F_PHASE = 1e6              # Hz, where the excess phase is taken
C_DESIGN = 118 * 2e-15 * 5.45 ** 2  # F, the ladder's C1: 118 MIM units of 5.3 um (the kit adds 0.15 um)
R_DESIGN = 641.6           # ohm, the C1 phase-lead resistor (n+ diffusion)
C_SC_TT = 1.2148e-12       # F, the master's C_sc at tt: C_sw/(2*(1 - a^4)) (sc_res)

_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BenchError(Exception):
    """A simulation that failed or printed less than the bench needs."""


def parse_figures(text: str) -> dict[str, float]:
    """Every 'name = number' line of an ngspice log."""
    figures = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures


def _take(figures: dict[str, float], name: str) -> float:
    if name not in figures:
        raise MeasureError(f"the block deck printed no '{name}'")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasureError(f"'{name}' is not a number")
    return value


def _line(x, y):
    """Least-squares y = a + b*x, as (a, b)."""
    b, a = np.polyfit(np.asarray(x, float), np.asarray(y, float), 1)
    return float(a), float(b)


def fit_cell(figures: dict[str, float], codes=FIT_CODES) -> dict[str, float]:
    """The model's parameters from the block deck's figures at the given codes (three or more)."""
    if len(codes) < 3:
        raise MeasureError("the fit needs three codes or more")
    c = np.asarray(codes, float)
    it = np.array([_take(figures, f"itune_a_c{k}") for k in codes])
    g = np.array([_take(figures, f"g_s_c{k}") for k in codes])
    phase = np.array([_take(figures, f"phase_deg_c{k}") for k in codes])
    if np.any(it <= 0) or np.any(g <= 0):
        raise MeasureError("Itune and G must be positive at every code")
    if np.any(np.diff(g) <= 0):
        raise MeasureError("G does not rise with the code")

    # Itune = (42.5 + code)*I_lsb
    n = I_BASE + c
    i_lsb = float(np.sum(it * n) / np.sum(n * n))
    itune = n * i_lsb

    # G = Itune/(I_g*R1)/(1 + Itune/I_k), so 1/G = I_g*R1/Itune + I_g*R1/I_k
    inv_g0, ig_r1 = _line(1 / itune, 1 / g)
    if ig_r1 <= 0 or inv_g0 == 0:
        raise MeasureError("G does not follow Itune")
    r1 = _take(figures, "r1_ohm")
    g_model = itune / ig_r1 / (1 + inv_g0 * itune / ig_r1)

    # excess phase: tau = tan(phase)/(2 pi f) = tau_x0 + tau_x1*I_ref/Itune
    tau = np.tan(np.radians(phase)) / (2 * math.pi * F_PHASE)
    tau_x0, tau_x1 = _line(I_REF / itune, tau)

    # g_o = g_o0 + g_o1*(Itune/I_ref - 1)
    g_o = np.array([_take(figures, f"g_o_s_c{k}") for k in codes])
    g_o0, g_o1 = _line(itune / I_REF - 1, g_o)

    def mean(name):
        return float(np.mean([_take(figures, f"{name}_c{k}") for k in codes]))

    return {
        "i_lsb": i_lsb,
        "i_g": ig_r1 / r1,
        "r1": r1,
        "i_k": ig_r1 / inv_g0,
        "tau_x0": tau_x0,
        "tau_x1": tau_x1,
        "i_ref": I_REF,
        "g_o0": g_o0,
        "g_o1": g_o1,
        "c_o": mean("c_o_f"),
        "c_in": mean("c_in_f"),
        "g_sns": mean("g_sns_s"),
        "c_sns": mean("c_sns_f"),
        "c_scale": _take(figures, "c_mim_f") / C_DESIGN,
        "r_scale": _take(figures, "r_lead_ohm") / R_DESIGN,
        "g_fit_err_pct": float(np.max(np.abs(g_model / g - 1)) * 100),
        "itune_fit_err_pct": float(np.max(np.abs(itune / it - 1)) * 100),
    }


def model_error(model: dict[int, float], transistor: dict[int, float]) -> float:
    """Largest |model - transistor|/transistor over the codes, in percent."""
    if not transistor or set(model) != set(transistor):
        raise MeasureError("the model and the transistor filter were run at different codes")
    return max(abs(model[k] - transistor[k]) / transistor[k] * 100 for k in transistor)


def sar_search(cmp_at) -> int:
    """The SAR's six trials, MSB first: a bit stays set unless cmp is 1 (G too high)."""
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        if not cmp_at(trial):
            code = trial
    return code


# ---------------------------------------------------------------------------------------------
# runs


def _spiceinit(folder: Path) -> None:
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def _deck(body: Path, codes, head: list[str]) -> str:
    lines = body.read_text().splitlines()
    text = "\n".join([lines[0], *head, *lines[1:]]) + "\n"
    return text.replace("@CODES@", " ".join(str(k) for k in codes))


def run_deck(folder: Path, name: str, text: str) -> dict[str, float]:
    """Runs one deck with ngspice in folder; any error line or a non-zero exit fails."""
    (folder / f"{name}.sp").write_text(text)
    env = dict(os.environ, ROOT=str(ROOT))
    r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                       capture_output=True, text=True)
    log = r.stdout + r.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [ln for ln in log.splitlines() if re.match(r"\s*(error|fatal)", ln, re.I)]
    if r.returncode != 0 or errors:
        raise BenchError(f"{name}.sp failed (exit {r.returncode}): "
                         f"{errors[0] if errors else log[-400:]}")
    return parse_figures(r.stdout)


def f3db_of(path: Path) -> float:
    ac = next((p for p in read_raw(path) if "ac" in p.name.lower()), None)
    if ac is None:
        raise RawFileError(path, "no AC plot")
    return f3db(ac["frequency"].real, ac["v(outp)"] - ac["v(outn)"])


def fit(folder: Path, header: str, netlist: str) -> dict[str, float]:
    head = [f".include {header}", f".include {netlist}"]
    figures = run_deck(folder, "blocks", _deck(ROOT / "benches/model/blocks.sp", FIT_CODES, head))
    return fit_cell(figures)


def model_f3db(folder: Path, params: dict[str, float], vdd: float, codes) -> dict[int, float]:
    head = [f".param vdd = {vdd}"] + [f".param {k} = {params[k]:.9g}" for k in MODEL_PARAMS]
    run_deck(folder, "model_ac", _deck(ROOT / "benches/model/model_ac.sp", codes, head))
    return {k: f3db_of(folder / f"model_ac_c{k}.raw") for k in codes}


def transistor_f3db(folder: Path, header: str, netlist: str) -> dict[int, float]:
    head = [f".include {header}", f".include {netlist}"]
    figures = run_deck(folder, "filter_ac",
                       _deck(ROOT / "benches/model/filter_ac.sp", AC_CODES, head))
    for k in AC_CODES:
        if _take(figures, f"code_op_c{k}") != k:
            raise MeasureError(f"the DAC did not take ovr_code {k}")
    return {k: f3db_of(folder / f"filter_ac_c{k}.raw") for k in AC_CODES}


def master_cmp(folder: Path, params: dict[str, float], vdd: float) -> dict[float, list[int]]:
    """cmp of the master model at every code and every f_clk of the sweep."""
    c_sc = C_SC_TT * params["c_scale"]
    lines = ["master_cmp: master_model decisions against code and f_clk",
             ".include models/master_model.sp",
             ".param code = 0 f_clk = 10e6",
             ".func codebit(cc, kk) {floor(cc/2**kk) - 2*floor(cc/2**(kk+1))}",
             f"Vdd vdd 0 {vdd}"]
    lines += [f"Vc{b} code{b} 0 {{{vdd}*codebit(code, {b})}}" for b in range(6)]
    lines += ["XM vdd 0 code0 code1 code2 code3 code4 code5 cmp master_model f_clk={f_clk}"
              f" c_sc={c_sc:.9g} i_lsb={params['i_lsb']:.9g} i_g={params['i_g']:.9g}"
              f" r1={params['r1']:.9g} i_k={params['i_k']:.9g}",
              ".control"]
    for f in F_CLK_SWEEP:
        lines += [f"alterparam f_clk = {f:.9g}",
                  f"foreach c {' '.join(str(k) for k in ALL_CODES)}",
                  "  alterparam code = $c", "  reset", "  op",
                  f'  echo "cmp_f{int(f)}_c$c = $&v(cmp)"', "end"]
    lines += [".endc", ".end"]
    figures = run_deck(folder, "master_cmp", "\n".join(lines) + "\n")
    table = {}
    for f in F_CLK_SWEEP:
        table[f] = [int(_take(figures, f"cmp_f{int(f)}_c{k}") > vdd / 2) for k in ALL_CODES]
    return table


MODEL_PARAMS = ("i_lsb", "i_g", "r1", "i_k", "tau_x0", "tau_x1", "i_ref", "g_o0", "g_o1", "c_o",
                "c_in", "g_sns", "c_sns", "c_scale", "r_scale")

PRINTED = (("i_lsb", "i_lsb_ua", 1e6), ("i_g", "i_g_ua", 1e6), ("r1", "r1_kohm", 1e-3),
           ("i_k", "i_k_ua", 1e6), ("tau_x0", "tau_x0_ns", 1e9), ("tau_x1", "tau_x1_ns", 1e9),
           ("g_o0", "g_o0_ns", 1e9), ("g_o1", "g_o1_ns", 1e9), ("c_o", "c_o_ff", 1e15),
           ("c_in", "c_in_ff", 1e15), ("g_sns", "g_sns_ns", 1e9), ("c_sns", "c_sns_ff", 1e15),
           ("c_scale", "c_scale", 1), ("r_scale", "r_scale", 1),
           ("g_fit_err_pct", "g_fit_err_pct", 1), ("itune_fit_err_pct", "itune_fit_err_pct", 1))


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m gmcmeas model")
    parser.add_argument("--sweep", metavar="FOLDER", help="write the long sweeps' CSV files here")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        print(f"gmcmeas model: signoff's environment is incomplete ({e})", file=sys.stderr)
        return 2
    _spiceinit(folder)
    try:
        params = fit(folder, header, netlist)
        for key, name, scale in PRINTED:
            print(f"{name} = {params[key] * scale:.6g}")
        if args.sweep:
            return sweep(Path(args.sweep), folder, params, vdd, corner)
        model = model_f3db(folder, params, vdd, AC_CODES)
        transistor = transistor_f3db(folder, header, netlist)
        for k in AC_CODES:
            print(f"f3db_model_mhz_c{k} = {model[k] / 1e6:.6g}")
            print(f"f3db_transistor_mhz_c{k} = {transistor[k] / 1e6:.6g}")
        print(f"err_pct = {model_error(model, transistor):.6g}")
    except (BenchError, MeasureError, RawFileError, KeyError) as e:
        print(f"gmcmeas model: {e}", file=sys.stderr)
        return 2
    return 0


def sweep(out: Path, folder: Path, params: dict[str, float], vdd: float, corner: str) -> int:
    out.mkdir(parents=True, exist_ok=True)
    f3 = model_f3db(folder, params, vdd, ALL_CODES)
    with open(out / f"f3db_{corner}.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "code", "f3db_mhz"])
        for k in ALL_CODES:
            w.writerow([corner, k, f"{f3[k] / 1e6:.6f}"])
            print(f"f3db_mhz_c{k} = {f3[k] / 1e6:.6g}")
    table = master_cmp(folder, params, vdd)
    with open(out / f"calibration_{corner}.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["corner", "f_clk_mhz", "code", "f3db_mhz"])
        for f, cmp in table.items():
            code = sar_search(lambda k: cmp[k])
            w.writerow([corner, f"{f / 1e6:.2f}", code, f"{f3[code] / 1e6:.6f}"])
            tag = f"{f / 1e6:.1f}".replace(".", "p")
            print(f"code_f{tag}mhz = {code}")
            print(f"f3db_mhz_f{tag}mhz = {f3[code] / 1e6:.6g}")
    return 0
