# -------------------------------------------------------------------
# test_sar.py  cases of the SAR bench and its reset test
# -------------------------------------------------------------------
import shutil
import subprocess
import sys

import numpy as np
import pytest

from gmcmeas import MeasureError
from gmcmeas.sar import check_run, codes, nearest_code

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import sar as bench  # noqa: E402

# the master model's typical parameters
TYPICAL = dict(f_clk=10e6, c_sc=1.257e-12, i_lsb=0.2857e-6, i_g=20e-6, r1=19.9e3)
U = TYPICAL["i_lsb"] / (TYPICAL["i_g"] * TYPICAL["r1"])     # filter G per LSB


def c_sc_at(x):
    """C_sc whose balance puts the filter G at code x: 4*f_clk*c_sc = (42.5 + x)*U."""
    return (42.5 + x) * U / (4 * TYPICAL["f_clk"])


# expected code

def test_nearest_code_typical():
    # 4*f_clk*c_sc/U - 42.5 = 27.54
    assert nearest_code(**TYPICAL) == 28


@pytest.mark.parametrize("x, code", [(31.4, 31), (31.6, 32), (0.4, 0), (0.6, 1), (62.4, 62),
                                     (62.6, 63), (-3.0, 0), (70.0, 63)])
def test_nearest_code_both_sides_of_a_boundary(x, code):
    assert nearest_code(**dict(TYPICAL, c_sc=c_sc_at(x))) == code


@pytest.mark.parametrize("i_k, code", [(1e-3, 29), (-1e-3, 26), (1.0, 28)])
def test_nearest_code_with_compression(i_k, code):
    # Itune at the balance is 20.01 uA, so 2% compression asks for 20.42 uA (code 28.97) and 2%
    # expansion for 19.62 uA (code 26.17)
    assert nearest_code(**TYPICAL, i_k=i_k) == code


def test_nearest_code_moves_with_f_clk():
    # twice the clock halves R_sc: the same G target needs half the capacitor
    assert nearest_code(**dict(TYPICAL, f_clk=20e6, c_sc=c_sc_at(20.3) / 2)) == 20


@pytest.mark.parametrize("name, value", [("c_sc", 0.0), ("c_sc", -1.257e-12), ("r1", float("nan")),
                                         ("i_lsb", None), ("f_clk", "10e6"), ("i_k", 0.0),
                                         ("i_k", float("nan"))])
def test_nearest_code_garbled_parameter(name, value):
    with pytest.raises(MeasureError):
        nearest_code(**dict(TYPICAL, **{name: value}))


# one transient

T_CLK = 100e-9
LEVEL = 0.9


def bits_of(code_wave):
    return [1.8 * ((code_wave >> k) & 1) for k in range(6)]


def transient(searches, t_end, holds=(), dt=1e-9):
    """Waveforms of a run: rst_n rises at the first release; each search is (release, cycles to
    done or None, final code); holds are (start, stop) windows of ovr_en."""
    t = np.arange(0.0, t_end, dt)
    clk = np.where((t >= 50e-9) & ((t - 50e-9) % T_CLK < T_CLK / 2), 1.8, 0.0)
    rst_n = np.where(t >= searches[0][0], 1.8, 0.0)
    ovr_en = np.zeros_like(t)
    done = np.zeros_like(t)
    code = np.full(t.shape, 32)
    for start, stop in holds:
        ovr_en[(t >= start) & (t < stop)] = 1.8
    for k, (release, cycles, final) in enumerate(searches):
        end = searches[k + 1][0] if k + 1 < len(searches) else t_end
        held = [s for s, _ in holds if release < s < end]
        end = held[0] if held else end
        if cycles is None:
            continue
        edge = 50e-9 + T_CLK * np.ceil((release - 50e-9) / T_CLK) + (cycles - 1) * T_CLK
        after = (t >= edge + 1e-9) & (t < end)
        done[after] = 1.8
        code[after] = final
    return t, clk, rst_n, ovr_en, done, bits_of(code)


def judge(waves, expected):
    t, clk, rst_n, ovr_en, done, bits = waves
    return check_run(t, clk, rst_n, ovr_en, done, bits, expected, LEVEL)


def test_search_passes():
    check = judge(transient([(0.32e-6, 140, 37)], 21e-6), 37)
    assert (check.searches, check.failures, check.cycles) == (1, [], [140])


@pytest.mark.parametrize("found", [36, 38])
def test_search_one_code_off_fails(found):
    check = judge(transient([(0.32e-6, 140, found)], 21e-6), 37)
    assert check.searches == 1 and len(check.failures) == 1
    assert f"code {found}" in check.failures[0]


@pytest.mark.parametrize("cycles, failures", [(200, 0), (201, 1)])
def test_done_within_200_cycles(cycles, failures):
    check = judge(transient([(0.32e-6, cycles, 37)], 21e-6), 37)
    assert check.cycles == [cycles] and len(check.failures) == failures


def test_done_never_rises_fails():
    check = judge(transient([(0.32e-6, None, 37)], 21e-6), 37)
    assert check.searches == 0 and len(check.failures) == 1


def test_run_ends_before_done_is_due():
    with pytest.raises(MeasureError):
        judge(transient([(0.32e-6, None, 37)], 15e-6), 37)


def override_run():
    """A search to code 44, ovr_en high from 16 to 18 us, and the search again."""
    return transient([(0.32e-6, 140, 44), (18e-6, 140, 44)], 40e-6, holds=[(16e-6, 18e-6)])


def test_override_after_done_passes():
    check = judge(override_run(), 44)
    assert (check.searches, check.failures, check.cycles) == (2, [], [140, 140])


# done (bit None) or a code bit forced high from t0 to t1, and the failure it must give
@pytest.mark.parametrize("bit, t0, t1, why", [
    (None, 16.5e-6, 17e-6, "done high while the SAR was held"),
    (0, 16.5e-6, 17e-6, "code 32, 33 while"),
    # a search that ovr_en does not restart: the held code is a later trial, not the MSB's
    (3, 15e-6, 18.5e-6, "code 40 while"),
])
def test_override_damaged_fails(bit, t0, t1, why):
    t, clk, rst_n, ovr_en, done, bits = override_run()
    target = done if bit is None else bits[bit]
    target[(t > t0) & (t < t1)] = 1.8
    check = judge((t, clk, rst_n, ovr_en, done, bits), 44)
    assert len(check.failures) == 1 and why in check.failures[0]


def test_done_glitch_fails():
    t, clk, rst_n, ovr_en, done, bits = transient([(0.32e-6, 140, 37)], 21e-6)
    done[(t > 16e-6) & (t < 16.1e-6)] = 0.0
    check = judge((t, clk, rst_n, ovr_en, done, bits), 37)
    assert len(check.failures) == 1 and "fell" in check.failures[0]


def test_garbled_transient():
    t, clk, rst_n, ovr_en, done, bits = transient([(0.32e-6, 140, 37)], 21e-6)
    with pytest.raises(MeasureError):
        check_run(t, clk[:-1], rst_n, ovr_en, done, bits, 37, LEVEL)
    with pytest.raises(MeasureError):
        check_run(t, clk, rst_n, ovr_en, done, bits[:5], 37, LEVEL)
    with pytest.raises(MeasureError):
        check_run(t, clk, np.zeros_like(t), ovr_en, done, bits, 37, LEVEL)
    with pytest.raises(MeasureError):
        check_run(t, clk, rst_n, ovr_en, done, bits, 64, LEVEL)


def test_codes_lsb_first():
    assert list(codes(bits_of(np.array([0, 1, 32, 37, 63])), LEVEL)) == [0, 1, 32, 37, 63]


# the bench's cases

def test_cases_cover_the_boundaries_from_both_sides():
    expected = [nearest_code(bench.F_CLK, bench.c_sc_for(case[1]), bench.I_LSB, bench.I_G,
                             bench.R1, bench.I_K) for case in bench.cases()]
    for boundary in [1, 2, 4, *range(8, 64, 8), 62, 63]:
        assert boundary - 1 in expected and boundary in expected, boundary


def test_case_targets_sit_off_the_boundaries():
    for _, x, *_ in bench.cases():
        code = nearest_code(bench.F_CLK, bench.c_sc_for(x), bench.I_LSB, bench.I_G, bench.R1,
                            bench.I_K)
        assert code == min(63, max(0, round(x)))
        assert abs(x - np.floor(x) - 0.5) > 0.199


def test_case_lines_leave_room_for_done():
    lines = bench.case_lines(37.3, 75, 78, None, None)
    params = dict(kv.split("=") for line in lines.splitlines() for kv in line.split()[1:])
    assert float(params["t_rst0"]) == pytest.approx(bench.T_REL + 75 * T_CLK)
    assert float(params["t_stop"]) >= float(params["t_rst1"]) + 200 * T_CLK
    assert float(params["t_ovr0"]) > float(params["t_stop"])


def test_bench_without_run_folder_fails(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "benches/sar.py"), str(tmp_path / "none")],
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0


# reset test in Icarus

def icarus(tmp_path, rtl):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is not on PATH"
    r = subprocess.run([iverilog, "-g2012", "-Wall", "-o", str(tmp_path / "tb.vvp"), str(rtl),
                        str(ROOT / "tests/sar_reset_tb.sv")], capture_output=True, text=True,
                       timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "warning" not in (r.stdout + r.stderr).lower(), r.stdout + r.stderr
    return subprocess.run([vvp, "-n", str(tmp_path / "tb.vvp")], capture_output=True, text=True,
                          timeout=120)


def test_sar_reset_in_icarus(tmp_path):
    r = icarus(tmp_path, ROOT / "rtl/sar.sv")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "unknowns = 0" in r.stdout and "sar reset test passed" in r.stdout


def test_reset_test_catches_a_synchronous_reset(tmp_path):
    text = (ROOT / "rtl/sar.sv").read_text()
    sync = text.replace("always_ff @(posedge clk or negedge arst_n)", "always_ff @(posedge clk)")
    assert sync != text
    (tmp_path / "sar.sv").write_text(sync)
    r = icarus(tmp_path, tmp_path / "sar.sv")
    assert r.returncode != 0
    assert "unknown output" in r.stdout
