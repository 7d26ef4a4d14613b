# -------------------------------------------------------------------
# test_measure.py  cases of the measurement package
# -------------------------------------------------------------------
import math
import subprocess
import sys

import numpy as np
import pytest
from scipy import signal

from gmcmeas import (MeasureError, RawFileError, f3db, hd3_dbc, input_referred_noise, read_raw,
                     window_mean, rising_edges, read_decisions, settle_time, wrong_decisions)
from gmcmeas.measure import code_miss

from conftest import ROOT

R, C = 10e3, 15.9155e-12          # fc = 1/(2 pi R C) = 1.000 MHz


def test_rc_analytic():
    f = np.logspace(3, 8, 301)
    _, h = signal.freqs([1.0], [R * C, 1.0], worN=2 * np.pi * f)
    assert f3db(f, h) == pytest.approx(1 / (2 * math.pi * R * C), rel=2e-3)


def test_rc_case_file():
    ac = read_raw(CASES / "rc_ac.raw")[0]
    fc = f3db(ac["frequency"].real, ac["v(out)"])
    assert fc == pytest.approx(1 / (2 * math.pi * 10e3 * 16e-12), rel=5e-3)


def test_rc_through_ngspice_raw(ngspice):
    d = ngspice(f"""rc low-pass
V1 in 0 dc 0 ac 1
R1 in out {R}
C1 out 0 {C}
.control
set filetype=binary
ac dec 50 1k 100Meg
write rc.raw v(out)
.endc
.end
""")
    ac = read_raw(d / "rc.raw")[0]
    assert ac.complex
    fc = f3db(ac["frequency"].real, ac["v(out)"])
    assert fc == pytest.approx(1 / (2 * math.pi * R * C), rel=2e-3)


def test_rc_never_falls():
    f = np.logspace(3, 5, 50)
    with pytest.raises(MeasureError):
        f3db(f, np.ones_like(f))


def test_tone_pair():
    f0, a1, a3 = 200e3, 0.1, 0.1 * 10 ** (-42 / 20)
    rng = np.random.default_rng(20261220)          # uneven steps, as a transient writes them
    t = np.cumsum(rng.uniform(2e-9, 8e-9, 4000))
    v = 0.9 + a1 * np.sin(2 * np.pi * f0 * t) + a3 * np.sin(3 * 2 * np.pi * f0 * t + 0.3)
    assert hd3_dbc(t, v, f0, 1e-6, 2) == pytest.approx(-42.0, abs=0.05)


def test_tone_pair_window_outside_run():
    t = np.linspace(0, 5e-6, 1000)
    with pytest.raises(MeasureError):
        hd3_dbc(t, np.sin(t), 200e3, 1e-6, 2)


def test_window_mean_and_edges():
    t = np.linspace(0, 1e-6, 1001)
    assert window_mean(t, 2 * t / 1e-6, 0, 1e-6) == pytest.approx(1.0)
    clk = np.where((t % 100e-9) < 50e-9, 0.0, 1.8)
    assert rising_edges(t, clk, 0.9, 0, 1e-6) == 10


CASES = ROOT / "tests/cases"


@pytest.mark.parametrize("damage", ["empty", "truncated", "garbled_header", "garbled_values",
                                    "not_a_number"])
def test_garbled_raw(tmp_path, damage):
    d = tmp_path
    bad = CASES / f"{damage}.raw"
    assert bad.is_file(), f"missing case {bad}"
    with pytest.raises(RawFileError) as e:
        read_raw(bad)
    assert str(bad) in str(e.value)
    # The bench's post step stops with a non-zero exit that names the file, and prints no figure.
    run = d / "run"
    run.mkdir()
    (run / "filter_tran.raw").write_bytes(bad.read_bytes())
    r = subprocess.run([sys.executable, "-m", "gmcmeas", "filter", str(run)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0
    assert "filter_tran.raw" in r.stderr
    assert "=" not in r.stdout


def test_noise_differential_referral(ngspice):
    """R11: one differential source split +-1/2 into the two 2 kohm legs. Into a differential load
    a noiseless R_L across the legs, the divider is H = R_L/(R_L + 4k); the two legs' noise reaches
    the output as sqrt(4kT 4k) H, so the input-referred density is sqrt(4kT 4k) (8.14 nV/rtHz):
    the package's referral must give that, not twice or half of it."""
    rl = 10e3
    d = ngspice(f"""differential referral
Vd vd 0 dc 0 ac 1
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Vcm cm 0 0.9
Rsp sp inp 2k noisy=1
Rsn sn inn 2k noisy=1
Rl inp inn {rl} noisy=0
.options temp=27 tnom=27
.control
set filetype=binary
ac dec 10 10k 1Meg
write ac.raw v(inp) v(inn)
noise v(inp,inn) Vd dec 10 10k 1Meg
setplot noise1
write noise.raw
.endc
.end
""")
    ac = read_raw(d / "ac.raw")[0]
    nz = [p for p in read_raw(d / "noise.raw") if "spectral" in p.name.lower()][0]
    f = ac["frequency"].real
    h = ac["v(inp)"] - ac["v(inn)"]
    kt4 = 4 * 1.380649e-23 * 300.15
    gain = rl / (rl + 4e3)
    expected = math.sqrt(kt4 * 4e3)
    assert np.abs(h[0]) == pytest.approx(gain, rel=1e-6)
    ours = input_referred_noise(f, nz["onoise_spectrum"].real, h, 100e3)
    assert ours == pytest.approx(expected, rel=1e-3)
    assert ours == pytest.approx(
        10 ** np.interp(5.0, np.log10(nz["frequency"].real), np.log10(nz["inoise_spectrum"].real)),
        rel=1e-3)


def _latch_run(inputs, decisions):
    """A 10 MHz clock rising at 50 ns into each period, a strobe at 20 ns, the latch's input held
    from each strobe to the next, and the decision changing 5 ns after each strobe."""
    t = np.arange(0, len(inputs) * 100e-9 + 100e-9, 0.5e-9)
    clk = np.where((t % 100e-9) < 50e-9, 0.0, 1.8)
    strobe = np.zeros_like(t)
    v_in = np.zeros_like(t)
    out = np.zeros_like(t)
    for k, (v, d) in enumerate(zip(inputs, decisions)):
        ts = k * 100e-9 + 20e-9
        strobe[(t >= ts) & (t < ts + 10e-9)] = 1.8
        v_in[t >= ts - 5e-9] = v
        out[t >= ts + 5e-9] = 1.8 if d else 0.0
    return t, strobe, v_in, out, clk


def test_decisions_all_right():
    t, s, v, o, c = _latch_run([5e-3, -4e-3, 2e-3, -20e-3], [1, 0, 1, 0])
    assert wrong_decisions(t, s, v, o, c, 0.9) == (4, 0)


def test_decisions_wrong_in_both_directions():
    t, s, v, o, c = _latch_run([5e-3, -4e-3, 2e-3, -20e-3], [0, 0, 1, 1])
    assert wrong_decisions(t, s, v, o, c, 0.9) == (4, 2)
    t, s, v, o, c = _latch_run([-5e-3, 4e-3, 2e-3], [1, 1, 0])
    assert wrong_decisions(t, s, v, o, c, 0.9) == (3, 2)


def test_decisions_within_margin_not_counted():
    t, s, v, o, c = _latch_run([0.15e-3, -0.15e-3], [0, 1])
    assert wrong_decisions(t, s, v, o, c, 0.9) == (2, 0)
    assert wrong_decisions(t, s, v, o, c, 0.9, margin=0.1e-3) == (2, 2)


def test_decisions_past_the_margin_counted():
    # 0.3 mV is past the 0.2 mV default: the last trials of a search sit there
    t, s, v, o, c = _latch_run([0.3e-3, -0.3e-3, 0.25e-3], [0, 1, 1])
    assert wrong_decisions(t, s, v, o, c, 0.9) == (3, 2)


def test_decisions_read_each_input():
    t, s, v, o, c = _latch_run([0.7e-3, -2e-3, 0.3e-3], [1, 0, 0])
    found = read_decisions(t, s, v, o, c, 0.9)
    assert [f[1] for f in found] == pytest.approx([0.7e-3, -2e-3, 0.3e-3])
    assert [f[2] for f in found] == [True, False, False]
    assert [f[0] for f in found] == pytest.approx([20e-9, 120e-9, 220e-9], abs=1e-9)


def test_settle_time_exponential():
    t = np.linspace(0, 10e-6, 20001)
    v = 1e-5 * (1 - np.exp(-t / 1e-6))
    # 1% band: exp(-t/tau) = 0.01 at t = tau*ln(100)
    assert settle_time(t, v, 1e-5, 0.01, 9e-6) == pytest.approx(1e-6 * math.log(100), rel=1e-3)
    # an overshoot from above counts too
    assert settle_time(t, 2e-5 - v, 1e-5, 0.01, 9e-6) == pytest.approx(1e-6 * math.log(100), rel=1e-3)


def test_settle_time_not_settled():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settle_time(t, t, 2e-6, 0.01, 1e-6)
    with pytest.raises(MeasureError):
        settle_time(t, t, 0.0, 0.01, 1e-6)


def test_decisions_never_strobed():
    t, s, v, o, c = _latch_run([5e-3], [1])
    with pytest.raises(MeasureError):
        wrong_decisions(t, np.zeros_like(s), v, o, c, 0.9)


def test_decisions_garbled_lengths():
    t, s, v, o, c = _latch_run([5e-3, -4e-3], [1, 0])
    with pytest.raises(MeasureError):
        wrong_decisions(t, s[:-3], v, o, c, 0.9)


def test_code_miss_between_neighbours():
    # f3db 0.99, 1.01 and 1.03 MHz at codes 27, 28 and 29: 1.00 MHz lies at code 27.5
    found = {27: 0.99e6, 28: 1.01e6, 29: 1.03e6}
    assert code_miss(found, 28) == pytest.approx(0.5)
    assert code_miss(found, 27) == pytest.approx(-0.5)


def test_code_miss_extrapolated_past_the_neighbours():
    assert code_miss({45: 0.95e6, 46: 0.96e6, 47: 0.97e6}, 46) == pytest.approx(-4.0)


def test_code_miss_refuses_a_falling_f3db():
    with pytest.raises(MeasureError):
        code_miss({27: 1.01e6, 28: 0.99e6}, 28)
