# Falran

Falran is a metastability-based true random bit source for secure sensor-node chips: a hard macro
on IHP SG13G2 that XORs 64 matched SR-latch units into one raw random bit per cycle of a 2.5 MHz
clock, with power-down, a defined wake-up and (to come) SP800-90B health tests. This repository
holds its transistor-level design (hand-written ngspice netlists on sg13_lv devices, with an
sg13_hv header), its benches, the measurement code and the sign-off configuration.

Status: the whole macro works on transistors; the eight-unit tile is drawn (layout/tile.py), DRC-
and LVS-clean, and its regeneration time constant is judged on the extracted tile at every corner.
The latch units' PMOS sit in an n-well forward-biased by falran_nwbias. What is not met, not built
yet (the entropy model, the health logic) or found and not fixed is on one list, signoff/pending.

## Block diagram

```
VDD (always on) ─┬──────────────────────────────────────────────────────────────────┐
                 │ falran_power: hv PMOS header, 90 pF on VDDS, discharge NMOS,     │
                 │               skewed-inverter detector ──► rail_ok                │
en ──► falran_aon┤ (NOR clock entry, synchronisers, ICG, run_d, timer, clamp)        │
clk ─►           ├─► gclk ─► falran_clktree ─► ck[7:0] ─► 8 × falran_tile ─► q[63:0] │
                 │     falran_nwbias ─► vnw (the units' PMOS n-well) ──┘              │
                 │                         └─► cks ─► falran_sff ◄─ x ◄─ falran_xortree
                 └─► raw = sq AND run_d ; rdy = run_d      (VDDS domain: tiles, tree, XOR, flop)
raw, rdy, clk ─► falran_health (SystemVerilog, to come): RCT, APT, ready, alarm
```

## Results

All figures are from one run of `.ci/run` on a clean clone with an empty HOME (`make test`, then
`make signoff`: `signoff run signoff/falran.toml` and `signoff run signoff/falran_tile.toml` side by
side, on 8 cores; wall time 3,979 s, over the 60 minutes of design-review D20 (signoff/pending)). The macro's benches simulate the schematic tile (its wire loads
removed now that it is drawn); the tile's configuration simulates the tile extracted from its layout.
"2 seeds" means the two fixed-seed mismatch instances. Open rows are on signoff/pending with their reasons.
After this run falran_aon and the sleep deck went back to their state before this issue (D19 on
signoff/pending): the sleep, vddramp and timer figures below are from the run with the faster clear.

| Row (specification or project) | Limit | Result | Run and corner |
|---|---|---|---|
| Regeneration time constant tau, extracted tile (locked) | <= 80 ps | 67.0 ps; 36.4, 23.2, 31.1 ps (measured with the clock-tree leaf and n-well generator as schematics: pending, not signed off) | tile configuration, regen: ss_cold; tt, ff_cold, ff_hot |
| tau, schematic tile (locked row of the macro's configuration) | <= 80 ps | 61.3 ps; 34.2, 21.7, 29.1 ps | regen: ss_cold; tt, ff_cold, ff_hot |
| Units settled before sampling, 12+ cycles with power-down and wake-up (locked) | = 0 | 0 unit-cycles | cycles: all four corners, 2 seeds each |
| Sampled bit equals the XOR of the 64 units (locked) | = 0 | 0 cycles | cycles: all four corners, 2 seeds each |
| Active power (locked) | <= 25 uW | 18.8 and 18.6 uW | power: tt, 2 seeds |
| Power-down current (locked) | <= 100 nA | 41.1 nA (falran_aon 26.5) | sleep: ff_hot |
| Wake-up: rail within 5% and detector flagged (locked) | <= 1000 ns | 67.8 ns | wake: ss_cold |
| Entropy yield, model agreement, median entropy (locked) | | not built (the model) | signoff/pending |
| Health-test alarms (locked) | = 0 misses | not built (the health logic) | signoff/pending |
| Bits compared before / after the power-down (second review, case 2) | >= 4 each | 4 / 4 | cycles: all four corners, 2 seeds each |
| R = sigma_offset / sigma_noise (stretch, D17, D18) | <= 15 | 13.5, 12.7 (tt); **16.4**, 14.6 (ss_cold); **15.9**, **15.6** (ff_cold); 10.4, 10.7 (ff_hot) | imbalance: each corner, 2 seeds |
| Position offsets of the extracted tile (D22) | <= 4.5 sigma | largest 0.091 sigma (ff_cold); 0.062 (tt), 0.018 (ss_cold), 0.059 (ff_hot) | tile configuration, regen: each corner |
| tau at the power bench's droop, VDDS 3.1% low (D22) | <= 80 ps | 77.5 ps | tile configuration, regen_droop: ss_cold |
| N-well bias: settled, lowest from the first edge, largest at any time (D16) | >= 0.40 V (ss_cold), <= 0.50 V | settled 0.461 and 0.458 V (ss_cold), 0.43 (tt), 0.43 (ff_cold), 0.38 V (ff_hot); lowest from the first edge 0.431 V (ss_cold); largest **0.5010 V, missed** (ss_cold, seed 1, at the first clock edge), 0.468 V or less elsewhere | nwbias: each corner, 2 seeds, 1x and 3x well load |
| vnw at the first gclk edge against two edges later; bias in the macro's wake | <= 10 mV; 0.40 to 0.50 V | 6.8 mV; bias 0.432 to 0.4996 V | wake: ss_cold, four en phases |
| D1: XOR equal, en falling at 8 phases; rail >= 95% | = 0; >= 95% | 0 at all eight phases; lowest rail 97.3% | cycles: tt, nominal with fixed imbalance |
| D1: 20 ns glitch on en | = 0 | 0 | cycles: tt |
| D3: clock stopped high / low before en falls | <= 100 nA, rdy = 0 | clock held high: 39.7 nA, rdy 0 (hand run of the sign-off's deck at ff_hot after the CI run, landed falran_aon, 1 pA/V shunt, 2 ns steps); the fast clear of D19 stopped ngspice at all four corners (signoff/pending, D19) | sleep: every corner |
| D3: after a VDD ramp, latches cleared / set | <= 100 nA, rdy = 0 | 41.1 nA / 41.1 nA, rdy 0 | vddramp: ff_hot |
| D3: power-down timer T_pd | >= 1.2 us fast, <= 10 us slow | 1.98 us (ff_cold), 2.63 us (ff_hot), 3.96 us (ss_cold), with the D19 clear (held back since) | sleep: ff_cold, ff_hot, ss_cold |
| D4: VDDS at the first gclk edge, en at 4 phases | >= 0.95 vdd | 1.000 at all four phases | wake: ss_cold |
| D5: sampling flop hold margin | >= 100 ps | 837 ps; 921 ps | sffhold: ff_cold; ff_hot |
| D6: falran_aon in power-down; clock running vs stopped | <= 30 nA; <= 1 nA | 26.5 nA; 0.45 nA | sleep: ff_hot |
| D8, D25: rail droop, active | <= 5%; <= 4% at ss_cold | 2.98% and 2.97% (tt); 2.83% from the first gclk edge (ss_cold) | power: tt, 2 seeds; wake: ss_cold |
| D10: tau with 2 mV planted in one position | <= 10% shift | 0.26% | regen_planted: tt |
| D12: S-curve sigma over the .noise sigma | 0.7 to 1.3 | 0.78 (0.659 mV against 0.845 mV) | scurve: tt |
| Second review, case 1: re-enable 0.5 us after the header opens | >= 0.95 vdd | 1.000; 0 runt gclk pulses | wake: ss_cold |
| XOR tree settling | <= 5 ns | 2.28 ns | xorsettle: ss_cold |
| Tile layout: DRC, LVS, area, wiring | 0 errors, match | DRC clean, 160 devices and 12 ports match, 1,118 um2 (105.7 x 10.6 um), 136.1 fF of wiring | tile configuration |

The datasheet ("Falran datasheet") describes pins, modes and sizes, with the main curves.

## Commands

    make signoff    # set up (Python packages into build/venv) and run the whole sign-off, both configurations
    make test       # the project's own tests: the measurement code's known answers
    make layout     # the drawn tile, build/gds/falran_tile.gds (layout/tile.py; docs/tile.png shows it)

`make plots` writes the datasheet's plots from the last sign-off run's folders (it installs
matplotlib into build/venv). `make sim BENCH=cycles CORNER=tt` runs one bench at one corner while designing
(`signoff sim signoff/falran.toml BENCH --corner tt`). `.ci/run` installs what it uses, runs
`make test`, then `make signoff`, which draws the tile (`make layout`), runs the macro's configuration
(signoff/falran.toml) and the drawn tile's (signoff/falran_tile.toml: DRC, LVS, extraction and tau on
the extracted tile) side by side, and prints both verdicts, the wall times and signoff/pending.

## Tools the project needs

- `signoff`, the project's sign-off (on this machine's PATH). It judges the benches against the
  locked limits of the specification (signoff/falran.limits.toml, included by signoff/falran.toml, and
  signoff/falran_tile.limits.toml, included by signoff/falran_tile.toml).
  Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on
  signoff/pending, and is not a sign-off.
- ngspice 45 with the IHP SG13G2 kit under PDK_ROOT (its PSP models compiled for ngspice).
- Python 3 with venv; the Makefile installs numpy, scipy and pytest into build/venv.
- KLayout with the kit's technology ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout) for `make layout`;
  signoff runs the kit's DRC deck and Magic and Netgen for LVS and extraction.

## Layout of the repository

- cells/: one block a file, hand-written SPICE subcircuits with the reasons for their sizes beside
  the devices: falran_unit, falran_tile, falran_nwbias, falran_clktree, falran_xor, falran_xortree (written by
  tools/gen_xortree.py), falran_sff, falran_power, falran_aon, and the top level falran_core.
- benches/: plain ngspice decks (cycles, power, sleep, wake, vddramp, xorsettle, sffhold, and the
  block benches nwbias, wakeblk and sleepblk) and the command benches in Python (regen, imbalance, scurve,
  with halfnoise.py and falran_meas.py).
- layout/tile.py: the drawn tile (klayout.db; GDS to build/gds, never committed).
- signoff/: the two configurations (falran.toml for the macro, falran_tile.toml for the drawn tile),
  the locked limits of each, the pending list, and falran_skew.toml (the sf and fs corners, run by hand).
- tests/: pytest on the measurement code. tools/: gen_xortree.py (writes cells/falran_xortree.spice),
  gen_nominal_asym.py (writes benches/nominal_asym.inc) and plots.py (the datasheet's plots).
- docs/: datasheet, the design review table, the design failures.
