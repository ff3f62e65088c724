"""The cocotb cases of falran_health (benches/health.py on Icarus): every case passes."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_health_bench_no_misses():
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "health.py")], cwd=ROOT,
                         capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    misses = re.findall(r"^misses = (\d+)$", run.stdout, re.M)
    assert misses == ["0"], run.stdout[-3000:]
