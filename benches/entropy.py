"""entropy: every unit's untrimmed imbalance and noise in falran_core, and the entropy model on them.

Run by signoff with SIGNOFF_HEADER (models, .option seed, .temp, .param vdd), SIGNOFF_NETLIST (the
leaf cells, the tile extracted from its layout) and SIGNOFF_DIR (the folder to work in). Prints
'name = number' lines; exits non-zero when a simulation fails or a value is missing.

1. Noise (halfnoise.py, nominal devices, the schematic falran_unit): the half-circuit's trip point,
   transconductance, tau, and the input-referred noise at the cross-coupled node integrated from
   half the clock rate to 1/(4 tau), its variance doubled for the pair: sigma_noise. An estimate for
   a clocked circuit (design-review D12).
2. Offsets: falran_core with its clock tree, XOR tree, always-on control and the eight tiles as
   extracted, starts running with clk low (the always-on flops set by .ic to the running state, VDDS
   at vdd), and one rising clk edge through 50 ohm with 200 ps edges resolves all 64 units. The
   stimulus is a voltage v_k in series with NAND A's matched gates of unit k (they see n2 + v_k;
   v > 0 favours n1 low, q = 0), at the place to which the noise is referred (1 V/V, printed). The
   bench's copy gives every tile a subcircuit of its own with its eight sources; instance names, and
   so the probes and the draws, are those of falran_core. v_k is bisected for all units at once from
   +-100 mV to sigma_noise / 10 (a step count; D26), one 4 ns transient a step, with one netlist and
   seed (D11); each step prints a draw fingerprint (the sum of the kit's threshold shifts drawn for
   the matched devices of all 64 units), which must not change. A unit's offset is the v_k that
   balances it, so a positive offset means q = 1 at v = 0.
   The same bisection runs on the nominal core (the kit's mismatch coefficients set to zero after
   the header; fingerprint 0) in the same run (D13): its offset is each unit's systematic part, the
   mean over the eight tiles is the position's offset s_pos, and a unit's random part is its
   mismatch offset less its nominal offset.
3. Agreement: the mismatch core at v = 0 runs four active cycles at 2.5 MHz; each unit's q is read
   1 ns before each falling edge. A unit beyond three noise sigmas is predicted to settle to its
   sign's value; it matches when its q agrees on all four cycles: match_pct.
4. The model (model/falran_model.py): 10,000 fixed-seed macros with random parts from N(0, sigma_r),
   sigma_r fitted to the 64 random parts (zero mean), plus the position offsets: yield_pct (share at
   or above 0.5 bit) and median_hmin; as figures besides: the yield without the position offsets
   (D9), with sigma_r at the top of its 90% interval from 64 samples, and, at tt, with the noise of
   D12's transient S-curve (scurve.py, run here beside the bisections) in place of the .noise figure.
"""

import concurrent.futures
import math
import os
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import falran_meas as meas  # noqa: E402
import falran_model as model  # noqa: E402
import halfnoise  # noqa: E402
import scurve  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
UNITS = [(t, u) for t in range(8) for u in range(8)]
RESOLUTION = 10             # offsets resolved to sigma_noise / 10, which the model and the 3-sigma
                            # agreement need; the step count follows from it (D26)
SPAN_V = 0.1                # starting bracket of the mismatch core: +-100 mV (about 6 sigma_offset)
SPAN_NOMINAL_V = 0.0032     # of the nominal core, whose offsets are the tile's and tree's systematic
                            # part (0.18 to 0.23 mV at tt: `signoff sim signoff/falran.toml entropy
                            # --corner tt`); a unit at either bound fails the run
T_EDGE = 1e-9               # clk starts rising (the .ic state holds still before it)
T_SAMPLE = 3.8e-9           # q sampled here: 2.5 ns after the units' clock edge, 80 tau at tt
T_STOP = 4e-9
T_MAX = 10e-12              # largest time step: a unit bisected close to its balance point sits
                            # metastable for a while, and larger steps there stop ngspice's Newton
                            # iterations ("timestep too small"; see the design failures)
PERIOD = 400e-9             # the agreement run: four active cycles of the 2.5 MHz clock
CYCLES = 4
SCURVE_CORNER = "tt"        # the transient S-curve (D12) runs at this corner only
SIGMAS = 3.0                # agreement: units beyond three noise sigmas

# The always-on control in its running state with clk low: every flop holds 1 (en_s, rail_ok
# synchronised, rail_good, run_d), the ICG latch holds run = 1, the timer is discharged.
# A flop with q = 1 at clk low: m1 = 1, mb = 0, xm = 1, qs = 0, q = 1, xs = 0.
FLOPS = {"xens1": ("ens1", "ens1s"), "xens2": ("ens2", "ens2s"), "xrok1": ("rok1", "rok1s"),
         "xrok2": ("rok2", "rok2s"), "xrg": ("rg", "rgs"), "xrund": ("rdy", "run_db")}


def running_ic(vdd):
    high, low = f"{vdd}", "0"
    nodes = {"xcore.vdds": high, "xcore.xaon.t": low, "xcore.xaon.run": high, "xcore.xaon.runb": low,
             "xcore.xaon.xrun.l1": high,
             # the sampling flop's master holds with ck low: a defined state (mb high, mf low). Left
             # free, its keeper loop made the operating point fail now and then (gmin and source
             # stepping failed; ngspice then starts from a transient operating point, and in the CI
             # run of the imbalance bench 32 units read no edge at ff_cold: Design failures)
             "xcore.xff.mb": high, "xcore.xff.mf": low}
    for flop, (q, qs) in FLOPS.items():
        base = f"xcore.xaon.{flop}"
        nodes |= {f"{base}.m1": high, f"{base}.mb": low, f"{base}.xm": high, f"{base}.xs": low,
                  f"xcore.xaon.{qs}": low}
        nodes["rdy" if q == "rdy" else f"xcore.xaon.{q}"] = high
    return "\n".join(f".ic v({node})={value}" for node, value in nodes.items())


def hierarchy(netlist_text):
    """falran_tile_0 .. falran_tile_7 (and, for the schematic tile, falran_unit_0 .. 63) with the
    series offset sources, and falran_core using them. Returns (text, [(matched device's path, kind)],
    whether the tile is the flat extracted one)."""
    tile = halfnoise.subckt(netlist_text, "falran_tile")
    parts, probes = [], []
    extracted = not any(line.split()[-1:] == ["falran_unit"] for line in tile)
    if not extracted:
        unit = halfnoise.subckt(netlist_text, "falran_unit")
        matched_names = [("xmna_x", "nmos"), ("xmpa_x", "pmos")]
        parts = [halfnoise.series_unit(unit, f"falran_unit_{k}", f"dc {{vos_{k}}}", "dc 0") for k in range(64)]
    for t in range(8):
        if extracted:
            text, matched = halfnoise.series_tile(tile, f"falran_tile_{t}",
                                                  {u: f"dc {{vos_{8 * t + u}}}" for u in range(8)})
            probes += [(f"xcore.xt{t}.{name}", kind) for u in range(8) for name, kind in matched[u]]
        else:
            lines = []
            for line in tile:
                words = line.split()
                if words and words[0].lower() == ".subckt":
                    line = " ".join([".subckt", f"falran_tile_{t}", *words[2:]])
                elif words and words[-1] == "falran_unit" and words[0].lower().startswith("xu"):
                    line = " ".join(words[:-1] + [f"falran_unit_{8 * t + int(words[0][2:])}"])
                lines.append(line)
            if sum(" falran_unit_" in line for line in lines) != 8:
                raise meas.MeasureError("falran_tile does not hold eight units xu0 .. xu7")
            text = "\n".join(lines)
            probes += [(f"xcore.xt{t}.xu{u}.{name}", kind) for u in range(8) for name, kind in matched_names]
        parts.append(text)
    core = []
    for line in (ROOT / "cells/falran_core.spice").read_text().split("\n"):
        words = line.split()
        if words and words[-1] == "falran_tile" and words[0].startswith("xt"):
            line = " ".join(words[:-1] + [f"falran_tile_{words[0][2:]}"])
        core.append(line)
    parts.append("\n".join(core))
    return "\n".join(parts), probes, extracted


def core_deck(header, netlist, vdd, offsets, title, copies, probes, nominal, clock, t_stop, t_max, measures):
    lines = [f"* entropy {title}: falran_core", f".include {header}",
             *([halfnoise.NOMINAL + "  $ nominal core: the kit's mismatch coefficients set to zero"] if nominal else []),
             f".include {netlist}", f".include {ROOT}/cells/falran_xortree.spice", f".include {copies}",
             ".param " + " ".join(f"vos_{k}={v:.9e}" for k, v in enumerate(offsets)),
             "vsup vdd 0 {vdd}", "ven en 0 {vdd}", f"vclk clks 0 {clock}", "rclk clks clk 50",
             "xcore clk en raw rdy vdd 0 falran_core", "craw raw 0 5f", "crdy rdy 0 5f",
             running_ic(vdd),
             # 1 pA/V from every node: at ss_cold the operating point under these .ic lines found no
             # solution without it ("trouble with node clk", with an ideal n-well source too); with it
             # the failing step ran and all 64 units resolved (hand run of the sign-off's deck)
             ".option rshunt=1e12", f".tran 10p {t_stop:g} 0 {t_max:g}"]
    saves = " ".join(f"v(xcore.q{k})" for k in range(64))
    # each matched device is a subcircuit of the kit's model whose instance is n<kind>
    fingerprint = [f"let fp = fp + @n.{path}.nsg13_lv_{kind}[delvto] * 1e6" for path, kind in probes]
    lines += [".control", "set num_threads=1", f"save v(clk) {saves}", "run", *measures,
              "let fp = 0", *fingerprint, 'echo "fingerprint_uv = $&fp"', ".endc"]
    return "\n".join(lines) + "\n"


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = netlist.read_text()

    # the half-circuit noise uses the schematic falran_unit, also when the tiles are extracted
    cells = halfnoise.with_schematic_unit(netlist, work / "entropy_cells.spice")
    noise = halfnoise.measure(header, cells, vdd, work)
    sigma_n = noise["sigma_noise"]
    print(f"trip_v = {noise['vm']:.6f}")
    print(f"gm_ua_per_v = {noise['gm'] * 1e6:.4f}")
    print("conversion_v_per_v = 1")   # the stimulus is already a voltage at the cross-coupled node
    print(f"tau_est_ps = {noise['tau'] * 1e12:.3f}")
    print(f"noise_band_ghz = {noise['f_hi'] * 1e-9:.4f}")
    print(f"sigma_noise_mv = {sigma_n * 1e3:.5f}")

    copies_text, probes, extracted = hierarchy(text)
    copies = work / "entropy_copies.spice"
    copies.write_text(copies_text)
    print(f"tiles_extracted = {int(extracted)}")

    edge = f"pwl(0 0 {T_EDGE} 0 {T_EDGE + 200e-12} {{vdd}})"
    one_edge = [f"meas tran q{k} find v(xcore.q{k}) at={T_SAMPLE}" for k in range(64)]

    def bisection(nominal):
        tag = "nominal" if nominal else "mismatch"
        fingerprints = []

        def decide(offsets):
            name = f"{tag}_{len(fingerprints):02d}"
            deck = work / f"entropy_{name}.sp"
            deck.write_text(core_deck(header, netlist, vdd, offsets, name, copies, probes, nominal,
                                      edge, T_STOP, T_MAX, one_edge))
            found = meas.values(checked_op(meas.run_ngspice(deck), deck), [f"q{k}" for k in range(64)] + ["fingerprint_uv"])
            fingerprints.append(found["fingerprint_uv"])
            levels = [found[f"q{k}"] for k in range(64)]
            if undecided := [k for k, level in enumerate(levels) if 0.1 * vdd < level < 0.9 * vdd]:
                raise meas.MeasureError(f"{tag}: units {undecided} had not resolved {T_SAMPLE * 1e9:g} ns after the edge")
            return [level < vdd / 2 for level in levels]   # True where v_k won: q = 0

        span = SPAN_NOMINAL_V if nominal else SPAN_V
        steps = math.ceil(math.log2(2 * span / (sigma_n / RESOLUTION)))
        lo, hi = meas.bisect_all(decide, [-span] * 64, [span] * 64, steps)
        return steps, lo, hi, fingerprints

    def four_cycles():
        times = [0.0, 0.0]
        for c in range(CYCLES):
            rise = T_EDGE + c * PERIOD
            times += [rise, 0.0, rise + 200e-12, 1.0, rise + PERIOD / 2, 1.0, rise + PERIOD / 2 + 200e-12, 0.0]
        clock = "pwl(" + " ".join(f"{x:.4e}" if i % 2 == 0 else ("{vdd}" if x else "0")
                                  for i, x in enumerate(times)) + ")"
        measures = [f"meas tran c{c}q{k} find v(xcore.q{k}) at={T_EDGE + c * PERIOD + PERIOD / 2 - 1e-9:.6e}"
                    for c in range(CYCLES) for k in range(64)]
        deck = work / "entropy_cycles.sp"
        deck.write_text(core_deck(header, netlist, vdd, [0.0] * 64, "four active cycles, v = 0", copies, probes,
                                  False, clock, T_EDGE + (CYCLES - 1) * PERIOD + PERIOD / 2 + 1e-9, 1e-9, measures))
        found = meas.values(checked_op(meas.run_ngspice(deck), deck), [f"c{c}q{k}" for c in range(CYCLES) for k in range(64)]
                            + ["fingerprint_uv"])
        return found

    # D12's transient S-curve runs at its corner, tt, beside the bisections (scurve.py; nominal units)
    with_scurve = os.environ.get("SIGNOFF_CORNER") == SCURVE_CORNER
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        mismatch_job = pool.submit(bisection, False)
        nominal_job = pool.submit(bisection, True)
        if with_scurve:
            (work / "scurve").mkdir(exist_ok=True)
            scurve_job = pool.submit(scurve_sigma, header, cells, vdd, work / "scurve", noise)
        steps, lo, hi, fingerprints = mismatch_job.result()
        steps_nominal, lo_n, hi_n, fingerprints_n = nominal_job.result()
        sigma_scurve = scurve_job.result() if with_scurve else None
    cycles = four_cycles()

    for name, prints in (("mismatch", fingerprints), ("nominal", fingerprints_n)):
        for step, fp in enumerate(prints):
            print(f"step {name} {step:02d}: fingerprint_uv = {fp:.6f}")
    if len(set(fingerprints)) != 1 or cycles["fingerprint_uv"] != fingerprints[0]:
        raise meas.MeasureError(f"the mismatch draw changed between steps: {sorted(set(fingerprints))}, "
                                f"agreement run {cycles['fingerprint_uv']}")
    if set(fingerprints_n) != {0.0}:
        raise meas.MeasureError(f"the nominal core drew mismatch: fingerprints {sorted(set(fingerprints_n))}")
    if edge_units := [k for k in range(64) if lo_n[k] == -SPAN_NOMINAL_V or hi_n[k] == SPAN_NOMINAL_V]:
        raise meas.MeasureError(f"nominal units {edge_units} balance at the edge of +-{SPAN_NOMINAL_V * 1e3:g} mV")
    print(f"bisection_steps = {steps}")
    print(f"bisection_steps_nominal = {steps_nominal}")
    print(f"resolution_uv = {(hi[0] - lo[0]) * 1e6:.6f}")
    print(f"fingerprint_uv = {fingerprints[0]:.6f}")

    # offsets in mV, positive toward q = 1: the series voltage that balances the unit
    total = [(a + b) / 2 * 1e3 for a, b in zip(lo, hi)]
    nominal = [(a + b) / 2 * 1e3 for a, b in zip(lo_n, hi_n)]
    random_part = split(total, nominal)
    print(f"nominal_random_max_mv = {max(abs(x) for x in split(nominal, nominal)):.6f}")   # D13: exactly 0
    positions = [statistics.fmean(nominal[8 * t + u] for t in range(8)) for u in range(8)]
    with open(work / "offsets.csv", "w") as table:
        table.write("tile,position,offset_mv,nominal_mv,random_mv\n")
        for k, (t, u) in enumerate(UNITS):
            table.write(f"{t},{u},{total[k]:.6f},{nominal[k]:.6f},{random_part[k]:.6f}\n")
    for k in range(64):
        print(f"unit{k}_offset_mv = {total[k]:.4f}")
        print(f"unit{k}_nominal_mv = {nominal[k]:.4f}")
    sigma_n_mv = sigma_n * 1e3
    sigma_r = math.sqrt(statistics.fmean(r * r for r in random_part))       # zero-mean fit, 64 samples
    print(f"sigma_offset_mv = {sigma_r:.5f}")
    print(f"sigma_total_mv = {statistics.stdev(total):.5f}")
    print(f"ratio = {sigma_r / sigma_n_mv:.4f}")
    for u, s in enumerate(positions):
        print(f"pos{u}_offset_mv = {s:.5f}")
        print(f"pos{u}_offset_sigma = {s / sigma_n_mv:.4f}")
    largest = max(abs(s) for s in positions)
    print(f"max_position_mv = {largest:.5f}")
    print(f"max_position_over_r = {largest / sigma_r:.4f}")

    # agreement with transistors beyond three noise sigmas
    compared = matched = 0
    for k in range(64):
        predicted = model.predicted_bit(total[k], sigma_n_mv, SIGMAS)
        if predicted is None:
            continue
        levels = [cycles[f"c{c}q{k}"] for c in range(CYCLES)]
        if any(0.1 * vdd < level < 0.9 * vdd for level in levels):
            raise meas.MeasureError(f"unit {k} had not settled in the agreement run: {levels}")
        compared += 1
        matched += all((level > vdd / 2) == bool(predicted) for level in levels)
    if compared == 0:
        raise meas.MeasureError("no unit lies beyond three noise sigmas: agreement can't be judged")
    print(f"agreement_units = {compared}")
    print(f"agreement_matched = {matched}")
    print(f"match_pct = {100.0 * matched / compared:.3f}")

    # the model
    result = model.model(sigma_r, positions, sigma_n_mv)
    with open(work / "hmin.csv", "w") as table:        # for the datasheet's plot (tools/plots.py)
        table.write("h_min\n" + "".join(f"{h:.5f}\n" for h in result["h_min"]))
    print(f"yield_pct = {result['yield_pct']:.3f}")
    print(f"median_hmin = {result['median_hmin']:.5f}")
    print(f"yield_no_position_pct = {model.model(sigma_r, [0.0] * 8, sigma_n_mv)['yield_pct']:.3f}")
    sigma_hi = model.sigma_upper(sigma_r, dof=64)
    print(f"sigma_offset_hi_mv = {sigma_hi:.5f}")
    print(f"yield_sigma_hi_pct = {model.model(sigma_hi, positions, sigma_n_mv)['yield_pct']:.3f}")
    if sigma_scurve is not None:
        for line in sigma_scurve[1]:
            print(line)
        print(f"yield_scurve_noise_pct = {model.model(sigma_r, positions, sigma_scurve[0] * 1e3)['yield_pct']:.3f}")


def scurve_sigma(header, cells, vdd, folder, noise):
    """D12's transient S-curve (scurve.py) on the schematic unit: (sigma_transient in V, its printed lines)."""
    lines = []                                 # printed after the bisections, in one block
    sigma = scurve.measure(header, cells, vdd, folder, noise, say=lines.append)
    return sigma, lines


def checked_op(text, deck):
    """A step whose operating point failed is void: ngspice then goes on from a transient operating
    point whose latch and flop states are not those set by .ic."""
    if "Transient op started" in text or "source stepping failed" in text:
        raise meas.MeasureError(f"{deck.name}: the operating point failed (ngspice fell back to a transient one)")
    return text


def split(total, nominal):
    """A unit's random part: its mismatch offset less its nominal offset (design-review D13)."""
    if len(total) != len(nominal):
        raise meas.MeasureError("mismatch and nominal offsets differ in length")
    return [a - b for a, b in zip(total, nominal)]


if __name__ == "__main__":
    try:
        main()
    except (meas.MeasureError, model.NoiseError) as error:
        print(f"entropy: {error}", file=sys.stderr)
        sys.exit(1)
