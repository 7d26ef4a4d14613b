# -------------------------------------------------------------------
# test_model_bench.py  cases of the model bench's measurement code
# -------------------------------------------------------------------
import math

import numpy as np
import pytest

from gmcmeas import MeasureError
from gmcmeas.model import (BenchError, FIT_CODES, I_BASE, I_REF, fit_cell, model_error,
                           parse_figures, run_deck, sar_search)

KNOWN = {"i_lsb": 0.3e-6, "ig_r1": 0.37, "i_k": 250e-6, "tau_x0": 6.4e-9, "tau_x1": 0.8e-9,
         "g_o0": 35e-9, "g_o1": 38e-9, "r1": 19e3}


def block_log(known=KNOWN, codes=FIT_CODES):
    """The block deck's log for a cell that follows the model exactly."""
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             f"r1_ohm = {known['r1']}", "r_lead_ohm = 548.94", "c_mim_f = 7.0798E-12"]
    for c in codes:
        it = (I_BASE + c) * known["i_lsb"]
        g = it / known["ig_r1"] / (1 + it / known["i_k"])
        tau = known["tau_x0"] + known["tau_x1"] * I_REF / it
        phase = math.degrees(math.atan(2 * math.pi * 1e6 * tau))
        g_o = known["g_o0"] + known["g_o1"] * (it / I_REF - 1)
        lines += [f"itune_a_c{c} = {it:.9E}", f"g_s_c{c} = {g:.9E}", f"phase_deg_c{c} = {phase}",
                  f"g_o_s_c{c} = {g_o:.9E}", f"c_o_f_c{c} = 8.6E-15", f"c_in_f_c{c} = 3.45E-14",
                  f"g_sns_s_c{c} = 2.5E-07", f"c_sns_f_c{c} = 6.28E-13"]
    return "\n".join(lines)


def test_fit_recovers_the_cell():
    p = fit_cell(parse_figures(block_log()))
    assert p["i_lsb"] == pytest.approx(KNOWN["i_lsb"], rel=1e-6)
    assert p["i_g"] * p["r1"] == pytest.approx(KNOWN["ig_r1"], rel=1e-6)
    assert p["i_k"] == pytest.approx(KNOWN["i_k"], rel=1e-4)
    assert p["tau_x0"] == pytest.approx(KNOWN["tau_x0"], rel=1e-4)
    assert p["tau_x1"] == pytest.approx(KNOWN["tau_x1"], rel=1e-3)
    assert p["g_o0"] == pytest.approx(KNOWN["g_o0"], rel=1e-6)
    assert p["g_o1"] == pytest.approx(KNOWN["g_o1"], rel=1e-6)
    assert p["c_scale"] == pytest.approx(7.0798e-12 / (118 * 2e-15 * 5.45 ** 2), rel=1e-9)
    assert p["r_scale"] == pytest.approx(548.94 / 641.6, rel=1e-9)
    assert p["g_fit_err_pct"] < 1e-4


def test_fit_needs_every_figure():
    log = "\n".join(ln for ln in block_log().splitlines() if not ln.startswith("g_s_c32"))
    with pytest.raises(MeasureError):
        fit_cell(parse_figures(log))


def test_fit_refuses_a_garbled_log():
    log = block_log().replace("g_s_c16 = ", "g_s_c16 = #").replace("phase_deg_c0 = ", "phase = ")
    with pytest.raises(MeasureError):
        fit_cell(parse_figures(log))


def test_fit_refuses_g_falling_with_code():
    figures = parse_figures(block_log())
    figures["g_s_c63"], figures["g_s_c0"] = figures["g_s_c0"], figures["g_s_c63"]
    with pytest.raises(MeasureError):
        fit_cell(figures)


@pytest.mark.parametrize("swap", [False, True])
def test_model_error_takes_the_worst_code(swap):
    model, transistor = {0: 0.63, 32: 1.02, 63: 1.44}, {0: 0.63, 32: 1.0, 63: 1.45}
    if swap:
        model, transistor = dict(reversed(model.items())), dict(reversed(transistor.items()))
    assert model_error(model, transistor) == pytest.approx(2.0)


def test_model_error_sign_and_reference():
    assert model_error({0: 0.98}, {0: 1.0}) == pytest.approx(2.0)
    assert model_error({0: 1.0}, {0: 0.98}) == pytest.approx(2.0 / 0.98)


def test_model_error_needs_the_same_codes():
    with pytest.raises(MeasureError):
        model_error({0: 1.0, 32: 1.0}, {0: 1.0, 63: 1.0})


@pytest.mark.parametrize("balance, code", [(28.3, 28), (-1, 0), (70, 63), (0.5, 0), (62.5, 62)])
def test_sar_search_ends_below_the_balance(balance, code):
    assert sar_search(lambda k: k > balance) == code


def test_a_failing_deck_fails(tmp_path):
    with pytest.raises(BenchError):
        run_deck(tmp_path, "broken", "broken\nX1 a 0 nothere\n.control\nop\n.endc\n.end\n")


def test_a_deck_prints_its_figures(tmp_path):
    figures = run_deck(tmp_path, "divider", "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\n"
                       "op\necho \"v_b = $&v(b)\"\n.endc\n.end\n")
    assert figures["v_b"] == pytest.approx(0.75)
