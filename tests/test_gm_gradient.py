# -------------------------------------------------------------------
# test_gm_gradient.py  gate centroids and the gradient bench's netlist
# -------------------------------------------------------------------
import ast
import csv
import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches/design"))
import gm_gradient  # noqa: E402

# gm_cell over a body with one device of its own and a shared two-device block
CELLS = """* cells
.subckt amp vdd vss inp out
XMIN out inp vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1
XML out inp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1
XRZ out vss vss sky130_fd_pr__res_high_po w=1 l=10
.ends amp
.subckt gm_body vdd vss a b oa ob
XMB0 oa a vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
XOPP vdd vss a oa amp
XOPN vdd vss b ob amp
.ends gm_body
.subckt gm_cell vdd vss a b oa ob
Xbody vdd vss a b oa ob gm_body
.ends gm_cell
"""
CENTROIDS = {"MB0": (100.0, 0.0), "OPP.MIN": (-50.0, 20.0), "OPP.ML": (-50.0, 80.0),
             "OPN.MIN": (50.0, 20.0), "OPN.ML": (50.0, 80.0)}

# level-1 stand-ins for the kit's subcircuits, VT 0.5 V
KIT = """.model nlv nmos level=1 vto=0.5 kp=200u
.model plv pmos level=1 vto=-0.5 kp=100u
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
M1 d g s b nlv w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1
M1 d g s b nlv w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
M1 d g s b plv w={w*1u} l={l*1u}
.ends
.subckt sky130_fd_pr__res_high_po a b s w=1 l=1
R1 a b 1k
.ends
"""


def test_every_gate_gets_a_source_and_each_instance_its_own_shifts():
    text = gm_gradient.gate_sources(CELLS, CENTROIDS)
    lines = text.splitlines()
    assert "XMIN out gate_xmin vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1" in lines
    assert "Vdvt_xmin gate_xmin inp {-dvt_xmin}" in lines
    assert "Vdvt_xml gate_xml inp {-dvt_xml}" in lines
    assert "Vdvt_xmb0 gate_xmb0 a {-dvt_xmb0}" in lines
    assert ".subckt amp vdd vss inp out dvt_xmin=0 dvt_xml=0" in lines
    opp = next(line for line in lines if line.startswith("XOPP"))
    opn = next(line for line in lines if line.startswith("XOPN"))
    assert "dvt_xmin={1e-5*share_n*(gradient_x*(-50)+gradient_y*(20))}" in opp
    assert "dvt_xmin={1e-5*share_n*(gradient_x*(50)+gradient_y*(20))}" in opn
    assert "dvt_xml={1e-5*share_p*(gradient_x*(50)+gradient_y*(80))}" in opn
    assert not any(line.startswith("Vdvt_xrz") for line in lines)


def test_devices_missing_on_either_side_are_refused():
    with pytest.raises(gm_gradient.GradientError, match="OPN.ML has no drawn centroid"):
        gm_gradient.gate_sources(CELLS, {k: v for k, v in CENTROIDS.items() if k != "OPN.ML"})
    with pytest.raises(gm_gradient.GradientError, match="MX1"):
        gm_gradient.gate_sources(CELLS, {**CENTROIDS, "MX1": (0.0, 0.0)})
    flat = ".subckt gm_cell a b\nX0 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends gm_cell\n"
    with pytest.raises(gm_gradient.GradientError, match="--schematic"):
        gm_gradient.gate_sources(flat, {})


def test_drawing_names_drop_the_body_instance():
    assert gm_gradient.drawing_name(["xbody", "xopp", "xmin"]) == "OPP.MIN"
    assert gm_gradient.drawing_name(["Xbody", "XMFP"]) == "MFP"
    with pytest.raises(gm_gradient.GradientError):
        gm_gradient.drawing_name(["xother", "xmfp"])


def test_figures_and_shifts_from_a_log():
    log = "Circuit: x\ng_us = 50.25\nvos_mv = -0.125\ng2_us = 50\nvos2_mv = 1e-3\nnoise = nan\n"
    base = gm_gradient.parse_figures(log)
    assert base == {"g_us": 50.25, "vos_mv": -0.125, "g2_us": 50.0, "vos2_mv": 0.001}
    tilted = {"g_us": 50.5515, "vos_mv": 0.375, "g2_us": 49.95, "vos2_mv": -0.499}
    assert gm_gradient.shifts(base, tilted) == pytest.approx((0.5, 0.6))
    assert gm_gradient.shifts(base, tilted, "2") == pytest.approx((-0.5, -0.1))


def test_gate_source_shifts_vt_by_the_gradient_times_the_centroid(tmp_path):
    """At 1 mV per 100 um in x and in y, MB0 at (100, 0) draws the current of a device with VT
    1 mV higher, OPP.ML at (-50, 80) of one with VT 0.3 mV higher, OPN.ML at (50, 80) 1.3 mV."""
    deck = "\n".join([
        "gate source against VT", KIT, gm_gradient.gate_sources(CELLS, CENTROIDS),
        ".param gradient_x=1 gradient_y=1 share_n=1 share_p=1",
        "Vdd vdd 0 1.8", "Va a 0 0.8", "Vb b 0 0.8", "Voa oa 0 0.9", "Vob ob 0 0.9",
        "XG vdd 0 a b oa ob gm_cell",
        ".model n1 nmos level=1 vto=0.501 kp=200u", "Mn oa a 0 0 n1 w=10u l=1u",
        ".model p03 pmos level=1 vto=-0.4997 kp=100u", "Mpp oa a vdd vdd p03 w=10u l=1u",
        ".model p13 pmos level=1 vto=-0.4987 kp=100u", "Mpn ob b vdd vdd p13 w=10u l=1u",
        ".control", "op",
        "let mb0 = @m.xg.xbody.xmb0.m1[id]/@mn[id] - 1",
        "let opp_ml = @m.xg.xbody.xopp.xml.m1[id]/@mpp[id] - 1",
        "let opn_ml = @m.xg.xbody.xopn.xml.m1[id]/@mpn[id] - 1",
        'echo "mb0 = $&mb0"', 'echo "opp_ml = $&opp_ml"', 'echo "opn_ml = $&opn_ml"',
        ".endc", ".end"])
    (tmp_path / "deck.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    figures = gm_gradient.parse_figures(r.stdout)
    assert set(figures) == {"mb0", "opp_ml", "opn_ml"}, r.stdout + r.stderr
    for name, error in figures.items():
        assert abs(error) < 1e-6, name


def _table(name):
    source = (ROOT / "tools/draw_gm_cell.py").read_text()
    for node in ast.parse(source).body:
        if isinstance(node, ast.Assign) and getattr(node.targets[0], "id", None) == name:
            return ast.literal_eval(node.value)
    raise KeyError(name)


def test_centroid_writer_covers_every_mos_with_its_drawn_gate_area(tmp_path):
    python = os.environ.get("PYTHON_EXE", "python3")
    r = subprocess.run([python, str(ROOT / "tools/draw_gm_cell.py")], cwd=tmp_path,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    with open(tmp_path / "build/gds/gm_cell_centroids.csv", newline="") as fh:
        rows = {r["name"]: r for r in csv.DictReader(fh)}
    mos = {d[0]: d for d in _table("MOS")}
    assert set(rows) == set(mos)
    for name, row in rows.items():
        assert row["model"] == mos[name][1]
        assert float(row["gate_um2"]) == pytest.approx(mos[name][5] * mos[name][6], rel=2e-3)

    # the halves of a common-centroid pair share their centroid
    for row in _table("NMOS_ROWS") + _table("PMOS_ROWS"):
        for item in row:
            if item.startswith("CC:"):
                a, b = item[3:].split(",")
                assert (rows[a]["x_um"], rows[a]["y_um"]) == (rows[b]["x_um"], rows[b]["y_um"])
