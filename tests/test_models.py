# -------------------------------------------------------------------
# test_models.py  known answers of the Verilog-A models
# -------------------------------------------------------------------
import math
import shutil
import subprocess

import pytest

from conftest import ROOT


@pytest.fixture
def osdi_root(tmp_path):
    """A project root holding only the models, compiled here; a missing OpenVAF fails."""
    exe = shutil.which("openvaf")
    assert exe, "openvaf is not on PATH"
    (tmp_path / "build").mkdir()
    for name in ("gmc_cell", "gmc_master"):
        r = subprocess.run([exe, str(ROOT / "models" / f"{name}.va"), "-o",
                            str(tmp_path / "build" / f"{name}.osdi")],
                           capture_output=True, text=True, timeout=120)
        assert r.returncode == 0, r.stdout + r.stderr
    return tmp_path


def run_deck(root, deck):
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"
    (root / "deck.sp").write_text(deck)
    r = subprocess.run([exe, "-b", "deck.sp"], cwd=root, capture_output=True, text=True,
                       timeout=120, env={"ROOT": str(root), "PATH": "/usr/bin:/usr/local/bin"})
    assert r.returncode == 0, r.stdout + r.stderr
    values = {}
    for line in r.stdout.splitlines():
        if "=" in line and len(line.split("=")) == 2:
            name, value = (s.strip() for s in line.split("="))
            try:
                values[name] = float(value)
            except ValueError:
                pass
    return values


CODE_SOURCES = "\n".join(
    f"Vc{k} c{k} 0 {{1.8*(floor(code/{2**k}) - 2*floor(code/{2**(k+1)}))}}" for k in range(6))

DIFFERENTIAL_SOURCE = """Vd vd 0 dc 0 ac 1
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Vcm cm 0 0.9"""


def test_master_decides_at_the_balance(osdi_root):
    # 4*i_g*r1*f_clk*c_sc/i_lsb = 60, so G_rep*R_sc = (42 + code)/60 and the balance is code 18
    deck = f"""master
.include {ROOT}/models/master_model.sp
.param code = 17
Vdd vdd 0 1.8
{CODE_SOURCES}
XM vdd 0 c0 c1 c2 c3 c4 c5 cmp master_model f_clk=10e6 c_sc=6e-12 i_lsb=1e-6 i_g=10e-6 r1=25e3
.control
op
echo "cmp17 = $&v(cmp)"
alterparam code = 19
reset
op
echo "cmp19 = $&v(cmp)"
.endc
.end
"""
    v = run_deck(osdi_root, deck)
    assert v["cmp17"] < 0.05
    assert v["cmp19"] > 1.75


def test_cell_g_and_excess_phase(osdi_root):
    # Itune = (42.5 + 18)*1 uA, G = Itune/(10 uA*25 kohm) = 242 uS; a pole at 10 MHz (tau_x1, with
    # i_ref = Itune) gives 5.71 deg at 1 MHz
    deck = f"""cell
.include {ROOT}/models/filter_model.sp
.param code = 18
.model cellva gmc_cell i_lsb=1e-6 i_g=10e-6 r1=25e3 tau_x0=0 tau_x1=15.915e-9 i_ref=60.5e-6 g_o0=0 c_o=0
+ c_in=0 g_sns=0 c_sns=0
Vdd vdd 0 1.8
Vref vref 0 0.9
{CODE_SOURCES}
{DIFFERENTIAL_SOURCE}
V1p o1p 0 0.9
V1n o1n 0 0.9
V2p o2p 0 0.9
V2n o2n 0 0.9
N1 vdd 0 vref sp sn o1p o1n o2p o2n vref vref c0 c1 c2 c3 c4 c5 cellva
.control
ac lin 1 1e6 1e6
let gd = (i(v1p) - i(v1n))/2
let g_us = real(gd)*(1 + (1e6/10e6)^2)*1e6
let ph_deg = -cph(gd)*180/pi
let g2 = (i(v2p) - i(v2n))/2
let g2_us = mag(g2)*sqrt(1 + (1e6/10e6)^2)*1e6
echo "g_us = $&g_us"
echo "g2_us = $&g2_us"
echo "ph_deg = $&ph_deg"
.endc
.end
"""
    v = run_deck(osdi_root, deck)
    assert v["g_us"] == pytest.approx(242.0, rel=1e-3)
    assert v["g2_us"] == pytest.approx(242.0, rel=1e-3)
    assert v["ph_deg"] == pytest.approx(math.degrees(math.atan(0.1)), abs=0.01)


def test_filter_model_is_butterworth(osdi_root):
    # G = 2*pi*1 MHz*C_d1 from Itune = 42.5*i_lsb and i_g*r1 = 1 V; the cells' pins (node_cap
    # bench at tt) and the 1 pF load complete the ladder's MIM to C_d1 = 7.877 pF, C_d2 = 2 C_d1
    # and C_d3 = C_d1: f3db = 1.000 MHz, DC gain 1
    i_lsb = 2 * math.pi * 1e6 * 7.877e-12 / 42.5
    deck = f"""filter
.include {ROOT}/models/filter_model.sp
.param code = 0
Vdd vdd 0 1.8
Vref vref 0 0.9
{CODE_SOURCES}
{DIFFERENTIAL_SOURCE}
Rsp sp inp 2k
Rsn sn inn 2k
Clp outp 0 2p
Cln outn 0 2p
XF vdd 0 vref inp inn outp outn c0 c1 c2 c3 c4 c5 filter_model i_lsb={i_lsb} i_g=10e-6
+ r1=100e3 tau_x0=0 g_o0=0 c_o=19.52e-15 c_in=40.86e-15 g_sns=0 c_sns=0.6885e-12 r_scale=1e-9
.control
ac dec 100 10k 10Meg
let h = v(outp) - v(outn)
meas ac g10k find vdb(h) at=10k
let lim = g10k - 3.01
meas ac f3 when vdb(h)=lim
echo "f3db = $&f3"
echo "gain = $&g10k"
.endc
.end
"""
    v = run_deck(osdi_root, deck)
    assert v["f3db"] == pytest.approx(1.0e6, rel=2e-3)
    assert v["gain"] == pytest.approx(0.0, abs=0.01)
