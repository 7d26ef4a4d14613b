# -------------------------------------------------------------------
# test_filter_post.py  the filter bench's post step on a run with known figures
# -------------------------------------------------------------------
# tests/cases/make_filter_run.py writes the run folder; each figure is compared with the value
# its formulas give, tightly enough that a factor of 2 or a swapped sign fails.
import subprocess
import sys

import pytest

from conftest import ROOT, patched_copy

sys.path.insert(0, str(ROOT / "tests" / "cases"))
import make_filter_run  # noqa: E402

# tolerance of each figure: relative, or absolute where the known value is zero or a count
REL = {
    "vos_mv": 0.01, "power_mw": 1e-3, "cmp_in_min_mv": 1e-3, "bias_start_us": 0.01,
    "cm_start_us": 0.01, "first_trial_us": 0.01, "start_margin_us": 0.01, "f3db_mhz": 1e-3,
    "f3db_next_mhz": 1e-3, "vn_nv": 1e-3, "code_miss_lsb": 0.01,
}
ABS = {"hd3_dbc": 0.05, "gain_db": 1e-3, "done_cycles": 0, "decisions": 0, "cmp_wrong": 0,
       "code_next": 0}


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    run = tmp_path_factory.mktemp("filter_run")
    assert make_filter_run.main(run) == 0
    r = subprocess.run([sys.executable, "-m", "gmcmeas", "filter", str(run)], cwd=ROOT,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    figs = {}
    for line in r.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        assert sep, f"unparsed line from the post step: {line!r}"
        figs[name] = float(value)
    return figs


@pytest.mark.parametrize("name", sorted(make_filter_run.KNOWN))
def test_known_figure(figures, name):
    want = make_filter_run.KNOWN[name]
    assert name in figures, f"the post step printed no {name}"
    if name in ABS:
        assert figures[name] == pytest.approx(want, abs=ABS[name])
    else:
        assert figures[name] == pytest.approx(want, rel=REL[name])


def test_each_decision(figures):
    for k, (v, d) in enumerate(zip(make_filter_run.CMP_IN, make_filter_run.CMP_OUT), 1):
        assert figures[f"cmp_in_mv_{k}"] == pytest.approx(1e3 * v, rel=1e-3)
        assert figures[f"cmp_out_{k}"] == d


def test_signs(figures):
    # power drawn from vdd is positive; the offset keeps the sign of outp - outn
    assert figures["power_mw"] > 0
    assert figures["vos_mv"] > 0
    assert figures["hd3_dbc"] < 0


# planted post-step bugs: each patch, applied to a copy of gmcmeas, must fail the known run
POST_FAULTS = sorted((ROOT / "tests" / "post_faults").glob("*.patch"))


@pytest.mark.parametrize("patch", POST_FAULTS or [None], ids=lambda p: p.stem if p else "none")
def test_post_fault_caught(patch, tmp_path):
    assert patch, "no planted bugs in tests/post_faults"
    copy = patched_copy(patch, tmp_path / "copy", ("gmcmeas",))
    run = tmp_path / "run"
    assert make_filter_run.main(run) == 0
    r = subprocess.run([sys.executable, "-m", "gmcmeas", "filter", str(run)], cwd=copy,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    figs = dict(line.split(" = ") for line in r.stdout.splitlines())
    wrong = [n for n, want in make_filter_run.KNOWN.items()
             if float(figs[n]) != pytest.approx(want, rel=REL.get(n, 1e-9), abs=ABS.get(n, 0))]
    assert wrong, f"{patch.stem}: every figure still matches its known value"
