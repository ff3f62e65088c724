"""imbalance: every unit's untrimmed imbalance, over its noise, in falran_core (command bench).

Run by signoff with SIGNOFF_HEADER (models, .option seed, .temp, .param vdd), SIGNOFF_NETLIST (the
leaf cells) and SIGNOFF_DIR (the folder to work in). Prints 'name = number' lines; exits non-zero
when a simulation fails or a value is missing.

1. Noise and conversion (halfnoise.py, nominal devices): the half-circuit's trip point, its
   transconductance gm, the regeneration time constant tau, and the input-referred noise at the
   cross-coupled node, integrated from half the clock rate to 1/(4 tau), its variance doubled for
   the pair: sigma_noise. An estimate for a clocked circuit (design-review D12).
2. Offsets (the mismatch instance of the header): falran_core as it is, with its clock tree, XOR
   tree and always-on control, starts running with clk low (the always-on flops set by .ic to the
   running state, VDDS at vdd), and one rising clk edge through 50 ohm with 200 ps edges resolves
   all 64 units. The stimulus is a voltage v_k in series with NAND A's matched gates of unit k
   (they see n2 + v_k; v > 0 favours n1 low, q = 0): the input-referred offset at the cross-coupled
   nodes, in volts, at the place to which the noise is referred (conversion 1 V/V, printed). For it
   the bench's copy of the netlist gives every unit and tile a subcircuit of its own; the instance
   names, and so the probes and the draws, are those of falran_core. A constant current between n1
   and n2 was tried first: it also acts in the precharge phase and weighs 3 to 6 times more than
   its DC conversion says. v_k is bisected for every unit at once, from +-100 mV to sigma_noise / 10
   (a step count: 12 at sigma_noise = 0.8 mV; D26), one 5 ns transient a step, with the same netlist and seed each time (design-review D11); each step prints a draw
   fingerprint, the sum of the kit's threshold shifts drawn for the matched devices of all 64
   units, which must not change. The unit's offset is its balance point v_k.
3. sigma_offset_mv is the standard deviation of the 64 offsets, sigma_noise_mv the noise, and
   ratio = sigma_offset / sigma_noise, the R of the architecture's entropy budget.
"""

import math
import os
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import falran_meas as meas  # noqa: E402
import halfnoise  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
UNITS = [(t, u) for t in range(8) for u in range(8)]
RESOLUTION = 10             # offsets resolved to sigma_noise / 10, which the model and the 3-sigma
                            # agreement need; the step count follows from it (D26)
SPAN_V = 0.1                # starting bracket: +-100 mV differential at the nodes (about 6 sigma)
T_EDGE = 2e-9               # clk starts rising
T_SAMPLE = 4.8e-9           # q sampled here: 2.5 ns after the units' clock edge, 80 tau at tt
T_STOP = 5e-9
T_MAX = 10e-12              # largest time step: a unit bisected close to its balance point sits
                            # metastable for a while, and larger steps there stop ngspice's Newton
                            # iterations ("timestep too small"; see the design failures)
MATCHED = ["xmna_x", "xmnb_x", "xmpa_x", "xmpb_x"]

# The always-on control in its running state with clk low: every flop holds 1 (en_s, rail_ok
# synchronised, rail_good, run_d), the ICG latch holds run = 1, the timer is discharged.
# A flop with q = 1 at clk low: m1 = 1, mb = 0, xm = 1, qs = 0, q = 1, xs = 0.
FLOPS = {"xens1": ("ens1", "ens1s"), "xens2": ("ens2", "ens2s"), "xrok1": ("rok1", "rok1s"),
         "xrok2": ("rok2", "rok2s"), "xrg": ("rg", "rgs"), "xrund": ("rdy", "run_db")}


def running_ic(vdd):
    high, low = f"{vdd}", "0"
    nodes = {"xcore.vdds": high, "xcore.xaon.t": low, "xcore.xaon.run": high, "xcore.xaon.runb": low,
             "xcore.xaon.xrun.l1": high}
    for flop, (q, qs) in FLOPS.items():
        base = f"xcore.xaon.{flop}"
        nodes |= {f"{base}.m1": high, f"{base}.mb": low, f"{base}.xm": high, f"{base}.xs": low,
                  f"xcore.xaon.{qs}": low}
        nodes["rdy" if q == "rdy" else f"xcore.xaon.{q}"] = high
    return "\n".join(f".ic v({node})={value}" for node, value in nodes.items())


def node(t, u, n):
    return f"xcore.xt{t}.xu{u}.{n}"


def hierarchy(netlist):
    """falran_unit_k, falran_tile_t and falran_core with the series offset source of every unit."""
    text = Path(netlist).read_text()
    unit = halfnoise.subckt(text, "falran_unit")
    tile = halfnoise.subckt(text, "falran_tile")
    # a 0 V source on NAND B too: every node the simulator adds (and its cshunt) comes in pairs
    parts = [halfnoise.series_unit(unit, f"falran_unit_{k}", f"dc {{vos_{k}}}", "dc 0") for k in range(64)]
    for t in range(8):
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
        parts.append("\n".join(lines))
    core = []
    for line in (ROOT / "cells/falran_core.spice").read_text().split("\n"):
        words = line.split()
        if words and words[-1] == "falran_tile" and words[0].startswith("xt"):
            line = " ".join(words[:-1] + [f"falran_tile_{words[0][2:]}"])
        core.append(line)
    parts.append("\n".join(core))
    return "\n".join(parts)


def core_deck(header, netlist, vdd, offsets, name, copies):
    lines = [f"* imbalance step {name}: falran_core, one rising clk edge", f".include {header}",
             f".include {netlist}", f".include {ROOT}/cells/falran_xortree.spice", f".include {copies}",
             ".param " + " ".join(f"vos_{k}={v:.9e}" for k, v in enumerate(offsets)),
             "vsup vdd 0 {vdd}", "ven en 0 {vdd}",
             f"vclk clks 0 pwl(0 0 {T_EDGE} 0 {T_EDGE + 200e-12} {{vdd}})", "rclk clks clk 50",
             "xcore clk en raw rdy vdd 0 falran_core", "craw raw 0 5f", "crdy rdy 0 5f",
             running_ic(vdd),
             # 1 pA/V from every node: at ss_cold the operating point under these .ic lines found no
             # solution without it ("trouble with node clk", with an ideal n-well source too); with it
             # the failing step ran and all 64 units resolved (hand run of the sign-off's deck)
             ".option rshunt=1e12", f".tran 10p {T_STOP} 0 {T_MAX}"]
    saves = " ".join(f"v(xcore.q{k})" for k in range(64))
    prints = [f"meas tran q{k} find v(xcore.q{k}) at={T_SAMPLE}" for k in range(64)]
    fingerprint = [f"let fp = fp + @n.{node(t, u, dev)}.nsg13_lv_{'nmos' if dev[2] == 'n' else 'pmos'}[delvto] * 1e6"
                   for t, u in UNITS for dev in MATCHED]
    lines += [".control", "set num_threads=1", f"save v(clk) {saves}", "run", *prints,
              "let fp = 0", *fingerprint, 'echo "fingerprint_uv = $&fp"', ".endc"]
    return "\n".join(lines) + "\n"


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])

    noise = halfnoise.measure(header, netlist, vdd, work)
    gm = noise["gm"]
    print(f"trip_v = {noise['vm']:.6f}")
    print(f"gm_ua_per_v = {gm * 1e6:.4f}")
    print("conversion_v_per_v = 1")   # the stimulus is already a voltage at the cross-coupled node
    print(f"tau_est_ps = {noise['tau'] * 1e12:.3f}")
    print(f"noise_band_ghz = {noise['f_hi'] * 1e-9:.4f}")
    print(f"sigma_noise_mv = {noise['sigma_noise'] * 1e3:.5f}")

    fingerprints = []
    copies = work / "imbalance_cells.spice"
    copies.write_text(hierarchy(netlist))

    def decide(offsets):
        name = f"{len(fingerprints):02d}"
        deck = work / f"imbalance_{name}.sp"
        deck.write_text(core_deck(header, netlist, vdd, offsets, name, copies))
        found = meas.values(meas.run_ngspice(deck), [f"q{k}" for k in range(64)] + ["fingerprint_uv"])
        fingerprints.append(found["fingerprint_uv"])
        print(f"step {name}: fingerprint_uv = {found['fingerprint_uv']:.6f}")
        levels = [found[f"q{k}"] for k in range(64)]
        if undecided := [k for k, level in enumerate(levels) if 0.1 * vdd < level < 0.9 * vdd]:
            raise meas.MeasureError(f"units {undecided} had not resolved {T_SAMPLE * 1e9:g} ns after the edge")
        return [level < vdd / 2 for level in levels]   # True where the offset won: q = 0

    steps = math.ceil(math.log2(2 * SPAN_V / (noise["sigma_noise"] / RESOLUTION)))
    print(f"bisection_steps = {steps}")
    lo, hi = meas.bisect_all(decide, [-SPAN_V] * 64, [SPAN_V] * 64, steps)
    if len(set(fingerprints)) != 1:
        raise meas.MeasureError(f"the mismatch draw changed between steps: {sorted(set(fingerprints))}")
    # the unit's own offset is minus the series voltage that balances it
    offsets = [-(a + b) / 2 for a, b in zip(lo, hi)]
    with open(work / "offsets.csv", "w") as table:
        table.write("tile,unit,offset_v\n")
        for (t, u), v in zip(UNITS, offsets):
            table.write(f"{t},{u},{v:.6e}\n")
    for k, v in enumerate(offsets):
        print(f"unit{k}_offset_mv = {v * 1e3:.4f}")
    sigma_offset = statistics.stdev(offsets)
    print(f"mean_offset_mv = {statistics.fmean(offsets) * 1e3:.5f}")
    print(f"sigma_offset_mv = {sigma_offset * 1e3:.5f}")
    print(f"resolution_uv = {(hi[0] - lo[0]) * 1e6:.6f}")
    print(f"ratio = {sigma_offset / noise['sigma_noise']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except meas.MeasureError as error:
        print(f"imbalance: {error}", file=sys.stderr)
        sys.exit(1)
