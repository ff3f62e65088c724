"""health: the cocotb cases of falran_health on Icarus (command bench, no corners: logic).

Builds rtl/falran_health.sv and its two tests (rtl/falran_rct.sv, rtl/falran_apt.sv) with Icarus
(-g2012) through cocotb's runner, runs every case of tb/test_falran_health.py, and prints one line a case with its result, the missed cases by name, and
the figures `cases = N` and `misses = N`. A case that misses stays in the run and on the list.
Exits non-zero when the run can't be judged: Icarus or cocotb missing, a build or simulator crash,
or a case with no readable result (never a silent pass).

Works in $SIGNOFF_DIR when signoff runs it, else in build/health; needs nothing from HOME.
"""

import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / f for f in ("falran_rct.sv", "falran_apt.sv", "falran_health.sv")]
TB = ROOT / "tb"
TOP = "falran_health"
TEST_MODULE = "test_falran_health"


def fail(msg):
    print(f"health: {msg}", file=sys.stderr)
    sys.exit(2)


def expected_cases():
    """The case names, read from the test module without a simulator."""
    sys.path.insert(0, str(TB))
    try:
        import test_falran_health as t  # cocotb is importable outside a simulation
    except Exception as e:
        fail(f"cannot import the cases ({e!r})")
    names = ["cutoffs_match_script", *t.CASES, "interface_replay_no_clamped_bit_counted"]
    return names


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "health").resolve()
    work.mkdir(parents=True, exist_ok=True)
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        fail("Icarus Verilog (iverilog, vvp) is not on PATH")
    try:
        version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()[0]
    except (OSError, IndexError) as e:
        fail(f"iverilog -V gave no version ({e!r})")
    print(f"simulator: {version} ({shutil.which('iverilog')})")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as e:
        fail(f"cocotb is not installed in {sys.executable} ({e}); run make setup")

    cases = expected_cases()
    build_dir = work / "sim_build"
    results_dir = work / "cases"
    for d in (build_dir, results_dir):
        shutil.rmtree(d, ignore_errors=True)
    results_dir.mkdir(parents=True)
    results_xml = work / "results.xml"
    results_xml.unlink(missing_ok=True)

    env = {
        "HEALTH_RESULTS": str(results_dir),
        "PYTHONPATH": os.pathsep.join([str(TB), *filter(None, [os.environ.get("PYTHONPATH")])]),
        "HOME": os.environ.get("HOME") or str(work),
    }
    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=build_dir, always=True,
                     timescale=("1ns", "1ps"), build_args=["-g2012"],
                     log_file=work / "build.log")
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=build_dir,
                    test_dir=work, results_xml=str(results_xml), extra_env=env,
                    seed=20261224, log_file=work / "sim.log")
    except SystemExit as e:
        if e.code not in (0, None):
            fail(f"the cocotb run stopped ({e.code}); see {work}/build.log and sim.log")
    except Exception as e:
        fail(f"the cocotb run failed ({e!r}); see {work}/build.log and sim.log")

    # The simulator's own verdicts.
    if not results_xml.exists():
        fail(f"no {results_xml}: the simulation did not finish")
    xml_result = {}
    for tc in ET.parse(results_xml).getroot().iter("testcase"):
        name = tc.get("name")
        bad = tc.find("failure") is not None or tc.find("error") is not None
        xml_result[name] = "fail" if bad else ("skip" if tc.find("skipped") is not None else "pass")

    misses, unread = [], []
    for name in cases:
        f = results_dir / f"{name}.json"
        verdict = xml_result.get(name)
        if not f.exists() or verdict is None or verdict == "skip":
            unread.append(name)
            print(f"case {name}: NO RESULT (cocotb: {verdict})")
            continue
        rec = json.loads(f.read_text())
        missed = bool(rec["misses"]) or verdict != "pass"
        if missed:
            misses.append(name)
            why = "; ".join(rec["misses"]) or f"cocotb reports {verdict}"
            print(f"case {name}: MISS ({why})")
        else:
            facts = ", ".join(f"{k} {v}" for k, v in rec["facts"].items())
            print(f"case {name}: pass ({facts})")
    extra = sorted(set(xml_result) - set(cases))
    if extra:
        print(f"cases run but not on the list: {', '.join(extra)}")
    print(f"missed cases: {', '.join(misses) if misses else 'none'}")
    if unread:
        print(f"cases with no result: {', '.join(unread)}")
        fail(f"{len(unread)} cases have no readable result")
    print(f"cases = {len(cases)}")
    print(f"misses = {len(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
