#!/usr/bin/env python3
# -------------------------------------------------------------------
# gm_gradient.py  gm_cell offset and G shifts under threshold gradients
# -------------------------------------------------------------------
# signoff sim signoff/gmc_filter.toml gm_gradient --schematic --corner tt --samples 0
from __future__ import annotations

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches/design/gm_gradient.sp"
CENTROIDS = ROOT / "build/gds/gm_cell_centroids.csv"

TOP = "gm_cell"
BODY = "xbody"          # gm_body's instance: the drawing's table names its devices without it
GRADIENT = 1.0          # mV per 100 um

# name, gradient in x and in y, share of NMOS and of PMOS devices. A gradient over one type alone
# shows what cancels between n and p in the sum.
CASES = (
    ("x",   GRADIENT, 0.0,      1, 1),
    ("y",   0.0,      GRADIENT, 1, 1),
    ("x_n", GRADIENT, 0.0,      1, 0),
    ("x_p", GRADIENT, 0.0,      0, 1),
    ("y_n", 0.0,      GRADIENT, 1, 0),
    ("y_p", 0.0,      GRADIENT, 0, 1),
)
PRINTED = ("g_us", "vos_mv", "g2_us", "vos2_mv")

MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+$", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class GradientError(Exception):
    pass


def read_centroids(path: Path) -> dict[str, tuple[float, float]]:
    """Drawn centroid (x, y) in um of each MOS device, by the drawing's name."""
    with open(path, newline="") as fh:
        return {r["name"].upper(): (float(r["x_um"]), float(r["y_um"])) for r in csv.DictReader(fh)}


def drawing_name(path: list[str]) -> str:
    """The drawing's name of a device from its instance path below gm_cell: [xbody, xopp, xmin]
    is OPP.MIN."""
    if not path or path[0].lower() != BODY:
        raise GradientError(f"{'.'.join(path)} does not lie in gm_body's instance {BODY}")
    return ".".join(p[1:] for p in path[1:]).upper()


def _master(tokens: list[str]) -> str:
    return [t for t in tokens if "=" not in t][-1]


def gate_sources(netlist: str, centroids: dict[str, tuple[float, float]]) -> str:
    """The netlist with a source in series with every MOS gate below gm_cell. A subcircuit takes
    its devices' threshold shifts as parameters (dvt_DEVICE in V, added to VT as the kit's delvto
    is, for n and p alike), and each instance of it is given them from .param gradient_x and
    gradient_y (mV per 100 um), share_n and share_p, and the devices' centroids."""
    lines = netlist.splitlines()
    starts, ends, cell = {}, {}, None
    for k, line in enumerate(lines):
        tokens = line.lower().split()
        if len(tokens) > 1 and tokens[0] == ".subckt":
            cell = tokens[1]
            starts[cell] = k
        elif tokens and tokens[0] == ".ends" and cell:
            ends[cell], cell = k, None

    def body(cell):
        for k in range(starts[cell] + 1, ends[cell]):
            tokens = lines[k].split()
            if tokens and tokens[0][0] in "xX":
                yield k, tokens

    # MOS devices of each subcircuit
    mos = {}
    for cell in starts:
        for k, tokens in body(cell):
            m = MOS.match(_master(tokens))
            if m:
                mos.setdefault(cell, []).append((k, tokens[0].lower(), m.group(1).lower()))

    # instances from gm_cell down, each handed its devices' shifts
    if TOP not in starts:
        raise GradientError(f"the netlist holds no {TOP}")
    if TOP in mos:
        raise GradientError(f"{TOP} holds MOS devices of its own, as an extraction does "
                            "(signoff sim needs --schematic)")
    reached, used, found = set(), set(), set()

    def walk(cell, path):
        for k, tokens in body(cell):
            sub = _master(tokens).lower()
            if sub not in starts:
                continue
            inner = path + [tokens[0].lower()]
            if sub in mos:
                if k in reached:
                    raise GradientError(f"{cell} is instantiated twice, so its instances' "
                                        "shifts can't be told apart")
                reached.add(k)
                used.add(sub)
                shifts = []
                for _, device, kind in mos[sub]:
                    name = drawing_name(inner + [device])
                    if name not in centroids:
                        raise GradientError(f"{name} has no drawn centroid")
                    found.add(name)
                    x, y = centroids[name]
                    shifts.append(f"dvt_{device}={{1e-5*share_{kind}*"
                                  f"(gradient_x*({x:g})+gradient_y*({y:g}))}}")
                lines[k] += " " + " ".join(shifts)
            walk(sub, inner)

    walk(TOP, [])
    missing = sorted(set(centroids) - found)
    if missing:
        raise GradientError(f"drawn devices not in {TOP}'s schematic: {' '.join(missing)}")

    # gate sources: VT + dvt is the gate less dvt, for n and p alike
    for sub in sorted(used):
        text = "\n".join(lines[starts[sub]:ends[sub]])
        params = []
        for k, device, _ in mos[sub]:
            tokens = lines[k].split()
            node = f"gate_{device}"
            if re.search(rf"\b{node}\b", text, re.I):
                raise GradientError(f"{sub} already has a node {node}")
            gate, tokens[2] = tokens[2], node
            lines[k] = " ".join(tokens) + f"\nVdvt_{device} {node} {gate} {{-dvt_{device}}}"
            params.append(f"dvt_{device}=0")
        lines[starts[sub]] += " " + " ".join(params)
    return "\n".join(lines) + "\n"


def parse_figures(text: str) -> dict[str, float]:
    """Every 'name = number' line of an ngspice log."""
    return {m.group(1): float(m.group(2)) for m in map(FIGURE.match, text.splitlines()) if m}


def run(folder: Path, name: str, head: list[str]) -> dict[str, float]:
    """The deck with head after its title line, run once in folder; G and offset of both
    outputs."""
    title, rest = DECK.read_text().split("\n", 1)
    (folder / f"{name}.sp").write_text("\n".join([title, *head, rest]))
    r = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = r.stdout + r.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    figures = parse_figures(r.stdout)
    if r.returncode != 0 or errors or not set(PRINTED) <= set(figures):
        raise GradientError(f"{name}.sp failed (exit {r.returncode}): "
                            f"{errors[0] if errors else log[-400:]}")
    return figures


def shifts(base: dict[str, float], tilted: dict[str, float],
           out: str = "") -> tuple[float, float]:
    """Offset shift in mV and relative G shift in percent of out1 (out "") or out2 (out "2"),
    against the cell without a gradient."""
    vos, g = f"vos{out}_mv", f"g{out}_us"
    return tilted[vos] - base[vos], (tilted[g] / base[g] - 1) * 100


def main() -> int:
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as e:
        print(f"gm_gradient: signoff's environment is incomplete ({e})", file=sys.stderr)
        return 2
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset numdgt=10\n")
    try:
        cells = folder / "cells_gradient.spice"
        cells.write_text(gate_sources(Path(netlist).read_text(), read_centroids(CENTROIDS)))
        include = [f".include {header}", f".include {cells}"]
        base = run(folder, "gradient_none",
                   include + [".param gradient_x=0 gradient_y=0 share_n=0 share_p=0"])
        for name in PRINTED:
            print(f"{name} = {base[name]:.8g}")
        for case, gx, gy, share_n, share_p in CASES:
            tilted = run(folder, f"gradient_{case}",
                         include + [f".param gradient_x={gx:g} gradient_y={gy:g} "
                                    f"share_n={share_n} share_p={share_p}"])
            for out in ("", "2"):
                vos, g = shifts(base, tilted, out)
                print(f"vos{out}_shift_{case}_mv = {vos:.4g}")
                print(f"g{out}_shift_{case}_pct = {g:.4g}")
    except (GradientError, OSError) as e:
        print(f"gm_gradient: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
