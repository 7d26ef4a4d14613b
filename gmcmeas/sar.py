# -------------------------------------------------------------------
# sar.py  checks of the SAR bench's searches
# -------------------------------------------------------------------
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .measure import MeasureError, crossings, rising_edges

N_CODES = 64
ITUNE_BASE = 42.5      # filter Itune at code 0, in I_lsb
REPLICA_RATIO = 4      # the replica's R1 is four of the cell's, so G_rep = G/4
DONE_CYCLES_MAX = 80   # clock cycles from the release of reset to done
HELD_CODE = 32         # the MSB trial alone: the search starts again from it
SETTLE = 10e-9         # s: the bridges' delays and edges after a change of the SAR's inputs


def filter_g(code, i_lsb: float, i_g: float, r1: float, i_k: float = math.inf):
    """The filter cell's G at a code (fractional codes too): G = Itune/(i_g*r1)/(1 + Itune/i_k),
    Itune = (42.5 + code)*i_lsb."""
    itune = (ITUNE_BASE + np.asarray(code, float)) * i_lsb
    return itune / (i_g * r1) / (1 + itune / i_k)


def nearest_code(f_clk: float, c_sc: float, i_lsb: float, i_g: float, r1: float,
                 i_k: float = math.inf) -> int:
    """The code whose filter G lies nearest 4/R_sc = 4*f_clk*c_sc, the balance of the replica
    (G/4) against the SC resistor. G = Itune/(i_g*r1)/(1 + Itune/i_k), Itune = (42.5 + code)*i_lsb,
    i_k being the gain cell's compression."""
    for name, value in (("f_clk", f_clk), ("c_sc", c_sc), ("i_lsb", i_lsb), ("i_g", i_g),
                        ("r1", r1)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"the master's {name} must be a positive number, not {value!r}")
    if not (isinstance(i_k, (int, float)) and not math.isnan(i_k) and i_k != 0):
        raise MeasureError(f"the master's i_k must be a number other than 0, not {i_k!r}")
    g_target = REPLICA_RATIO * f_clk * c_sc
    g = filter_g(np.arange(N_CODES), i_lsb, i_g, r1, i_k)
    return int(np.argmin(np.abs(g - g_target)))


def codes(bits, level: float) -> np.ndarray:
    """The code at each point from its bit waveforms, bits[0] the LSB."""
    if len(bits) != 6:
        raise MeasureError(f"a code has 6 bits, {len(bits)} waveforms were given")
    out = np.zeros(len(bits[0]), dtype=int)
    for k, b in enumerate(bits):
        out += (np.asarray(b, float) > level).astype(int) << k
    return out


@dataclass(frozen=True)
class Timing:
    n_start: int
    half: int

    @property
    def trial(self) -> int:
        """Cycles a bit: the + half, the - half and the decision cycle."""
        return 2 * self.half + 1

    @property
    def done_cycles(self) -> int:
        return self.n_start + 6 * self.trial

    def outputs(self, edge: int) -> tuple[bool, bool, bool, bool]:
        """pol, smp, pre and dec after a search's rising clock edge (1 the first after the
        release)."""
        k = edge - self.n_start
        if k < 0 or k >= 6 * self.trial:
            return True, False, False, False
        cycle = k % self.trial
        h = self.half
        return (cycle < h, cycle in (h - 1, 2 * h - 1, 2 * h), cycle in (0, h), cycle == 2 * h)


def rtl_timing(path) -> Timing:
    """N_START and HALF as the RTL's parameter defaults give them."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise MeasureError(f"cannot read the SAR's RTL: {e}") from None
    values = {}
    for name in ("N_START", "HALF"):
        found = re.findall(rf"\bparameter\s+(?:int\s+)?{name}\s*=\s*(\d+)\s*[,)/]", text)
        if len(found) != 1 or int(found[0]) < 1:
            raise MeasureError(f"{path} gives no single positive parameter {name}")
        values[name] = int(found[0])
    return Timing(values["N_START"], values["HALF"])


@dataclass
class RunCheck:
    searches: int = 0
    failures: list[str] = field(default_factory=list)
    cycles: list[int] = field(default_factory=list)


def check_run(t, clk, rst_n, ovr_en, done, pol, smp, pre, dec, bits, expected: int, level: float,
              timing: Timing) -> RunCheck:
    """Judges one transient; bits[0] is the LSB of the SAR's code."""
    t = np.asarray(t, float)
    waves = [np.asarray(w, float) for w in (clk, rst_n, ovr_en, done, pol, smp, pre, dec, *bits)]
    if len(bits) != 6 or any(w.shape != t.shape for w in waves):
        raise MeasureError("the time vector and the waveforms differ in length")
    if not 0 <= expected < N_CODES:
        raise MeasureError(f"expected code {expected} lies outside 0..{N_CODES - 1}")
    clk, rst_n, ovr_en, done = waves[:4]
    controls = dict(zip(("pol", "smp", "pre", "dec"), waves[4:8]))
    code = codes(waves[8:], level)
    run = np.minimum(rst_n, 2 * level - ovr_en)
    releases = crossings(t, run, level, rising=True)
    holds = crossings(t, run, level, rising=False)
    if len(releases) == 0:
        raise MeasureError("the SAR's reset is never released")
    clock = crossings(t, clk, level, rising=True)
    if len(clock) < 2:
        raise MeasureError("the clock has fewer than two rising edges")
    period = float(np.median(np.diff(clock)))
    check = RunCheck()

    # held: from the first clock edge, or each assertion, to the next release. Until its first
    # clock edge the RTL holds its power-up state: a reset low from time 0 makes no edge for
    # its asynchronous reset.
    first = clock[0] if clock[0] < releases[0] else t[0]
    starts = np.concatenate(([first], holds[holds < releases[-1]]))
    for start in starts:
        stop = releases[releases > start][0]
        inside = (t >= start + SETTLE) & (t <= stop)
        if np.any(done[inside] > level):
            check.failures.append(f"done high while the SAR was held ({start:.3g} to {stop:.3g} s)")
        elif np.any(code[inside] != HELD_CODE):
            found = ", ".join(map(str, np.unique(code[inside])))
            check.failures.append(f"code {found} while the SAR was held ({start:.3g} to "
                                  f"{stop:.3g} s), {HELD_CODE} expected")
        held = {"pol": True, "smp": False, "pre": False, "dec": False}
        for name, wave in controls.items():
            if np.any((wave[inside] > level) != held[name]):
                check.failures.append(f"{name} {'low' if held[name] else 'high'} while the SAR "
                                      f"was held ({start:.3g} to {stop:.3g} s)")

    # searches: from each release to the next assertion or the end of the run
    due = timing.done_cycles
    done_rise = crossings(t, done, level, rising=True)
    done_fall = crossings(t, done, level, rising=False)
    for start in releases:
        later = holds[holds > start]
        stop = later[0] if len(later) else t[-1]
        final = len(later) == 0
        check.failures += pattern_failures(t, controls, clock, period, start, stop, level, timing)
        rises = done_rise[(done_rise > start) & (done_rise <= stop)]
        edges = rising_edges(t, clk, level, start, stop)
        if len(rises) == 0:
            if final and edges <= due:
                raise MeasureError(f"the run ends {edges} clock cycles after the release at "
                                   f"{start:.3g} s, before done was due")
            if edges > due:
                check.failures.append(f"no done within {due} cycles of the release at "
                                      f"{start:.3g} s")
            continue
        check.searches += 1
        cycles = rising_edges(t, clk, level, start, rises[0])
        check.cycles.append(cycles)
        after = (t >= rises[0] + SETTLE) & (t < stop)
        if not np.any(after):
            raise MeasureError(f"no point after done at {rises[0]:.3g} s to read the code")
        found = np.unique(code[after])
        if len(rises) > 1 or np.any((done_fall > rises[0]) & (done_fall < stop)):
            check.failures.append(f"done fell again after its rise at {rises[0]:.3g} s")
        elif cycles > DONE_CYCLES_MAX:
            check.failures.append(f"done {cycles} cycles after the release at {start:.3g} s, "
                                  f"more than {DONE_CYCLES_MAX}")
        elif cycles != due:
            check.failures.append(f"done {cycles} cycles after the release at {start:.3g} s, "
                                  f"{due} expected")
        elif len(found) > 1:
            check.failures.append(f"the code moved after done at {rises[0]:.3g} s "
                                  f"({', '.join(map(str, found))})")
        elif found[0] != expected:
            check.failures.append(f"code {found[0]} after the release at {start:.3g} s, "
                                  f"{expected} expected")
    return check


def pattern_failures(t, controls, clock, period, start, stop, level, timing: Timing) -> list[str]:
    """pol, smp, pre and dec against the RTL's timing, read half a clock period after every rising
    edge of one search; each signal that differs in any cycle is one failure."""
    reads = clock[(clock > start) & (clock < stop)] + period / 2
    reads = reads[reads < stop]
    if len(reads) == 0:
        return []
    wanted = np.array([timing.outputs(k) for k in range(1, len(reads) + 1)], dtype=bool)
    failures = []
    for column, (name, wave) in enumerate(controls.items()):
        seen = np.interp(reads, t, wave) > level
        wrong = np.nonzero(seen != wanted[:, column])[0]
        if len(wrong):
            failures.append(f"{name} wrong in {len(wrong)} cycles of the search released at "
                            f"{start:.3g} s, first after edge {wrong[0] + 1}")
    return failures
