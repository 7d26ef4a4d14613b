# -------------------------------------------------------------------
# raw.py  reader of ngspice raw files
# -------------------------------------------------------------------
# A garbled, truncated or empty file raises RawFileError naming the file, never numbers.
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    """A raw file that can't be read as ngspice wrote it."""

    def __init__(self, path, why: str):
        super().__init__(f"{path}: {why}")
        self.path = str(path)
        self.why = why


@dataclass
class Plot:
    name: str
    complex: bool
    names: list[str]
    data: dict[str, np.ndarray] = field(default_factory=dict)

    def __getitem__(self, key: str) -> np.ndarray:
        k = key.lower()
        if k not in self.data:
            raise KeyError(f"no vector '{key}' in plot '{self.name}' (has: {', '.join(self.names)})")
        return self.data[k]

    def __contains__(self, key: str) -> bool:
        return key.lower() in self.data


_HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points",
                "dimensions", "command", "option")


def _readline(buf: bytes, pos: int, path) -> tuple[str, int]:
    end = buf.find(b"\n", pos)
    if end < 0:
        raise RawFileError(path, f"truncated header at byte {pos}")
    try:
        return buf[pos:end].decode("ascii").rstrip("\r"), end + 1
    except UnicodeDecodeError:
        raise RawFileError(path, f"garbled header at byte {pos}") from None


def read_raw(path) -> list[Plot]:
    """All plots of an ngspice raw file, in the order written."""
    path = Path(path)
    try:
        buf = path.read_bytes()
    except OSError as e:
        raise RawFileError(path, f"can't be read ({e.strerror})") from None
    if not buf.strip():
        raise RawFileError(path, "empty")
    plots: list[Plot] = []
    pos = 0
    while pos < len(buf):
        if not buf[pos:].strip():
            break
        plot, pos = _read_plot(buf, pos, path)
        plots.append(plot)
    if not plots:
        raise RawFileError(path, "no plot")
    return plots


def _read_plot(buf: bytes, pos: int, path) -> tuple[Plot, int]:
    head: dict[str, str] = {}
    while True:
        line, pos = _readline(buf, pos, path)
        if not line.strip():
            continue
        key, sep, val = line.partition(":")
        k = key.strip().lower()
        if not sep:
            raise RawFileError(path, f"garbled header line '{line[:60]}'")
        if k == "variables":
            break
        if k not in _HEADER_KEYS:
            raise RawFileError(path, f"unknown header line '{line[:60]}'")
        head[k] = val.strip()
    for need in ("plotname", "flags", "no. variables", "no. points"):
        if need not in head:
            raise RawFileError(path, f"header lacks '{need}'")
    try:
        nvar = int(head["no. variables"])
        npts = int(head["no. points"])
    except ValueError:
        raise RawFileError(path, "garbled variable or point count") from None
    if nvar < 1 or npts < 0:
        raise RawFileError(path, "impossible variable or point count")
    is_complex = "complex" in head["flags"].lower()
    names = []
    for i in range(nvar):
        line, pos = _readline(buf, pos, path)
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(i):
            raise RawFileError(path, f"garbled variable line '{line[:60]}'")
        names.append(parts[1].lower())
    line, pos = _readline(buf, pos, path)
    kind = line.strip().lower()
    width = 2 if is_complex else 1
    if kind == "binary:":
        nbytes = npts * nvar * width * 8
        if pos + nbytes > len(buf):
            raise RawFileError(path, f"truncated: {npts} points need {nbytes} bytes, "
                                     f"{len(buf) - pos} are there")
        arr = np.frombuffer(buf, dtype="<f8", count=npts * nvar * width, offset=pos)
        pos += nbytes
        arr = arr.reshape(npts, nvar * width)
        if is_complex:
            arr = arr[:, 0::2] + 1j * arr[:, 1::2]
    elif kind == "values:":
        arr, pos = _read_ascii(buf, pos, path, npts, nvar, is_complex)
    else:
        raise RawFileError(path, f"expected 'Binary:' or 'Values:', found '{line[:60]}'")
    if not np.all(np.isfinite(arr)):
        raise RawFileError(path, "holds values that are not finite numbers")
    plot = Plot(head["plotname"], is_complex, names)
    for i, n in enumerate(names):
        plot.data[n] = np.array(arr[:, i])
    return plot, pos


def _read_ascii(buf, pos, path, npts, nvar, is_complex):
    out = np.zeros((npts, nvar), dtype=complex if is_complex else float)
    for p in range(npts):
        for v in range(nvar):
            line, pos = _readline(buf, pos, path)
            tok = line.split()
            if v == 0:
                if len(tok) != 2 or tok[0] != str(p):
                    raise RawFileError(path, f"garbled value line for point {p}")
                tok = tok[1:]
            if len(tok) != 1:
                raise RawFileError(path, f"garbled value line for point {p}")
            try:
                if is_complex:
                    re_s, im_s = tok[0].split(",")
                    out[p, v] = complex(float(re_s), float(im_s))
                else:
                    out[p, v] = float(tok[0])
            except ValueError:
                raise RawFileError(path, f"garbled value '{tok[0][:30]}' at point {p}") from None
    return out, pos
