# -------------------------------------------------------------------
# conftest.py  shared pytest fixtures
# -------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def ngspice(tmp_path):
    """Runs a deck with ngspice in tmp_path; a missing ngspice or a failed run fails the test."""
    exe = shutil.which("ngspice")
    assert exe, "ngspice is not on PATH"

    def run(deck: str) -> Path:
        (tmp_path / "deck.sp").write_text(deck)
        r = subprocess.run([exe, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                           timeout=120)
        assert r.returncode == 0, r.stdout + r.stderr
        return tmp_path

    return run


def patched_copy(patch, copy, folders, dry_run=False):
    """Folders of the project copied to copy, with a planted-bug patch applied (or tried)."""
    assert patch.read_text().splitlines()[0].lower().startswith("deliberate test bug")
    for folder in folders:
        shutil.copytree(ROOT / folder, copy / folder)
    r = subprocess.run(["patch", "-p1", "-i", str(patch)] + (["--dry-run"] if dry_run else []),
                       cwd=copy, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stdout + r.stderr
    return copy
