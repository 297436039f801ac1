import os
import subprocess
import sys
from pathlib import Path

import pytest

from brudiv import rtl

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_good_summary():
    assert rtl.parse((CASES / "rtl_summary_good.txt").read_text()) == (5, 4)


@pytest.mark.parametrize("case", ["missing", "garbled", "few"])
def test_bad_summary(case):
    with pytest.raises(rtl.BenchError):
        rtl.parse((CASES / f"rtl_summary_{case}.txt").read_text())


def test_whole_bench(tmp_path):
    done = subprocess.run([sys.executable, "-m", "brudiv.rtl"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, timeout=rtl.TIMEOUT)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout == "failures = 0\nunknowns = 0\n"


def test_missing_simulator(tmp_path):
    done = subprocess.run([sys.executable, "-m", "brudiv.rtl"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path), "PATH": str(tmp_path)},
                          timeout=rtl.TIMEOUT)
    assert done.returncode != 0
    assert done.stdout == ""
