"""Each bench's share of the sign-off: runs, core-minutes and wall time, read from the run folders.

    python3 tools/shares.py build/signoff/falran build/signoff/falran_tile

signoff leaves, for every simulation or tool run, its command line in NAME.log.cmd (written when
the run starts) and its log NAME.log (last written when it ends). A run's wall time is the log's
last write less the command file's; a bench's wall time runs from its first start to its last end.
A run's core time is its wall time (one ngspice thread), or the `ngspice_core_s = N` that a
command bench prints when it runs several simulations side by side (the entropy bench). Both are
read while the runs share the cores, so the core-minutes are an upper bound of the work. A command
file without its log, or a folder with no runs, is an error: the table would be short.

It then estimates what the planned next steps add (signoff/pending lists them), from the measured cost of the bench that each new run
is most like (the rules are in NEXT below); the figures are estimates, not runs.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

CORE_S = re.compile(r"^ngspice_core_s\s*=\s*([0-9.eE+-]+)\s*$", re.M)

# What the planned next steps add (the planted faults), as (what, bench whose mean run it is like,
# added runs, its config). A [[fault]] reruns its row at every corner of the row: the two health
# cutoffs (health), the n-well tied to VDDS (regen at four corners, the tile's configuration), the
# clamp removed (one cycles run a corner), the power-on clear cut (the power-up ramp, four corners),
# a longer cross-coupled wire (regen at four corners).
NEXT = [
    ("fault: RCT cutoff, APT first bit", "health", 2, "falran"),
    ("fault: n-well tied to VDDS (tau, 4 corners)", "regen", 4, "falran_tile"),
    ("fault: clamp removed (4 corners)", "cycles", 4, "falran"),
    ("fault: power-on clear cut (power-up ramp, 4 corners)", "vddramp", 4, "falran"),
    ("fault: longer cross-coupled wire (position offsets, 4 corners)", "regen", 4, "falran_tile"),
]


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
    mean = {(name, bench): core / n for name, bench, n, core, _ in rows}
    added = 0.0
    print("estimates of the planned next steps (mean measured run of the bench it is like, times the added runs):")
    for what, bench, n, name in NEXT:
        if (name, bench) not in mean:
            raise ShareError(f"no {bench} runs in {name} to estimate '{what}' from")
        cost = mean[(name, bench)] * n
        added += cost
        print(f"  {what}: {n} x {bench} = {cost:.1f} core-min")
    print(f"estimated core-minutes added: {added:.1f}; with today's: {all_core + added:.1f} "
          f"({(all_core + added) / 8:.1f} minutes on 8 cores if evenly shared)")


if __name__ == "__main__":
    try:
        main(sys.argv[1:] or ["build/signoff/falran", "build/signoff/falran_tile"])
    except ShareError as error:
        print(f"shares: {error}", file=sys.stderr)
        sys.exit(1)
