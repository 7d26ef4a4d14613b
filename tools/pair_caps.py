#!/usr/bin/env python3
# ------------------------------------------------------------------
# pair_caps.py  each differential pair's extracted capacitance, p against n
# ------------------------------------------------------------------
#   python3 tools/pair_caps.py build/extracted/gm_cell_merged.spice
# A net's capacitance is the sum of every capacitor on it, couplings counted whole at both of
# their nets (as tools/gm_wires.py counts them). Exits 1 when a pair differs by more than 5 %.
import sys

from gm_wires import totals

PAIRS = [("sp", "sn"), ("gp", "gn"), ("dp", "dn"), ("ga", "gb"), ("a3", "a4"), ("b3", "b4"),
         ("out1p", "out1n"), ("out2p", "out2n"), ("xap", "xan"), ("xp", "xn"),
         ("cczp", "cczn"), ("sfp", "sfn"), ("sr1p", "sr1n"), ("sr2p", "sr2n"), ("s1p", "s1n"),
         ("s2p", "s2n"), ("snsp", "snsn"), ("tailp", "tailn"), ("sp1", "sn1"), ("vta", "vtb"),
         ("inp", "inn")]
# the op-amps' inner nets keep their schematic names in the extraction
ALIAS = {"xap": "xopp_xa", "xan": "xopn_xa", "xp": "xopp_x", "xn": "xopn_x", "cczp": "xopp_ccz",
         "cczn": "xopn_ccz", "tailp": "xopp_tail", "tailn": "xopn_tail"}
LIMIT = 0.05


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: pair_caps.py EXTRACTED")
    with open(argv[1]) as f:
        total = totals(f)

    def cap(net):
        net = ALIAS.get(net, net)
        for name in (net, "xbody_" + net):
            if name in total:
                return total[name] * 1e15
        raise SystemExit(f"pair_caps: net {net} is not in {argv[1]}")

    worst = 0.0
    print(f"{'pair':<13} {'C_p fF':>8} {'C_n fF':>8} {'diff fF':>8} {'diff %':>7}")
    for p, n in PAIRS:
        cp, cn = cap(p), cap(n)
        rel = abs(cp - cn) / max(cp, cn)
        worst = max(worst, rel)
        print(f"{p + '/' + n:<13} {cp:8.1f} {cn:8.1f} {cp - cn:8.1f} {100 * rel:6.1f}"
              + ("  over 5 %" if rel > LIMIT else ""))
    print(f"worst difference {100 * worst:.1f} %")
    return 1 if worst > LIMIT else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
