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
