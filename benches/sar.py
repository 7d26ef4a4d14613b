#!/usr/bin/env python3
# -------------------------------------------------------------------
# sar.py  self-checking SAR bench against the master model
# -------------------------------------------------------------------
# python3 benches/sar.py [RUN_FOLDER]  (default: $SIGNOFF_DIR)
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gmcmeas.measure import MeasureError  # noqa: E402
from gmcmeas.raw import RawFileError, read_raw  # noqa: E402
from gmcmeas.sar import (DONE_CYCLES_MAX, REPLICA_RATIO, check_run, filter_g,  # noqa: E402
                         nearest_code, rtl_timing)

RTL = ["rtl/sar.sv", "rtl/sar_cosim.sv"]
MODEL = "build/gmc_master.osdi"

# master model, typical; the target moves with c_sc alone
F_CLK = 10e6
I_LSB = 0.2857e-6
I_G   = 20e-6
R1    = 19.9e3
I_K   = 1.0            # A: no compression to speak of

T_CLK = 100e-9
T_REL = 0.32e-6        # first release of rst_n, between clock edges
VDD   = 1.8
NEVER = 1.0            # s: an event time past every run

# targets in LSB of the filter code: each bit boundary from both sides, both ends and beyond
BOUNDARIES = [1, 2, 4, 8, 16, 24, 32, 40, 48, 56, 60, 62, 63]
PLAIN = [b + side for b in BOUNDARIES for side in (-0.75, -0.25)] + [-3.0, 66.0]

# (name, target, rst_n low from, to, ovr_en high from, to), times in cycles after the release
# The first clock edge comes 0.3 cycles after the release, so reset_in_bit3 asserts rst_n in the
# first (pre) cycle of bit 3's - half and ovr_in_bit1 raises ovr_en in bit 1's + half.
EVENTS = [
    ("reset_in_bit3",     37.3,   35,   38, None, None),
    ("reset_after_done",  10.8,   77,   79, None, None),
    ("ovr_in_bit1",       20.7, None, None,   54,   60),
    ("ovr_after_done",    44.3, None, None,   76,   86),
]


def cases():
    return [(f"target_{x:+.2f}", x, None, None, None, None) for x in PLAIN] + EVENTS


def c_sc_for(x: float) -> float:
    """The master's C_sc that puts 4/R_sc at the filter G of code x (in LSB)."""
    return float(filter_g(x, I_LSB, I_G, R1, I_K)) / (REPLICA_RATIO * F_CLK)


def window(start, stop) -> tuple[float, float]:
    """Start and stop of an event given in cycles after the first release; an absent event is
    placed past the end of every run."""
    if start is None:
        return NEVER, 2 * NEVER
    return T_REL + start * T_CLK, T_REL + stop * T_CLK


def case_lines(x, rst0, rst1, ovr0, ovr1, done_cycles: int) -> str:
    rst = window(rst0, rst1)
    ovr = window(ovr0, ovr1)
    last = max([T_REL] + [end for end in (rst[1], ovr[1]) if end < NEVER])
    t_stop = last + (max(done_cycles, DONE_CYCLES_MAX) + 5) * T_CLK
    return (f".param f_clk={F_CLK:.6g} c_sc={c_sc_for(x):.9g} i_lsb={I_LSB:.6g} i_g={I_G:.6g}"
            f" r1={R1:.6g} i_k={I_K:.6g}\n"
            f".param t_rel={T_REL:.6g} t_rst0={rst[0]:.6g} t_rst1={rst[1]:.6g}"
            f" t_ovr0={ovr[0]:.6g} t_ovr1={ovr[1]:.6g}\n"
            f".csparam t_stop={t_stop:.6g}\n")


def run(cmd, cwd: Path, log: Path, timeout: int) -> None:
    env = dict(os.environ, ROOT=str(ROOT))
    try:
        r = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SystemExit(f"sar: {cmd[0]} is not on PATH")
    except subprocess.TimeoutExpired:
        raise SystemExit(f"sar: {' '.join(cmd)} timed out after {timeout} s")
    log.write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        raise SystemExit(f"sar: {' '.join(map(str, cmd))} failed ({r.returncode}), see {log}")


def build(work: Path) -> None:
    # the library is built from rtl/ here, so a patched RTL is what the bench simulates
    lib = work / "vlnggen"
    shutil.rmtree(lib, ignore_errors=True)
    lib.mkdir(parents=True)
    run(["ngspice", "vlnggen", *[str(ROOT / f) for f in RTL]], lib, work / "vlnggen.log", 900)
    if not (lib / ".so").is_file():
        raise SystemExit(f"sar: vlnggen wrote no library, see {work / 'vlnggen.log'}")
    (lib / ".so").replace(work / "sar_cosim.so")
    if not (ROOT / MODEL).is_file():
        raise SystemExit(f"sar: no {ROOT / MODEL} (make builds it)")
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")


def simulate(work: Path, name: str, x, rst0, rst1, ovr0, ovr1, done_cycles: int):
    (work / "sar_case.sp").write_text(case_lines(x, rst0, rst1, ovr0, ovr1, done_cycles))
    raw = work / "sar.raw"
    raw.unlink(missing_ok=True)
    log = work / f"sar_{name}.log"
    run(["ngspice", "-b", str(ROOT / "benches/sar.sp")], work, log, 300)
    if "error" in log.read_text().lower() or not raw.is_file():
        raise SystemExit(f"sar: ngspice reported an error or wrote no raw file, see {log}")
    kept = work / f"sar_{name}.raw"
    raw.replace(kept)
    return kept


def main(argv: list[str]) -> int:
    work = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(work) or not work.is_dir():
        print("sar: no run folder (argument or $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    work = work.resolve()
    try:
        timing = rtl_timing(ROOT / RTL[0])
    except MeasureError as e:
        print(f"sar: {e}", file=sys.stderr)
        return 2
    print(f"RTL timing: N_START {timing.n_start}, HALF {timing.half}, done due at edge "
          f"{timing.done_cycles}")
    build(work)
    searches, failures = 0, 0
    for name, x, rst0, rst1, ovr0, ovr1 in cases():
        raw = simulate(work, name, x, rst0, rst1, ovr0, ovr1, timing.done_cycles)
        try:
            expected = nearest_code(F_CLK, c_sc_for(x), I_LSB, I_G, R1, I_K)
            plot = read_raw(raw)[0]
            bits = [plot[f"v(code{k})"] for k in range(6)]
            check = check_run(plot["time"], plot["v(clk)"], plot["v(rst_n)"], plot["v(ovr_en)"],
                              plot["v(done)"], plot["v(pol)"], plot["v(smp)"], plot["v(pre)"],
                              plot["v(dec)"],
                              bits, expected, VDD / 2, timing)
        except (KeyError, MeasureError, RawFileError) as e:
            print(f"sar: case {name}: {e}", file=sys.stderr)
            return 2
        searches += check.searches
        failures += len(check.failures)
        cycles = ", ".join(map(str, check.cycles))
        print(f"case {name}: expected code {expected}, {check.searches} searches, done after "
              f"{cycles} cycles")
        for why in check.failures:
            print(f"case {name} fails: {why}")
    print(f"searches = {searches}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
