#!/usr/bin/env python3
# -------------------------------------------------------------------
# make_cases.py  generates the raw-file test cases in tests/cases
# -------------------------------------------------------------------
# python3 tests/cases/make_cases.py [FOLDER]   (default: tests/cases)
# Writes rc_ac.raw and rc_ac_ascii.raw from rc_ac.sp through ngspice, then five damaged copies.
# The Date line is fixed, so that the files can be compared with a fresh run.
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent


def fix_date(data: bytes) -> bytes:
    return re.sub(rb"Date: [^\n]*\n", b"Date: (fixed by make_cases.py)\n", data, count=1)


def damaged(good: bytes, good_ascii: bytes) -> dict[str, bytes]:
    # ASCII values: the second point's frequency line, then a value replaced by nan
    head, _, values = good_ascii.decode().partition("Values:\n")
    lines = values.splitlines()
    lines[1] = "\tnan,nan"
    return {
        "empty.raw": b"",
        "truncated.raw": good[: len(good) - 100],
        "garbled_header.raw": good.replace(b"No. Points:", b"No. Pxints:"),
        "garbled_values.raw": good_ascii.replace(b"\t1\t", b"\t1\tx", 1)
                                        .replace(b"\n1\t", b"\n1\tzz", 1),
        "not_a_number.raw": (head + "Values:\n" + "\n".join(lines) + "\n").encode(),
    }


def main(out: Path) -> int:
    exe = shutil.which("ngspice")
    if not exe:
        print("make_cases: ngspice is not on PATH", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as tmp:
        shutil.copy(HERE / "rc_ac.sp", tmp)
        r = subprocess.run([exe, "-b", "rc_ac.sp"], cwd=tmp, capture_output=True, text=True)
        if r.returncode != 0:
            print(r.stdout + r.stderr, file=sys.stderr)
            return 1
        good = fix_date((Path(tmp) / "rc_ac.raw").read_bytes())
        good_ascii = fix_date((Path(tmp) / "rc_ac_ascii.raw").read_bytes())
    (out / "rc_ac.raw").write_bytes(good)
    (out / "rc_ac_ascii.raw").write_bytes(good_ascii)
    for name, data in damaged(good, good_ascii).items():
        (out / name).write_bytes(data)
    return 0


if __name__ == "__main__":
    sys.exit(main(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE))
