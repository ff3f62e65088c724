"""Each bench's share of the sign-off: runs, core-minutes and wall time, read from the run folders.

    python3 tools/shares.py build/signoff/falran build/signoff/falran_tile

signoff leaves, for every simulation or tool run, its command line in NAME.log.cmd (written when
the run starts) and its log NAME.log (last written when it ends). A run's wall time is the log's
last write less the command file's; a bench's wall time runs from its first start to its last end.
A run's core time is its wall time (one ngspice thread), or the `ngspice_core_s = N` that a
command bench prints when it runs several simulations side by side (the entropy bench). Both are
read while the runs share the cores, so the core-minutes are an upper bound of the work. A command
file without its log, or a folder with no runs, is an error: the table would be short.

The planted faults' runs (faults/NAME/run/...) count under "fault NAME"; the fault's own run.log,
which spans its whole rerun, is left out, as its runs inside are counted.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

CORE_S = re.compile(r"^ngspice_core_s\s*=\s*([0-9.eE+-]+)\s*$", re.M)

class ShareError(Exception):
    pass


def runs(folder):
    """[(bench, start, end, core seconds)] of every run under one configuration's folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ShareError(f"{folder} is missing: no sign-off run to read")
    found = []
    for cmd in sorted(folder.rglob("*.log.cmd")):
        log = cmd.with_name(cmd.name[: -len(".cmd")])
        if not log.exists():
            raise ShareError(f"{cmd} has no log {log.name}: a run that never wrote its log")
        parts = cmd.relative_to(folder).parts
        if parts[0] == "faults" and len(parts) == 3 and parts[2] == "run.log.cmd":
            continue
        if parts[0] == "faults" and len(parts) > 1:
            bench = f"fault {parts[1]}"
        else:
            bench = parts[1] if parts[0] == "spec" and len(parts) > 2 else parts[0]
        start, end = cmd.stat().st_mtime, log.stat().st_mtime
        printed = CORE_S.findall(log.read_text(errors="replace"))
        core = float(printed[-1]) if printed else end - start
        found.append((bench, start, end, core))
    if not found:
        raise ShareError(f"{folder} holds no run (no *.log.cmd)")
    return found


def table(configs):
    """Rows (config, bench, runs, core-min, wall-min) and per config (core-min, wall-min)."""
    rows, totals = [], {}
    for name, found in configs.items():
        by_bench = defaultdict(list)
        for bench, start, end, core in found:
            by_bench[bench].append((start, end, core))
        for bench, items in sorted(by_bench.items(), key=lambda kv: -sum(c for _, _, c in kv[1])):
            wall = max(e for _, e, _ in items) - min(s for s, _, _ in items)
            rows.append((name, bench, len(items), sum(c for _, _, c in items) / 60, wall / 60))
        totals[name] = (sum(c for *_, c in found) / 60,
                        (max(e for _, _, e, _ in found) - min(s for _, s, _, _ in found)) / 60)
    return rows, totals


def main(folders):
    configs = {Path(f).name: runs(f) for f in folders}
    rows, totals = table(configs)
    print("| configuration | bench | runs | core-min | wall-min |")
    print("|---|---|---|---|---|")
    for name, bench, n, core, wall in rows:
        print(f"| {name} | {bench} | {n} | {core:.1f} | {wall:.1f} |")
    for name, (core, wall) in totals.items():
        print(f"| {name} | all | {len(configs[name])} | {core:.1f} | {wall:.1f} |")
    all_core = sum(c for c, _ in totals.values())
    print(f"sign-off core-minutes, both configurations: {all_core:.1f} ({all_core / 8:.1f} minutes on 8 cores if evenly shared)")

if __name__ == "__main__":
    try:
        main(sys.argv[1:] or ["build/signoff/falran", "build/signoff/falran_tile"])
    except ShareError as error:
        print(f"shares: {error}", file=sys.stderr)
        sys.exit(1)
