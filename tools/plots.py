"""Writes the datasheet's plots (docs/*.png) from the last sign-off run's folders.

Run after `make signoff`, from the project's root: `make plots`. It reads only what the benches
wrote under build/signoff/falran/spec/ and fails when a file or value is missing.
  docs/offsets.png   the 64 units' offsets at tt (entropy, seed 1, tiles extracted) against the noise sigma
  docs/entropy.png   min-entropy per raw bit of the 10,000 modelled macros at the worst corner of the
                     entropy_yield row (the run with the lowest yield_pct)
  docs/scurve.png    P(q = 1) of 500 noisy decisions at 5 imbalances (entropy's S-curve, tt, seed 1),
                     with the probit curves of the transient sigma and of the .noise sigma
  docs/regen.png     resolution time against the injected imbalance at each corner (regen on the
                     extracted tile, signoff/falran_tile.toml, position 0, both signs), whose slope is tau
"""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import falran_meas as meas  # noqa: E402
import scurve as scurve_bench  # noqa: E402

SPEC = ROOT / "build/signoff/falran/spec"
TILE_SPEC = ROOT / "build/signoff/falran_tile/spec"   # the drawn tile's configuration (extracted tile)
DOCS = ROOT / "docs"


def values(log, wanted=()):
    """The log's printed figures; a wanted one missing or not a number stops the script."""
    try:
        return meas.values(Path(log).read_text(), wanted)
    except (OSError, meas.MeasureError) as error:
        sys.exit(f"plots: {log}: {error}")


def finish(fig, ax, xlabel, ylabel, title, name, legend=False):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    if legend:
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(DOCS / name)


def offsets():
    path = SPEC / "entropy/tt_sample_1/offsets.csv"
    log = SPEC / "entropy/tt_sample_1/command.log"
    rows = list(csv.DictReader(open(path)))
    mv = [float(row["offset_mv"]) for row in rows]
    found = values(log, ["sigma_noise_mv", "ratio"])
    sigma_n, ratio = found["sigma_noise_mv"], found["ratio"]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=110)
    ax.hist(mv, bins=16, color="#4a78a8")
    for sign in (-1, 1):
        ax.axvline(sign * sigma_n, color="#c0392b", lw=1)
    finish(fig, ax, "unit offset at the cross-coupled nodes (mV)", "units",
           f"64 units, tt, seed 1: R = {ratio:.1f} (noise sigma in red)", "offsets.png")


def scurve():
    log = SPEC / "entropy/tt_sample_1/command.log"
    ks = scurve_bench.K
    found = values(log, ["sigma_noise_mv", "sigma_transient_mv"] + [scurve_bench.p_key(k) for k in ks])
    sigma_n, sigma_t = found["sigma_noise_mv"], found["sigma_transient_mv"]
    ps = [found[scurve_bench.p_key(k)] for k in ks]
    xs = [-k * sigma_n for k in ks]   # imbalance favouring q = 1, in mV
    centre = sum(x for x, p in zip(xs, ps) if 0 < p < 1) / max(1, sum(0 < p < 1 for p in ps))
    grid = [min(xs) + (max(xs) - min(xs)) * i / 100 for i in range(101)]

    def phi(x, s):
        return 0.5 * (1 + math.erf(x / s / math.sqrt(2)))

    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=110)
    ax.plot(xs, ps, "o", color="#4a78a8", label="500 decisions each")
    ax.plot(grid, [phi(x - centre, sigma_t) for x in grid], color="#4a78a8", lw=1,
            label=f"probit fit, sigma {sigma_t:.2f} mV")
    ax.plot(grid, [phi(x - centre, sigma_n) for x in grid], "--", color="#c0392b", lw=1,
            label=f".noise estimate, sigma {sigma_n:.2f} mV")
    finish(fig, ax, "imbalance at the cross-coupled nodes (mV)", "P(q = 1)",
           "S-curve of one unit with seeded noise, tt", "scurve.png", legend=True)


def entropy():
    runs = sorted((SPEC / "entropy").glob("*_sample_*"))
    if not runs:
        sys.exit(f"plots: no entropy runs under {SPEC / 'entropy'}")
    found = {run.name: values(run / "command.log", ["yield_pct", "median_hmin"]) for run in runs}
    worst = min(found, key=lambda name: found[name]["yield_pct"])
    table = SPEC / "entropy" / worst / "hmin.csv"
    try:
        hmin = [float(row["h_min"]) for row in csv.DictReader(open(table))]
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"plots: {table}: {error}")
    if len(hmin) != 10_000:
        sys.exit(f"plots: {table} holds {len(hmin)} macros, not 10,000")
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=110)
    ax.hist(hmin, bins=50, range=(0, 1), color="#4a78a8")
    ax.axvline(0.5, color="#c0392b", lw=1)
    corner, _, seed = worst.partition("_sample_")
    finish(fig, ax, "min-entropy per raw bit", "macros",
           f"10,000 modelled macros, {corner}, seed {seed}\nyield {found[worst]['yield_pct']:.1f}% at 0.5 bit (red), "
           f"median {found[worst]['median_hmin']:.3f} bit", "entropy.png")


def regen():
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=110)
    for corner, colour in (("tt", "#4a78a8"), ("ss_cold", "#c0392b"), ("ff_cold", "#27ae60"), ("ff_hot", "#8e44ad")):
        log = TILE_SPEC / f"regen/{corner}/command.log"
        found = values(log, ["tau_ps"])
        tau = found["tau_ps"]
        for tag, mark in (("pos", "o"), ("neg", "s")):
            points = sorted((int(m[1]), v) for name, v in found.items()
                            if (m := re.fullmatch(rf"pos0_{tag}_tres_ps_(\d+)uv", name)))
            if len(points) < 4:
                sys.exit(f"plots: {log} has fewer than four resolution times")
            ax.semilogx([p[0] for p in points], [p[1] for p in points], mark + "-", color=colour, ms=3, lw=1,
                        label=f"{corner}: tau {tau:.1f} ps" if tag == "pos" else None)
    finish(fig, ax, "imbalance from the balance point (uV)", "resolution time (ps)",
           "Extracted tile, position 0, both signs (regen)", "regen.png", legend=True)


if __name__ == "__main__":
    offsets()
    entropy()
    scurve()
    regen()
