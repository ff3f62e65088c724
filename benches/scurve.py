"""scurve: a transient check of the .noise estimate on falran_unit (design-review D12).

Run by signoff (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD); nominal devices.

It runs on the schematic falran_unit, also where the tiles are extracted: it checks the .noise method
(the half-circuit's density, its band and the doubling for the pair) against decisions of the same
circuit, which five whole extracted tiles clocked 500 times would not do better for the cost. The
entropy bench takes its noise figure from the extracted tile (halfnoise.measure_tile, D32) and runs
this check beside it at tt, with the schematic unit's .noise figure as its reference.

1. halfnoise.py gives the half-circuit's transconductance gm, the regeneration time constant tau and
   the input-referred noise at the cross-coupled node in the band from half the clock rate to
   1/(4 tau): sigma_single, and sigma_noise = sqrt(2) sigma_single for the pair.
2. Five copies of falran_unit, each with its q and qb loaded alike, are clocked 500 times. In each,
   a seeded trrandom voltage source sits in series with each NAND's matched gates (halfnoise's
   series_unit; independent draws, gaussian, a new value every ts = 1/(2 f_hi)). Its standard
   deviation is set so that its in-band variance (the held samples' sinc-squared density
   integrated to f_hi) equals sigma_single squared: the pair then carries sigma_noise.
3. Without noise, the units' balance offset b is bisected first (all five units alike). With noise
   the 50% point moves away from b (by about one sigma at tt), so a pilot run of 100 decisions at
   b + k sigma_noise, k = -3, -1.5, 0, 1.5, 3, finds the noisy centre c where P crosses 1/2. Then
   unit j gets c + k_j sigma_noise in series with NAND A, k = -1.5, -0.75, 0, 0.75, 1.5; its 500
   decisions give P(q = 1) at five imbalances.
4. A probit fit, Phi^-1(P) against the imbalance in volts, gives the transient sigma; printed with
   the .noise figure and their ratio, which should lie within 30% of 1.

The clock of this check is 125 MHz (2 ns high, 6 ns low, 0.1 ns edges) so that 500 decisions take
4 us: a decision depends only on the noise around its own rising edge, and 6 ns of precharge leave
no memory of the last decision in the stack nodes.
"""

import math
import os
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import falran_meas as meas  # noqa: E402
import halfnoise  # noqa: E402

CYCLES = 500
PILOT_CYCLES = 100
PILOT_K = [-3.0, -1.5, 0.0, 1.5, 3.0]
PERIOD = 8e-9
T_RISE = 0.5e-9           # ck starts rising; it falls 2 ns later
T_SAMPLE = 2.4e-9         # within each period, just before the falling edge
K = [-1.5, -0.75, 0.0, 0.75, 1.5]
STEPS = 20                # bisection steps for the balance point, a count
SEED_NOTE = "trrandom draws follow the header's .option seed"


def p_key(k):
    """The printed name of P(q = 1) at k noise sigmas: p_one_at_m1p5 for k = -1.5."""
    return f"p_one_at_{str(k).replace('-', 'm').replace('.', 'p')}"


def in_band_share(steps=2000):
    """The share of a held random sequence's variance below f_hi = 1/(2 ts): integral of sinc^2."""
    total = 0.0
    for i in range(steps):
        x = (i + 0.5) / steps * math.pi / 2
        total += (math.sin(x) / x) ** 2 / steps
    return total


def deck(header, netlist, vdd, offsets, noise_std, ts, cycles, name):
    unit = halfnoise.subckt(Path(netlist).read_text(), "falran_unit")
    lines = [f"* scurve {name}", f".include {header}", halfnoise.NOMINAL, f".include {netlist}",
             "vsup vdds 0 {vdd}", "xnw vdds vnw 0 falran_nwbias",
             f"vck ck 0 pulse(0 {{vdd}} {T_RISE} 0.1n 0.1n 1.9n {PERIOD})"]
    for j, offset in enumerate(offsets):
        if noise_std:
            a = f"dc 0 trrandom(2 {ts:.4e} 0 {noise_std:.6e} {offset:.9e})"
            b = f"dc 0 trrandom(2 {ts:.4e} 0 {noise_std:.6e} 0)"
        else:   # the same two series sources as with noise: a 0 V source on one side alone moved the
            a, b = f"dc {offset:.9e}", "dc 0"   # noiseless balance by millivolts in a hand run
        lines += [halfnoise.series_unit(unit, f"falran_unit_s{j}", a, b),
                  f"xu{j} ck q{j} vdds vnw 0 falran_unit_s{j}",
                  # q loaded like qb: one XOR input (as the unit's own dummy) and 6 fF of wire
                  *halfnoise.xor_input_load(f"q{j}", f"lq{j}"), f"clq{j} q{j} 0 6f"]
    stop = cycles * PERIOD
    lines += [f".tran 0.2n {stop:.6e} 0 {min(ts, 0.2e-9):.4e}", ".control", "set num_threads=1",
              "set wr_singlescale", "run", "linearize " + " ".join(f"v(q{j})" for j in range(len(offsets))),
              f"wrdata {name}.txt " + " ".join(f"v(q{j})" for j in range(len(offsets))), ".endc"]
    return "\n".join(lines) + "\n"


def decisions(path, units, cycles, vdd):
    rows = meas.read_table(path, units + 1)
    step = rows[1][0] - rows[0][0]
    out = [[] for _ in range(units)]
    for c in range(cycles):
        t = c * PERIOD + T_SAMPLE
        row = rows[round((t - rows[0][0]) / step)]
        if abs(row[0] - t) > step / 4:
            raise meas.MeasureError(f"{path.name} has no point at {t:g} s")
        for j in range(units):
            level = row[1 + j]
            if 0.1 * vdd < level < 0.9 * vdd:
                raise meas.MeasureError(f"unit {j} had not resolved in cycle {c}")
            out[j].append(level > vdd / 2)
    return out


def probit(p):
    """Phi^-1(p) by bisection on math.erf (no scipy needed)."""
    lo, hi = -10.0, 10.0
    for _ in range(100):
        mid = (lo + hi) / 2
        if 0.5 * (1 + math.erf(mid / math.sqrt(2))) < p:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    # where the tile is extracted, the check runs on the schematic unit, whose half the .noise
    # estimate is taken from
    netlist = halfnoise.with_schematic_unit(Path(os.environ["SIGNOFF_NETLIST"]).resolve(), work / "scurve_cells.spice")
    noise = halfnoise.measure(header, netlist, vdd, work)
    print(f"sigma_noise_mv = {noise['sigma_noise'] * 1e3:.5f}")
    measure(header, netlist, vdd, work, noise)


def measure(header, netlist, vdd, work, noise, say=print, run=meas.run_ngspice):
    """The transient S-curve on the schematic unit; prints its figures and returns sigma_transient (V).
    netlist must hold falran_unit (halfnoise.with_schematic_unit); noise is halfnoise.measure's on that
    unit; run is the ngspice runner (meas.run_ngspice, or a Tally's run that counts)."""
    sigma_v = noise["sigma_noise"]
    ts = 1 / (2 * noise["f_hi"])
    noise_std = noise["sigma_single"] / math.sqrt(in_band_share())
    say(f"noise_step_ps = {ts * 1e12:.3f}")
    say(f"noise_source_mv = {noise_std * 1e3:.5f}")

    calls = [0]

    def decide(points):
        """True where the series offset won (q = 0)."""
        name = f"balance_{calls[0]:02d}"
        calls[0] += 1
        (work / f"{name}.sp").write_text(deck(header, netlist, vdd, points, 0, ts, 2, name))
        run(work / f"{name}.sp")
        return [not d[-1] for d in decisions(work / f"{name}.txt", len(points), 2, vdd)]

    lo, hi = meas.bisect_all(decide, [-0.05], [0.05], STEPS)
    balance = (lo[0] + hi[0]) / 2
    say(f"balance_mv = {balance * 1e3:.6f}")

    pilot = [balance + k * sigma_v for k in PILOT_K]
    (work / "pilot.sp").write_text(deck(header, netlist, vdd, pilot, noise_std, ts, PILOT_CYCLES, "pilot"))
    run(work / "pilot.sp")
    shares = [sum(got) / len(got) for got in decisions(work / "pilot.txt", len(PILOT_K), PILOT_CYCLES, vdd)]
    # P(q = 1) falls as the series offset rises: the centre is where it crosses 1/2
    crossings = [a + (b - a) * (pa - 0.5) / (pa - pb) for (a, pa), (b, pb) in zip(zip(pilot, shares), zip(pilot[1:], shares[1:]))
                 if pa >= 0.5 > pb]
    if not crossings:
        raise meas.MeasureError(f"the pilot run's P(q = 1) never crosses 1/2: {shares}")
    centre = crossings[0]
    say(f"centre_shift_mv = {(centre - balance) * 1e3:.6f}")

    offsets = [centre + k * sigma_v for k in K]
    (work / "noisy.sp").write_text(deck(header, netlist, vdd, offsets, noise_std, ts, CYCLES, "noisy"))
    run(work / "noisy.sp")
    picks = decisions(work / "noisy.txt", len(K), CYCLES, vdd)
    xs, ys = [], []
    for k, offset, got in zip(K, offsets, picks):
        p = sum(got) / len(got)     # P(q = 1) falls as the series offset rises
        say(f"{p_key(k)} = {p:.4f}")
        if 0 < p < 1:
            xs.append(centre - offset)
            ys.append(probit(p))
    if len(xs) < 3:
        raise meas.MeasureError("fewer than three imbalances gave a probability strictly between 0 and 1")
    slope = statistics.linear_regression(xs, ys).slope
    if slope <= 0:
        raise meas.MeasureError("P(q = 1) does not rise with the imbalance")
    sigma_t = 1 / slope
    say(f"sigma_transient_mv = {sigma_t * 1e3:.5f}")
    say(f"sigma_ratio = {sigma_t / sigma_v:.4f}")
    return sigma_t


if __name__ == "__main__":
    try:
        main()
    except meas.MeasureError as error:
        print(f"scurve: {error}", file=sys.stderr)
        sys.exit(1)
