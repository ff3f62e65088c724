"""flow: the health logic (rtl/falran_health.sv with falran_rct.sv and falran_apt.sv) through ORFS
on ihp-sg13g2 at a 400 ns clock.

Run by signoff as a command bench with no corners (the flow has its own: the kit's slow and fast
Liberty), from the project's root. It runs the flow in a clean work folder, $SIGNOFF_DIR/orfs
(build/flow without signoff), with HOME and TMPDIR inside it and two threads, then prints:

  setup_slack_ns, hold_slack_ns   worst over the slow and fast corners, OpenSTA on 6_final.odb with
                                  its OpenRCX SPEF and flow/constraint.sdc (flow/report.tcl); also
                                  each corner's, as setup_slack_slow_ns and so on
  drc_violations                  the detailed router's count after its last iteration
  antenna_violations              check_antennas on 6_final.odb: nets (antenna_pin_violations: pins)
  core_area_um2, die_area_um2, cell_area_um2 (fillers left out), cell_count, utilisation_pct
  slew_ / capacitance_ / fanout_violations, flow_seconds

It exits non-zero when a stage fails or a figure can't be read; no figure is ever set by default.
"""

import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
THREADS = 2
RUN_LIMIT_S = 420         # one whole flow ends in about 100 s on 2 threads beside other runs
ATTEMPTS = 3
DESIGN = "falran_health"
PLATFORM = "ihp-sg13g2"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
STA_FIGURES = [
    "setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns",
    "setup_slack_ns", "hold_slack_ns",
    "slew_violations", "capacitance_violations", "fanout_violations",
    "die_area_um2", "core_area_um2", "cell_area_um2", "cell_count", "utilisation_pct",
]


def fail(message, log=None):
    print(f"flow: {message}", file=sys.stderr)
    if log is not None and log.exists():
        print(f"--- last lines of {log} ---", file=sys.stderr)
        print("\n".join(log.read_text(errors="replace").splitlines()[-40:]), file=sys.stderr)
    sys.exit(1)


def one(pattern, text, what, log):
    """The single value of a figure printed once; two or none void the run."""
    found = re.findall(pattern, text, re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        fail(f"{what}: {len(found)} matches of {pattern!r} where one was expected", log)
    return found[0]


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        fail(f"FLOW_HOME ({flow_home}) holds no ORFS Makefile")
    for name in ("falran_rct", "falran_apt", DESIGN):
        rtl = ROOT / "rtl" / f"{name}.sv"
        if not rtl.exists():
            fail(f"{rtl} is missing")

    work = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    make_log = work / "make.log"

    # Yosys keeps one ABC process and sends it each script as a line 'source <TMPDIR>/yosys-abc-
    # XXXXXX/abc.script'. ABC reads it through readline, which, with no TERM set (a dumb terminal of
    # 80 columns), redraws a longer line scrolled sideways; Yosys then waits for good although ABC
    # has printed its end marker. Under signoff TMPDIR is about 50 characters long, and runs without
    # TERM hung at the first ABC pass. COLUMNS is the width readline takes when its output is not a
    # terminal: wide enough, the line is echoed whole.
    # A run that has not ended in RUN_LIMIT_S is still stopped, its folder wiped and the flow run
    # again from the start, at most ATTEMPTS times; the figures come from the one run that ended.
    start = time.monotonic()
    for attempt in range(1, ATTEMPTS + 1):
        shutil.rmtree(work, ignore_errors=True)
        (work / "home").mkdir(parents=True)
        (work / "tmp").mkdir()
        env = dict(os.environ, HOME=str(work / "home"), TMPDIR=str(work / "tmp"), NUM_CORES=str(THREADS),
                   COLUMNS="4096")
        with open(make_log, "w") as out:
            proc = subprocess.Popen(
                ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
                 f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"],
                env=env, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT,
                start_new_session=True)
            try:
                proc.wait(timeout=RUN_LIMIT_S)
                break
            except subprocess.TimeoutExpired:
                os.killpg(proc.pid, signal.SIGKILL)
                proc.wait()
                print(f"note: flow attempt {attempt} had not ended after {RUN_LIMIT_S} s; stopped", flush=True)
    else:
        fail(f"the flow did not end in {ATTEMPTS} attempts of {RUN_LIMIT_S} s", make_log)
    print(f"flow_attempts = {attempt}")
    make = proc
    seconds = time.monotonic() - start
    if make.returncode != 0:
        fail(f"ORFS stopped (make exit {make.returncode})", make_log)
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).exists():
            fail(f"the flow left no {name}", make_log)

    # The detailed router prints its count after each iteration; the last one is the final design's.
    route_log = logs / "5_2_route.log"
    if not route_log.exists():
        fail(f"{route_log} is missing", make_log)
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log.read_text())
    if not counts:
        fail("the detailed router printed no violation count", route_log)

    sta_log = work / "report.log"
    sta_env = dict(env, RESULTS_DIR=str(results), REPORTS_DIR=str(reports),
                   PLATFORM_DIR=str(Path(flow_home) / "platforms" / PLATFORM),
                   FALRAN_SDC=str(ROOT / "flow" / "constraint.sdc"))
    with open(sta_log, "w") as out:
        sta = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
             str(ROOT / "flow" / "report.tcl")],
            env=sta_env, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT, cwd=work)
    text = sta_log.read_text(errors="replace")
    if sta.returncode != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        fail(f"the final report stopped (openroad exit {sta.returncode})", sta_log)
    setup_check = one(r"^check_setup: begin\n(.*?)^check_setup: end$", text, "check_setup", sta_log)
    if setup_check.strip():
        fail(f"check_setup found gaps in the constraints:\n{setup_check}", sta_log)

    figures = {name: one(rf"^{name} = {NUMBER}$", text, name, sta_log) for name in STA_FIGURES}
    figures["drc_violations"] = counts[-1]
    figures["antenna_violations"] = one(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$",
                                        text, "antenna nets", sta_log)
    figures["antenna_pin_violations"] = one(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$",
                                            text, "antenna pins", sta_log)
    figures["flow_seconds"] = f"{seconds:.0f}"

    print(f"flow work folder: {work}")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
