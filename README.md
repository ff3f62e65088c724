# Falran

Falran is a metastability-based true random bit source for secure sensor-node chips: a hard macro
on IHP SG13G2 that XORs 64 matched SR-latch units into one raw random bit per cycle of a 2.5 MHz
clock, with power-down, a defined wake-up and SP800-90B health tests. This repository holds its
transistor-level design (hand-written ngspice netlists on sg13_lv devices, with an sg13_hv header),
the drawn eight-unit tile, the entropy model, the health-test logic in SystemVerilog with its cocotb
bench and OpenROAD flow, the benches, the measurement code and the sign-off configuration.

Status: the whole macro works on transistors with its eight tiles as extracted from the drawn
layout (layout/tile.py; DRC- and LVS-clean); the other blocks are schematics. The latch units' PMOS
sit in an n-well forward-biased by falran_nwbias. The entropy bench measures every unit's offset
and the noise on falran_core at every corner on two mismatch seeds and runs the model on them; the
health logic passes its cocotb cases and its OpenROAD flow. What is not met, or found and not fixed,
is on one list, signoff/pending.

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
raw, rdy, clk ─► falran_health (SystemVerilog): RCT (41), APT (1024, 793), bit, valid, alarm, ready
```

## Results

Figures are from one run of `.ci/run` on a clean clone with an empty HOME ("CI run": `make test`,
then `make signoff`, both configurations side by side on 8 cores; the macro's took 5,045 s, over
the 60 minutes of design-review D20), unless a row names a hand run of `signoff sim` after it. The
macro's benches simulate the eight tiles as extracted from the layout and the other blocks as
schematics. After the CI run three benches changed, and their rows were rerun by hand with
`signoff sim signoff/falran.toml BENCH --corner ...`: the sleep and wake decks take steps of at most
1 ns (two runs had stopped ngspice at 2 ns), the nwbias bench no longer voids its figures when vnw
has not settled by its first edge, and the flow bench reruns a flow that hangs in ABC (Design
failures). "2 seeds" means the two fixed-seed mismatch instances. Rows not met are on
signoff/pending with their reasons.

| Row (specification or project) | Limit | Result | Run and corner |
|---|---|---|---|
| Regeneration time constant tau, extracted tile (locked) | <= 80 ps | 67.0 ps; 36.4, 23.2, 31.1 ps (with the clock-tree leaf and n-well generator as schematics: pending in the tile's configuration, not signed off) | regen, both configurations: ss_cold; tt, ff_cold, ff_hot |
| Units settled before sampling, 12+ cycles with power-down and wake-up (locked) | = 0 | 0 unit-cycles | cycles: all four corners, 2 seeds each |
| Sampled bit equals the XOR of the 64 units (locked) | = 0 | 0 cycles | cycles: all four corners, 2 seeds each |
| Modelled macros at 0.5 bit or more (locked) | >= 80% | 86.8% and 95.6% (ss_cold); 94.3, 98.4 (tt); 90.2, 96.1 (ff_cold); 98.6, 99.4 (ff_hot) | entropy: each corner, 2 seeds |
| Model agreement beyond three noise sigmas (locked) | >= 95% | 100% at every corner and seed (49 to 58 units compared) | entropy: each corner, 2 seeds |
| Median modelled macro's min-entropy (locked, stretch) | >= 0.9 bit | 0.920 and 0.979 (ss_cold); 0.971, 0.993 (tt); 0.945, 0.981 (ff_cold); 0.994, 0.998 (ff_hot) | entropy: each corner, 2 seeds |
| Active power (locked) | <= 25 uW | 20.2 and 20.2 uW | power: tt, 2 seeds |
| Power-down current (locked) | <= 100 nA | 40.2 nA (falran_aon 25.5) | sleep: ff_hot |
| Wake-up: rail within 5% and detector flagged (locked) | <= 1000 ns | 68.5 ns | wake: ss_cold |
| Health-test alarms (locked) | = 0 misses | 0 of 13 cases | health: tt (logic, no corner) |
| R = sigma_offset / sigma_noise, random parts (stretch, D17, D18) | <= 15 | 12.9 and **17.0** (tt); **22.3**, **16.0** (ss_cold); **19.9**, **15.5** (ff_cold); 12.3, 10.5 (ff_hot) | entropy: each corner, 2 seeds |
| Largest position offset over the measured R, tiles in falran_core (D9, D22) | <= 0.3 | 0.024 at most (0.075 to 0.275 mV, 0.10 to 0.37 noise sigma) | entropy: each corner, 2 seeds |
| D9: yield without the position offsets; with sigma_r at the top of its 90% interval | figures | 86.7 and 95.4% without (ss_cold); 81.0 and 91.9% with sigma_r high (ss_cold) | entropy: ss_cold, 2 seeds (every corner: datasheet) |
| D12: yield with the S-curve's noise in place of the .noise figure | figure | 85.7 and 93.9% | entropy: tt, 2 seeds |
| D13: random parts of the nominal core through the split | = 0 | 0 in every run | entropy: each corner, 2 seeds |
| Position offsets of the extracted tile (D22) | <= 4.5 sigma | largest 0.091 sigma (ff_cold); 0.062 (tt), 0.018 (ss_cold), 0.059 (ff_hot) | regen: each corner |
| tau at the power bench's droop, VDDS 3.1% low (D22) | <= 80 ps | 77.5 ps | tile configuration, regen_droop: ss_cold |
| Bits compared before / after the power-down (second review, case 2) | >= 4 each | 4 / 4 or 5 | cycles: all four corners, 2 seeds each |
| N-well bias: settled and lowest from the first edge at ss_cold; largest at any corner | >= 0.40 V, >= 0.40 V; <= 0.50 V | 0.456 to 0.461 V, 0.403 V; largest 0.478 V (ss_cold), 0.453 V or less at tt, ff_cold and ff_hot (3x well load: 0.459 V) | nwbias, hand runs after the CI run: each corner, 2 seeds, 1x and 3x well load |
| vnw settled by the nwbias bench's first edge | <= 800 ns | **at least 834 ns** at ss_cold (12.3 mV off at the edge); 152 to 565 ns at tt, ff_cold, ff_hot | nwbias, hand runs after the CI run: each corner |
| vnw at the first gclk edge against two edges later; bias in the macro's wake | <= 10 mV; 0.40 to 0.50 V | 0.3 to 3.8 mV; bias 0.445 to 0.483 V | wake, hand run after the CI run: ss_cold, five en phases |
| D1: XOR equal, en falling at 8 phases; rail >= 95% | = 0; >= 95% | 0 at all eight phases; lowest rail 97.1% | cycles: tt, nominal with fixed imbalance |
| D1: 20 ns glitch on en | = 0 | 0 | cycles: tt |
| D3: clock stopped high / low before en falls | <= 100 nA, rdy = 0 | 39.7 nA (held high), rdy 0 | sleep, hand run after the CI run: ff_hot |
| D3: after a VDD ramp, latches cleared / set | <= 100 nA, rdy = 0 | 40.2 nA, rdy 0 | vddramp: ff_hot |
| D3: power-down timer T_pd | >= 1.2 us fast, <= 10 us slow | 1.98 us (ff_cold), 2.55 us (ff_hot), 3.99 us (ss_cold) | sleep: ff_cold, ff_hot, ss_cold |
| D4: VDDS at the first gclk edge, en at 4 phases; case 1: re-enable | >= 0.95 vdd | 1.000 | wake, hand run after the CI run: ss_cold |
| D5: sampling flop hold margin | >= 100 ps | 837 ps; 921 ps | sffhold: ff_cold; ff_hot |
| D6: falran_aon in power-down; clock running vs stopped | <= 30 nA; <= 1 nA | 25.5 nA; 0.47 nA | sleep: ff_hot |
| D8, D25: rail droop, active | <= 5% | 3.12% and 3.15% (tt); 3.09% from the first gclk edge (ss_cold) | power: tt, 2 seeds; wake: ss_cold |
| D10: tau with 2 mV planted in one position of the extracted tile | <= 10% shift | 2.9% | regen_planted: tt |
| D12: S-curve sigma over the .noise sigma | 0.7 to 1.3 | 0.737 and 0.743 (0.623 and 0.628 mV against 0.845 mV) | entropy: tt, 2 seeds |
| XOR tree settling | <= 5 ns | 2.28 ns | xorsettle: ss_cold |
| Health logic: cases run | >= 13 | 13 | health: tt (logic) |
| Health logic flow at 400 ns: setup / hold slack, DRC, antenna | >= 0; = 0 | 157.6 ns / 0.12 ns; 0; 0 | flow, hand runs after the CI run (the CI run's flow hung in ABC): `signoff sim signoff/falran.toml flow --corner tt` |
| Health logic area | reported | core 7,846 um2, cells 3,135 um2 (188 cells, 32 flops) | flow, same hand run |
| Tile layout: DRC, LVS, area, wiring | 0 errors, match | DRC clean, LVS matched, 1,118 um2 (105.7 x 10.6 um), 136.1 fF of wiring | tile configuration |

The datasheet ("Falran datasheet") describes pins, modes and sizes, with the main curves.

## Commands

    make signoff    # set up (Python packages into build/venv) and run the whole sign-off, both configurations
    make test       # the project's own tests: the model's known answers, the measurement code, the cocotb cases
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
- Python 3 with venv; the Makefile installs numpy, scipy, pytest and cocotb into build/venv.
- Icarus Verilog (13 is on this machine's PATH) for the cocotb bench of the health logic.
- Yosys (read_slang built in), OpenROAD and the OpenROAD flow scripts (ORFS, at FLOW_HOME) for the
  health logic's flow on ihp-sg13g2 (flow/, bench `flow`).
- KLayout with the kit's technology ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout) for `make layout`;
  signoff runs the kit's DRC deck and Magic and Netgen for LVS and extraction.

## Layout of the repository

- cells/: one block a file, hand-written SPICE subcircuits with the reasons for their sizes beside
  the devices: falran_unit, falran_tile, falran_nwbias, falran_clktree, falran_xor, falran_xortree (written by
  tools/gen_xortree.py), falran_sff, falran_power, falran_aon, and the top level falran_core.
- benches/: plain ngspice decks (cycles, power, sleep, wake, vddramp, xorsettle, sffhold, and the
  block benches nwbias, wakeblk and sleepblk) and the command benches in Python (regen; entropy, with
  the S-curve of scurve.py at tt; health, the cocotb cases; flow, the health logic's OpenROAD flow;
  with halfnoise.py and falran_meas.py).
- model/falran_model.py: the entropy model, p = Phi(imbalance / noise), the piling-up product and
  the min-entropy of 10,000 fixed-seed macros.
- rtl/falran_health.sv: the SP800-90B health tests; tb/: its cocotb cases on Icarus, with streams
  from the model; flow/: its ORFS configuration (400 ns clock, ihp-sg13g2).
- layout/tile.py: the drawn tile (klayout.db; GDS to build/gds, never committed).
- signoff/: the two configurations (falran.toml for the macro, falran_tile.toml for the drawn tile),
  the locked limits of each, the pending list, and falran_skew.toml (the sf and fs corners, run by hand).
- tests/: pytest: the model's known answers, the entropy bench's split, the measurement code, the
  health logic's cutoffs and its cocotb cases. tools/: gen_xortree.py (writes cells/falran_xortree.spice),
  gen_nominal_asym.py (writes benches/nominal_asym.inc), apt_cutoff.py (prints the APT cutoff, 793)
  and plots.py (the datasheet's plots).
- docs/: datasheet, the design review table, the design failures.
