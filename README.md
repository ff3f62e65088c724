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

All figures are from one run of `make signoff` (`signoff run signoff/falran.toml`, called by `.ci/run`
on a clean clone, 1,988 s on 8 cores) on schematic netlists with estimated wire loads; "2 seeds" means the two fixed-seed
mismatch instances. Open rows are on signoff/pending with their reasons.

| Row (specification or project) | Limit | Result | Run and corner |
|---|---|---|---|
| Regeneration time constant tau, tile (locked) | <= 80 ps | **113.6 ps, missed**; 32.2, 19.6, 20.2 ps | regen: ss_cold; tt, ff_cold, ff_hot |
| Units settled before sampling, 12+ cycles with power-down and wake-up (locked) | = 0 | 0 unit-cycles | cycles: all four corners, 2 seeds each |
| Sampled bit equals the XOR of the 64 units (locked) | = 0 | 0 cycles, 11 captures a run, both bit values | cycles: all four corners, 2 seeds each |
| Active power (locked) | <= 25 uW | 12.06 uW (4.8 pJ a bit) | power: tt, 2 seeds |
| Power-down current (locked) | <= 100 nA | 40.0 nA (falran_aon 25.4, falran_power 14.6) | sleep: ff_hot |
| Wake-up: rail within 5% and detector flagged (locked) | <= 1000 ns | 68.1 ns | wake: ss_cold |
| Entropy yield, model agreement, median entropy (locked) | | not built (the model) | signoff/pending |
| Health-test alarms (locked) | = 0 misses | not built (the health logic) | signoff/pending |
| cycles at tt on its two seeds (project) | = 0, = 0 | unsettled 0, XOR errors 0 | cycles: tt, 2 seeds |
| Bits compared before / after the power-down (second review, case 2) | >= 4 each | 4 / 4 | cycles: all four corners, 2 seeds each |
| R = sigma_offset / sigma_noise (stretch) | <= 15 | **21.5 and 26.8, missed** (18.6 and 23.1 mV over 0.86 mV) | imbalance: tt, 2 seeds |
| D1: XOR equal, en falling at 8 phases; rail >= 95% | = 0; >= 95% | 0; 98.5% | cycles: tt, nominal with fixed imbalance |
| D1: 20 ns glitch on en | = 0 | 0 | cycles: tt |
| D3: clock stopped high / low before en falls | <= 100 nA, rdy = 0 | 39.5 nA / 40.0 nA, rdy 0 | sleep: ff_hot |
| D3: after a VDD ramp, latches cleared / set | <= 100 nA, rdy = 0 | cleared: 40.0 nA, rdy 0; set: 40.0 nA, rdy 0 | vddramp: ff_hot |
| D3: power-down timer T_pd | >= 1.2 us fast, <= 10 us slow | 1.98 (ff_cold), 2.55 (ff_hot), 3.99 us (ss_cold) | sleep: ff_cold, ff_hot, ss_cold |
| D4: VDDS at the first gclk edge, en at 4 phases | >= 0.95 vdd | 1.000 at all four phases; detector trips at 0.548 to 0.551 V | wake: ss_cold |
| D5: sampling flop hold margin | >= 100 ps | 836 ps; 924 ps | sffhold: ff_cold; ff_hot |
| D6: falran_aon in power-down; clock running vs stopped | <= 30 nA; <= 1 nA | 25.4 nA; 0.46 nA | sleep: ff_hot |
| D8: rail droop, active | <= 5% | 1.68% (tt); 4.64% after ready at ss_cold, worst of four en phases | power: tt, 2 seeds; wake: ss_cold |
| D10: tau with 2 mV planted in one position | <= 10% shift | 0.33% | regen_planted: tt |
| D11: draw fingerprint over 26 bisection steps | one value | one value in each seed | imbalance: tt, 2 seeds |
| D12: S-curve sigma over the .noise sigma | 0.7 to 1.3 | **0.68, missed** (0.587 against 0.863 mV) | scurve: tt |
| Second review, case 1: re-enable 0.5 us after the header opens | >= 0.95 vdd | 1.000; 0 runt gclk pulses | wake: ss_cold |
| XOR tree settling | <= 5 ns | 2.28 ns | xorsettle: ss_cold |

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
