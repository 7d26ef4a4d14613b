#!/usr/bin/env python3
# ------------------------------------------------------------------
# sar_spice.py  routed SAR as a SPICE subcircuit of kit cells
# ------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORTS = ["vdd", "vss", "clk", "rst_n", "ovr_en", "cmp",
         *(f"sar_code{bit}" for bit in range(5, -1, -1)), "pol", "smp", "done", "pre", "dec"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def statements(text):
    """Lines of a SPICE or CDL text with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def kit_pins(text):
    """{cell: pin count} of the kit's subcircuits."""
    return {words[1].lower(): len(words) - 2 for words in map(str.split, statements(text))
            if words[0].lower() == ".subckt"}


def net_name(name):
    """A node name that ngspice reads: bus bits become suffixes (sar_code[0] is sar_code0)."""
    name = SUPPLIES.get(name, name).replace("\\", "")
    return re.sub(r"[^\w]", "_", re.sub(r"\[(\d+)\]$", r"\1", name))


def convert(cdl, pins):
    """The CDL's top subcircuit as SPICE text, with every cell checked against the kit's pin counts."""
    lines = statements(cdl)
    tops = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    if len(tops) != 1 or not any(line.lower().startswith(".ends") for line in lines[tops[0]:]):
        raise NetlistError(f"expected one subcircuit, found {len(tops)}")
    header = lines[tops[0]].split()
    ports = [net_name(port) for port in header[2:]]
    if sorted(ports) != sorted(PORTS):
        raise NetlistError(f"ports {ports} are not the SAR's {PORTS}")

    names, out = {}, []
    for line in lines[tops[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        words = line.split()
        if words[0][0].upper() != "X" or len(words) < 3:
            raise NetlistError(f"not a cell instance: {line}")
        cell = words[-1].lower()
        if cell not in pins:
            raise NetlistError(f"{cell} is not a cell of the kit's SPICE")
        if len(words) - 2 != pins[cell]:
            raise NetlistError(f"{words[0]} has {len(words) - 2} pins, {cell} has {pins[cell]}")
        nets = []
        for net in words[1:-1]:
            nets.append(net_name(net))
            if names.setdefault(nets[-1], net) != net:
                raise NetlistError(f"nets {names[nets[-1]]} and {net} would both be {nets[-1]}")
        out.append(" ".join([net_name(words[0]), *nets, cell]))
    if not out:
        raise NetlistError("the subcircuit holds no cells")
    return "\n".join([f".subckt {header[1]} {' '.join(PORTS)}", *out, f".ends {header[1]}", ""])


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: sar_spice.py 6_final.cdl sar.spice")
    kit = Path(os.path.expandvars(KIT_SPICE))
    try:
        if not kit.is_file():
            raise NetlistError(f"no kit SPICE at {kit}")
        text = convert(Path(argv[1]).read_text(), kit_pins(kit.read_text()))
    except (NetlistError, OSError) as error:
        raise SystemExit(f"sar_spice: {error}") from None
    banner = "*" + "-" * 67
    Path(argv[2]).write_text(f"{banner}\n* sar.spice  the routed SAR in sky130_fd_sc_hd cells\n{banner}\n{text}")


if __name__ == "__main__":
    main(sys.argv)
