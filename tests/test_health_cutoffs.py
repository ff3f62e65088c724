"""The health logic's cutoffs: the RTL's parameters against tools/apt_cutoff.py and SP 800-90B, and
the bench's reference on the cutoffs' edges (no simulator)."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tools"))

import health_cases as hc  # noqa: E402
from apt_cutoff import apt_cutoff, false_alarm  # noqa: E402


def rtl_parameter(name):
    text = (ROOT / "rtl" / "falran_health.sv").read_text()
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    assert len(found) == 1, f"{name}: {found}"
    return int(found[0])


def test_apt_cutoff_script_prints_793():
    out = subprocess.run([sys.executable, str(ROOT / "tools" / "apt_cutoff.py")], check=True,
                         capture_output=True, text=True).stdout
    assert re.search(r"^apt_cutoff = 793$", out, re.M), out


def test_apt_cutoff_is_exact_binomial():
    c = apt_cutoff()
    assert false_alarm(c) <= 2.0 ** -20 < false_alarm(c - 1)


def test_rtl_parameters_equal_script_and_formula():
    assert rtl_parameter("APT_CUTOFF") == apt_cutoff()
    assert rtl_parameter("APT_WINDOW") == 1024
    assert rtl_parameter("RCT_CUTOFF") == 1 + 20 / 0.5 == hc.RCT_CUTOFF


def test_reference_rct_edges():
    for value in (0, 1):
        for length, alarms in ((40, 0), (41, 1)):
            cycles = hc.valid_cycles([1 - value] + [value] * length + [1 - value])
            assert hc.reference(cycles)[-1][2] == alarms, (value, length)


def spread_window(first, ones, n=1024):
    """n bits, the first one `first`, with `ones` ones spread evenly (runs of a few bits only)."""
    w = [first] + [1] * (n - 1)
    zeros = n - ones - (1 - first)          # zeros still to place after the first bit
    for j in range(zeros):
        w[1 + int(j * (n - 1) / zeros)] = 0
    assert sum(w) == ones and hc.longest_run(w) < hc.RCT_CUTOFF
    return hc.valid_cycles(w)


def test_reference_apt_counts_first_bit():
    # B counts the window's first bit: 793 ones with a one first alarm, 792 do not;
    # a window opened by a zero counts zeros, so 900 ones do not alarm in it.
    assert max(o[2] for o in hc.reference(spread_window(1, 793))) == 1
    assert max(o[2] for o in hc.reference(spread_window(1, 792))) == 0
    assert max(o[2] for o in hc.reference(spread_window(0, 900))) == 0


def test_xor_p_one():
    assert hc.xor_p_one([1.0, 1.0]) == 0.0
    assert abs(hc.xor_p_one([0.85] + [0.0] * 63) - 0.85) < 1e-12
