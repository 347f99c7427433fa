"""Bench measurement self-tests"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_osc_bench_measurements():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "osc.py"), "--self-test"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
