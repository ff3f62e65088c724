# Design failures

Each failure met while building Falran, with its cause and fix. Figures name the run that made
them; "hand run" means a deck run outside the sign-off, in a run folder, at the corner named.

## Latch unit, tile and clock tree

### tau at ss_cold above the limit (fixed by the n-well bias and L = 0.18 um; attempts recorded below)
- Failed: `signoff sim signoff/falran.toml regen --corner ss_cold`, first cut (matched devices
  1 um): tau_ps = 140.5 against the locked 80 ps (the architecture's pre-layout budget is 50 ps).
  tt: 34.0 ps.
- Cause: with ck high the unit is two cross-coupled inverters, and tau = C / gm at their common trip
  point. At ss, 1.08 V, -40 C that point (0.53 V) is near threshold: Vtn 0.49 V and |Vtp| 0.51 V
  (at 385 nA/um), so Vtn + |Vtp| = 1.00 V of a 1.08 V supply; a 1 um NMOS at Vgs = Vds = 0.54 V
  carries 1.5 uA with gm/Id = 24 /V. Width scales gm and C together, so size moves tau slowly.
- Attempt 1 (matched width; regen at ss_cold): 1 um 140 ps, 2 um 113 ps, 3 um 102 ps, 4 um 92 ps;
  2 um kept (64 units at 10.0 uW of their 11 uW budget at tt).
- Attempt 2 (stack and ratio, hand runs of regen at ss_cold): footer on top of the stack 160 ps;
  footer 1 um or 3 um: 3% change; PMOS/NMOS ratio 0.5 to 3: best near 1 to 1.5; 4 um with no
  buffer, no wire and a minimum precharge PMOS (the floor of this unit before layout): 88 ps.
- Attempt 3 (hand runs of regen at ss_cold, same run folder and header for both): the matched
  devices drawn as two 1 um fingers with a shared drain, to halve the drain junction on n1 and n2:
  115.0 ps against 113.6 ps for the single finger. No gain; single fingers kept.
- Status at the first landing: the unit, with both inputs of each NAND on one clock (the
  specification's topology), on sg13_lv at 1.08 V and -40 C did not reach 80 ps in any sizing tried.
- Fix (design-review D16): the units' PMOS n-well forward-biased by falran_nwbias (0.46 V at
  ss_cold), the matched devices at L = 0.18 um and the footers at 2 um x 0.5 um (design tables in
  "Unit resized for tau and R"). Hand runs, `signoff sim signoff/falran_tile.toml regen --corner
  ss_cold` on the extracted tile: 67.1 ps with the generator's first cut (0.473 V); tt 37.3 ps.
  The sign-off figures at every corner are in the README's results table.

### Unit resized for tau and R, with the n-well bias (design tables; D16, D17, D23, D24)
All figures here are hand runs in a run folder with the sign-off's corner libraries, of one unit or
a tile's worth of units on a clock-tree leaf (as in the macro), each output loaded by one XOR input
and 4 fF. tau is the closed unit's regeneration pole at its metastable point with ck high (the
estimate halfnoise.py uses; it gave 112.6 ps for the first-cut unit at ss_cold against regen's
113.6 ps); the n-well bias is an ideal source there. Power is 64 units plus their eight tile clocks
at tt with 0.45 V of bias.

Weight table (D17, D24): the balance point's shift for a 10 mV shift of one device's gate, taken
as half the difference between +10 mV and -10 mV (every unit copy carries the same added nodes);
per mV of shift. Contribution = weight times the kit's sigma(Vt) (3.9 mV um NMOS, 2.2 mV um PMOS,
over the root of W L).

| Device (NAND A side) | first cut, tt, 0 V | first cut, ss_cold, 0 V | chosen, tt, 0.45 V | chosen, ss_cold, 0.40 V |
|---|---|---|---|---|
| precharge PMOS 0.3 x 0.13 | 0.004 | 0.020 | 0.166 | 0.013 |
| matched PMOS (first cut 2 x 0.13, chosen 2 x 0.18) | 0.373 | 0.202 | 0.430 | 0.275 |
| matched NMOS (same sizes) | 0.627 | 0.798 | 0.570 | 0.725 |
| footer NMOS (first cut 1 x 0.13, chosen 2 x 0.5) | 1.382 | 1.331 | 2.250 | 2.481 |
| first buffer NMOS 0.15 x 0.13 | 0.001 | 0.005 | 0.001 | 0.004 |
| first buffer PMOS 0.3 x 0.13 | 0.011 | 0.005 | 0.012 | 0.006 |

At tt the threshold terms per side fall from 14.9 (footer), 4.8 (matched NMOS) and 1.6 mV (matched
PMOS), 15.7 mV in all, to 8.8, 3.7, 1.6 and 1.8 mV (precharge), 9.9 mV in all; about 22 and 14 mV
differential. The first buffer weighs nothing: the 0.13 that the first landing reported for it came
from the bench, whose series source on the buffer's gate added a node that the sign-off's cshunt
loads with 0.1 fF (the failure "A bench's extra node shifted the balance by millivolts"); with the
same added nodes in every copy it reads 0.001. First buffer variants with the chosen unit at tt
(D24): 1x (0.15/0.3 um) 0.001 and 0.012, footer 2.25; 4x (0.6/1.2 um) 0.022 and 0.087, footer
1.98; skewed (NMOS 0.3 um, PMOS 0.15 x 0.3 um) 0.003 and 0.010, footer 2.25. The first stage stays
at 1x: it weighs nothing there, and 4x adds load to n1 and n2.
The footers' weight grows about as W^0.75 and hardly with L (1 x 0.13: 1.43; 1 x 0.5: 1.32;
1 x 1: 1.24; 2 x 0.5: 2.25; 2 x 1: 2.20; 3 x 0.75: 3.17; 0.5 x 0.5: 0.85, all at tt with 2 x 0.18
matched devices), and falls as the matched devices grow (2 x 1 footer: 2.20 with 2 um matched, 1.82
with 3 um). Neither a faster local clock edge (leaf driver four times wider: 1.32 against 1.36) nor
the footer on top of the stack (1.50) lowered it. So a footer's term goes about as W^0.25 / root L,
while tau asks for a footer of high W / L.

Design table (D23): tau at ss_cold at 0.40 and 0.45 V of bias, power at tt.

| Matched W x L | Footer W x L | tau 0.40 V | tau 0.45 V | power (uW) | footer term (mV) |
|---|---|---|---|---|---|
| 2 x 0.13 (first cut, 0 V: 112.6 ps) | 1 x 0.13 | 74.9 | 71.3 | 12.0 | 14.9 |
| 4 x 0.13 | 1 x 0.13 | 70.8 | 67.8 | | |
| 4 x 0.13 | 4 x 0.13 | 62.1 | 59.1 | | |
| 4 x 0.18 | 4 x 0.13 | 55.4 | 53.2 | 28.4 | 15.7 |
| 2 x 0.18 | 1 x 0.13 | 67.0 | 64.3 | 15.4 | 15.4 |
| 2 x 0.18 | 1.5 x 0.4 | 66.7 | 64.0 | 18.8 | 9.1 |
| 2 x 0.18 (chosen) | 2 x 0.5 | 65.7 | 63.0 | 21.8 | 8.8 |
| 2.5 x 0.18 | 2 x 0.5 | 64.7 | 62.1 | 23.8 | 7.9 |
| 3 x 0.18 | 2 x 0.5 | 64.2 | 61.8 | 25.7 | 7.3 |
| 2 x 0.18 | 3 x 0.75 | 65.0 | 62.3 | 30.1 | 8.2 |
| 2 x 0.18 | 1 x 0.5 | 71.7 | 69.0 | | 7.3 |
| 2 x 0.18 | 1 x 1 | 78.7 | 75.9 | | 4.8 |
| 2 x 0.18, footer on top | 1 x 0.13 | 63.9 | 61.0 | | 16.2 |

L = 0.18 um for the matched pair lowers its threshold against 0.13 um (0.15: 57.2, 0.2: 56.3,
0.22: 58.1 ps with 4 x 0.13 um footers). The chosen unit (2 x 0.18 matched, 2 x 0.5 footers)
keeps the macro within 25 uW with the tile clocks that its footers load (195 fF a tile against 50
fF); 2.5 um matched devices would save 1 ps for 2 uW. `signoff sim signoff/falran.toml regen
--corner ss_cold` on the schematic tile with an ideal 0.45 V bias gave tau = 64.7 ps.

### Offset-to-noise ratio R above the entropy budget (fixed at tt and ss_cold; the stretch row R <= 15)
- Failed: `signoff sim signoff/falran.toml imbalance --corner tt` (falran_core, 64 units, two
  seeds): sigma_offset 22.8 and 24.3 mV, sigma_noise 0.86 mV, R = 26.4 and 28.1. The entropy
  budget asks R <= 15 (its table gives 76% yield at R = 30, below the 80% row).
- Cause (hand runs, one nominal unit at tt, balance point bisected with a 10 mV gate shift on one
  device at a time): the clock footers weigh 0.7 to 0.8 of their threshold mismatch (a 1 um by
  0.13 um footer has sigma(Vt) = 10.8 mV), the first buffer inverter's minimum NMOS 0.13, the
  precharge PMOS 0.1 to 0.12. At the clock edge the footers set which node starts to fall first,
  so the clocked NAND latch carries the clock devices' mismatch, not only the matched pair's, while
  its noise is that of the matched pair's node. Summed in quadrature the threshold terms give about
  14 mV; the kit's absolute dl mismatch (2 nm on 0.13 um) adds to every device.
- Correction (this issue's weight table, "Unit resized for tau and R"): the first landing's weights
  were taken with one series source on the shifted device's gate, whose added node the sign-off's
  cshunt loads with 0.1 fF; taken as half the difference of +10 and -10 mV they are 1.38 for the
  footer, 0.63 and 0.37 for the matched NMOS and PMOS, and 0.001 for the first buffer, at tt.
- Fix: footers of 2 um x 0.5 um (their term 8.8 mV against 14.9), matched devices at L = 0.18 um.
  `signoff sim signoff/falran.toml imbalance --corner tt`: sigma_offset 9.84 and 11.90 mV, sigma_noise
  0.83 mV, R = 11.8 and 14.3; `--corner ss_cold` (after the operating point's shunt, see "The imbalance
  bench's operating point at ss_cold"): 9.96 and 9.58 mV over 0.73 mV, R = 13.6 and 13.0. The other
  corners: README's results table.

### The timer's fast clear held back (D19)
- Failed: the CI run of `.ci/run` with the fast clear below: the sleep runs with the clock held
  high stopped ngspice at the clear at tt (5.52 us), ss_cold (6.23 us), ff_cold (4.25 us) and
  ff_hot (4.90 us), 1 ns steps, with the whole-macro shunt of 1 pA/V too; held low all four ran.
- Fix for now: falran_aon as landed before this issue; the rows d3_clock_stopped and
  d3_clock_stopped_rdy at ff_hot. With the resized units that circuit's clock-held-high run at
  ff_hot stopped too (5 ns steps, 4.81 us); with the 1 pA/V shunt and 2 ns steps in the sleep deck
  it ran (hand run of the sign-off's deck: 39.7 nA, rdy 0). Open on signoff/pending (D19).

### The imbalance bench's operating point at ss_cold; nominal runs on the VDDS ramp (benches; fixed)
- Failed: `signoff sim signoff/falran.toml imbalance --corner ss_cold`: the first step's transient
  operating point ("Transient op failed, timestep too small ... trouble with node clk"), on both
  seeds; a hand run of the same deck with an ideal n-well source failed alike, and so did .nodeset
  in place of .ic. `signoff sim signoff/falran.toml wake --corner ss_cold`: the nominal run with en
  at 330 ns stopped on the VDDS ramp at 339 ns (trouble with node xcore.xt0.xu0.n1, the first node in
  ngspice's order).
- Fix: `.option rshunt=1e12` (1 pA/V from every node to ground) in the imbalance deck and in the
  whole-macro decks; hand runs of both failing decks then ran through (the wake deck also with 0.5 ns
  steps and no shunt). At 1 pA/V the shunt is below any device's leakage here. It did not cure the
  sleep deck's stop with the clock held high at ff_hot ("The timer's clear: a slow clrb edge, and a
  NaN in Newton").

### A constant injection current is no fixed measure of a gate offset (bench; fixed)
- Failed: a hand run with a planted 2 mV input offset on one tile unit moved its balance point by
  79.5 nA at tt with a static injection, which the DC conversion (2 / gm) calls 0.31 mV, not 2 mV.
- Cause: a current flowing in the precharge phase leaves an initial difference through the
  precharge devices' on-resistance, so it acts 6.3 times (tt) and 2.7 times (ss_cold) more strongly
  than the gate offset of equal DC effect.
- Fix: regen switches each injection on over 50 ps from its unit's clock crossing vdd/2 and
  calibrates the conversion in the same run with a plain and a 2 mV-planted unit (tau does not
  depend on the conversion). imbalance and scurve use no current at all: their stimulus is a
  voltage in series with NAND A's matched gates, which is the input-referred offset itself.

### Draw fingerprint moved between bisection steps (bench; fixed)
- Failed: regen's fingerprint (stack-node voltages at the first transient point) took 7 values in
  36 steps of a nominal run.
- Cause: it was read with the injections on; they shift the stack nodes.
- Fix: read at the operating point with the injections off; the bench fails if it takes two values.

### Dummy load on qb lighter than an XOR input (fixed)
- Failed: falran_xor's input a or b is 1.79 fF at tt (charge over swing); the first-cut dummy (the
  gates of an nmos 0.3u and a pmos 0.6u, tied off) was 1.36 fF, 24% light: a systematic offset.
- Cause: the XOR's input inverter swings its output, so its Miller charge counts.
- Fix: the dummy is the same inverter, loaded by the gates of a second pair: within 0.01% of the XOR
  input at all four corners (hand runs of the charge over swing). qb also carries the 6 fF of wire
  that q has in the tile and the core.

## XOR tree and sampling flop

### XOR tree slow with minimum cells (fixed)
- Failed: `signoff sim ... xorsettle --corner tt`: settle_ns = 1.88 with 0.15u/0.30u inverters.
- Cause: y is driven by a minimum inverter through one switch onto the level-5 and level-6 wires.
- Fix: inverters 0.3u/0.6u, switches 0.3u n / 0.6u p: 1.31 ns at tt, 2.25 ns at ss_cold, 3.1 uW.

### xorsettle took 8 minutes at tt (bench; fixed)
- Cause: `.tran 10p 550n` capped the step at 10 ps over the idle phases (55,056 points).
- Fix: `.tran 5p 550n 0 0.5n` (1,644 points); the edges are still refined by the error control.

### sffhold's bisection lost its state; failed measures void a run (bench; fixed)
- Cause: each `tran` in a .control loop opens a new plot, so vectors made with `let` vanish; a
  `meas ... when` that finds nothing is an ngspice error, which voids the run.
- Fix: loop state in `set` variables; pass/fail from `find ... at=` only. Since D21 the state is in
  vectors made before the first `tran`: they live in the const plot and outlast each run's plot.

### Hold path measured from cks was 68 ps optimistic (bench; fixed)
- Cause: the bench's tile clock fell 68 ps after cks at tt, which lengthened the path.
- Fix: min_path_ps runs from the tile clock's edge; the skew is printed apart and not counted.

## Power switch and always-on control

### falran_aon over its power-down budget (fixed)
- Failed: sleepblk at ff_hot: aon_na = 94 nA first, then 64 nA with stacked pull-downs (budget 30).
- Cause: on this kit an off lv NMOS leaks more at L = 0.26 um than at 0.13 um (narrow-width and
  reverse short-channel effects): at ff_hot, W = 0.15 um, 1.1 nA at L = 0.13 um, 5.5 nA at
  0.26 um, 10.5 nA at 0.5 to 1 um. The architecture plans L >= 0.26 um for always-on devices,
  for low leakage; on these NMOS it does the opposite.
- Fix: every NMOS of falran_aon at L = 0.13 um, PMOS at 0.26 um; every node high in power-down
  pulled down by a stack of two NMOS. `signoff sim signoff/falran.toml sleep --corner ff_hot`:
  aon_na = 25.3 nA, idd_na = 39.9 nA.

### Timestep too small at the timer's clear (fixed)
- Failed: sleepblk at ff_hot stopped at the timer's clear event.
- Cause: clr and clrb came from plain inverters on the slowly rising timer node; both sat near
  0.6 V together while the flops' clear gates regenerated.
- Fix: a half Schmitt trigger on the timer node and the drawn wire loads of the clear nets.

### Timer left a subthreshold path (fixed)
- Failed: aon current drifted by 14 nA over 9 to 10 us at ff_hot.
- Cause: the timer node crept toward VDD through the long PMOS chain, leaving the Schmitt's pull-up
  half on.
- Fix: a weak PMOS, gated by clrb, pulls the timer node to VDD once it has tripped.

### Header loses the edge charge (fixed)
- Failed: wakeblk at tt: falran_power drew 0.225 uW with 60 pF (budget 0.2 uW).
- Cause: each clock edge's charge is made up through the header from a dipped rail, which loses
  Q^2 / 2C in the header.
- Fix: decoupling 90 pF (9000 um2 of accumulated thin-oxide PMOS): 0.164 uW at tt.

### Block-bench artefacts (benches; fixed)
- An abs(ddt()) load model spiked 1.2 mA; replaced by two inverters on VDDS driven by ideal buffers
  of gclk. The load proxy loaded gclk with 60 fF; ideal buffers in between. droop_pct was measured
  on the ramp; its window now starts at the first gclk edge. Averaging over 2.5 clock periods
  counted the clock's coupling into the n-well; four whole periods now. In `let`, '>' and '<' are
  output redirects: use gt and lt.

## Whole macro

### Timestep too small on the whole macro at ss_cold (fixed)
- Failed: `signoff sim signoff/falran.toml wake --corner ss_cold` stopped at 2.217 us ("trouble
  with node clk"); cycles at ss_cold, sample 1, at 55 ns.
- Cause: Newton did not converge on nodes of tiny capacitance (internal nodes of the kit's PSP
  instances among them); ngspice names only the first unconverged node in its order, clk. 500 ps
  clock edges, or no source resistance, hid it; method=trap, maxord=2, itl4=100, abstol, rshunt
  and a 20 fF or 200 fF pin capacitor did not cure it.
- First fix: `cshunt=1e-16` in the sign-off's spice options (0.1 fF from every node to ground,
  against 10 to 14 fF on the cross-coupled nodes). cshunt=1e-17 cured the wake run but not the
  cycles run; with 1e-16 the cycles run at ss_cold, sample 2, still stopped at 3.857 us.
- Cause found (raw file of the failing run at 55 ns): the power-down timer's four series PMOS of
  20 um length had inner nodes that float while en is high; en's rising step coupled their channel
  charge up to 1.82 to 1.87 V, a forward-biased junction above VDD (1.08 V), which the Newton
  iterations could not settle. In silicon it is a small forward current at each wake-up.
- Fix 2: one PMOS of 80 um length in place of the stack (no inner nodes); the failing deck then ran
  through even with the first options.
- Still failing in the first whole sign-off run (`make signoff`): cycles at ss_cold (both seeds,
  88 and 90 ns) and at ff_cold and ff_hot (seed 1, 3.88 and 3.90 us), four nominal wake runs at
  ss_cold, the sleep run at ss_cold, vddramp at ff_hot, and imbalance at tt (seed 2, bisection step
  19). Raw files of the failing points, read one by one, showed two causes:
  - the cycles bench's forcing current (20 uA, always on) pushed a cross-coupled node of its unit
    above VDDS while the rail ramped up or down (n2 at 1.10 V with VDDS at 0.98 V). Fix: the current
    is scaled by that tile's clock, v(ck7) / vdd, so it flows only in the evaluation phase; the
    flop's power-up force is scaled by VDDS / vdd and cut to 2 uA. Both failing cycles runs then ran
    through (hand runs of the sign-off's decks at ss_cold and ff_cold, seed 1): 11 captures, 0
    unsettled, 0 XOR errors.
  - units sitting at their metastable point: in a nominal run the 64 units are one circuit,
    balanced to within their q and qb loads; in the imbalance bench the bisection brings every unit
    close to its balance point on purpose. A unit that regenerates from microvolts while the time
    step grows to tens of picoseconds stops Newton's iterations. A hand run with 3 fF added to n1 of
    every unit ran through where the nominal wake deck stopped; so did the failing imbalance step
    with the time step held to 10 ps (43 s) or with 10 ps breakpoints over the decision (69 s).
    gmin = 1e-10, cshunt = 1e-15, an ideal 90 pF in place of the MOS decoupling, a 5 ohm clock
    source or an ideal buffer after the 50 ohm one did not cure the nominal wake run.
- Fix 3: the nominal decks (wake, sleep, vddramp, and the cycles deck's nominal variants) include
  benches/nominal_asym.inc, one 3 fF capacitor on n1 or n2 of each unit, standing in for mismatch
  (mismatch runs set it to 0); imbalance holds its time step to 10 ps in a 5 ns window.

### The sleep bench's clock stop stopped ngspice (bench; fixed)
- Failed: `make signoff`, sleep with the clock stopped high (clkmode 1) at ff_hot and at ss_cold:
  "timestep too small" 1 to 4 ns before the stop.
- Cause: the clock was a B-source that switched on `time < tclk`, a kink with no breakpoint.
- Fix: the held level blends in over 1 ns through a PWL step, whose corners are breakpoints.

### Timestep too small in two nominal variants: the flop's power-up, the timer's clear (bench; fixed)
- Failed: `make signoff` (second whole run): wake with en rising at 390 ns, ss_cold, stopped at
  432 ns as VDDS ramped; vddramp with every always-on latch set, ff_hot, stopped at 2.16 us. Both
  named xcore.xt0.xu0.n1, the first node in ngspice's order, which was settled in both.
- Cause, wake (every node saved up to the stop, read at the last points): the sampling flop's
  master latch. With ck low its keeper loop (mb, mf) is closed; in a nominal run, with no mismatch,
  it powered up balanced, mf at 0.47 V and the slave node at 0.59 V with VDDS at 0.84 V, still
  deciding. A 1 fF capacitor on mf ran the same deck through; 1 ns time steps were not needed.
  The same run at sf and fs (1.08 V, -40 C) had gone through: the balance is a matter of chance.
- Fix, wake: benches/nominal_asym.inc (tools/gen_nominal_asym.py) also puts asymc / 3 on the
  flop's mf, standing in for mismatch as the units' 3 fF do; mismatch runs set it to 0.
  `signoff sim signoff/falran.toml wake --corner ss_cold`: every en phase runs, VDDS at the first
  gclk edge 1.000 vdd, ready 68.1 ns.
- Cause, vddramp: the stop fell on the timer's clear, as clrb snapped through the Schmitt trigger
  (clrb 1.02 V, then 0.91 V at the last point, 20 ns later), with VDDS still at 1.32 V. With steps
  of at most 5, 2 or 1 ns the run went through (hand runs of the sign-off's deck).
- Fix, vddramp: `.tran` with steps of at most 2 ns (was 20 ns). `signoff sim signoff/falran.toml
  vddramp --corner ff_hot`: 40.0 nA and rdy 0 with the latches set and cleared.
- The sleep deck with the clock stopped (clkmode 1 and -1) stopped at the same clear at tt,
  ss_cold and ff_cold; its cause and fix are the next note (design-review D19).

### The timer's clear: a slow clrb edge, and a NaN in Newton (D19; open, the fix held back)
- Failed: `signoff sim signoff/falran.toml sleep --corner tt --at clkmode=1` (5 ns steps) stopped
  at 5.518 us, 3.25 us after en fell, as the timer tripped ("timestep too small", trouble with node
  xcore.xt0.xu0.n1); the same at ss_cold and ff_cold, with the clock held high or low. The block
  bench reproduces it in seconds: falran_power and falran_aon alone, the clock held low through
  the same PWL blend, 5 ns steps (hand runs in the run folder d19/hb): stops at the clear at
  ss_cold and ff_cold; clock held high and ff_hot run through.
- Cause 1, in the circuit (waveforms of the block at 0.2 ns steps, every node of falran_aon): the
  half Schmitt trigger drove the whole clrb net (14 gates, 3 fF of wire, the clr inverter), and
  its feedback device only follows clrb down, so clrb fell over 10 to 30 ns: at ff_cold from 0.94
  to 0.05 V in 17 ns, with clr 0.74 V and clrb 0.64 V together; at ss_cold from 0.71 to 0.55 V in
  29 ns, then clrb 0.55 V with clr 0.53 V. For nanoseconds the flops' clear NAND and NOR gates and
  the ICG latch's clear were half on from both sides while the synchronisers, run, run_d and then
  hdr_on switched, and with the clock held high gclk fell as slowly as run. No wrong state came of
  it (rdy, run and gclk ended at 0 in every run), but it is the overlap the review asked about.
- Fix 1: the Schmitt now drives a small node trb, closed into a loop with tr = NOT trb by an NMOS
  gated by tr; the loop is opened by enb as soon as en rises, so the wake-up release is no ratioed
  fight. clrb = NOT tr (PMOS stack, low in power-down) and clr = NOT clrb. At ss_cold clrb now
  falls from 1.03 to 0.05 V in 0.4 ns and clr rises after it (block, 0.2 ns steps). Power-down
  state: trb 0, tr 1 (NMOS stack), clrb 0, clr 1, every added node at a rail.
- Cause 2, numerical: the stop outlived fix 1 (block at 5 ns, clock held low: tt and ss_cold; the
  whole macro at tt, clkmode 1, at 5.518 us again). With `set ngdebug` the block run prints
  "non-convergence, node clk is nan": the solution is NaN in every node, not one slow node.
  ngspice took a 5 ns step, rejected it, grew back from 78 ps to 2.5 ns as the timer node rose,
  and the 2.5 ns step across the onset of the snap gave NaN; every smaller step after it failed
  down to 6e-21 s, with itl4 = 4, 10 or 100 and with the Sparse solver alike. The accepted
  points before the stop are ordinary (the snap had not begun). Small changes that have nothing
  to do with the circuit (no cshunt, the clock from a PWL source instead of the B-source, method
  trap, trtol = 1) moved the stop or removed it, and trtol = 1 that cured the block failed the
  whole macro with the new clear: a numerical failure of the simulator, not of the circuit.
- Fix 2: the sleep deck caps the time step at 1 ns when the clock is stopped (5 ns with it
  running, where the clock's edges already cut the steps). Hand runs of the macro at tt with the
  new clear and 1 ns steps: clkmode 1 and -1 both run (513 s), rdy 0, T_pd 3.25 us, 1.56 nA.
- Runs (`signoff sim signoff/falran.toml sleep --corner C -j 2 --out build/signoff/d19.sleep.C`,
  clkmode 0, 1 and -1; run times per ngspice run):
  - tt: all three run. clkmode 0: idd 1.56 nA, aon 1.25 nA, running vs stopped 0.02 nA, T_pd
    3.25 us (249 s); clkmode 1: 1.55 nA, rdy_end 1.5e-8 vdd (592 s); clkmode -1: 1.56 nA,
    rdy_end 1.5e-8 vdd (599 s).
  - ss_cold: clkmode 0 runs (0.27 nA, T_pd 3.96 us); clkmode -1 runs (0.26 nA, rdy_end 3.5e-9
    vdd, T_pd 3.96 us; 625 s); clkmode 1 still stops at 6.232 us, at the snap, 1 ns steps and
    all (300 s to the stop).
  - ff_cold: all three run. clkmode 0: 3.46 nA, aon 2.58 nA, running vs stopped 0.10 nA, T_pd
    1.98 us (261 s); clkmode 1: 3.37 nA, rdy_end 2.3e-8 vdd (668 s); clkmode -1: 3.37 nA,
    rdy_end 2.3e-8 vdd (645 s).
  - ff_hot: clkmode 0 runs: 40.9 nA, aon 26.3 nA (budget 30), running vs stopped 0.46 nA, T_pd
    2.63 us (267 s); clkmode -1 runs: 41.0 nA, rdy_end 4.5e-7 vdd (613 s); clkmode 1 stops at
    4.902 us, at the snap (297 s to the stop). The old clear with 5 ns steps had run here, so
    the row d3_clock_stopped at ff_hot, met before, now gives no value.
  - sleepblk (`signoff sim signoff/falran.toml sleepblk --corner tt,ff_hot`, 1 ns steps, 262 s
    for both): woke and outs_low 1 at both; tt 1.58 nA; ff_hot 40.9 nA, aon 26.3 nA, T_pd
    2.63 us in all three copies (clock running, held high, held low).
  - vddramp (`signoff sim signoff/falran.toml vddramp --corner ff_hot`, 379 s for both states):
    40.96 nA and rdy_end 4.5e-7 vdd with the latches set and cleared.
  - For comparison, a hand run of the sign-off's ff_hot clkmode 1 deck with the old clear, also at
    1 ns (run folder d19/mac, 563 s): it runs, 39.5 nA, aon 24.9 nA, T_pd 2.55 us. The new clear
    costs 1.4 nA at ff_hot (the tr and clrb drivers) and moves T_pd by +0.08 us.
- Still open: the clock-held-high runs at ss_cold and ff_hot. 1 ns is not a bound that holds: the NaN comes
  from one Newton iteration across the snap, and which run meets it changes with any small
  change of the deck. The device that first returns NaN is not found; the next step is the block
  deck with one suspect at a time replaced, rather than smaller steps. Tried: the timer's MOS
  capacitor xct replaced by an ideal 250 fF (block, clock held low, 5, 3 and 2 ns steps at tt and
  ss_cold): 2 of 6 runs stop, as with xct (3 of 6), so it is not xct. Next suspect: the Schmitt
  feedback xpt7, a PMOS with its bulk at VDD and its drain at VSS.
### A bench's extra node shifted the balance by millivolts (bench; fixed)
- Failed: hand runs of scurve's decks at tt: with a series source on NAND A alone the noiseless
  balance point was -4.06 mV; adding a 0 V source on NAND B moved every decision to q = 1, and the
  noisy runs sat at P = 1 over +-3 noise sigmas.
- Cause: the sign-off's cshunt puts 0.1 fF on every node, so the node that a series source adds
  (n2s) loads n2 by 0.1 fF more than n1: a systematic offset of some millivolts, the same in every
  unit (the spread of the offsets, and so R, does not see it).
- Fix: imbalance and scurve put a series source on both NANDs (0 V on NAND B), so every added node
  comes in pairs. regen's calibration copy still has one source; its conversion (not its tau)
  carries this error.

### A unit remembers its last decision with a short precharge (finding)
- Hand runs at tt, nominal unit, balance point bisected after a first cycle forced to q = 1 or to
  q = 0: with a 6 ns low phase the balance moved by 0.77 mV between the two (0.9 noise sigma); with
  the macro's 198 ns low phase, by 0.02 mV. The stack nodes under the matched NMOS settle slowly
  (subthreshold) after a decision. At 2.5 MHz the memory is negligible; a faster clock would
  correlate successive bits.

### S-curve centred away from the noiseless balance point (bench; fixed)
- Failed: `make signoff`, scurve at tt: P(q = 1) was 1.00 at four of the five imbalances placed
  around the noiseless balance point (-3.1 mV), so no probit fit was possible.
- Cause: with noise the 50% point moves away from the noiseless balance (by about 0.7 sigma in an
  earlier hand run, by more than 1.5 sigma here); the 250 MHz check clock also left only 2 ns to
  precharge.
- Fix: a pilot run of 100 decisions at +-3 and +-1.5 sigma finds where P crosses 1/2, the five
  imbalances are placed around that point, and the check clock is 125 MHz (6 ns of precharge).

### cycles compared a constant bit (bench; fixed)
- Failed: the first cycles runs at tt compared sq and raw with an XOR that was 0 in every cycle.
- Cause: a transient has no noise, so every unit of a mismatch instance resolves the same way each
  cycle; the XOR never changed, and a stuck-at-0 flop or clamp would have passed.
- Fix: one unit gets a 20 uA differential current whose sign changes every period, so the
  compared bit changes every cycle; the bench judges nothing unless both values were captured.

### cycles ended before the bits after the wake-up (second review, case 2; fixed)
- Failed (by reading): 12 cycles ended before the first gclk pulse after the wake-up, so nothing
  was compared after it.
- Fix: the run lasts until four bits have been handed over after the wake-up; bits_before and
  bits_after are printed and are rows of their own; with fewer than four either side the bench
  prints unsettled and xor_errors as nan, which fails their rows.

## n-well bias generator (falran_nwbias)

First cut: a PMOS-diode reference chain on a rhigh resistor and a class-AB replica output (eight
copies of each chain device), with 3 pF of accumulation capacitors on the well. Bench: nwbias
(eight clocked tiles, falran_power's real ramp, four cycles, clock stopped, power-down). Hand
runs: `/work/runs/nwbias/mk.sh c1 CORNER WL` (nominal); sign-off runs: `signoff sim
signoff/falran.toml nwbias --corner tt|ss_cold --samples 2` (both well loads).

Second pass (the lead's decisions: the minimum and the settling are judged from t95 + 800 ns,
the first gclk edge; 1.0 uW at tt). Hand runs: `/work/runs/nwbias2/mk.sh NAME CORNER WL [CELL]`
(nwbias bench, nominal) and `/work/runs/nwbias2/gen.sh NAME CORNER CELL` (the generator alone on
falran_power, 530 fF of well to VDDS).

### Bias above 0.50 V during the wake-up ramp at the fast corners (fixed)
- Failed (first cut): bias_max_v 0.521 V at tt (209 ns, the ramp's end; sign-off run, both
  samples 0.520), 0.568 at ff_cold and 0.507 at ff_hot (hand runs, wl = 1). Settled: 0.453,
  0.438, 0.407 V.
- Cause: the reference chain ran on 22 nA (ss_cold) to 118 nA (ff_hot) through a 5.9 Mohm rhigh
  that carries about 45 fF of its own at each end. On falran_power's fast ramps (VDDS at 95%
  about 40 ns after the header opens at tt) vr and vg lagged the rail, the followers (gate vg)
  pulled vnw down, and the output showed up to 0.62 V for about 100 ns. Larger bootstrap
  capacitors on vr and vg cut the overshoot at ff_cold (0.549 to 0.524 V) but then vg started
  high at ss_cold and only the resistor could bring it down (1 to 1.5 us). A smaller resistor
  alone (l = 1500u) raised b at ss_cold to 0.483 V; a larger one (2500u) made it worse.
- Attempt 1 (c2): a short, fast chain: xpr 0.3u x 1u (four times the current density of 0.3u x
  4u at four times the current), rhigh l = 500u (about 1.5 Mohm, a quarter of the capacitance),
  the output two copies of each chain device instead of eight. vr follows the ramp within 20 mV
  of its settled drop. Hand runs, wl = 1: bias_max_v 0.482 V at tt (at the first clock edge,
  settle_ns 29), 0.507 at ss_cold (the first rising edge: b 0.476 plus the kick), power 0.80 uW
  at tt.
- Attempt 2 (c3): xpr and its copies 0.45u x 1u, b 0.460 V at ss_cold (0.432 tt, 0.426 ff_cold,
  0.407 ff_hot, generator alone). Hand runs, wl = 1: bias_max_v 0.490 (ss_cold, first edge),
  0.458 (tt), 0.465 (ff_hot, ramp) and 0.4975 V at ff_cold, at 141 ns on the ramp: there the
  chain follows, but the output's nanoamps cannot move 3 pF of well in 30 ns, so the well
  capacitors' split sets the bias (about 0.38 VDDS with half and half).
- Fix (c4, this cell): the split 1.75 pF to VDDS and 1.25 pF to vss (about 0.35 VDDS on the
  ramp). Hand runs: bias_max_v 0.460 V at ff_cold (wl = 1), 0.491 at ss_cold (wl = 1, first
  rising edge), 0.474 at ss_cold (wl = 3).

### Bias above 0.50 V at the first clock edge at ss_cold (fixed)
- Failed (first cut): bias_max_v 0.5036 and 0.5045 V at ss_cold (sign-off run, wl = 1, two
  samples) at the first rising tile clock, 31 mV over the settled 0.473 V.
- Cause: each rising edge kicks the well down through the units' drain junctions and PMOS gates
  (90 mV at tt with 0.53 pF of well and no capacitor, hand run of the first trial); 3 pF of well
  capacitors leave 30 to 38 mV at ss_cold (bounce_mv 39 to 40 with wl = 1, 28 with wl = 3).
- Fix: b at ss_cold lowered to 0.460 V (xpr 0.45u x 1u, above): bias_max_v 0.491 V at ss_cold,
  wl = 1 (hand run, c4). More well capacitance would cut the kick further but slows the
  settling at ss_cold with wl = 3 (647 ns with 3 pF, against 800).

### Bias below 0.40 V at ss_cold just after VDDS reaches 95% (row replaced)
- Failed (first cut): bias_min_run_v 0.394 V (wl = 1) and 0.312 V (wl = 3) at ss_cold (sign-off
  run), at VDDS's 95% point, before the output has pulled vnw down to its value.
- The lead replaced the row: the latch decides only at clock edges, so the minimum is judged
  from t95 + 800 ns (the first gclk edge; 1.18 us after t95 in a hand run of benches/wake.sp at
  ss_cold) to power-down: bias_min_edge_v 0.434 V (wl = 1) and 0.446 V (wl = 3) at ss_cold
  (hand runs, c4), at a falling clock edge.

### Settling and power at tt above their rows (fixed)
- Failed (first cut): settle_ns 492 ns at tt (wl = 1) and 585 ns (wl = 3) against 400 ns;
  nwbias_uw 0.69 uW at tt against the 0.5 uW budget.
- The lead moved the settling to 800 ns (the first gclk edge) and the share to 1.0 uW at tt.
- Hand runs (c4): settle_ns 366 ns at ss_cold (wl = 1), 647 ns at ss_cold (wl = 3), 113 ns at
  ff_cold; c3 (the same but the split): 133 ns at tt, 129 ns at ff_hot. nwbias_uw 0.845 uW at tt
  (chain about 240 nA, output twice that), 0.26 uW at ss_cold, 1.43 uW at ff_cold, 1.85 uW at
  ff_hot (with 785 nA of well current).

### Sign-off runs of the second pass (c4)
- `signoff sim signoff/falran.toml nwbias --corner tt --samples 2 -j 1`: bias_max_v 0.458 to
  0.461 V (wl = 1), 0.446 to 0.448 (wl = 3); settled 0.430 to 0.433; bias_min_edge_v 0.406 to
  0.418; settle_ns 4.6 (nominal; vnw lands within 10 mV right after t95), 353 to 362 with wl = 3;
  nwbias_uw 0.845 (nominal), 0.829 to 0.850 (samples). Every row met.
- `... --corner ss_cold --samples 2 -j 1 --out build/signoff/nwbias_ss_cold`: bias_max_v 0.489 to
  0.492 V (wl = 1, first rising edge), 0.472 to 0.474 (wl = 3); settled 0.458 to 0.461;
  bias_min_edge_v 0.432 to 0.447; settle_ns 366 (nominal), 639 to 656 with wl = 3. Every row met.
- `... --corner ff_cold --samples 2 -j 1 --out build/signoff/nwbias_ff_cold`: bias_max_v 0.459 to
  0.460 V (wl = 1), 0.441 to 0.443 (wl = 3); settle_ns 113; nwbias_uw 1.43 (no row at ff_cold).
- `... --corner ff_hot --samples 2 -j 1 --out build/signoff/nwbias_ff_hot`: bias_max_v 0.438 to
  0.439 V (wl = 1), 0.369 to 0.370 (wl = 3); settled 0.351 to 0.378 V (the well current, 785 nA
  at wl = 1 and 1.5 uA at wl = 3, lifts vnw: self-limiting); settle_ns 112; nwbias_uw 1.85. The
  rows held at ff_cold and ff_hot (nwbias_max, nwbias_max_3x, nwbias_settle) are met; the
  minimum rows are for ss_cold only.
- Left: the kick margin at ss_cold is 8 mV (0.492 V); the settling margin at ss_cold with the
  3x load is 144 ns (656 ns). More well capacitance trades one for the other at this output
  current.

### Nominal units sat at their metastable point with the clock high (bench; fixed)
- Failed: in the first nwbias runs VDDS stayed 75 mV low (7%) for the whole high phase at ss_cold.
- Cause: 64 identical nominal units with no noise sat at the balance point, each drawing its
  crowbar current through the header.
- Fix: 3 fF on n1 or n2 of every unit in the bench (alternating), as cycles' nominal variants do.

### Long triode NMOS as the current source (fixed: resistor)
- Failed: a chain with 20 to 30 series NMOS of 0.15u x 10u (gate on VDDS) found no operating point
  in ngspice (gmin and source stepping failed) at any corner; with 5 such devices the current rose
  3.7 times from ss_cold to ff_cold and the bias came out equal at both (0.513 V).
- Fix: rhigh (l = 2000u, about 5.9 Mohm typical).

## Health logic

### A comment line read as a lint pragma (fixed)
- Failed: `verilator --lint-only -Wall rtl/falran_health.sv`, first cut: %Error-BADVLTPRAGMA on a
  comment line of the header that began with the tool's name (the port-name note).
- Cause: Verilator takes any `// verilator ...` comment as a pragma.
- Fix: the note reworded so that no comment line starts with that word. Icarus -g2012, Yosys
  read_slang and the lint then took the file with no warning.

### The 0.85 source printed p = 0.15 (bench; fixed in the bench, model change reported)
- Failed: the health bench's first run (`python3 benches/health.py`) printed p_one 0.15 for the
  source built to give raw ones with p = 0.85, while its window held 856 ones in 1024.
- Cause: model/falran_model.py's piling_up, 1/2 + 1/2 prod(2 p_i - 1), is P(XOR = 1) only for an
  odd count of units; for 64 units it is P(XOR = 0) (two units always at 1 XOR to 0; it gives 1).
  H_min is symmetric in p, so the model's H_min and yield are not changed; raw_stream XORs the
  unit bits and is right.
- Fix: the bench computes p of a raw one as 1/2 - 1/2 prod(1 - 2 p_i) (tb/health_cases.py,
  xor_p_one, with a pytest); the model's piling_up now gives the same (below, "Entropy bench and
  model").

## Entropy bench and model

### The model's XOR took the parity's sign (model; fixed)
- Failed: found by the health bench (above): model/falran_model.py's piling_up gave P(XOR = 0) for
  an even count of units, so two units always at 1 gave a raw one with p = 1.
- Cause: 1/2 + 2^(n-1) prod(p_i - 1/2) is the bias toward the parity of n.
- Fix: P(one) = 1/2 - 1/2 prod(1 - 2 p_i); known-answer tests for two units in both orders against
  a (1 - b) + b (1 - a), and for the parity of certain units (tests/test_model.py). H_min and the
  yield are symmetric in p and did not change.

### Steps of the imbalance bench read no clock edge (bench; fixed)
- Failed: CI run of .ci/run (the landing before the entropy bench): the imbalance bench printed
  R = 41.8 at ff_cold on seed 2 and 7.5 at tt on seed 1 (15.6 and 13.5 in the run before); at
  ff_cold 32 units sat exactly at -51.2 mV.
- Cause: in three steps of each of those runs the operating point failed (dynamic and true gmin
  stepping and source stepping failed) and ngspice went on from a transient operating point, in
  which all 64 units read 1 (q = vdd) whatever their offsets: those steps moved every bracket the
  same way. The sampling flop's master latch holds with ck low and had no .ic: its keeper loop left
  Newton a choice of two states. A hand run of the failing step's deck converged at once (dynamic
  gmin stepping only) with the master set by .ic; without it, it failed again.
- Fix: the entropy bench sets the master (mb high, mf low) by .ic, and a step whose operating point
  fell back to a transient one fails the run instead of deciding.

### Unit nodes named as in the schematic after the tile's extraction (benches; fixed)
- Failed: found by reading the decks when the macro's configuration took the extracted tile: the
  nominal decks' fixed imbalance (benches/nominal_asym.inc), cycles' forcing current and the nwbias
  bench's imbalance capacitors addressed xcore.xt<t>.xu<u>.n1, which the flat extracted tile does not
  have (it names the node xu<u>_n1). ngspice makes a new node of such a name, so the capacitors
  would have hung on nodes of their own with no message.
- Fix: the three address xu<u>_n1 and xu<u>_n2 (gen_nominal_asym.py writes the include); a run
  with `--schematic` would leave them floating again, so the decks are run as configured.

### Sleep and wake runs stopped on the extracted tiles (benches; fixed)
- Failed: CI run of .ci/run with the tiles extracted: the wake run with en at 230 ns (ss_cold)
  stopped 12 ns after en ("timestep too small", node xcore.xt0.xu0_n1) and the sleep run with the
  clock held high (ff_hot) at 4.82 us, at the timer's clear; the wake run had stopped the same way
  on the schematic tiles in the run before. Both decks had the 1 pA/V shunt and 2 ns steps.
- Cause: numerical, on the VDDS ramp and at the slow gclk fall of the timer's clear (D19); hand runs
  of the two failing decks ran through at 1 ns and at 0.5 ns steps.
- Fix: both decks at steps of at most 1 ns. `signoff sim signoff/falran.toml sleep wake`, after
  the CI run: every sleep and wake run ran through (sleep 39.7 nA with the clock held high, 40.2 nA
  running; wake 68.4 to 68.5 ns). The sleep runs at the slow corners take about twice as long
  (ff_cold 22 minutes beside other runs). A step limit chosen by a .param from clkmode, to keep the
  other sleep runs at 2 ns, did not take: the run with the clock held high stopped again at 4.81 us
  (`signoff sim signoff/falran.toml sleep --corner ff_hot`), so it was dropped.

### The health logic's flow hung in ABC (flow bench; worked round)
- Failed: CI run of .ci/run: the flow bench had not finished after 10 minutes; its Yosys log ends at
  the ABC pass. A hand run under signoff hung the same way: yosys.bin waited on yosys-abc's output
  while yosys-abc waited on its command pipe, with no CPU time. Five other runs of the same flow
  (two under signoff, three of benches/flow.py alone, also with an empty environment) ended in 77
  to 105 s.
- Cause: not found; an intermittent wait between Yosys and its ABC child, not tied to the
  environment or standard input (the bench now gives make /dev/null as input all the same).
- Fix: benches/flow.py stops a flow run that has not ended in 7 minutes, wipes its folder and runs
  it again, three times at most, and prints flow_attempts; the bench's time-out is 30 minutes.

## n-well bias generator, on the extracted tiles

### vnw not within 10 mV of its settled value at the nwbias bench's first edge at ss_cold (open)
- Failed: CI run of .ci/run, nwbias at ss_cold: the measure of the settling time found no crossing,
  which voided every nwbias figure at ss_cold (four runs). `signoff sim signoff/falran.toml nwbias
  --corner ss_cold` after it: vnw 12.3 mV from its clock-stopped settled value at the first clock
  edge (1,000 ns; VDDS at 95% at 166 ns), so settle_ns is at least 834 ns against 800; the bias
  rows hold (settled 0.456 to 0.461 V, at least 0.403 V from the first edge, at most 0.478 V; the
  0.5010 V of the run before, on the schematic tiles, is gone). At tt, ff_cold and ff_hot
  (`signoff sim signoff/falran.toml nwbias --corner tt,ff_cold,ff_hot`) vnw settles in 152 to 565 ns
  and the bias is at most 0.453 V.
- Cause: the extracted tiles carry the n-well's own capacitance and the wire capacitance from the
  units' nodes to vnw, which the schematic tiles did not; the well now also moves up to 46 mV at
  the clock edges (bounce_mv) and settles more slowly after the ramp.
- Fix of the bench: the crossing is measured only when vnw is within 10 mV at the edge; otherwise
  settle_ns prints its lower bound (time to the edge) and the other figures stand. The generator is
  not changed yet (signoff/pending, nwbias_settle); in the macro the wake bench finds vnw 0.3 to
  3.8 mV from its value two edges later at the first gclk edge (ss_cold, five en phases).
