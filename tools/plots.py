"""Writes the datasheet's plots (docs/*.png) from the last sign-off run's folders.

Run after `make signoff`, from the project's root: `make plots`. It reads only what the benches
wrote under build/signoff/falran/spec/ and fails when a file or value is missing.
  docs/offsets.png   the 64 units' offsets at tt (imbalance, seed 1) against the noise sigma
  docs/scurve.png    P(q = 1) of 500 noisy decisions at 5 imbalances (scurve, tt), with the probit
                     curves of the transient sigma and of the .noise sigma
  docs/regen.png     resolution time against the injected imbalance at each corner (regen,
                     position 0, both signs), whose slope is tau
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
SPEC = ROOT / "build/signoff/falran/spec"
DOCS = ROOT / "docs"


def values(path):
    found = {}
    for line in Path(path).read_text().split("\n"):
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def need(found, name, path):
    if name not in found:
        sys.exit(f"plots: {path} has no value {name}")
    return found[name]


def offsets():
    path = SPEC / "imbalance/tt_sample_1/offsets.csv"
    log = SPEC / "imbalance/tt_sample_1/command.log"
    rows = list(csv.DictReader(open(path)))
    mv = [float(row["offset_v"]) * 1e3 for row in rows]
    sigma_n = need(values(log), "sigma_noise_mv", log)
    ratio = need(values(log), "ratio", log)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=110)
    ax.hist(mv, bins=16, color="#4a78a8")
    for sign in (-1, 1):
        ax.axvline(sign * sigma_n, color="#c0392b", lw=1)
    ax.set_xlabel("unit offset at the cross-coupled nodes (mV)")
    ax.set_ylabel("units")
    ax.set_title(f"64 units, tt, seed 1: R = {ratio:.1f} (noise sigma in red)", fontsize=9)
    fig.tight_layout()
    fig.savefig(DOCS / "offsets.png")


def scurve():
    log = SPEC / "scurve/tt/command.log"
    found = values(log)
    sigma_n = need(found, "sigma_noise_mv", log)
    sigma_t = need(found, "sigma_transient_mv", log)
    ks = [-1.5, -0.75, 0.0, 0.75, 1.5]
    ps = [need(found, f"p_one_at_{str(k).replace('-', 'm').replace('.', 'p')}", log) for k in ks]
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
    ax.set_xlabel("imbalance at the cross-coupled nodes (mV)")
    ax.set_ylabel("P(q = 1)")
    ax.set_title("S-curve of one unit with seeded noise, tt", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(DOCS / "scurve.png")


def regen():
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=110)
    for corner, colour in (("tt", "#4a78a8"), ("ss_cold", "#c0392b"), ("ff_cold", "#27ae60"), ("ff_hot", "#8e44ad")):
        log = SPEC / f"regen/{corner}/command.log"
        found = values(log)
        tau = need(found, "tau_ps", log)
        for tag, mark in (("pos", "o"), ("neg", "s")):
            points = sorted((int(m[1]), v) for name, v in found.items()
                            if (m := re.fullmatch(rf"pos0_{tag}_tres_ps_(\d+)uv", name)))
            if len(points) < 4:
                sys.exit(f"plots: {log} has fewer than four resolution times")
            ax.semilogx([p[0] for p in points], [p[1] for p in points], mark + "-", color=colour, ms=3, lw=1,
                        label=f"{corner}: tau {tau:.1f} ps" if tag == "pos" else None)
    ax.set_xlabel("imbalance from the balance point (uV)")
    ax.set_ylabel("resolution time (ps)")
    ax.set_title("Tile position 0, both signs (regen)", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(DOCS / "regen.png")


if __name__ == "__main__":
    offsets()
    scurve()
    regen()
