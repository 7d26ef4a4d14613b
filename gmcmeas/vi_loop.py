# -------------------------------------------------------------------
# vi_loop.py  V-to-I loop bench: cell D in the ladder and the replica
# -------------------------------------------------------------------
from __future__ import annotations

import os
import sys
from pathlib import Path

import numpy as np

from .loop import NetlistError, least, loop_gain, open_cell, open_instances, phase_margin, read_subckts
from .measure import MeasureError
from .model import ROOT, BenchError, _deck, _spiceinit, run_deck
from .raw import RawFileError, read_raw

DECK = ROOT / "benches/vi_loop.sp"
LADDER = ROOT / "levels/ladder.sp"

# the opened loops, by name: cell D in the ladder and the replica
LOOPS = {"d": "xl.xlad.xd", "rep": "xr"}
CODES = (0, 63)                          # one run of the deck each
MODES = {"dm": -1, "cm": 1}              # n half against p half
AC = "ac dec 20 1e4 1e9"


def _vectors(path: str) -> list[str]:
    return [f"v({path}.sp)", f"v({path}.sn)", f"v({path}.sp_gate)", f"v({path}.sn_gate)",
            f"i(v.{path}.vinj_sp)", f"i(v.{path}.vinj_sn)"]


def loop_runs(code: int) -> str:
    """The deck's loop runs: a voltage and a current injection into every opened loop at once,
    in antiphase (dm) and in phase (cm)."""
    lines = []
    vectors = [v for path in LOOPS.values() for v in _vectors(path)]
    for mode in MODES:
        for inj in ("v", "i"):
            p, n = f"vinj_{inj}p", f"vinj_{inj}n"
            phase = 0 if MODES[mode] > 0 else 180
            lines += [f"alter {p} acmag=1", f"alter {n} acmag=1", f"alter {n} acphase={phase}", AC,
                      f"write loop_c{code}_{mode}_{inj}.raw {' '.join(vectors)} "
                      f"v(inj_{inj}p) v(inj_{inj}n)",
                      "destroy all", f"alter {p} acmag=0", f"alter {n} acmag=0"]
    return "\n".join(lines)


def _take(plot, name: str, path) -> np.ndarray:
    for key in (name, name.replace("i(", "").replace(")", "#branch")):
        if key in plot:
            return plot[key]
    raise RawFileError(path, f"no vector {name}")


def _mode(plot, path, names: tuple[str, str], sign: int) -> np.ndarray:
    return _take(plot, names[0], path) + sign * _take(plot, names[1], path)


def loop_of(folder: Path, code: int, mode: str, path: str):
    """Frequency and return ratio of one loop, from its voltage and current injection runs."""
    sign = MODES[mode]
    v_path, i_path = folder / f"loop_c{code}_{mode}_v.raw", folder / f"loop_c{code}_{mode}_i.raw"
    v_run, i_run = read_raw(v_path)[0], read_raw(i_path)[0]
    # voltage injection: T_v = -v(driver side)/v(gate side)
    v_a = _mode(v_run, v_path, (f"v({path}.sp)", f"v({path}.sn)"), sign)
    v_b = _mode(v_run, v_path, (f"v({path}.sp_gate)", f"v({path}.sn_gate)"), sign)
    # current injection: T_i = i(into the driver side)/i(into the gate side)
    i_b = _mode(i_run, i_path, (f"i(v.{path}.vinj_sp)", f"i(v.{path}.vinj_sn)"), sign)
    i_z = _mode(i_run, i_path, ("v(inj_ip)", "v(inj_in)"), sign)
    freq = _take(v_run, "frequency", v_path).real
    if not np.array_equal(freq, _take(i_run, "frequency", i_path).real):
        raise MeasureError(f"{v_path.name} and {i_path.name} differ in frequency")
    return freq, loop_gain(-v_a / v_b, (i_z - i_b) / i_b)


def margins(folder: Path) -> dict[str, tuple[float, float]]:
    """Unity-gain frequency and phase margin of every loop, by name MODE_LOOP_cCODE."""
    found = {}
    for mode in MODES:
        for code in CODES:
            for name, path in LOOPS.items():
                found[f"{mode}_{name}_c{code}"] = phase_margin(*loop_of(folder, code, mode, path))
    return found


def opened_cells(netlist: str) -> str:
    """gm_cell and gm_rep opened at their op-amps' inverting inputs, and the ladder with cell D
    opened."""
    cells = read_subckts(netlist)
    ladder = read_subckts(LADDER.read_text())
    return (open_cell(cells, "gm_cell") + open_cell(cells, "gm_rep")
            + open_instances(ladder, "ladder", "gm_cell", ("xd",)))


def main(argv: list[str]) -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as e:
        print(f"vi_loop: signoff's environment is incomplete ({e})", file=sys.stderr)
        return 2
    _spiceinit(folder)
    try:
        opened = folder / "cells_open.spice"
        opened.write_text(opened_cells(Path(netlist).read_text()))
        head = [f".include {header}", f".include {netlist}", f".include {opened}"]
        figures = {}
        for code in CODES:
            text = _deck(DECK, (code,), head).replace("@LOOPS@", loop_runs(code))
            run = run_deck(folder, f"vi_loop_c{code}", text)
            for dac in ("op", "rep"):
                if run.get(f"code_{dac}_c{code}") != code:
                    raise MeasureError(f"a DAC did not take ovr_code {code}")
            figures = {**run, **figures}
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        found = margins(folder)
        for name, (f_unity, pm) in found.items():
            print(f"ugf_{name}_mhz = {f_unity / 1e6:.4g}")
            print(f"pm_{name}_deg = {pm:.4g}")
        _, pm_deg = least({k: v[1] for k, v in found.items()})
        print(f"pm_deg = {pm_deg:.4g}")
    except (NetlistError, BenchError, MeasureError, RawFileError, OSError) as e:
        print(f"vi_loop: {e}", file=sys.stderr)
        return 2
    return 0
