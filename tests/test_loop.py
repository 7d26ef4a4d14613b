# -------------------------------------------------------------------
# test_loop.py  cases of the double-injection loop gain
# -------------------------------------------------------------------
import math
import shutil

import numpy as np
import pytest

from gmcmeas import MeasureError, RawFileError, read_raw
from gmcmeas.loop import (NetlistError, flatten, injection, least, loop_gain, open_cell,
                          open_instances, phase_margin, read_subckts)
from gmcmeas.vi_loop import loop_of

from conftest import ROOT

F = np.logspace(4, 10, 601)


def two_pole(f, gain, p1, p2):
    s = 2j * np.pi * f
    return gain / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def two_pole_margin(gain, p1, p2):
    """Unity-gain frequency and margin of gain/((1 + s/p1)(1 + s/p2)), solved in closed form."""
    # |T|^2 = 1: (1 + x/p1^2)(1 + x/p2^2) = gain^2 with x = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fu, 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))


# ---------------------------------------------------------------------------------------------
# phase margin


def test_margin_of_two_pole_loop():
    fu, pm = two_pole_margin(1000, 100e3, 100e6)
    f_unity, margin = phase_margin(F, two_pole(F, 1000, 100e3, 100e6))
    assert f_unity == pytest.approx(fu, rel=2e-3)
    assert margin == pytest.approx(pm, abs=0.1)
    assert 40 < pm < 60


def test_margin_tells_a_factor_of_two():
    _, pm1 = phase_margin(F, two_pole(F, 1000, 100e3, 150e6))
    _, pm2 = phase_margin(F, two_pole(F, 2000, 100e3, 150e6))
    assert pm1 - pm2 > 8


def test_margin_rejects_positive_feedback():
    with pytest.raises(MeasureError, match="positive feedback"):
        phase_margin(F, -two_pole(F, 1000, 100e3, 150e6))


@pytest.mark.parametrize("t, why", [
    (two_pole(F, 0.5, 100e3, 150e6), "no loop gain"),
    (two_pole(F, 1e9, 1e10, 2e10), "stays above 1"),
    (np.where(F > 1e6, np.nan, two_pole(F, 1000, 100e3, 150e6)), "not a number"),
])
def test_margin_rejects_garbled_loop(t, why):
    with pytest.raises(MeasureError, match=why):
        phase_margin(F, t)


def test_margin_rejects_mismatched_vectors():
    with pytest.raises(MeasureError):
        phase_margin(F[:-1], two_pole(F, 1000, 100e3, 150e6))
    with pytest.raises(MeasureError):
        phase_margin(F[::-1], two_pole(F[::-1], 1000, 100e3, 150e6))


def test_least_in_both_orders():
    assert least({"cm_d": 41.4, "dm_d": 54.1}) == ("cm_d", 41.4)
    assert least({"dm_d": 54.1, "cm_d": 41.4}) == ("cm_d", 41.4)
    with pytest.raises(MeasureError):
        least({})


def test_loop_gain_from_both_injections():
    # a driver -T0*v_b behind Z_A into a load Z_B: T_v = T0 + Z_A/Z_B, T_i = (1 + T0)*Z_B/Z_A
    t0 = two_pole(F, 1000, 100e3, 150e6)
    z_a, z_b = 2e3, 1 / (1e-4 + 2j * np.pi * F * 1e-12)
    t = loop_gain(t0 + z_a / z_b, (1 + t0) * z_b / z_a)
    assert np.allclose(t, t0 * z_b / (z_a + z_b), rtol=1e-9)


# ---------------------------------------------------------------------------------------------
# the method in ngspice, on a loop whose gain is known

GM1, R1, P1 = 1e-3, 100e3, 100e3      # first stage: gain 100, pole 100 kHz
GM2, R2, P2 = 1e-3, 10e3, 150e6       # second stage: gain 10, pole 150 MHz
R_A, R_B, C_B = 2e3, 10e3, 1e-12      # driver's output resistance, load at the break


def test_known_loop_through_ngspice(ngspice):
    """A two-stage driver -T0(s)*v(b) behind R_A, broken at b, whose load is R_B || C_B. Neither
    injection alone gives T; together they must give T0*Z_B/(R_A + Z_B)."""
    deck = "\n".join([
        "known loop",
        f"G1 x1 0 b 0 {GM1}", f"R1 x1 0 {R1}", f"C1 x1 0 {1 / (2 * math.pi * P1 * R1)}",
        f"G2 x2 0 x1 0 {GM2}", f"R2 x2 0 {R2}", f"C2 x2 0 {1 / (2 * math.pi * P2 * R2)}",
        "Edrv ad 0 x2 0 -1", f"RA ad a {R_A}", f"RB b 0 {R_B}", f"CB b 0 {C_B}",
        *injection("a", "b", "ctl_v", "ctl_i", "inj"),
        "Vv ctl_v 0 0 ac 0", "Vi ctl_i 0 0 ac 0",
        ".control", "set filetype=binary",
        "alter vv acmag=1", "ac dec 20 1e4 1e10", "write v.raw v(a) v(b)",
        "alter vv acmag=0", "alter vi acmag=1", "ac dec 20 1e4 1e10",
        "write i.raw i(vinj) v(ctl_i)", ".endc", ".end", ""])
    folder = ngspice(deck)
    v, i = read_raw(folder / "v.raw")[0], read_raw(folder / "i.raw")[0]
    f = v["frequency"].real
    t_v = -v["v(a)"] / v["v(b)"]
    i_b = i[i.names[1]]
    t = loop_gain(t_v, (i["v(ctl_i)"] - i_b) / i_b)

    s = 2j * np.pi * f
    z_b = R_B / (1 + s * R_B * C_B)
    t_known = GM1 * R1 * GM2 * R2 / ((1 + s / (2 * math.pi * P1)) * (1 + s / (2 * math.pi * P2)))
    t_known = t_known * z_b / (R_A + z_b)
    f_unity, pm = phase_margin(f, t)
    f_known, pm_known = phase_margin(f, t_known)
    assert f_unity == pytest.approx(f_known, rel=1e-3)
    assert pm == pytest.approx(pm_known, abs=0.1)
    assert 30 < pm_known < 80
    # the voltage injection alone reads this loop wrong by more than ten degrees
    assert abs(phase_margin(f, t_v)[1] - pm_known) > 10


# ---------------------------------------------------------------------------------------------
# the break in a netlist

CELL = """* two levels, as a schematic has them
.subckt amp vdd vss inp inm out
XMIN xa inm tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
XMIP x inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
XCC out x sky130_fd_pr__cap_mim_m3_1 w=12 l=12
CW x vss 5f
.ends amp
.subckt cell vdd vss inp inn
XOPP vdd vss inp sp gp amp
XOPN vdd vss inn sn gn amp
XM1P vdd gp sp vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6
XM1N vdd gn sn vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.6
XR1 sp sn vss sky130_fd_pr__res_high_po w=1.41
+ l=81.09
.ends cell
.subckt top vdd vss a b
XD vdd vss a b cell
XA vdd vss b a cell
.ends top
"""


def test_flatten_names_nets_as_extraction():
    flat = {t[0]: t[1:] for t in flatten(read_subckts(CELL), "cell")}
    assert flat["xxopp_xmin"][:4] == ["xopp_xa", "sp", "xopp_tail", "vss"]
    assert flat["cxopn_cw"] == ["xopn_x", "vss", "5f"]
    assert flat["xxr1"] == ["sp", "sn", "vss", "sky130_fd_pr__res_high_po", "w=1.41", "l=81.09"]


def test_open_cell_breaks_inverting_gates_only():
    opened = read_subckts(open_cell(read_subckts(CELL), "cell"))
    pins, body = opened["cell_open"].pins, opened["cell_open"].body
    assert pins == ["vdd", "vss", "inp", "inn", "inj_vp", "inj_vn", "inj_ip", "inj_in"]
    devices = {t[0]: t for t in body}
    assert devices["xxopp_xmin"][2] == "sp_gate"
    assert devices["xxopn_xmin"][2] == "sn_gate"
    assert devices["xxopp_xmip"][2] == "inp"
    assert devices["xxm1p"][3] == "sp"          # M1's source stays on the driver side
    assert devices["einj_sp"][1:5] == ["sp_gate_z", "sp", "inj_vp", "0"]
    assert devices["vinj_sn"][1:3] == ["sn_gate_z", "sn_gate"]


def test_open_cell_needs_a_gate_on_the_net():
    with pytest.raises(NetlistError, match="no MOS gate on xopp_tail"):
        open_cell(read_subckts(CELL), "cell", nets=("xopp_tail", "sn"))
    with pytest.raises(NetlistError, match="no cell2"):
        open_cell(read_subckts(CELL), "cell2")


def test_open_instances_adds_pins_in_order():
    top = read_subckts(open_instances(read_subckts(CELL), "top", "cell", ("xd",)))["top_open"]
    pins, body = top.pins, top.body
    assert pins == ["vdd", "vss", "a", "b", "xd_vp", "xd_vn", "xd_ip", "xd_in"]
    assert body[0][-5:] == ["xd_vp", "xd_vn", "xd_ip", "xd_in", "cell_open"]
    assert body[1][-1] == "cell"
    with pytest.raises(NetlistError, match="no instance xc"):
        open_instances(read_subckts(CELL), "top", "cell", ("xd", "xc"))


@pytest.mark.parametrize("text, why", [
    (".subckt a x y\nR1 x y 1k\n", "no .ends"),
    (".subckt a x y w=1\nR1 x y 1k\n.ends\n", "parameters"),
    (".subckt a x y\nB1 x y v=1\n.ends\n", "not handled"),
])
def test_netlist_refused(text, why):
    with pytest.raises(NetlistError, match=why):
        flatten(read_subckts(text), "a")


def test_the_project_cells_open():
    """gm_cell and gm_rep from their schematics, as the planted fault runs them."""
    files = ["cells/gm_cell.sp", "cells/gm_rep.sp", "cells/gm_body.sp", "cells/gm_wires.sp",
             "cells/vi_opamp.sp", "cells/cmfb_amp.sp"]
    cells = read_subckts("\n".join((ROOT / f).read_text() for f in files))
    for cell in ("gm_cell", "gm_rep"):
        body = read_subckts(open_cell(cells, cell))[f"{cell}_open"].body
        gates = [t[0] for t in body if t[0][0] == "x" and t[2] in ("sp_gate", "sn_gate")]
        assert sorted(gates) == ["xxbody_xopn_xmin", "xxbody_xopp_xmin"]


def test_loop_of_garbled_run(tmp_path):
    shutil.copy(ROOT / "tests/cases/garbled_values.raw", tmp_path / "loop_c0_dm_v.raw")
    shutil.copy(ROOT / "tests/cases/garbled_values.raw", tmp_path / "loop_c0_dm_i.raw")
    with pytest.raises(RawFileError):
        loop_of(tmp_path, 0, "dm", "xl.xlad.xd")
    with pytest.raises(RawFileError):
        loop_of(tmp_path, 63, "dm", "xl.xlad.xd")
