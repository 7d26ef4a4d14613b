# -------------------------------------------------------------------
# loop.py  loop gain by double injection at a broken net
# -------------------------------------------------------------------
from __future__ import annotations

import math
import re
from typing import NamedTuple

import numpy as np

from .measure import MeasureError

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.I)

# injection pins that an opened cell adds, in this order, for the p half then the n half
INJECTION_PINS = ("inj_vp", "inj_vn", "inj_ip", "inj_in")


class NetlistError(Exception):
    """A netlist that the loop break can't be made in."""


# ---------------------------------------------------------------------------------------------
# netlists


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


class Subckt(NamedTuple):
    pins: list[str]
    body: list[list[str]]      # element lines as tokens
    params: bool               # takes parameters, which the loop break does not handle


def read_subckts(text: str) -> dict[str, Subckt]:
    """Every subcircuit of a netlist by name, lower case."""
    cells: dict[str, Subckt] = {}
    name = None
    for line in _logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            if name is not None:
                raise NetlistError(f"subcircuit {tokens[1]} opens inside {name}")
            pins = [t for t in tokens[2:] if "=" not in t and t != "params:"]
            name = tokens[1]
            cells[name] = Subckt(pins, [], len(pins) < len(tokens) - 2)
        elif tokens[0] == ".ends":
            if name is None:
                raise NetlistError(".ends outside a subcircuit")
            name = None
        elif name is not None:
            if tokens[0].startswith("."):
                raise NetlistError(f"{name} holds a control line: {line}")
            cells[name].body.append(tokens)
    if name is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return cells


def _master(tokens: list[str]) -> int:
    """Index of an X line's subcircuit name: the last token that is not a parameter."""
    plain = [k for k, t in enumerate(tokens) if "=" not in t]
    if len(plain) < 2:
        raise NetlistError(f"instance without a subcircuit: {' '.join(tokens)}")
    return plain[-1]


def _node_count(tokens: list[str]) -> int:
    kind = tokens[0][0]
    if kind == "x":
        return _master(tokens) - 1
    if kind in "rclvi":
        return 2
    if kind in "eg" and len(tokens) == 6:
        return 4
    raise NetlistError(f"element not handled by the loop break: {' '.join(tokens)}")


def flatten(cells, top: str) -> list[list[str]]:
    """top's elements with every subcircuit of the netlist expanded. A net inside instance xa of
    instance xb is xb_xa_net, as in the extraction; the kit's devices stay instances."""
    if top not in cells:
        raise NetlistError(f"the netlist holds no {top}")
    flat: list[list[str]] = []

    def expand(cell: str, prefix: str, nets: dict[str, str], depth: int) -> None:
        if depth > 20:
            raise NetlistError(f"{cell} instantiates itself")
        if cells[cell].params:
            raise NetlistError(f"subcircuit {cell} takes parameters")
        for tokens in cells[cell].body:
            n = _node_count(tokens)
            nodes = [nets.get(t, t if t == "0" else prefix + t) for t in tokens[1:1 + n]]
            rest = tokens[1 + n:]
            if tokens[0][0] == "x" and rest[0] in cells:
                pins = cells[rest[0]].pins
                if len(pins) != n or len(rest) > 1:
                    raise NetlistError(f"{tokens[0]} in {cell} does not match {rest[0]}'s pins")
                inner = prefix + tokens[0] + "_"
                expand(rest[0], inner, dict(zip(pins, nodes)), depth + 1)
            else:
                flat.append([tokens[0][0] + prefix + tokens[0], *nodes, *rest])

    expand(top, "", {p: p for p in cells[top].pins}, 0)
    return flat


def injection(net: str, gate: str, v_ctl: str, i_ctl: str, tag: str) -> list[str]:
    """Elements that break net at gate: a series voltage v(v_ctl) from net to gate, an ammeter
    toward gate (V{tag}, its current is the gate side's) and a current v(i_ctl) into the break."""
    z = f"{gate}_z"
    return [f"E{tag} {z} {net} {v_ctl} 0 1",
            f"V{tag} {z} {gate} 0",
            f"G{tag} 0 {z} {i_ctl} 0 1"]


def open_cell(cells, cell: str, nets=("sp", "sn")) -> str:
    """cell flattened as {cell}_open, with the MOS gates on each of nets moved to a net of their
    own ({net}_gate) behind an injection: voltage and current controls are the pins inj_vp and
    inj_ip for nets[0], inj_vn and inj_in for nets[1]."""
    flat = flatten(cells, cell)
    lines = []
    for net, v_ctl, i_ctl in zip(nets, INJECTION_PINS[:2], INJECTION_PINS[2:]):
        gate = f"{net}_gate"
        broken = 0
        for tokens in flat:
            if gate in tokens:
                raise NetlistError(f"{cell} already has a net {gate}")
            if tokens[0][0] == "x" and MOS.match(tokens[_master(tokens)]) and tokens[2] == net:
                tokens[2] = gate
                broken += 1
        if broken == 0:
            raise NetlistError(f"no MOS gate on {net} in {cell}")
        lines += injection(net, gate, v_ctl, i_ctl, f"inj_{net}")
    pins = cells[cell].pins + list(INJECTION_PINS)
    body = [" ".join(t) for t in flat]
    return "\n".join([f".subckt {cell}_open {' '.join(pins)}", *body, *lines,
                      f".ends {cell}_open"]) + "\n"


def open_instances(cells, parent: str, cell: str, instances) -> str:
    """parent as {parent}_open, with the named instances of cell opened: instance xd gets the
    nets xd_vp, xd_vn, xd_ip and xd_in, added to the pins in the order of the instances."""
    if parent not in cells:
        raise NetlistError(f"the netlist holds no {parent}")
    if cells[parent].params:
        raise NetlistError(f"subcircuit {parent} takes parameters")
    pins, body = cells[parent].pins, cells[parent].body
    added, lines, found = [], [], set()
    for tokens in body:
        tokens = list(tokens)
        k = _master(tokens) if tokens[0][0] == "x" else 0
        if k and tokens[k] == cell and tokens[0] in instances:
            extra = [f"{tokens[0]}_{p[4:]}" for p in INJECTION_PINS]
            tokens = tokens[:k] + extra + [f"{cell}_open"] + tokens[k + 1:]
            added += extra
            found.add(tokens[0])
        lines.append(" ".join(tokens))
    missing = set(instances) - found
    if missing:
        raise NetlistError(f"{parent} holds no instance {', '.join(sorted(missing))} of {cell}")
    return "\n".join([f".subckt {parent}_open {' '.join(pins + added)}", *lines,
                      f".ends {parent}_open"]) + "\n"


# ---------------------------------------------------------------------------------------------
# loop gain


def loop_gain(t_v, t_i):
    """Return ratio from the voltage and current loop gains of one break (Middlebrook)."""
    t_v, t_i = np.asarray(t_v, complex), np.asarray(t_i, complex)
    return (t_v * t_i - 1) / (t_v + t_i + 2)


def phase_margin(freq, t) -> tuple[float, float]:
    """Unity-gain frequency and phase margin in degrees of a return ratio T (closed loop
    1/(1 + T)), from its first fall through |T| = 1."""
    freq, t = np.asarray(freq, float), np.asarray(t, complex)
    if freq.ndim != 1 or freq.shape != t.shape or len(freq) < 3:
        raise MeasureError("loop gain and frequency are not vectors of one length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(t))):
        raise MeasureError("loop gain holds a value that is not a number")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequency is not rising and positive")
    mag = np.abs(t)
    if mag[0] <= 1:
        raise MeasureError(f"|T| = {mag[0]:.3g} at {freq[0]:.3g} Hz: no loop gain to cross over")
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 45:
        raise MeasureError(f"T has {phase[0]:.1f} degrees at {freq[0]:.3g} Hz: positive feedback")
    below = np.nonzero(mag < 1)[0]
    if len(below) == 0:
        raise MeasureError(f"|T| stays above 1 up to {freq[-1]:.3g} Hz")
    k = below[0]
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = math.log(mag[k - 1]), math.log(mag[k])
    a = y0 / (y0 - y1)
    f_unity = math.exp(x0 + a * (x1 - x0))
    return f_unity, 180.0 + phase[k - 1] + a * (phase[k] - phase[k - 1])


def least(margins: dict[str, float]) -> tuple[str, float]:
    """The loop with the least phase margin."""
    if not margins:
        raise MeasureError("no loop measured")
    name = min(sorted(margins), key=lambda k: margins[k])
    return name, margins[name]
