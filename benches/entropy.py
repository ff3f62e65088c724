"""entropy: every unit's untrimmed imbalance and noise in falran_core, and the entropy model on them.

Run by signoff with SIGNOFF_HEADER (models, .option seed, .temp, .param vdd), SIGNOFF_NETLIST (the
leaf cells, the tile extracted from its layout) and SIGNOFF_DIR (the folder to work in). Prints
'name = number' lines; exits non-zero when a simulation fails or a value is missing.

1. Noise (halfnoise.measure_tile, nominal devices, design-review D32): the half-circuit of each of
   the eight positions of the extracted falran_tile, its loop opened (NAND A's matched gates cut
   from xu<u>_n2 to a source), NAND B, the other units and every drawn wire in place, each q loaded
   as in falran_core (one XOR input and the core's 4 fF wire), ck high: its trip point, its
   transconductance, and the input-referred noise at the cross-coupled node integrated from half
   the clock rate to 1/(4 tau), its variance doubled for the pair; tau from the closed unit of the
   extracted tile. An estimate for a clocked circuit (D12). The bench uses the position with the
   least noise (sigma_noise, R the largest: the entropy budget's side) and prints it with every
   position's figures, and the schematic falran_unit's figures beside them (the unit without its
   wires, which the estimate used before the tile was drawn).
2. Offsets: falran_core with its clock tree, always-on control, power block, n-well generator and
   the eight tiles as extracted, starts running with clk low (the always-on flops set by .ic to the
   running state, VDDS at vdd), and one rising clk edge through 50 ohm with 200 ps edges resolves
   all 64 units; a unit's decision is the sign of v(n1) - v(n2) at 3.8 ns, and its nodes must then
   be a fifth of the supply apart or more (else the run fails). The bench's copy of the core drops
   only what follows the tiles in its netlist, the XOR tree xx and the sampling flop xff (D36, D42):
   mismatch is drawn in netlist order, so every block before them keeps its draws, and the rail's
   droop and the real clock edge stay. In their place each q carries one XOR input (drawn as the
   unit's own dummy) beside the core's 4 fF wire, the flop's clock leaf cks a 4 fF capacitor for its
   clock inverter, and the flop's output sq (read only by the always-on clamp, whose raw output this
   bench does not read) is held low.
   The stimulus is a voltage v_k in series with NAND A's matched gates of unit k (they see n2 + v_k;
   v > 0 favours n1 low, q = 0), at the place to which the noise is referred (1 V/V, printed). The
   bench's copy gives every tile a subcircuit of its own with its eight sources; instance names, and
   so the probes and the draws, are those of falran_core. v_k is bisected for all units at once from
   +-100 mV to sigma_noise / 10 (a step count; D26), one 4 ns transient a step, with one netlist and
   seed (D11), each later step's operating point found from the first step's (.nodeset); each step
   prints a draw fingerprint (the sum of the kit's threshold shifts drawn for
   the matched devices of all 64 units), which must not change, and which equals the whole core's.
   A unit's offset is the v_k that balances it, so a positive offset means q = 1 at v = 0.
   The same bisection runs on the nominal core (the kit's mismatch coefficients set to zero after
   the header; fingerprint 0) beside it (D13): its offset is each unit's systematic part, the mean
   over the eight tiles is the position's offset s_pos, and a unit's random part is its mismatch
   offset less its nominal offset.
3. Agreement: the mismatch core at v = 0 runs four active cycles at 2.5 MHz; each unit's q is read
   1 ns before each falling edge. A unit beyond three noise sigmas is predicted to settle to its
   sign's value; it matches when its q agrees on all four cycles: match_pct.
4. The model (model/falran_model.py): 10,000 fixed-seed macros with random parts from N(0, sigma_r),
   sigma_r fitted to the 64 random parts (zero mean), plus the position offsets: yield_pct (share at
   or above 0.5 bit) and median_hmin; as figures besides: the yield without the position offsets
   (D9), with sigma_r at the top of its 90% interval from 64 samples, and, at tt, with the noise of
   D12's transient S-curve (scurve.py, run here beside the bisections on the schematic unit, whose
   .noise figure it checks) in place of the .noise figure.
5. Timing: ngspice_runs and ngspice_core_s (each run is one thread) for the sign-off's share table.
   The two bisections run side by side, so the bench runs two ngspice at once (three at tt, where
   the S-curve runs beside them): ngspice_parallel.
"""

import concurrent.futures
import dataclasses
import math
import os
import statistics
import sys
import time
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
T_SAMPLE = 3.8e-9           # each unit's decision read here, as the sign of v(n1) - v(n2): at ss_cold
                            # the tiles' clock rises 1.4 ns after clk's edge, and a unit bisected 49 uV
                            # or less from its balance had its nodes 1.04 V apart here while its q,
                            # two inverters behind, still stood at 0.27 V (hand run of the deck of
                            # `signoff sim signoff/falran.toml entropy --corner ss_cold`, seed 2, step
                            # mismatch_09, whose q read failed the run)
T_STOP = 4e-9
T_MAX = 10e-12              # largest time step: a unit bisected close to its balance point sits
                            # metastable for a while, and larger steps there stop ngspice's Newton
                            # iterations ("timestep too small"; see the design failures)
PERIOD = 400e-9             # the agreement run: four active cycles of the 2.5 MHz clock
CYCLES = 4
SCURVE_CORNER = "tt"        # the transient S-curve (D12) runs at this corner only
SIGMAS = 3.0                # agreement: units beyond three noise sigmas
RESOLVED = 0.2              # a unit's nodes at least this share of vdd apart at T_SAMPLE: decided
BISECTIONS = 2              # the mismatch and the nominal core, bisected side by side
DROPPED = ("xx", "xff")     # what follows the tiles in falran_core: the XOR tree and the sampling flop
FLOP_CLOCK_F = "4f"         # the flop's clock input on cks in its place: one inverter (0.3 um / 0.15 um)
                            # and the gates its output drives, as regen's fixture takes it

# The always-on control in its running state with clk low: every flop holds 1 (en_s, rail_ok
# synchronised, rail_good, run_d), the ICG latch holds run = 1, the timer is discharged.
# A flop with q = 1 at clk low: m1 = 1, mb = 0, xm = 1, qs = 0, q = 1, xs = 0.
FLOPS = {"xens1": ("ens1", "ens1s"), "xens2": ("ens2", "ens2s"), "xrok1": ("rok1", "rok1s"),
         "xrok2": ("rok2", "rok2s"), "xrg": ("rg", "rgs"), "xrund": ("rdy", "run_db")}


@dataclasses.dataclass(frozen=True)
class Bench:
    """What every step needs: the run's files and supply, the core copy and its probes, and the
    ngspice runner that counts runs and seconds."""
    header: Path
    netlist: Path
    work: Path
    vdd: float
    corner: str
    tally: meas.Tally
    copies: Path = None
    probes: tuple = ()
    extracted: bool = True


def unit_node(bench, k, n):
    """Cross-coupled node n (n1, n2) of unit k in the deck: xu<u>_n1 in the flat extracted tile."""
    t, u = divmod(k, 8)
    return f"xcore.xt{t}.xu{u}_{n}" if bench.extracted else f"xcore.xt{t}.xu{u}.{n}"


def running_ic(vdd):
    """.ic lines of the always-on control in its running state. The sampling flop, whose master
    needed .ic lines of its own (its keeper loop made the operating point fail now and then), is not
    in the bench's core, and its lines went with it."""
    high, low = f"{vdd}", "0"
    nodes = {"xcore.vdds": high, "xcore.xaon.t": low, "xcore.xaon.run": high, "xcore.xaon.runb": low,
             "xcore.xaon.xrun.l1": high}
    # the timer's latch released, as en high leaves it, and falran_por released: with these free, the
    # operating point of one bisection step failed at tt on seed 2 (Design failures)
    nodes |= {"xcore.xaon.c": low, "xcore.xaon.cb": high, "xcore.xaon.clrb": high, "xcore.xaon.clr": low,
              "xcore.por": low}
    for flop, (q, qs) in FLOPS.items():
        base = f"xcore.xaon.{flop}"
        nodes |= {f"{base}.m1": high, f"{base}.mb": low, f"{base}.xm": high, f"{base}.xs": low,
                  f"xcore.xaon.{qs}": low}
        nodes["rdy" if q == "rdy" else f"xcore.xaon.{q}"] = high
    return "\n".join(f".ic v({node})={value}" for node, value in nodes.items())


def _element(words):
    """Whether a netlist line's words are an element (not a comment, a dot line or empty)."""
    return bool(words) and words[0][0] not in "*.$+"


def _nodes(words):
    """The nodes of an element line: x instances d ... model; two-terminal elements their two nodes."""
    if words[0][0].lower() == "x":
        return [w for w in words[1:-1] if "=" not in w]
    return words[1:3]


def bisection_core(core_lines):
    """falran_core as the bisection runs it (D36, D42): each tile xt<t> is falran_tile_<t>, and the
    XOR tree and the flop, which follow the tiles, are dropped with any passive element or source
    (a supply tap) that then connects to nothing kept; in their place each q carries one XOR input
    and cks the flop's clock input, and sq is held low. Everything before them stays as drawn, so
    the draws do. Returns the lines."""
    words_of = [line.split() for line in core_lines]
    tiles = [i for i, w in enumerate(words_of) if _element(w) and w[-1] == "falran_tile" and w[0].startswith("xt")]
    if len(tiles) != 8:
        raise meas.MeasureError(f"falran_core has {len(tiles)} tiles, not eight")
    where = {w[0].lower(): i for i, w in enumerate(words_of) if _element(w)}
    if missing := [name for name in DROPPED if name not in where]:
        raise meas.MeasureError(f"falran_core has no {', '.join(missing)}")
    if before := [name for name in DROPPED if where[name] < tiles[-1]]:
        raise meas.MeasureError(f"{', '.join(before)} come before the last tile: dropping them would change the draws")
    dropped = {where[name] for name in DROPPED}
    dropped_nodes = {n for i in dropped for n in _nodes(words_of[i])}
    changed = True
    while changed:                       # a tap that fed only a dropped block goes with it
        changed = False
        kept = [i for i, w in enumerate(words_of) if _element(w) and i not in dropped]
        used = {}
        for i in kept:
            for n in _nodes(words_of[i]):
                used[n] = used.get(n, 0) + 1
        for i in kept:
            w = words_of[i]
            if w[0][0].lower() in "cvri" and any(n in dropped_nodes and used[n] == 1 for n in _nodes(w)):
                dropped.add(i)
                dropped_nodes |= set(_nodes(w))
                changed = True
    out = []
    for i, (line, w) in enumerate(zip(core_lines, words_of)):
        if i == where["xx"]:
            out.append("* in place of the XOR tree: each q loads one XOR input, drawn as the unit's own dummy")
            for k in range(64):
                out += halfnoise.xor_input_load(f"q{k}", f"lq{k}", "vdds", "vss")
        if i == where["xff"]:
            out += ["* in place of the sampling flop: its clock input on cks, and its output sq held low",
                    f"ccks_flop cks vss {FLOP_CLOCK_F}", "vsq_hold sq vss 0"]
        if i in dropped:
            continue
        if i in tiles:
            line = " ".join(w[:-1] + [f"falran_tile_{w[0][2:]}"])
        out.append(line)
    return out


def hierarchy(netlist_text):
    """falran_tile_0 .. falran_tile_7 (and, for the schematic tile, falran_unit_0 .. 63) with the
    series offset sources, and falran_core as bisection_core() gives it. Returns (text, [(matched
    device's path, kind)], whether the tile is the flat extracted one)."""
    tile = halfnoise.subckt(netlist_text, "falran_tile")
    extracted = halfnoise.is_extracted(netlist_text)
    parts, probes = [], []
    if not extracted:
        unit = halfnoise.subckt(netlist_text, "falran_unit")
        parts = [halfnoise.series_unit(unit, f"falran_unit_{k}", f"dc {{vos_{k}}}", "dc 0") for k in range(64)]
    for t in range(8):
        if extracted:
            text, matched = halfnoise.series_tile(tile, f"falran_tile_{t}",
                                                  {u: f"dc {{vos_{8 * t + u}}}" for u in range(8)})
            probes += [(f"xcore.xt{t}.{name}", kind) for u in range(8) for name, kind in matched[u]]
        else:
            text = halfnoise.renamed_tile(tile, f"falran_tile_{t}", {u: f"falran_unit_{8 * t + u}" for u in range(8)})
            probes += [(f"xcore.xt{t}.xu{u}.{name}", kind) for u in range(8)
                       for name, kind in (("xmna_x", "nmos"), ("xmpa_x", "pmos"))]
        parts.append(text)
    core = halfnoise.subckt((ROOT / "cells/falran_core.spice").read_text(), "falran_core")
    parts.append("\n".join(bisection_core(core)))
    return "\n".join(parts), probes, extracted


def core_deck(bench, offsets, title, nominal, clock, t_stop, t_max, saves, measures, nodeset=None, write_op=None):
    """One transient of the bench's core. nodeset: a file of .nodeset lines (an earlier step's
    operating point), the starting guess of this one's; write_op: where this run writes its
    operating point (ngspice's wrnodev, 100 ps into a short transient) for the steps after it."""
    lines = [f"* entropy {title}: falran_core up to its tiles (the XOR tree and the flop dropped)",
             f".include {bench.header}",
             *([halfnoise.NOMINAL + "  $ nominal core: the kit's mismatch coefficients set to zero"] if nominal else []),
             f".include {bench.netlist}", f".include {bench.copies}",
             ".param " + " ".join(f"vos_{k}={v:.9e}" for k, v in enumerate(offsets)),
             "vsup vdd 0 {vdd}", "ven en 0 {vdd}", f"vclk clks 0 {clock}", "rclk clks clk 50",
             "xcore clk en raw rdy vdd 0 falran_core", "craw raw 0 5f", "crdy rdy 0 5f",
             running_ic(bench.vdd),
             # 1 pA/V from every node: at ss_cold the operating point under these .ic lines found no
             # solution without it ("trouble with node clk", with an ideal n-well source too); with it
             # the failing step ran and all 64 units resolved (hand run of the sign-off's deck)
             ".option rshunt=1e12", f".tran 10p {t_stop:g} 0 {t_max:g}",
             *([f".include {nodeset}"] if nodeset else [])]
    # each matched device is a subcircuit of the kit's model whose instance is n<kind>
    fingerprint = [f"let fp = fp + @n.{path}.nsg13_lv_{kind}[delvto] * 1e6" for path, kind in bench.probes]
    # the operating point is written 100 ps into a short transient before the run, at the run's own
    # step limit (the clock moves at T_EDGE): a run stopped at time 0 and resumed printed "timestep
    # too small" at its initial time point, and so did a 10 ps transient at its default step limit
    # (ss_cold, seed 2). wrnodev takes the file's name in the deck's folder, where ngspice runs:
    # ngspice lowercases the words of a control line, and a path with capitals is not written
    run = ([f"tran 10p 100p 0 {t_max:g}", f"wrnodev {write_op.name.lower()}", "reset", "run"] if write_op
           else ["run"])
    lines += [".control", "set num_threads=1", f"save v(clk) {' '.join(saves)}", *run, *measures,
              # twelve digits: echo's six would hide a change in one device's draw of a few uV
              "let fp = 0", *fingerprint, "set numdgt=12", "print fp", ".endc"]
    return "\n".join(lines) + "\n"


def noise_step(bench):
    """Step 1: the noise at the cross-coupled nodes, from the extracted tile's half-circuits (D32).
    Prints the figures; returns (the figures used, the schematic unit's figures, its netlist)."""
    cells = halfnoise.with_schematic_unit(bench.netlist, bench.work / "entropy_cells.spice")
    schematic = halfnoise.measure(bench.header, cells, bench.vdd, bench.work, run=bench.tally.run)
    if halfnoise.is_extracted(bench.netlist.read_text()):
        positions = halfnoise.measure_tile(bench.header, bench.netlist, bench.vdd, bench.work, run=bench.tally.run)
        used = min(range(len(positions)), key=lambda u: positions[u]["sigma_noise"])
        noise = positions[used]
        for u, figures in enumerate(positions):
            print(f"pos{u}_tau_est_ps = {figures['tau'] * 1e12:.3f}")
            print(f"pos{u}_sigma_noise_mv = {figures['sigma_noise'] * 1e3:.5f}")
        print("noise_extracted = 1")
        print(f"noise_position = {used}")   # the least noise: R the largest
        print(f"sigma_noise_max_mv = {max(f['sigma_noise'] for f in positions) * 1e3:.5f}")
        print(f"tau_est_max_ps = {max(f['tau'] for f in positions) * 1e12:.3f}")
    else:                                   # the schematic tile: its unit is the circuit bisected
        noise = schematic
        print("noise_extracted = 0")
    print(f"tau_est_schematic_ps = {schematic['tau'] * 1e12:.3f}")
    print(f"sigma_noise_schematic_mv = {schematic['sigma_noise'] * 1e3:.5f}")
    print(f"trip_v = {noise['vm']:.6f}")
    print(f"gm_ua_per_v = {noise['gm'] * 1e6:.4f}")
    print("conversion_v_per_v = 1")   # the stimulus is already a voltage at the cross-coupled node
    print(f"tau_est_ps = {noise['tau'] * 1e12:.3f}")
    print(f"noise_band_ghz = {noise['f_hi'] * 1e-9:.4f}")
    print(f"sigma_noise_mv = {noise['sigma_noise'] * 1e3:.5f}")
    return noise, schematic, cells


def bisection(bench, nominal, sigma_n):
    """Step 2: all 64 offsets of the mismatch (or nominal) core, bisected together. Returns
    (steps, lo, hi, fingerprints)."""
    tag = "nominal" if nominal else "mismatch"
    edge = f"pwl(0 0 {T_EDGE} 0 {T_EDGE + 200e-12} {{vdd}})"
    saves = [f"v({unit_node(bench, k, n)})" for k in range(64) for n in ("n1", "n2")]
    one_edge = [x for k in range(64) for x in (f"let dd{k} = v({unit_node(bench, k, 'n1')}) - v({unit_node(bench, k, 'n2')})",
                                               f"meas tran d{k} find dd{k} at={T_SAMPLE}")]
    fingerprints = []

    op_written, nodeset = bench.work / f"entropy_{tag}_op.txt", bench.work / f"entropy_{tag}_nodeset.spice"

    def decide(offsets):
        first = not fingerprints
        name = f"{tag}_{len(fingerprints):02d}"
        deck = bench.work / f"entropy_{name}.sp"
        # the first step writes its operating point, and every later step starts its own from it
        # (.nodeset): the offsets move a gate by at most the bracket, with every unit precharged, so
        # the guess is close and ngspice skips the gmin stepping that the first step needs
        guess = None if first or not nodeset.exists() else nodeset

        def write(aided):
            if first and not aided:
                op_written.unlink(missing_ok=True)   # a failed first step leaves no guess behind it
            deck.write_text(core_deck(bench, offsets, name, nominal, edge, T_STOP, T_MAX, saves, one_edge,
                                      nodeset=guess if aided else None,
                                      write_op=op_written if aided and first else None))
        text = run_aided(bench, deck, write, aided=first or guess is not None)
        found = meas.values(text, [f"d{k}" for k in range(64)] + ["fp"])
        if first:
            try:
                nodeset.write_text(nodeset_lines(op_written))
            except meas.MeasureError as failed:   # the later steps then find their own, as this one did
                print(f"entropy: {failed}; the later steps run without a starting guess", file=sys.stderr)
        fingerprints.append(found["fp"])
        apart = [found[f"d{k}"] for k in range(64)]
        # a unit decided has its nodes a rail apart; a fifth of the supply is well past the point
        # where regeneration could still turn the sign
        if undecided := [k for k, d in enumerate(apart) if abs(d) < RESOLVED * bench.vdd]:
            raise meas.MeasureError(f"{tag}: units {undecided} had not resolved at {T_SAMPLE * 1e9:g} ns "
                                    f"(|v(n1) - v(n2)| below {RESOLVED:g} vdd)")
        return [d < 0 for d in apart]   # True where v_k won: n1 low, q = 0

    span = SPAN_NOMINAL_V if nominal else SPAN_V
    steps = math.ceil(math.log2(2 * span / (sigma_n / RESOLUTION)))
    lo, hi = meas.bisect_all(decide, [-span] * 64, [span] * 64, steps)
    return steps, lo, hi, fingerprints


def run_aided(bench, deck, write, aided):
    """Writes the deck (write(aided)) and runs it, its operating point checked. The operating point's
    file and the starting guess are aids only: where a run that used one fails, it runs again as a
    plain run (write(False)) and says so. Returns ngspice's output."""
    write(aided)
    try:
        return checked_op(bench.tally.run(deck), deck)
    except meas.MeasureError as failed:
        if not aided:
            raise
        print(f"entropy: {failed}; {deck.name} runs again without the operating point's file or guess",
              file=sys.stderr)
    write(False)
    return checked_op(bench.tally.run(deck), deck)


def nodeset_lines(op_file):
    """wrnodev's '.ic v(node) = value' lines as .nodeset lines; an error if it wrote none."""
    if not op_file.exists():
        raise meas.MeasureError(f"{op_file.name}: the first step wrote no operating point")
    lines = [".nodeset " + line[len(".ic "):] for line in op_file.read_text().splitlines() if line.startswith(".ic v(")]
    if not lines:
        raise meas.MeasureError(f"{op_file.name} holds no node voltage")
    return "* the first bisection step's operating point, as the later steps' starting guess\n" + "\n".join(lines) + "\n"


def four_cycles(bench):
    """Step 3's run: the mismatch core at v = 0, four active cycles; q of every unit before each
    falling edge, and the fingerprint."""
    times = [0.0, 0.0]
    for c in range(CYCLES):
        rise = T_EDGE + c * PERIOD
        times += [rise, 0.0, rise + 200e-12, 1.0, rise + PERIOD / 2, 1.0, rise + PERIOD / 2 + 200e-12, 0.0]
    clock = "pwl(" + " ".join(f"{x:.4e}" if i % 2 == 0 else ("{vdd}" if x else "0")
                              for i, x in enumerate(times)) + ")"
    measures = [f"meas tran c{c}q{k} find v(xcore.q{k}) at={T_EDGE + c * PERIOD + PERIOD / 2 - 1e-9:.6e}"
                for c in range(CYCLES) for k in range(64)]
    deck = bench.work / "entropy_cycles.sp"
    guess = bench.work / "entropy_mismatch_nodeset.spice"   # the mismatch bisection's first operating point

    def write(aided):
        deck.write_text(core_deck(bench, [0.0] * 64, "four active cycles, v = 0", False, clock,
                                  T_EDGE + (CYCLES - 1) * PERIOD + PERIOD / 2 + 1e-9, 1e-9,
                                  [f"v(xcore.q{k})" for k in range(64)], measures,
                                  nodeset=guess if aided else None))
    text = run_aided(bench, deck, write, aided=guess.exists())
    return meas.values(text, [f"c{c}q{k}" for c in range(CYCLES) for k in range(64)] + ["fp"])


def check_draws(mismatch, nominal, cycles):
    """D11: one draw in every step and in the agreement run; none on the nominal core. Prints the
    fingerprints; returns the mismatch core's."""
    (steps, lo, hi, fingerprints), (steps_n, lo_n, hi_n, fingerprints_n) = mismatch, nominal
    for name, prints in (("mismatch", fingerprints), ("nominal", fingerprints_n)):
        for step, fp in enumerate(prints):
            print(f"step {name} {step:02d}: fingerprint_uv = {fp:.6f}")
    if len(set(fingerprints)) != 1 or cycles["fp"] != fingerprints[0]:
        raise meas.MeasureError(f"the mismatch draw changed between steps: {sorted(set(fingerprints))}, "
                                f"agreement run {cycles['fp']}")
    if set(fingerprints_n) != {0.0}:
        raise meas.MeasureError(f"the nominal core drew mismatch: fingerprints {sorted(set(fingerprints_n))}")
    if edge_units := [k for k in range(64) if lo_n[k] == -SPAN_NOMINAL_V or hi_n[k] == SPAN_NOMINAL_V]:
        raise meas.MeasureError(f"nominal units {edge_units} balance at the edge of +-{SPAN_NOMINAL_V * 1e3:g} mV")
    print(f"bisection_steps = {steps}")
    print(f"bisection_steps_nominal = {steps_n}")
    print(f"resolution_uv = {(hi[0] - lo[0]) * 1e6:.6f}")
    print(f"fingerprint_uv = {fingerprints[0]:.6f}")
    return fingerprints[0]


def split_and_positions(bench, mismatch, nominal, sigma_n_mv):
    """Step 2's result: offsets, their systematic and random parts (D13) and the position offsets.
    Prints them and writes offsets.csv; returns (total, sigma_r, positions), offsets in mV."""
    (_, lo, hi, _), (_, lo_n, hi_n, _) = mismatch, nominal
    # offsets in mV, positive toward q = 1: the series voltage that balances the unit
    total = [(a + b) / 2 * 1e3 for a, b in zip(lo, hi)]
    systematic = [(a + b) / 2 * 1e3 for a, b in zip(lo_n, hi_n)]
    random_part = split(total, systematic)
    print(f"nominal_random_max_mv = {max(abs(x) for x in split(systematic, systematic)):.6f}")   # D13: exactly 0
    positions = [statistics.fmean(systematic[8 * t + u] for t in range(8)) for u in range(8)]
    with open(bench.work / "offsets.csv", "w") as table:
        table.write("tile,position,offset_mv,nominal_mv,random_mv\n")
        for k, (t, u) in enumerate(UNITS):
            table.write(f"{t},{u},{total[k]:.6f},{systematic[k]:.6f},{random_part[k]:.6f}\n")
    for k in range(64):
        print(f"unit{k}_offset_mv = {total[k]:.4f}")
        print(f"unit{k}_nominal_mv = {systematic[k]:.4f}")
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
    return total, sigma_r, positions


def agreement(bench, total, sigma_n_mv, cycles):
    """Step 3: units beyond three noise sigmas against their q in the four active cycles."""
    compared = matched = 0
    for k in range(64):
        predicted = model.predicted_bit(total[k], sigma_n_mv, SIGMAS)
        if predicted is None:
            continue
        levels = [cycles[f"c{c}q{k}"] for c in range(CYCLES)]
        if any(0.1 * bench.vdd < level < 0.9 * bench.vdd for level in levels):
            raise meas.MeasureError(f"unit {k} had not settled in the agreement run: {levels}")
        compared += 1
        matched += all((level > bench.vdd / 2) == bool(predicted) for level in levels)
    if compared == 0:
        raise meas.MeasureError("no unit lies beyond three noise sigmas: agreement can't be judged")
    print(f"agreement_units = {compared}")
    print(f"agreement_matched = {matched}")
    print(f"match_pct = {100.0 * matched / compared:.3f}")


def entropy_model(bench, sigma_r, positions, sigma_n_mv, sigma_scurve):
    """Step 4: the model's yield and median H_min, and the figures beside them."""
    result = model.model(sigma_r, positions, sigma_n_mv)
    with open(bench.work / "hmin.csv", "w") as table:        # for the datasheet's plot (tools/plots.py)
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


def main():
    start = time.monotonic()
    bench = Bench(header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                  netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                  work=Path(os.environ["SIGNOFF_DIR"]).resolve(), vdd=float(os.environ["SIGNOFF_VDD"]),
                  corner=os.environ.get("SIGNOFF_CORNER", ""), tally=meas.Tally())

    noise, schematic, cells = noise_step(bench)
    sigma_n = noise["sigma_noise"]

    copies_text, probes, extracted = hierarchy(bench.netlist.read_text())
    copies = bench.work / "entropy_copies.spice"
    copies.write_text(copies_text)
    bench = dataclasses.replace(bench, copies=copies, probes=tuple(probes), extracted=extracted)
    print(f"tiles_extracted = {int(extracted)}")

    # D12's transient S-curve runs at its corner, tt, beside the bisections (scurve.py; the schematic
    # unit, with that unit's own .noise figure as the one it checks)
    with_scurve = bench.corner == SCURVE_CORNER
    parallel = BISECTIONS + (1 if with_scurve else 0)
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        mismatch_job = pool.submit(bisection, bench, False, sigma_n)
        nominal_job = pool.submit(bisection, bench, True, sigma_n)
        if with_scurve:
            (bench.work / "scurve").mkdir(exist_ok=True)
            scurve_job = pool.submit(scurve_sigma, bench, cells, schematic)
        mismatch, nominal = mismatch_job.result(), nominal_job.result()
        sigma_scurve = scurve_job.result() if with_scurve else None
    cycles = four_cycles(bench)

    check_draws(mismatch, nominal, cycles)
    sigma_n_mv = sigma_n * 1e3
    total, sigma_r, positions = split_and_positions(bench, mismatch, nominal, sigma_n_mv)
    agreement(bench, total, sigma_n_mv, cycles)
    entropy_model(bench, sigma_r, positions, sigma_n_mv, sigma_scurve)

    print(f"ngspice_parallel = {parallel}")
    print(f"ngspice_runs = {bench.tally.runs}")
    print(f"ngspice_core_s = {bench.tally.seconds:.1f}")
    print(f"bench_wall_s = {time.monotonic() - start:.1f}")


def scurve_sigma(bench, cells, noise):
    """D12's transient S-curve (scurve.py) on the schematic unit: (sigma_transient in V, its printed lines)."""
    lines = []                                 # printed after the bisections, in one block
    sigma = scurve.measure(bench.header, cells, bench.vdd, bench.work / "scurve", noise, say=lines.append,
                           run=bench.tally.run)
    return sigma, lines


def checked_op(text, deck):
    """A step whose operating point failed is void: ngspice then goes on from a transient operating
    point whose latch states are not those set by .ic."""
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
