# -------------------------------------------------------------------
# test_ground_couplings.py  small couplings moved to ground
# -------------------------------------------------------------------
import collections
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import ground_couplings  # noqa: E402

CASE = """.subckt pair a b c vss
X0 a b vss sky130_fd_pr__res_high_po_0p35 l=80
C0 a b 0.4e-15
C1 a c 2e-15
C2 b vss 3e-15
C3 a b 0.2e-15
C4 c c 1e-15
.ends pair
""".splitlines(keepends=True)


def totals(lines):
    total = collections.Counter()
    for line in lines:
        fields = line.split()
        if len(fields) == 4 and fields[0].startswith("C"):
            for net in fields[1:3]:
                total[net] += float(fields[3])
    return total


def test_small_couplings_go_to_ground_and_every_net_keeps_its_total():
    out, grounded, kept = ground_couplings.reduce(CASE, 1e-15)
    assert (grounded, kept) == (2, 1)
    caps = {tuple(l.split()[1:3]): float(l.split()[3]) for l in out if l.startswith("Cr")}
    assert caps == {("a", "c"): pytest.approx(2e-15), ("a", "vss"): pytest.approx(0.6e-15),
                    ("b", "vss"): pytest.approx(3.6e-15)}
    # C4 joins c to itself and is dropped
    before, after = totals(CASE), totals(out)
    for net in "abc":
        assert after[net] == pytest.approx(before[net] - (1e-15 if net == "c" else 0) * 2)


def test_other_lines_stay_in_order():
    out, _, _ = ground_couplings.reduce(CASE, 1e-15)
    assert out[0] == ".subckt pair a b c vss" and out[1].startswith("X0 ") and out[-1] == ".ends pair"
