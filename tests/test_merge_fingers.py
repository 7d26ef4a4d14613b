# -------------------------------------------------------------------
# test_merge_fingers.py  finger merging of an extracted netlist
# -------------------------------------------------------------------
import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

CASE = """* two fingers of one pair half, drawn mirrored, a shorted dummy, a resistor and a capacitance
.subckt pair a b g vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=1.45 ps=10.29 w=10 l=0.5
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.29 w=10 l=0.5
X2 s s s vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X3 b g s vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=1.45 ps=10.29 w=10 l=0.5
X4 s vss vss sky130_fd_pr__res_high_po_0p35 l=80
C0 a b 1.5e-15
.ends pair
""".splitlines(keepends=True)


def test_fingers_of_one_device_merge_with_their_areas_by_net():
    text, fingers, devices = merge_fingers.merge(CASE)
    assert (fingers, devices) == (3, 2)
    merged = [l for l in text if l.startswith("X0 ")]
    assert merged == ["X0 a g s vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=2.9"
                      " pd=40.58 ps=20.58"]


def test_other_elements_stay_as_extracted():
    text, _, _ = merge_fingers.merge(CASE)
    for name in ("X2 ", "X3 ", "X4 ", "C0 ", ".subckt", ".ends"):
        assert sum(l.startswith(name) for l in text) == 1, name
    assert not any(l.startswith("X1 ") for l in text)
