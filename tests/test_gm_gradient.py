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

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.tech/combined/sky130.lib.spice")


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


def test_gate_sources_shift_vt_as_the_kits_delvto_does(tmp_path):
    """At 1 mV per 100 um in x and in y, MB0 at (100, 0) draws the current of a kit device whose
    delvto is 1 mV, OPP.ML at (-50, 80) of one with 0.3 mV and OPN.ML at (50, 80) 1.3 mV. The gate
    source leaves the mobility's field term where it was, so the two differ by about 0.5% of the
    shift."""
    nfet, pfet = "sky130_fd_pr__nfet_01v8 w=10 l=1", "sky130_fd_pr__pfet_01v8 w=10 l=1"
    cases = (("mb0", "xbody.xmb0", nfet, "oa a 0 0", 0.001),
             ("opp_ml", "xbody.xopp.xml", pfet, "oa a vdd vdd", 0.0003),
             ("opn_ml", "xbody.xopn.xml", pfet, "ob b vdd vdd", 0.0013))
    lines = ["gate sources against delvto", f".lib {KIT} tt",
             gm_gradient.gate_sources(CELLS, CENTROIDS),
             ".param gradient_x=1 gradient_y=1 share_n=1 share_p=1",
             "Vdd vdd 0 1.8", "Va a 0 0.8", "Vb b 0 0.8", "Voa oa 0 0.9", "Vob ob 0 0.9",
             "XG vdd 0 a b oa ob gm_cell"]
    control = [".control"]
    for name, path, device, nodes, dvt in cases:
        model = device.split()[0]
        lines += [f"X{name}_0 {nodes} {device}", f"X{name}_dvt {nodes} {device}"]
        control += [f"alter @m.x{name}_dvt.m{model}[delvto] = {dvt}"]
    control += ["op"]
    for name, path, device, _, _ in cases:
        current = f"@m.xg.{path}.m{device.split()[0]}[id]"
        control += [f"let {name}_shift = {current}/@m.x{name}_0.m{device.split()[0]}[id] - 1",
                    f"let {name}_error = {current}/@m.x{name}_dvt.m{device.split()[0]}[id] - 1",
                    f'echo "{name}_shift = $&{name}_shift"',
                    f'echo "{name}_error = $&{name}_error"']
    (tmp_path / "deck.sp").write_text("\n".join(lines + control + [".endc", ".end"]) + "\n")
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    figures = gm_gradient.parse_figures(r.stdout)
    for name, _, _, _, _ in cases:
        shift, error = figures[f"{name}_shift"], figures[f"{name}_error"]
        assert abs(shift) > 1e-4, name
        assert abs(error) < 0.02 * abs(shift), name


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

    # pairs that set G and offset share their centroid
    for a, b in (("MFP", "MFN"), ("MS1P", "MS1N"), ("MTA", "MTB"), ("MP1P", "MP1N"),
                 ("MP2P", "MP2N"), ("MB0", "MB1"), ("OPP.MIN", "OPP.MIP"), ("OPN.MIN", "OPN.MIP"),
                 ("MDA", "MDB"), ("MQ3A", "MQ4A"), ("MQ3B", "MQ4B")):
        assert float(rows[a]["x_um"]) == pytest.approx(float(rows[b]["x_um"]), abs=1e-3)
        assert float(rows[a]["y_um"]) == pytest.approx(float(rows[b]["y_um"]), abs=1e-3)