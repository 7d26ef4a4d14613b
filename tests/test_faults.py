# -------------------------------------------------------------------
# test_faults.py  planted-fault patches still apply
# -------------------------------------------------------------------
# A patch that no longer applies would otherwise show only after a whole sign-off run.
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_there_are_fault_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_fault_patch_applies(patch, tmp_path):
    assert patch.read_text().splitlines()[0].lower().startswith("deliberate test bug")
    copy = tmp_path / "copy"
    for folder in ("cells", "levels", "benches", "rtl", "tools", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder)
    r = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=copy,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
