# Design failures

Each failure met while building Falran: what was seen, its cause, the fix, and the figure with the
run that made it. "Hand run" means a deck of the project run outside the sign-off at the corner
named; `signoff sim signoff/falran.toml BENCH --corner C` is written `sim BENCH C` below, and
"CI run" is `.ci/run` on a clean clone. Where a figure is the sign-off's today, the README's results
table holds it.

## Latch unit, tile and clock tree

### tau at ss_cold above the limit (fixed by the n-well bias)
- Seen: `sim regen ss_cold`, first cut (1 um matched devices): tau 140.5 ps against 80 ps; tt 34.0 ps.
- Cause: with ck high the unit is two cross-coupled inverters, tau = C / gm at their common trip
  point, which at ss, 1.08 V, -40 C sits near threshold (Vtn + |Vtp| = 1.00 V). Width scales gm and
  C together.
- Attempts: (1) matched width 1, 2, 3, 4 um: 140, 113, 102, 92 ps; (2) footer on top 160 ps, footer
  width and P/N ratio a few per cent, the bare 4 um unit's floor 88 ps; (3) two 1 um fingers with a
  shared drain 115.0 ps against 113.6 ps.
- Fix (D16): the units' PMOS n-well forward-biased by falran_nwbias (0.40 to 0.50 V), matched
  devices at L = 0.18 um, footers 2 x 0.5 um. `signoff sim signoff/falran_tile.toml regen --corner
  ss_cold`, extracted tile: 67.1 ps.

### Unit resized for tau and R (design tables; D16, D17, D23, D24)
Hand runs of one unit, or a tile's worth on a clock-tree leaf, each output loaded by one XOR input
and 4 fF, the n-well bias from an ideal source; tau is the closed unit's regeneration pole at its
metastable point (halfnoise.py's estimate: 112.6 ps for the first cut at ss_cold, regen 113.6 ps).
Power: 64 units and their eight tile clocks at tt with 0.45 V of bias.

Weight table: the balance point's shift per mV of one device's threshold shift (half the difference
of +10 and -10 mV; every unit copy carries the same added nodes). A device's term is its weight
times the kit's sigma(Vt) (3.9 mV um NMOS, 2.2 mV um PMOS, over the root of W L).

| Device (NAND A side) | first cut, tt, 0 V | first cut, ss_cold, 0 V | chosen, tt, 0.45 V | chosen, ss_cold, 0.40 V |
|---|---|---|---|---|
| precharge PMOS 0.3 x 0.13 | 0.004 | 0.020 | 0.166 | 0.013 |
| matched PMOS (2 x 0.13, chosen 2 x 0.18) | 0.373 | 0.202 | 0.430 | 0.275 |
| matched NMOS (same sizes) | 0.627 | 0.798 | 0.570 | 0.725 |
| footer NMOS (1 x 0.13, chosen 2 x 0.5) | 1.382 | 1.331 | 2.250 | 2.481 |
| first buffer NMOS 0.15 x 0.13 | 0.001 | 0.005 | 0.001 | 0.004 |
| first buffer PMOS 0.3 x 0.13 | 0.011 | 0.005 | 0.012 | 0.006 |

So the footers weigh 1.3 to 2.5 times their threshold shift. At tt the threshold terms per side
fall from 14.9 (footer), 4.8 (matched NMOS) and 1.6 mV (matched PMOS) to 8.8, 3.7, 1.6 and 1.8 mV
(precharge). First buffer at 1x, 4x and skewed (D24): 0.001, 0.022 and 0.003 (footer 2.25, 1.98,
2.25): it stays at 1x. The footer's weight grows about as W^0.75 and hardly with L (1 x 0.13: 1.43;
1 x 0.5: 1.32; 2 x 0.5: 2.25; 3 x 0.75: 3.17), so its term goes about as W^0.25 / root L; a leaf
driver four times wider (1.32 against 1.36) and the footer on top (1.50) did not lower it.

Design table (D23): tau at ss_cold at 0.40 and 0.45 V of bias, power at tt.

| Matched W x L | Footer W x L | tau 0.40 V | tau 0.45 V | power (uW) | footer term (mV) |
|---|---|---|---|---|---|
| 2 x 0.13 (first cut, 0 V: 112.6 ps) | 1 x 0.13 | 74.9 | 71.3 | 12.0 | 14.9 |
| 4 x 0.18 | 4 x 0.13 | 55.4 | 53.2 | 28.4 | 15.7 |
| 2 x 0.18 | 1 x 0.13 | 67.0 | 64.3 | 15.4 | 15.4 |
| 2 x 0.18 | 1.5 x 0.4 | 66.7 | 64.0 | 18.8 | 9.1 |
| 2 x 0.18 (chosen) | 2 x 0.5 | 65.7 | 63.0 | 21.8 | 8.8 |
| 3 x 0.18 | 2 x 0.5 | 64.2 | 61.8 | 25.7 | 7.3 |
| 2 x 0.18 | 1 x 1 | 78.7 | 75.9 | | 4.8 |

The chosen unit keeps the macro within 25 uW with the tile clocks its footers load (195 fF a tile).

### R above the entropy budget (fixed at tt and ss_cold on the schematic tiles; stretch row open)
- Seen: `sim imbalance tt` (the entropy bench's forerunner), first cut: R = 26.4 and 28.1 (budget 15).
- Cause: the clock footers decide which node starts to fall at the edge, so the clocked NAND latch
  carries their threshold mismatch (weight 1.38 at tt, a 1 x 0.13 um footer has sigma(Vt) 10.8 mV),
  while its noise is the matched pair's node's.
- Fix: footers 2 x 0.5 um, matched devices at L = 0.18 um: `sim imbalance tt` R = 11.8 and 14.3;
  `sim imbalance ss_cold` 13.6 and 13.0 (schematic tiles). On the extracted tiles R grew (next note).

### R grew when the tile was extracted (D39; partly fixed: the clock tree twice as wide)
- Seen: `sim entropy ss_cold`, extracted tiles: R = 22.3 and 16.0 (seeds 1, 2), against 14.8 and
  14.5 with `--schematic` (sigma_noise 0.738 mV in all four runs).
- Not the devices: the extracted matched devices and footers keep the schematic's W, L, ng = 1 and
  m = 1, and the spread of their drawn delvto (read back through @n...[delvto]; its sum is the
  entropy bench's fingerprint) matches the kit's.
- Cause 1, the draw (about three quarters): Magic orders the devices otherwise, so the units get
  other draws under the same seed; the random parts of the schematic and the extracted core are
  uncorrelated unit by unit (r = -0.09 and -0.11). Seed 1's extracted footer pairs differ by 7.13 mV
  rms against the kit's 5.52 mV (5.28 on the schematic). The weights bench's weights times each
  unit's draws give 22.5 and 16.2 against 22.3 and 16.0 measured; the schematic's weights on the
  extracted draws give 14.03 mV of sigma_offset on seed 1 against the schematic's 10.90 mV.
- Cause 2, the weight (the rest): the footer weighs 1.94 on the extracted tile against 1.70 on the
  schematic (`sim weights ss_cold`, with and without `--schematic`): mostly the ck spine's 0.74 fF
  into each of n1 and n2 (moved to vss in a hand run: 1.71), and the edge it slows (10 to 90% at
  the NAND clock inputs 301 ps against 283 ps; 27.8 fF of ck wiring a tile: 1.77 on the schematic
  with that load, about 0.07 of the 0.24).
- Attempts (weights bench at ss_cold; the threshold terms a unit, first cut 13.03 mV):
  (1) the clock tree's last two stages twice as wide: edge 193 ps, footer 1.55, 11.46 mV;
  (2) every stage twice as wide: 184 ps, 1.52, 11.36 mV, `sim power tt` 21.83 and 22.08 uW (was
  20.21 and 20.24), droop 3.31 and 3.36%; `sim entropy ss_cold` seed 2: R 14.0 (was 16.0);
  (3) every stage three times as wide: 193 ps, 1.58, 11.61 mV (the leaf's own drain junctions
  load ck).
- Fix: attempt 2 (cells/falran_clktree.spice). Seed 1's draw stays above 15 (the weights times
  the draws give 19.2); only a lower footer term itself would bring it under: more footer area, or
  a tile whose ck spine does not run between the n1 and n2 tracks. The stretch row stays open
  (signoff/pending, imbalance_ratio).

### Dummy load on qb lighter than an XOR input (fixed)
- Seen: an XOR input is 1.79 fF at tt (charge over swing); the first dummy (tied-off gates) 1.36 fF.
- Cause: the XOR's input inverter swings its output, so its Miller charge counts.
- Fix: the same inverter loaded by a second pair's gates: within 0.01% at all four corners.

### A constant injection current is no fixed measure of a gate offset (regen; fixed)
- Seen: a planted 2 mV offset moved a unit's balance by 79.5 nA at tt, which 2 / gm calls 0.31 mV.
- Cause: a current in the precharge phase leaves a difference through the precharge devices.
- Fix: regen switches each injection on over 50 ps from its unit's clock edge and calibrates the
  conversion in the same run; entropy and scurve use a voltage in series with the matched gates.

### Draw fingerprint moved between bisection steps (regen; fixed)
- Seen: 7 values in 36 steps. Cause: read with the injections on. Fix: read at the operating point
  with them off; the bench fails if it takes two values.

### A bench's extra node shifted the balance by millivolts (scurve; fixed)
- Seen: with a series source on NAND A alone the noiseless balance point was -4.06 mV at tt.
- Cause: the sign-off's cshunt puts 0.1 fF on every node, also on the node a source adds.
- Fix: series sources on both NANDs (0 V on B), so added nodes come in pairs; regen's calibration
  copy keeps one source, which errs its conversion, not its tau.

### A unit remembers its last decision with a short precharge (finding)
- Hand runs at tt: the balance moved 0.77 mV between a prior q = 1 and q = 0 with a 6 ns low phase,
  0.02 mV with the macro's 198 ns. At 2.5 MHz the memory is negligible; a faster clock would
  correlate bits.

## XOR tree and sampling flop

### XOR tree slow with minimum cells (fixed)
- Seen: `sim xorsettle tt` 1.88 ns with 0.15/0.3 um inverters. Cause: a minimum inverter drives the
  level-5 and level-6 wires through a switch. Fix: 0.3/0.6 um devices: 1.31 ns at tt, 2.25 at ss_cold.

### xorsettle took 8 minutes (bench; fixed)
- Cause: `.tran 10p 550n` capped the step at 10 ps (55,056 points). Fix: `.tran 5p 550n 0 0.5n`.

### sffhold's bisection lost its state (bench; fixed)
- Cause: each `tran` opens a new plot, so `let` vectors vanish, and a failed `meas ... when` voids the
  run. Fix: loop state in vectors made before the first `tran`; pass and fail from `find ... at=`.

### Hold path measured from cks was 68 ps optimistic (bench; fixed)
- Cause: the tile clock fell 68 ps after cks. Fix: min_path_ps runs from the tile clock's edge.

## Power switch and always-on control

### falran_aon over its power-down budget (fixed)
- Seen: sleepblk at ff_hot: 94 nA, then 64 nA with stacked pull-downs (budget 30).
- Cause: on this kit an off lv NMOS leaks more at L = 0.26 um than at 0.13 um (at ff_hot, 0.15 um
  wide: 1.1 nA at 0.13 um, 5.5 at 0.26, 10.5 at 0.5 to 1 um).
- Fix: NMOS at L = 0.13 um, PMOS at 0.26 um, high nodes pulled down by two NMOS in series:
  `sim sleep ff_hot` aon_na 25.3 nA, idd_na 39.9 nA.

### Timestep too small at the timer's clear; a subthreshold path (fixed)
- Seen: sleepblk at ff_hot stopped at the clear; later the aon current drifted 14 nA over 10 us.
- Cause: clr and clrb from plain inverters on the slow timer node sat near 0.6 V together; then the
  timer node crept up and left the Schmitt's pull-up half on.
- Fix: a half Schmitt trigger on the timer node, and a weak PMOS gated by clrb that pulls the node
  to VDD once it has tripped.

### Header loses the edge charge (fixed)
- Seen: wakeblk at tt: falran_power 0.225 uW with 60 pF (budget 0.2). Cause: each edge's charge
  is made up through the header from a dipped rail. Fix: 90 pF of decoupling: 0.164 uW.

### Block-bench artefacts (benches; fixed)
- An abs(ddt()) load spiked 1.2 mA (now two inverters on ideal buffers of gclk); droop was read on
  the ramp (now from the first gclk edge); an average over 2.5 periods counted the clock's coupling
  (now four whole periods). In `let`, '>' and '<' redirect output: use gt and lt.

### Runs stopped at falran_aon's latch (D19; fixed)
- Seen: waveforms of falran_power and falran_aon alone at 0.2 ns steps: the first cut's half
  Schmitt drove the whole clrb net (14 gates), so clrb fell over 10 to 30 ns with clr and clrb near
  mid-rail together (ff_cold: 0.74 and 0.64 V); no wrong state came of it, but it is the overlap
  D19 asked about. The fast clear (a NAND latch of two small nodes, set by the timer, reset by en)
  stopped every sleep run with the clock held high ("timestep too small" at the latch's snap, NaN in
  every node; ngspice names the netlist's first node, xcore.xt0.xu0_n1), in the CI run at all four
  corners; with falran_por on the latch, vddramp at ss_cold with en low and pwrup at ss_cold on
  seed 2 stopped the same way at por's release.
- Attempts on the sleep run at ff_hot with the clock held high (each stopped at 4.419 to 4.424 us,
  as the timer node crossed the latch's trip): steps of 0.5 ns; rshunt 1e11; cshunt 1e-15; both;
  itl4 = 100; itl4 = 100 with vntol = 1e-5; method = trap; maxord = 1; the latch's nodes at 2 fF of
  wire (0.5 fF before). The 2 fF let the stopped pwrup and vddramp runs through, but in
  `signoff sim signoff/falran.toml pwrup` the nominal run at ss_cold with en high stopped at 70.4 us.
- Fix: both of the last two: c and cb at 2 fF, the load a drawn latch of four and three gates has
  (falran_aon), and backward Euler (maxord = 1) in the sleep, pwrup and vddramp decks, whose figures
  are means over microseconds, crossings and levels. `signoff sim signoff/falran.toml sleep --at
  clkmode=1`: every corner ran; idd_na 44.6 nA at ff_hot, rdy at most 4.4e-7 VDD, T_pd 1.67 us
  (ff_cold) to 3.48 us (ss_cold); the pwrup run that had stopped ran (release at 0.756 V).
- Then, in the CI run of that fix, vddramp at ss_cold with en high stopped at por's release (0.863
  us, 2 ns steps, backward Euler); the other seven vddramp runs ran. Hand runs of that run's deck:
  1 ns steps ran through (release at 0.816 V, rdy_early 0, VDDS 0.99997 of VDD at the first gclk
  edge); method = trap at 2 ns ran through too; 0.5 ns steps were not run to the end. vddramp now
  takes steps of at most 1 ns: `signoff sim signoff/falran.toml vddramp --corner ss_cold --samples 0 --at
  en=1` met its rows (release 0.816 V, VDDS 0.99997 at the first gclk edge); no clean-clone run has
  checked the deck yet.

### The timer node rose above VDD at each wake-up (fixed)
- Seen: waveforms of the D19 block runs: at en's rise falran_aon's timer node t reached 1.84 V at
  ff_cold (0.52 V above VDD) and 1.49 V at ss_cold, forward-biasing the drain junctions on t.
- Cause: the timer's 80 um PMOS had its gate on en. In power-down its channel (12 um2 of gate) is
  inverted with t at VDD, where the timer capacitor xct has no field (74 fF, against about 400 fF
  below 0.6 V: hand run of its C-V at ff_cold); en's rise pushed that channel charge into t.
- Fix: the PMOS's gate at VSS and its source on enb: it charges t while en is low as before, and
  en's edges move no gate on t. `sim sleepblk ff_cold`: t never above VDD (t_over_mv -0.05);
  `sim sleep ff_hot` (clock held high): -0.21 mV. T_pd moved with the new trip: 1.67 us at
  ff_cold, 2.15 us at ff_hot (sleepblk; at least 1.2 us).

### falran_por stayed low from the start of the ramp (fixed)
- Seen: hand runs of the cell alone, 100 us ramp: por never rose; its detector node d sat at 0.
- Cause: two. The hv NMOS's junction areas were written in m2 without the micro (0.34 x W): a
  junction 10^12 times too large held d at 0. Then, with that mended, d's pull-up through xpf
  (gated by x = NOT d) lost the power-up race to x's own pull-up: x rose with VDD and cut xpf.
- Fix: x's pull-up 4 um long, its pull-down a wider stack, xpf shorter, and 4 um2 from d to VDD
  and 2 um2 from x to VSS: por follows VDD from about 0.35 V at ss_cold on 1 us, 100 us and 1 ms
  ramps and releases at 0.75 to 0.81 V (ss_cold), 0.47 to 0.57 V (ff_hot) (hand runs of the cell).

## Whole macro

### Timestep too small on the whole macro (fixed)
- Seen: `sim wake ss_cold` stopped at 2.217 us, cycles at ss_cold at 55 ns ("trouble with node clk").
- Causes, from the raw files of the failing points: (1) the timer's four series PMOS had floating
  inner nodes, coupled by en's edge to 1.8 V, a forward-biased junction above VDD; (2) cycles'
  forcing current pushed a node above VDDS while the rail ramped; (3) nominal units sitting at their
  metastable point while the time step grew (a nominal macro is 64 identical latches); (4) the
  sampling flop's master powering up balanced in nominal runs.
- Fixes: `cshunt=1e-16` in the sign-off's options; one 80 um PMOS in the timer (no inner nodes);
  the forcing current scaled by its tile's clock; benches/nominal_asym.inc (tools/gen_nominal_asym.py)
  puts 3 fF on n1 or n2 of each unit and asymc / 3 on the flop's master in nominal decks, standing
  in for mismatch; `.option rshunt=1e12` (1 pA/V, below any leakage here) in the whole-macro decks.
- Later, on the extracted tiles: the wake run with en at 230 ns (ss_cold) and the sleep run with
  the clock held high (ff_hot) stopped at 2 ns steps in the CI run; both decks now take steps of at
  most 1 ns, and every sleep and wake run ran (hand runs of `sim sleep` and `sim wake`).

### cycles stopped after the re-enable at ss_cold (bench; fixed)
- Seen: CI run, cycles at ss_cold on seed 2 (the clock tree twice as wide): "timestep too small"
  at 4.676 us, 26 ns after en rose again, as VDDS ramped (node xcore.xt0.xu0_n1); the run gave no
  bits after the wake-up. The same run on the first-cut tree had passed (`sim cycles ss_cold`).
- Cause: numerical, on the VDDS ramp, as the wake deck's stop before it.
- Attempts (hand runs of that run's deck): 1 ns steps over the whole run stopped earlier, at 76 ns;
  time points at most 1 ns apart for 150 ns from each wake (two PWL sources on nodes of their own,
  whose corners are breakpoints) ran through: 0 unsettled, 0 XOR errors, 4 bits after.
- Fix: the second, in benches/cycles.sp.

### The sleep bench's clock stop stopped ngspice (bench; fixed)
- Cause: the held clock was a B-source switching on `time < tclk`, a kink with no breakpoint.
  Fix: the held level blends in over 1 ns through a PWL step.

### vddramp stopped at the timer's clear (bench; fixed)
- Seen: vddramp with the latches set, ff_hot, stopped at 2.16 us as clrb snapped. Fix: steps of at
  most 2 ns (were 20 ns): `sim vddramp ff_hot` 40.0 nA and rdy 0 both ways.

### cycles compared a constant bit; ended before the bits after the wake-up (fixed)
- Seen: the XOR was 0 in every cycle (a transient has no noise, so a mismatch instance resolves the
  same way each time), and 12 cycles ended before the first bit after the wake-up.
- Fix: one unit gets a 20 uA differential current whose sign changes every period; the run lasts
  until four bits are handed over after the wake-up; bits_before and bits_after are rows, and with
  fewer than four the bench prints nan.

### A position outside the balance bracket stopped regen (bench; fixed)
- Seen: the planted fault that gives position 3's n1 a 100 um detour on Metal3 (2.2 fF more on n1
  than on n2, `signoff extract`): `signoff sim signoff/falran_tile.toml regen --corner tt` on the
  patched copy stopped, "units [3] do not change sides between the bounds", so the fault's row gave
  no figure (a stop is no catch).
- Cause: the bisection's bracket is +-20 mV equivalent, and that position's balance lay outside it.
- Fix: falran_meas.bisect_all widens the bracket of a unit that does not change sides, four times
  wider about the same centre, up to three times, with two more steps for each widening
  (tests/test_meas.py); regen asks for it. The same run then gave position 3 at -27.7 sigma
  (-23.5 mV) and the row missed, as it must. Nothing moves for positions inside the bracket.

### The drawn clock tree
- `signoff sim` of regen at tt with the tree's layout key, against the schematic tree (the tile
  extracted in both): tau 37.391 against 37.415 ps, the largest position offset 0.0125 against
  0.0201 sigma; power at tt 21.24 to 21.50 uW against 22.08 to 22.52 uW, droop 3.23 to 3.29% against
  3.30 to 3.39%: the fingered leaf drivers put less drain junction on ck. b carries 16.2 fF of drawn
  wire against the 4 fF that the schematic assumed: equal wire from the star to every branch costs
  length. tau at the droop at ss_cold moved from 79.49 ps (schematic tree and generator) to 79.90 ps
  (drawn tree) and 79.76 ps (both drawn), 0.24 ps inside the 80 ps row.

### The clamp check first dropped the bits after the re-enable (bench; fixed before use)
- Seen: a hand run of the cycles deck with the new clamp check (raw at each rising edge with rdy
  low), tt, flopinit = 1: bits_after 3 and xor_errors nan, where the CI run had 4 and 0.
- Cause: the check went in as an `else` of the rdy test, but above the lines that count the bits
  handed over late and after the re-enable, which then ran only where rdy was low.
- Fix: the `else` after those lines. The rerun: bits_after 4, xor_errors 0, clamp_cases 7 and
  raw_unclamped 0 at flopinit = -1 (7 with the planted clamp fault), clamp_cases 0 at flopinit = 1,
  which is why the clamp row takes only flopinit = -1.

### The power-up bench voided its run when rail_ok's flop was never cleared (bench; fixed)
- Seen: the planted fault that cuts falran_aon's power-on clear, `signoff run signoff/falran.toml
  --only faults`: four of pwrup's eight runs gave no value ("the measure ts found nothing, and other
  figures rest on it"), so the row failed without a figure (a stop is no catch).
- Cause: the deck looked for rail_ok's second flop rising through VDD/2 after the release; uncleared,
  that flop was already high there and never rose.
- Fix: where the flop is already above VDD/2 at the start of the search, it counts as synchronised
  there and no crossing is looked for. Hand runs of the deck at tt, en high: the clean cell gives
  the CI run's figures (state at the release 7.3e-7 vdd, no early rdy, first gclk at 0.9943 of
  VDD); with the clear cut, state at the release 0.99999 vdd and 20 early rdy edges.

## n-well bias generator (falran_nwbias)

Hand runs below are of the nwbias deck (benches/nwbias.sp, nominal, wl = 1 unless said) at the
corner named. Labels: c1 is the first cut (PMOS-diode chain on rhigh, 5.9 Mohm, eight output copies,
3 pF of well capacitors); c2 a short fast chain (xpr 0.3u x 1u, rhigh l = 500u, two output copies);
c3 as c2 with xpr 0.45u x 1u; c4, the cell, as c3 with the well capacitors split 1.75 pF to VDDS and
1.25 pF to vss.

### Long triode NMOS as the current source (fixed: resistor)
- Seen: 20 to 30 series NMOS found no operating point; with 5 the current rose 3.7 times from
  ss_cold to ff_cold. Fix: rhigh.

### Bias above 0.50 V on the wake-up ramp and at the first edge (fixed)
- Seen (c1): bias_max_v 0.521 V at tt and 0.568 V at ff_cold on the ramp; 0.504 V at the first clock
  edge at ss_cold (sign-off run, two samples).
- Cause: the slow chain lagged falran_power's fast ramp, so the followers pulled vnw down; each
  rising edge kicks the well down by 30 to 38 mV through the units' junctions and gates.
- Attempts: c2 0.507 V at ss_cold (first edge), 0.80 uW at tt; c3 0.4975 V at ff_cold on the ramp
  (the well capacitors' split sets the bias there); c4 0.460 V at ff_cold, 0.491 V at ss_cold.
- Fix: c4. `sim nwbias ss_cold`, two samples: bias_max_v 0.489 to 0.492 V (wl = 1), 0.472 to 0.474 V
  (wl = 3); tt 0.458 to 0.461; ff_cold 0.459 to 0.460; ff_hot 0.438 to 0.439 V.

### Bias below 0.40 V just after VDDS reaches 95% (row moved to the first edge)
- Seen (c1): 0.394 V (wl = 1) and 0.312 V (wl = 3) at ss_cold, at VDDS's 95% point, before the
  output had pulled vnw down.
- The latch decides only at clock edges, and the first gclk edge comes no earlier than about 800 ns
  after VDDS reaches 95% (two synchroniser flops and two low phases; 1.18 us in `sim wake ss_cold`),
  so the row runs from t95 + 800 ns: c4 0.432 to 0.447 V at ss_cold (`sim nwbias ss_cold`).

### Settling and power at tt (fixed)
- Seen (c1): settle_ns 492 ns at tt; nwbias_uw 0.69 uW. The settling row is judged at the first
  gclk edge (t95 + 800 ns), and falran_nwbias's share is 1.0 uW at tt (the budget's margin moved to it).
- c4: settle_ns 366 ns at ss_cold (wl = 1), 639 to 656 ns (wl = 3); nwbias_uw 0.845 uW at tt.

### Nominal units at their metastable point with the clock high (bench; fixed)
- Seen: VDDS 75 mV low for the whole high phase at ss_cold. Cause: 64 identical nominal units drew
  crowbar current. Fix: 3 fF on n1 or n2 of every unit, as the nominal decks have.

### vnw not settled at the nwbias bench's first edge at ss_cold, extracted tiles (open)
- Seen: CI run, nwbias at ss_cold: vnw 12.3 mV from its settled value at the first clock edge, so
  settle_ns is at least 834 ns against 800 (`sim nwbias ss_cold`); at tt, ff_cold and ff_hot 152 to
  565 ns. The bias rows hold.
- Cause: the extracted tiles add the n-well's own and the wires' capacitance to vnw.
- Fix of the bench: the crossing is read only when vnw is within 10 mV at the edge, else settle_ns
  prints its lower bound. The generator is unchanged (signoff/pending, nwbias_settle). In the macro
  `sim wake ss_cold` finds vnw 0.3 to 3.8 mV from its value two edges later at the first gclk edge.

### The bias followed VDDS (D28, D41; fixed)
- Seen: `sim nwbias ss_cold --at vdd=1.32` on the chain of c4: the largest bias 0.513 and 0.511 V
  (two seeds) at the first clock edge, settled 0.491 and 0.488 V, against 0.456 to 0.461 V at 1.08 V.
- Cause: c4's current was (VDDS - b - Vsg) / R: about 2.2 times larger at 1.32 V than at 1.08 V.
- Fix: a self-biased reference (beta multiplier in weak inversion, I = n Vt ln 4 / R) with
  self-cascoded mirror outputs and a capacitive start-up on every VDDS rise; six output copies.
  Attempts, each `signoff sim signoff/falran.toml nwbias` at ss_cold (two seeds) and tt (nominal):
  - b1, the first cut of the reference (1 um2 reference devices, rhigh 239 um): at 1.32 V the
    largest bias 0.5001 V on seed 1; at 1.08 V with the 3x well load the smallest from the first
    edge 0.398 V on seed 2; its current differed 1.9 times between the seeds (0.46 and 0.24 uW).
  - b2, reference devices 4 um2 and mirror 8 um2: the seeds' currents 1.27 times apart (0.27 and
    0.21 uW), but the current fell: the smallest bias 0.406 and 0.391 V.
  - b3, as b2 with rhigh 175 um: 0.420 and 0.405 V; the largest at 1.32 V 0.494 and 0.487 V; but
    1.044 uW at tt (row 1.0).
  - b4, the reference at a quarter of the chain's current (rhigh 360 um, the chain's sink 4 x):
    0.944 uW at tt, 0.421 and 0.411 V, but the start-up overshot to a bias of 0.525 V at 1.32 V
    (0.4995 V with a third of the kick) and vnw was not settled at the first edge at tt (822 ns).
  - b5, the cell: b3 with rhigh 185 um: 0.990 uW at tt, settle_ns 566 at tt; at 1.32 V (ss_cold)
    the largest bias 0.4925 and 0.4858 V; at 1.08 V (3x load) the smallest from the first edge
    0.417 and 0.403 V. The seeds still differ by 14 mV there, most of it the reference's current
    (0.35 and 0.28 uW); the 3x well load stands for units three times larger.
- Open (signoff/pending, falran:spec:nwbias_max): b5 overshoots on the start-up at tt and 1.32 V:
  the largest bias 0.509 and 0.503 V (two seeds), 0.1 us after VDDS reaches 95%, where the loop's
  kick (xcst) and the larger tt current pull vnw down too far (`signoff sim signoff/falran.toml nwbias
  --corner tt --at vdd=1.32`). Attempts on the kick, hand runs of the same decks: xcst 1.0 um wide
  (1.5 um in the cell): 0.493 V on seed 1, but then vnw is not within 10 mV at the first edge at
  ss_cold (1.08 V, nominal; settle_ns prints its bound, 834 ns, against 800; 699 ns with the cell's
  kick); 0.75 um: 0.486 V, not settled either. A kick
  that is strong at 1.08 V and cold and weak at 1.32 V and tt is the next step (a start-up that
  ends on the loop's own current, not on the rail's step).
- Drawn (layout/nwbias.py, nominal, `signoff sim` of the nwbias bench with the generator's layout
  key against the schematic): the overshoot grows, tt at 1.32 V 0.518 V against 0.502 V, tt at
  1.2 V 0.478 against 0.463 V, ss_cold at 1.32 V 0.491 against 0.487 V; the settled bias moves by
  0.5 mV at most. Cause: the reference nodes' drawn wiring, about 19 fF on vbn (10 fF of it to vss)
  and 23 fF on vbp: the same tt run with those capacitors taken out of the extraction gave 0.498 V,
  with vbn's alone out 0.507 V, with vg's and vnw's out 0.521 V (runs with the configuration's
  `extracted` key on edited copies of the extraction, by hand). Attempt on the layout: the tracks
  of vbp and vg moved apart (their coupling 7.1 to 0.1 fF): 0.520 V, no better; the smaller layout
  stands. The kick's size was set on the schematic's nodes; it is to be set again on the drawn ones.
  The clean-clone CI runs of 116eeb2 and b238fb4 (the same figures; generator drawn and extracted,
  two seeds) against the one of 4835c4f: the largest bias 0.532 and 0.513 V at tt and 1.32 V (0.509 and 0.503), 0.503 V at ss_cold
  and 1.32 V on seed 1 (0.493); vnw at the macro's first gclk edge (wake, ss_cold) 10.6 to 12.2 mV
  from its value two edges later (5.4 to 7.2; the row asks at most 10); the smallest bias from the
  first edge at 1.08 V with the 3x load 0.396 V on seed 2 (0.403; at least 0.40). The settled bias
  moves by 1 mV at most. All four are open (signoff/pending); no attempt on the drawn cell yet.

### The vertical PNP at the tiles' well (D29; open)
- Run: `signoff sim signoff/falran.toml nwbias --samples 0 --at pnp=1` at ff_hot and at ss_cold
  (1.08 V, eight tiles' well load): the kit's pnpMPA, emitter vdds, base vnw, collector vss, sized
  from the drawn p+ on vdds (30.46 um2 a tile) and the tile's n-well (427.5 um2), against the same
  runs without it.
- ff_hot: 941 nA of the units' forward current goes to the substrate and 479 nA into vnw (1,028 nA
  without the PNP), so the generator sinks less and the settled bias rises from 0.366 to 0.377 V;
  the block and the PNP draw 2.87 uW from VDDS (2.63 uW without).
- ss_cold: the PNP carries 1 nA, and the settled bias is 0.445 V with and without it (the units'
  tau does not move), but the bias on the ramp reaches 0.575 V (0.467 V without) and vnw is 27.5 mV
  from its settled value at the first edge: the n-well's junction to the substrate holds vnw down
  while VDDS rises, and the extracted tile gives vnw only 3.7 fF to vss. At ff_hot the ramp's peak
  is 0.532 V (0.471 V without).
- Open (signoff/pending, D29_well_substrate): the generator's well capacitor and start-up are set
  on benches without that junction; they are to be set again with it, with the drawn generator.

## Health logic

### A comment line read as a lint pragma (fixed)
- Seen: Verilator lint stopped at a header comment that began with the tool's name. Fix: reworded.

### The model's XOR took the parity's sign (model; fixed)
- Seen: the health bench printed p = 0.15 for a source built to give ones with p = 0.85.
- Cause: 1/2 + 1/2 prod(2 p_i - 1) is P(XOR = 1) only for an odd count of units.
- Fix: P(one) = 1/2 - 1/2 prod(1 - 2 p_i), with known-answer tests; H_min and the yield are
  symmetric in p and did not change.

### The health logic's flow hung in ABC (flow bench; fixed)
- Seen: CI run: the flow bench stopped after 10 minutes in Yosys's ABC pass, both processes waiting
  on each other with no CPU time; five other runs ended in 77 to 105 s. benches/flow.py then
  stopped a flow that had not ended in 7 minutes and ran it again, three times at most
  (flow_attempts). A later clean-clone .ci/run started with no TERM (env -i, empty HOME) hung in
  all three attempts, and the spec rows of the flow gave no value.
- Cause: Yosys sends its ABC process 'source <TMPDIR>/yosys-abc-XXXXXX/abc.script'; ABC reads it
  through readline, which with no TERM takes a dumb terminal of 80 columns and redraws a longer
  line scrolled sideways. Yosys then kept reading although ABC had printed its end marker (strace
  of a hung run). Under signoff TMPDIR is about 50 characters long. Hand runs of the bench without
  TERM: a 47-character work folder hung, a 17-character one ended; the 47-character one ended with
  TERM=xterm or COLUMNS=1000.
- Fix: benches/flow.py sets COLUMNS=4096 for the flow. `python3 benches/flow.py` by hand under
  env -i (no TERM), with SIGNOFF_DIR set to signoff's own folder of the bench: one attempt, 56 s,
  the same figures as a run with TERM set. The time limit and the three attempts stay as a guard.

## Entropy bench

### Steps of the imbalance bench read no clock edge (fixed)
- Seen: CI run: R = 41.8 at ff_cold on seed 2; 32 units sat at -51.2 mV.
- Cause: in three steps the operating point failed and ngspice went on from a transient one, in
  which all units read 1; the sampling flop's master had no .ic.
- Fix: the master is set by .ic, and a step whose operating point fell back fails the run.

### Unit nodes named as in the schematic after the extraction (benches; fixed)
- Seen by reading: decks addressed xcore.xt<t>.xu<u>.n1, which the flat extracted tile names
  xu<u>_n1; ngspice would have made new, floating nodes with no message. Fix: the decks and
  gen_nominal_asym.py address xu<u>_n1 and xu<u>_n2.

### Noise from the schematic unit read 10% high (D32; fixed)
- Seen: `sim entropy ss_cold`: sigma_noise 0.738 mV and tau_est 56.5 ps on the schematic unit,
  against 0.664 mV and 64.9 ps on the extracted tile's unit (regen on the extracted tile 67.0 ps).
- Cause: the schematic unit lacks the drawn 3.8 fF on each cross-coupled node and its q load.
- Fix: halfnoise.measure_tile opens the loop on the extracted tile's positions, each q loaded as in
  the core. R rises with it (22.27 to 24.75 and 15.95 to 17.73 at ss_cold on the first-cut tree),
  and the stretch median at ss_cold on seed 1 falls to 0.888 bit (signoff/pending).

### A unit near its balance read as undecided (entropy bench; fixed)
- Seen: `sim entropy ss_cold`, seed 2, step 9: unit 27, bisected within 49 uV of its balance, had
  q at 0.244 V when sampled 3.8 ns into the step; the run stopped.
- Cause: the tiles' clock rises about 1.4 ns after clk at ss_cold, so the sample came 1.4 ns after
  the units' edge; the cross-coupled nodes were already 1.04 V apart, q two inverters behind.
- Fix: the decision is the sign of v(n1) - v(n2), which must be at least 0.2 vdd apart; every unit
  of seed 1 decided as before.

### The extracted tile's DC sweep stopped at ff_cold (entropy bench; fixed)
- Seen: CI run, entropy at ff_cold, seed 2: the half-circuits' DC sweep stopped at vin = 0.6465 V
  ("timestep too small", node xnw.vr, after gmin and source stepping failed), which voided the run.
- Cause: numerical, in a nominal deck (the same deck passed on seed 1).
- Fix: the DC deck takes the whole-macro decks' 1 pA/V shunt; hand runs of all eight CI runs' DC
  decks with it swept through, and the trip points moved by 0.09 uV at most.

### The re-enable's edge stopped the wake run (bench; fixed)
- Seen: `sim wake ss_cold` with the re-enable from a deck-side timer (D30) and a 0.2 ns linear
  edge from a B-source: "timestep too small" at 3.9006 us, at the re-enable.
- Cause: a steep kinked edge from a B-source gives the integrator no breakpoint.
- Fix: en rises as a smooth 5 ns step; all four en phases ran (re-enable 500.0 ns after hdr_on fell).

### The entropy bench after falran_por joined the core (fixed)
- Seen: CI run of .ci/run (commit eca0772): every entropy run stopped at its first bisection step,
  "unknown subckt ... falran_por": falran_core holds falran_por, and the bench's cell list in
  signoff/falran.toml did not. Fix: falran_por in that list.
- Then, in `signoff sim signoff/falran.toml entropy --corner tt`: seed 1 ran (R 14.2, yield 97.37%,
  median 0.988); seed 2 stopped at its bisection step 12, where the transient's operating point
  failed ("timestep too small", initial timepoint, node clk): the operating point now holds
  falran_por and the timer's latch, which the bench's .ic lines of the running state left free.
- Fix: .ic lines for the latch released (c low, cb, clrb high, clr low) and por low, as en high
  leaves them (benches/entropy.py). The same command then met every row on both seeds (yield 97.37
  and 97.99%, R 14.2 and 13.3, seed 1's figures unchanged). The CI run of .ci/run (commit 4835c4f)
  ran every corner on both seeds and met every entropy row (lowest yield 91.86%, ss_cold, seed 1).

## Extraction

### The extraction lumps a supply net's diffusion onto one shorted dummy (D38; tool)
- Seen: build/extracted/falran_tile.spice (`signoff extract signoff/falran_tile.toml falran_tile`)
  gives one shorted PMOS dummy a source of 126.8 um2 and 698 um on vdds in the vnw well, and one
  NMOS dummy 123.7 um2 on vss; the tile's PMOS junctions on vdds add up to 151.6 um2 and its NMOS
  junctions on vss to 141.5 um2.
- The count (layout/diffusion.py, in `make test`): the drawn p+ on vdds is 30.46 um2, equal to the
  schematic unit's junctions and the 20 shorted dummies; the drawn n+ on vss 20.65 um2 (19.86 from
  the schematic's rule: the 0.15 um devices are drawn as dog-bones); the p+ substrate tap under vss
  and the n-well tap under vnw are 31.5 um2 each.
- What it adds: `sim nwbias ff_hot --samples 0` takes 1,062 nA into the well from the units'
  junctions on the extracted tiles against 784 nA with `--schematic` (the schematic units' 22.3 um2,
  no dummies); the bias settles at 0.367 V against 0.377 V. The extraction's junction is 5 times
  the drawn one; the own count stands in (signoff/pending, extracted_dummy_junction).

### A missing extraction passed as the listed miss (test; fixed)
- Seen: the first clean-clone run of .ci/run with the drawn generator and clock tree: `make test`
  extracted nothing and the two new extraction tests failed on missing files, while the tile's
  extraction test, a listed miss (xfail), took its missing file as the expected miss.
- Cause: the Makefile set DRAWN after the test rule that lists the extractions, so that rule's
  prerequisites were empty; and the listed miss's own check of the file could only fail inside it.
- Fix: DRAWN at the top of the Makefile; test_the_extractions_are_there checks every extraction
  outside the listed miss.

## Sign-off time

### The sign-off's time (D20, D36)
- Seen: the landed macro's configuration took 5,045 s on 8 cores, over the 60 minutes for both.
- Tried: the entropy bisection on the core less the XOR tree and the flop (D42): 622 and 717 s a
  seed against 896 and 935 s at ss_cold (`sim entropy ss_cold`, beside other runs); rows at a deck's
  own setting no longer run that deck twice (one wake run and two nwbias runs fewer). sffhold on the
  real cells (D37) costs more: 9 core-minutes a run against about 1.
- Figure: the CI run of .ci/run took 3,427 s for both configurations side by side (57.1 minutes),
  539 core-minutes by the share table (tools/shares.py): cycles 179 (19 runs), entropy 145 (8),
  sleep 46 (5), nwbias 34 (16), regen 30 (4) and 29 (4, the tile's), wake 28 (4), sffhold 18 (2).
  The share table estimates about 200 core-minutes more for the power-up, the bias at 1.32 V and
  the planted faults: no room for them yet (signoff/pending, D20).
- Next levers, not tried: the eight D1 en phases in one cycles run that powers down eight times
  (the bits after one power-down are the bits before the next); sffhold's hold search on a netlist
  without the tiles, in a bench of its own; the nominal core's bisection once a corner, not once a
  seed, if the sign-off lets two runs share a result.

### The sign-off over CI's two hours (D20)
- Seen: the clean-clone run of commit 20f4ee8 did not finish within CI's 7,200 s. The run of eca0772
  had taken 6,462 s with the entropy bench stopping at its start; with that bench whole, and
  vddramp at 1 ns steps, the share table's runs add up to about 960 core-minutes: two hours on 8
  cores.
- Tried, on the sign-off's own decks (hand runs from that CI run's folders, one ngspice thread each,
  five to eight side by side, so the minutes compare only within a line):
  - reltol 1e-3 in place of 1e-4: cycles at tt on seed 1 in 6.3 minutes against 9.6, the same
    figures; but cycles at ss_cold on seed 2 stopped at 1.80 us, wake at ss_cold at 165 ns and sleep
    at tt with the clock held high at 5.0 us ("timestep too small", NaN in every node). Not taken.
  - reltol 1e-3 with chgtol 1e-16: wake at ss_cold ran through with reltol 1e-4's figures, in 8.6
    minutes against 8.3: no gain. With gmin 1e-10 it also ran (5.9 minutes), but that gmin puts
    0.1 nA across every junction, more than the power-down figures it would be judged on. Not taken.
  - trtol 15 (a looser truncation error, Newton's tolerance kept): 6% fewer time points on wake at
    ss_cold, 12% on cycles at tt. Not taken: small, and every figure moves.
  - the 1 ms power-up ramp with steps of at most 100 ns in place of 20 ns: 10% fewer time points
    (the clock's edges set most of them) and the same figures. Not taken.
- Fix: less simulated time where nothing is judged, and fewer devices where they are copies:
  - sleep: window A is 1 us long, 5 us after en falls (after the slowest timer, T_pd 3.48 us at
    ss_cold), and a run with the clock stopped ends with it: 8.3 us in place of 13.5 (10.3 us with
    the clock running, window B from 7 to 8 us after en falls).
  - cycles: the eight runs of D1's en phases end at 5.05 us, where the others re-enable, after the
    last hand-over (4.2 us at the latest) and one edge more; a run without a re-enable needs its
    four bits before the power-down only.
  - vddramp: 3.4 us with en high (the first gclk edge comes at 1.8 to 2.2 us); 6.4 us with en low,
    its current the mean over the last 1 us.
  - nwbias: the 3x well load is one tile instance with m = 16 in place of sixteen instances, the
    same load (every one of them precharged): at ss_cold, 1.32 V, 3x load, seed 1 the figures agree
    to four digits with the sixteen (settled bias 0.46006 V, largest 0.47198 against 0.47198 V,
    settling 319.2 ns), in about a third of the time.
  - entropy: each bisection step after the first starts its operating point from the first step's
    (.nodeset; the first step writes it with ngspice's wrnodev, 100 ps into a short transient before
    its run): 11 Newton iterations in place of 225 with gmin stepping, 2.3 s in place of 11.4 s of a
    step's 32 s at tt, the same 64 decisions, the nodes 3.8 ns after the edge within 2 uV. Two
    first cuts of this failed the bench: wrnodev given the file's whole path wrote nothing where the
    path had capitals (ngspice lowercases a control line's words; the bench now gives the name in
    the deck's folder); a run stopped at time 0 to write the file, then resumed, printed "timestep
    too small" at its initial time point; and so did a 10 ps transient at its default step limit at
    ss_cold on seed 2 (`signoff sim signoff/falran.toml entropy --corner ss_cold,ff_cold,ff_hot`),
    whose 100 ps at the run's own step limit then ran. A step that fails with the file or the guess
    runs again as a plain step.
  - the power-on clear's release row comes first in signoff/falran.toml, so that its two 1 ms ramps
    (26 minutes each in the CI run of eca0772, where they started last) start early.
  Before the clean-clone run, `signoff sim` reran sleep, vddramp and nwbias on all their runs and
  cycles on its runs at tt: no run stopped, and the figures that the changes do not touch are those
  of the CI run of eca0772 (nwbias at tt and 1.32 V still 0.509 and 0.503 V); entropy at tt gave the
  same R, yield and median as before (14.17 and 13.34, 97.37 and 97.99%), and at the other corners
  every run but one ran through (the one that did not is the 10 ps transient above).
- Figure: the CI run of .ci/run (commit 4835c4f) passed in 5,007 s; both sign-off runs side by side
  took 4,961 s (82.7 minutes), 763 core-minutes (entropy 190, cycles 177, sleep 98, pwrup 61,
  nwbias 52, vddramp 49): within CI's two hours, still over the 60 minutes (signoff/pending, D20).
  The share table's estimate for the planted faults is about 120 core-minutes more.
- With the generator and clock tree drawn and the six planted faults (CI run of b238fb4): 5,799 s
  of sign-off (96.7 minutes), 892 core-minutes. cycles rose from 177 to 215 core-minutes, the whole
  core with the extracted clock tree; the faults took 78 (the longer cross-coupled wire 45: its row
  reruns regen at four corners, with more bisection steps on the widened bracket). Within CI's two
  hours, over the 60 minutes (signoff/pending, D20).
