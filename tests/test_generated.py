# -------------------------------------------------------------------
# test_generated.py  generated files match their generators
# -------------------------------------------------------------------
import subprocess
import sys

from conftest import ROOT


def test_itune_dac_netlist(tmp_path):
    out = tmp_path / "itune_dac.sp"
    subprocess.run([sys.executable, str(ROOT / "tools/itune_dac_netlist.py"), str(out)], check=True,
                   timeout=60)
    assert out.read_text() == (ROOT / "cells/itune_dac.sp").read_text()


def test_raw_cases(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tests/cases/make_cases.py"), str(tmp_path)],
                   check=True, timeout=60)
    for fresh in sorted(tmp_path.glob("*.raw")):
        assert fresh.read_bytes() == (ROOT / "tests/cases" / fresh.name).read_bytes(), fresh.name
