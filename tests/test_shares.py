"""tools/shares.py: a bench's runs, core-minutes and wall time from the run folders' file times."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import shares  # noqa: E402


def make_run(folder, start, end, text=""):
    folder.mkdir(parents=True)
    cmd, log = folder / "run.log.cmd", folder / "run.log"
    cmd.write_text("ngspice -b run.sp\n")
    log.write_text(text)
    os.utime(cmd, (start, start))
    os.utime(log, (end, end))


def test_runs_are_grouped_by_bench_with_wall_and_core_time(tmp_path):
    make_run(tmp_path / "falran/spec/cycles/tt.s1", 1000, 1300)
    make_run(tmp_path / "falran/spec/cycles/tt.s2", 1100, 1220)
    make_run(tmp_path / "falran/spec/entropy/tt.s1", 1000, 1600, "ngspice_core_s = 1500\n")
    rows, totals = shares.table({"falran": shares.runs(tmp_path / "falran")})
    got = {bench: (n, round(core, 3), round(wall, 3)) for _, bench, n, core, wall in rows}
    assert got == {"entropy": (1, 25.0, 10.0), "cycles": (2, 7.0, 5.0)}
    assert totals["falran"] == (32.0, 10.0)


def test_a_run_without_its_log_fails(tmp_path):
    make_run(tmp_path / "falran/spec/wake/ss_cold", 0, 10)
    (tmp_path / "falran/spec/wake/ss_cold/run.log").unlink()
    with pytest.raises(shares.ShareError):
        shares.runs(tmp_path / "falran")


def test_an_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(shares.ShareError):
        shares.runs(tmp_path / "missing")
    (tmp_path / "empty").mkdir()
    with pytest.raises(shares.ShareError):
        shares.runs(tmp_path / "empty")


def test_a_fault_counts_its_runs_not_its_wrapper(tmp_path):
    make_run(tmp_path / "falran/faults/clamp_removed", 1000, 1900)            # the fault's own run.log
    make_run(tmp_path / "falran/faults/clamp_removed/run/spec/cycles/tt", 1100, 1700)
    rows, totals = shares.table({"falran": shares.runs(tmp_path / "falran")})
    assert [(bench, n, round(core, 3)) for _, bench, n, core, _ in rows] == [("fault clamp_removed", 1, 10.0)]
