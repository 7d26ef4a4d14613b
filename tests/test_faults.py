# -------------------------------------------------------------------
# test_faults.py  planted-fault patches still apply
# -------------------------------------------------------------------
# A patch that no longer applies would otherwise show only after a whole sign-off run.

import pytest

from conftest import ROOT, patched_copy

PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


def test_there_are_fault_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_fault_patch_applies(patch, tmp_path):
    patched_copy(patch, tmp_path / "copy", ("cells", "levels", "benches", "rtl", "tools", "signoff"),
                 dry_run=True)
