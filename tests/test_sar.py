# -------------------------------------------------------------------
# test_sar.py  cases of the SAR bench and its reset test
# -------------------------------------------------------------------
import shutil
import subprocess
import sys

import numpy as np
import pytest

from gmcmeas import MeasureError
from gmcmeas.sar import Timing, check_run, codes, nearest_code, rtl_timing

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
TIMING = Timing(n_start=8, half=5)

# pol, smp, pre and dec in the eleven cycles of one bit trial at HALF = 5
TRIAL = {"pol": "11111000000", "smp": "00001000011", "pre": "10000100000", "dec": "00000000001"}


def bits_of(code_wave):
    return [1.8 * ((code_wave >> k) & 1) for k in range(6)]


def edge_time(release, k):
    """The k-th rising clock edge after a release (clock edges at 50 ns + n*T_CLK)."""
    return 50e-9 + T_CLK * np.ceil((release - 50e-9) / T_CLK) + (k - 1) * T_CLK


def transient(searches, t_end, holds=(), dt=1e-9):
    """Waveforms of a run: rst_n rises at the first release; each search is (release, cycles to
    done or None, final code); holds are (start, stop) windows of ovr_en. pol, smp, pre and dec
    follow N_START = 8 and HALF = 5, each change 1 ns after its clock edge."""
    t = np.arange(0.0, t_end, dt)
    clk = np.where((t >= 50e-9) & ((t - 50e-9) % T_CLK < T_CLK / 2), 1.8, 0.0)
    rst_n = np.where(t >= searches[0][0], 1.8, 0.0)
    ovr_en = np.zeros_like(t)
    done = np.zeros_like(t)
    code = np.full(t.shape, 32)
    controls = {"pol": np.full_like(t, 1.8), "smp": np.zeros_like(t), "pre": np.zeros_like(t),
                "dec": np.zeros_like(t)}
    for start, stop in holds:
        ovr_en[(t >= start) & (t < stop)] = 1.8
    for k, (release, cycles, final) in enumerate(searches):
        end = searches[k + 1][0] if k + 1 < len(searches) else t_end
        held = [s for s, _ in holds if release < s < end]
        end = held[0] if held else end
        for n in range(6):
            edge = edge_time(release, 8 + 11 * n)
            for name, pattern in TRIAL.items():
                for c, level in enumerate(pattern):
                    window = (t >= edge + c * T_CLK + 1e-9) & (t < edge + (c + 1) * T_CLK + 1e-9)
                    controls[name][window & (t < end)] = 1.8 * int(level)
        if cycles is None:
            continue
        after = (t >= edge_time(release, cycles) + 1e-9) & (t < end)
        done[after] = 1.8
        code[after] = final
    return t, clk, rst_n, ovr_en, done, controls["pol"], controls["smp"], controls["pre"], \
        controls["dec"], bits_of(code)


def judge(waves, expected, timing=TIMING):
    return check_run(*waves, expected, LEVEL, timing)


def test_search_passes():
    check = judge(transient([(0.32e-6, 74, 37)], 9e-6), 37)
    assert (check.searches, check.failures, check.cycles) == (1, [], [74])


@pytest.mark.parametrize("found", [36, 38])
def test_search_one_code_off_fails(found):
    check = judge(transient([(0.32e-6, 74, found)], 9e-6), 37)
    assert check.searches == 1 and len(check.failures) == 1
    assert f"code {found}" in check.failures[0]


@pytest.mark.parametrize("cycles, failures", [(73, 1), (74, 0), (75, 1)])
def test_done_exactly_at_n_start_plus_six_trials(cycles, failures):
    check = judge(transient([(0.32e-6, cycles, 37)], 9e-6), 37)
    assert check.cycles == [cycles] and len(check.failures) == failures


def test_done_later_than_80_cycles_fails():
    # an RTL whose own parameters ask for 84 cycles still breaks the calibration's limit
    check = judge(transient([(0.32e-6, 84, 37)], 10e-6), 37, Timing(n_start=18, half=5))
    assert any("more than 80" in why for why in check.failures)


def test_done_never_rises_fails():
    check = judge(transient([(0.32e-6, None, 37)], 9e-6), 37)
    assert check.searches == 0 and len(check.failures) == 1


def test_run_ends_before_done_is_due():
    with pytest.raises(MeasureError):
        judge(transient([(0.32e-6, None, 37)], 6e-6), 37)


# a control forced to a level from t0 to t1; the search's edge k comes at 0.25 + 0.1*k us
@pytest.mark.parametrize("name, t0, t1, level", [
    ("pre", 1.051e-6, 1.151e-6, 0.0),     # pre missing at the start of bit 5
    ("pre", 1.151e-6, 1.251e-6, 1.8),     # pre two cycles long
    ("smp", 1.451e-6, 1.551e-6, 0.0),     # smp missing at the end of bit 5's + half
    ("pol", 1.451e-6, 1.551e-6, 0.0),     # pol low one cycle early
    ("smp", 2.051e-6, 2.151e-6, 0.0),     # smp missing in bit 5's decision cycle
    ("dec", 2.051e-6, 2.151e-6, 0.0),     # dec missing in bit 5's decision cycle
    ("dec", 1.951e-6, 2.051e-6, 1.8),     # dec one cycle early, in the last cycle of the - half
    ("pre", 2.151e-6, 2.251e-6, 0.0),     # pre missing at the start of bit 4, after the decision
    ("pre", 8.051e-6, 8.151e-6, 1.8),     # pre after done
    ("dec", 8.051e-6, 8.151e-6, 1.8),     # dec after done
])
def test_control_pattern_damaged_fails(name, t0, t1, level):
    waves = list(transient([(0.32e-6, 74, 37)], 9e-6))
    index = {"pol": 5, "smp": 6, "pre": 7, "dec": 8}[name]
    t = waves[0]
    waves[index][(t > t0) & (t < t1)] = level
    check = judge(tuple(waves), 37)
    assert len(check.failures) == 1 and check.failures[0].startswith(f"{name} wrong in 1 cycles")


def test_control_pattern_of_other_parameters_fails():
    # the waveforms follow HALF = 5; an RTL with HALF = 4 expects other cycles
    check = judge(transient([(0.32e-6, 74, 37)], 9e-6), 37, Timing(n_start=8, half=4))
    assert {why.split()[0] for why in check.failures} >= {"pol", "smp", "pre", "dec"}


def override_run():
    """A search to code 44, ovr_en high from 16 to 18 us, and the search again."""
    return transient([(0.32e-6, 74, 44), (18e-6, 74, 44)], 26e-6, holds=[(16e-6, 18e-6)])


def test_override_after_done_passes():
    check = judge(override_run(), 44)
    assert (check.searches, check.failures, check.cycles) == (2, [], [74, 74])


def test_override_in_a_search_passes():
    waves = transient([(0.32e-6, None, 44), (5.5e-6, 74, 44)], 14e-6, holds=[(5e-6, 5.5e-6)])
    check = judge(waves, 44)
    assert (check.searches, check.failures, check.cycles) == (1, [], [74])


# done, a control or a code bit forced high from t0 to t1, and the failure it must give
@pytest.mark.parametrize("name, t0, t1, why", [
    ("done", 16.5e-6, 17e-6, "done high while the SAR was held"),
    ("pre", 16.5e-6, 17e-6, "pre high while the SAR was held"),
    ("smp", 16.5e-6, 17e-6, "smp high while the SAR was held"),
    ("dec", 16.5e-6, 17e-6, "dec high while the SAR was held"),
    (0, 16.5e-6, 17e-6, "code 32, 33 while"),
    # a search that ovr_en does not restart: the held code is a later trial, not the MSB's
    (3, 15e-6, 18.5e-6, "code 40 while"),
])
def test_override_damaged_fails(name, t0, t1, why):
    waves = list(override_run())
    t = waves[0]
    index = {"done": 4, "pre": 7, "smp": 6, "dec": 8}.get(name)
    target = waves[index] if index else waves[9][name]
    target[(t > t0) & (t < t1)] = 1.8
    check = judge(tuple(waves), 44)
    assert len(check.failures) == 1 and why in check.failures[0]


def test_pol_low_while_held_fails():
    waves = list(override_run())
    t = waves[0]
    waves[5][(t > 16.5e-6) & (t < 17e-6)] = 0.0
    check = judge(tuple(waves), 44)
    assert check.failures == ["pol low while the SAR was held (1.6e-05 to 1.8e-05 s)"]


def test_done_glitch_fails():
    waves = transient([(0.32e-6, 74, 37)], 9e-6)
    t, done = waves[0], waves[4]
    done[(t > 8e-6) & (t < 8.1e-6)] = 0.0
    check = judge(waves, 37)
    assert len(check.failures) == 1 and "fell" in check.failures[0]


def test_garbled_transient():
    t, clk, rst_n, ovr_en, done, pol, smp, pre, dec, bits = transient([(0.32e-6, 74, 37)], 9e-6)
    with pytest.raises(MeasureError):
        check_run(t, clk[:-1], rst_n, ovr_en, done, pol, smp, pre, dec, bits, 37, LEVEL, TIMING)
    with pytest.raises(MeasureError):
        check_run(t, clk, rst_n, ovr_en, done, pol, smp, pre[:-1], dec, bits, 37, LEVEL, TIMING)
    with pytest.raises(MeasureError):
        check_run(t, clk, rst_n, ovr_en, done, pol, smp, pre, dec[:-1], bits, 37, LEVEL, TIMING)
    with pytest.raises(MeasureError):
        check_run(t, clk, rst_n, ovr_en, done, pol, smp, pre, dec, bits[:5], 37, LEVEL, TIMING)
    with pytest.raises(MeasureError):
        check_run(t, clk, np.zeros_like(t), ovr_en, done, pol, smp, pre, dec, bits, 37, LEVEL,
                  TIMING)
    with pytest.raises(MeasureError):
        check_run(t, clk, rst_n, ovr_en, done, pol, smp, pre, dec, bits, 64, LEVEL, TIMING)


def test_codes_lsb_first():
    assert list(codes(bits_of(np.array([0, 1, 32, 37, 63])), LEVEL)) == [0, 1, 32, 37, 63]


# the RTL's timing

def test_rtl_timing_of_the_sar():
    timing = rtl_timing(ROOT / "rtl/sar.sv")
    assert (timing.n_start, timing.half, timing.trial, timing.done_cycles) == (8, 5, 11, 74)


@pytest.mark.parametrize("old, new", [("HALF    = 5", "HALF    = HALF_DEFAULT"),
                                      ("N_START = 8", "N_START = 0"),
                                      ("parameter int HALF", "localparam int HALF")])
def test_rtl_timing_unreadable_fails(tmp_path, old, new):
    text = (ROOT / "rtl/sar.sv").read_text()
    assert old in text
    (tmp_path / "sar.sv").write_text(text.replace(old, new))
    with pytest.raises(MeasureError):
        rtl_timing(tmp_path / "sar.sv")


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


@pytest.mark.parametrize("done_cycles", [74, 100])
def test_case_lines_leave_room_for_done(done_cycles):
    lines = bench.case_lines(37.3, 35, 38, None, None, done_cycles)
    params = dict(kv.split("=") for line in lines.splitlines() for kv in line.split()[1:])
    assert float(params["t_rst0"]) == pytest.approx(bench.T_REL + 35 * T_CLK)
    assert float(params["t_stop"]) >= float(params["t_rst1"]) + max(done_cycles, 80) * T_CLK
    assert float(params["t_ovr0"]) > float(params["t_stop"])


def cycle_after_release(x):
    """The trial cycle that a bench event x cycles after the release falls in: (bit, cycle), or
    None after done (clock edges at 50 ns + n*T_CLK, as in benches/sar.sp)."""
    t = bench.T_REL + x * bench.T_CLK
    edge = int(np.floor((t - 50e-9) / T_CLK)) - int(np.floor((bench.T_REL - 50e-9) / T_CLK))
    timing = rtl_timing(ROOT / "rtl/sar.sv")
    if edge >= timing.done_cycles:
        return None
    k = edge - timing.n_start
    return 5 - k // timing.trial, k % timing.trial


def test_events_fall_in_their_cycles():
    events = {name: (rst0, ovr0) for name, _, rst0, _, ovr0, _ in bench.EVENTS}
    assert cycle_after_release(events["reset_in_bit3"][0]) == (3, TIMING.half)
    assert cycle_after_release(events["reset_after_done"][0]) is None
    bit, cycle = cycle_after_release(events["ovr_in_bit1"][1])
    assert bit == 1 and cycle < TIMING.half
    assert cycle_after_release(events["ovr_after_done"][1]) is None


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


@pytest.mark.parametrize("output", ["pre", "dec"])
def test_reset_test_catches_an_unknown_output(tmp_path, output):
    text = (ROOT / "rtl/sar.sv").read_text()
    unknown = text.replace(f"assign {output:<9s}= search &", f"assign {output:<9s}= 1'bz | search &")
    assert unknown != text
    (tmp_path / "sar.sv").write_text(unknown)
    r = icarus(tmp_path, tmp_path / "sar.sv")
    assert r.returncode != 0
    assert "unknown output" in r.stdout


def test_reset_test_catches_a_synchronous_reset(tmp_path):
    text = (ROOT / "rtl/sar.sv").read_text()
    sync = text.replace("always_ff @(posedge clk or negedge arst_n)", "always_ff @(posedge clk)")
    assert sync != text
    (tmp_path / "sar.sv").write_text(sync)
    r = icarus(tmp_path, tmp_path / "sar.sv")
    assert r.returncode != 0
    assert "unknown output" in r.stdout
