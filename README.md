# Falran

Falran is a metastability-based true random bit source for secure sensor-node chips: a hard macro
on IHP SG13G2 that XORs 64 matched SR-latch units into one raw random bit per cycle of a 2.5 MHz
clock, with power-down, a defined wake-up and SP800-90B health tests. This repository holds its
transistor-level design (hand-written ngspice netlists on sg13_lv devices, with an sg13_hv header),
the drawn eight-unit tile, n-well bias generator and clock tree, the entropy model, the health-test logic in SystemVerilog with its cocotb
bench and OpenROAD flow, the benches, the measurement code and the sign-off configuration.

Status: the whole macro works on transistors with its eight tiles, its n-well bias generator and
its clock tree as extracted from their drawn layouts (layout/tile.py, nwbias.py, clktree.py; DRC-
and LVS-clean); the XOR tree, the flop and the VDD-domain blocks are schematics. The latch units' PMOS
sit in an n-well forward-biased by falran_nwbias, whose current no longer follows the supply; a
power-on clear (falran_por) defines the state from VDD = 0. The entropy bench measures every unit's
offset on falran_core, and the noise on the extracted tile's unit, at every corner on two mismatch
seeds and runs the model on them; the health logic passes its cocotb cases and its OpenROAD flow.
The last clean-clone run (see Results) passed: the drawn tile's configuration ends in SIGNOFF PASS
(tau, position offsets and tau at the droop signed off on the drawn tile, generator and tree), the
macro's in SIGNOFF OPEN with every miss on signoff/pending; six planted faults are each caught.
Not met: the generator's start-up, which the drawn cell made worse (the overshoot at 1.32 V, vnw
at the first gclk edge, the lowest bias from the first edge at the 3x load on one seed), the
S-curve's ratio on one seed, the sign-off's time (97 minutes against 60), and the stretch row
R <= 15. What is not met, not built yet, or found and not fixed, is on one list,
signoff/pending. The blocks, ports, modes and budgets are in "Falran design" (docs/design.md).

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

Figures are from one run of `.ci/run` on a clean clone of commit b238fb4 with an empty HOME ("CI
run": `make test`, then `make signoff`, both configurations side by side on 8 cores; 5,861 s in
all, 5,799 s of sign-off), unless a row names another run. .ci/run passed: the macro's
configuration ends in SIGNOFF OPEN (75 of its 80 spec items passed; the five others are pending),
the drawn tile's in SIGNOFF PASS. The macro's benches simulate the eight tiles, the n-well
generator and the clock tree as extracted from their layouts and the other blocks as schematics.
"2 seeds" means the two fixed-seed mismatch instances. Rows not met are on signoff/pending with
their reasons. Bold figures are misses.

| Row (specification or project) | Limit | Result | Run and corner |
|---|---|---|---|
| Regeneration time constant tau, extracted tile (locked) | <= 80 ps | 68.06 ps (ss_cold); 37.3 (tt), 23.3 (ff_cold), 30.9 ps (ff_hot); drawn tile, clock tree and n-well generator, all extracted: signed off in the tile's configuration | regen, both configurations |
| Units settled before sampling, 12+ cycles with power-down and wake-up (locked) | = 0 | 0 unit-cycles at every corner and seed | cycles: all four corners, 2 seeds |
| Sampled bit equals the XOR of the 64 units (locked) | = 0 | 0 cycles at every corner and seed | cycles |
| Modelled macros at 0.5 bit or more (locked) | >= 80% | 95.84 and 94.38% (ss_cold); 98.47, 97.89 (tt); 96.81, 95.90 (ff_cold); 99.40, 99.17 (ff_hot) | entropy: each corner, 2 seeds |
| Model agreement beyond three noise sigmas (locked) | >= 95% | 100% at every corner and seed | entropy |
| Median modelled macro's min-entropy (locked, stretch) | >= 0.9 bit | 0.980 and 0.973 (ss_cold); 0.994, 0.991 (tt); 0.986, 0.981 (ff_cold); 0.998, 0.997 (ff_hot) | entropy |
| Active power (locked) | <= 25 uW | 21.1 and 21.4 uW (8.4 and 8.6 pJ a bit) | power: tt, 2 seeds |
| Power-down current (locked) | <= 100 nA | 44.6 nA (falran_aon 26.9, falran_por 3.0) | sleep: ff_hot |
| Wake-up: rail within 5% and detector flagged (locked) | <= 1000 ns | 69.2 ns; lowest VDDS from ready to the power-down 95.16 to 95.19% (four en phases) | wake: ss_cold |
| Health-test alarms (locked) | = 0 misses | 0 of 13 cases | health: tt (logic, no corner) |
| R = sigma_offset / sigma_noise, random parts (stretch, D17, D18, D39) | <= 15 | 12.6 and 13.5 (tt); **15.7**, **16.7** (ss_cold); 14.8, **15.7** (ff_cold); 10.4, 11.3 (ff_hot) | entropy |
| Noise at the cross-coupled nodes, from the extracted unit (D32); its tau beside regen's | figures | 0.786 mV, tau_est 34.8 ps (tt; regen 37.3 ps); 0.664 mV, 65.8 ps (ss_cold; regen 68.1 ps); 0.692 mV, 22.0 ps (ff_cold); 0.928 mV, 28.2 ps (ff_hot) | entropy; regen |
| Largest position offset over the measured R, tiles in falran_core (D9, D22) | <= 0.3 | 0.013 at most (ff_hot) | entropy |
| D9: yield without the position offsets; with sigma_r at the top of its 90% interval | figures | 95.84 and 94.37% without (ss_cold); 92.39 and 90.53% with sigma_r high (ss_cold) | entropy: ss_cold |
| D12: S-curve sigma over the .noise sigma; yield with the S-curve's noise | 0.7 to 1.3; figure | **0.687** and 0.726 (seed 1 below 0.7: pending); 94.07 and 93.74% | entropy: tt, 2 seeds |
| D13: random parts of the nominal core through the split | = 0 | 0 in every run | entropy |
| Position offsets of the extracted tile (D22) | <= 4.5 sigma | largest 0.054 sigma (ss_cold); 0.009 to 0.054 at the four corners | regen, the tile's configuration |
| tau at the power bench's droop, VDDS 3.4% low (D22) | <= 80 ps | 79.76 ps | regen_droop: ss_cold, the tile's configuration |
| Bits compared before / after the power-down (second review, case 2) | >= 4 each | 4 / 4 | cycles |
| Active power by block (power bench, same runs) | 25 uW total | tiles 9.48 and 9.57, clock tree 8.55 and 8.56, n-well generator 0.86 and 1.03, XOR tree 1.73 and 1.78, flop 0.02 and 0.04, falran_aon 0.18 and 0.17, falran_power 0.28 and 0.29 uW; their sum 0.20 and 0.18% from active_uw | power: tt, 2 seeds |
| N-well bias at 1.08 and 1.32 V (D28): settled and lowest from the first edge at ss_cold; largest | >= 0.40 V, >= 0.40 V; <= 0.50 V | settled 0.442 to 0.460 V; lowest **0.396 V** (3x well load, 1.08 V, seed 2: pending; 0.426 V on seed 1), 0.424 V (1x); largest **0.503 V** (ss_cold, 1.32 V, seed 1; 0.487 V on seed 2), 0.496 V (ff corners), **0.532 and 0.513 V at tt and 1.32 V** (start-up overshoot: pending) | nwbias: tt and ss_cold at both supply ends, ff corners, 2 seeds, 1x and 3x well load |
| vnw settled by the nwbias bench's first edge; after a re-enable | <= 800 ns | 679.0 ns at ss_cold, 448.6 to 633.8 ns elsewhere; after the re-enable 12.4 to 267 ns | nwbias: each corner |
| vnw at the first gclk edge against two edges later, and after D30's re-enable; bias in the macro's wake | <= 10 mV; 0.40 to 0.50 V | **10.6 to 12.2 mV** (pending; 5.4 to 7.2 mV with the schematic generator); 7.8 mV after the re-enable (8.6 mV at 1.32 V); bias 0.426 to 0.475 V (0.431 to 0.491 V at 1.32 V) | wake: ss_cold, four en phases, and 1.32 V |
| D30: re-enable 0.5 us after hdr_on falls, on a discharged rail | = 1; >= 0.95 vdd | rail_ok fell (1); re-enable 500.0 ns after hdr_on fell, VDDS 1e-4 vdd there; VDDS at the first gclk edge after it 1.000 vdd; no runt | wake: ss_cold |
| D1, D33: XOR equal, en falling at 8 phases; rail from each capture to its hand-over | = 0; >= 95% | 0 at all eight phases; lowest rail 98.62% | cycles: tt, nominal with fixed imbalance |
| D1: 20 ns glitch on en; D7: flop power-up state forced both ways | = 0 | 0; 0 and 0 | cycles: tt |
| Output clamp: raw low at each rising clk edge with rdy low (project row, with the planted clamp fault) | = 0 | 0, at 7 edges where sq was high | cycles: tt, the flop's power-up state forced with flopinit = -1 |
| D3, D19: clock stopped high / low before en falls | <= 100 nA, rdy = 0 | 44.6 and 45.1 nA (ff_hot); rdy at most 4.4e-7 vdd at every corner | sleep: all four corners, held high and low |
| D3, D27, D31: VDD ramped from 0 in 1 us, en low / en high | <= 100 nA, rdy = 0; no early rdy, first gclk >= 0.95 | en low: 44.5 nA (ff_hot), rdy 0 at every corner; en high: no early rdy, first gclk edge at 0.99899 to 0.99997 vdd at every corner (1.80 us; 2.20 us at ss_cold), rdy then sampled high at 2 or 3 edges | vddramp |
| D3: power-down timer T_pd | >= 1.2 us fast, <= 10 us slow | 1.67 us (ff_cold), 2.15 us (ff_hot), 2.73 us (tt), 3.48 us (ss_cold) | sleep |
| D27, D40: power-on clear: release threshold (1 us; 100 us and 1 ms at ss_cold) | <= 1.0 V at ss_cold | 0.707 V (tt), 0.816 (ss_cold), 0.664 (ff_cold), 0.569 (ff_hot); ss_cold 100 us 0.769 and 0.757 V, 1 ms 0.765 and 0.753 V | vddramp; pwrup: ss_cold, 2 seeds |
| D27, D43: power-up of falran_por, falran_aon, falran_power (100 us): por held, state at release, early rdy, first gclk, en low | >= 0.9; <= 0.1; = 0; >= 0.95; rdy, header, gclk 0 | por at least 99.9% of VDD until release; state at most 0.0018 vdd; no early rdy; first gclk at 0.9932 to 0.9950 of VDD; en low: rdy at most 4.4e-7, header off, no gclk | pwrup: every corner, en high and low |
| D40: falran_por's current; por through the inrush at 1.08 V | <= 10 nA; <= 0.54 V | 3.04 nA; 2.5 mV | sleep: ff_hot; wake: ss_cold |
| D19: the timer node above VDD | <= 100 mV | never above (0.005 to 0.209 mV below) | sleep: every corner; wake: ss_cold |
| D41: falran_nwbias's power | <= 1.0 uW | 0.982 uW | nwbias: tt |
| D29: the kit's vertical PNP at the tiles' well | figures | ff_hot: 941 nA to the substrate, 479 nA into vnw, bias 0.377 V; ss_cold: settled bias unchanged (0.445 V), 0.575 V on the ramp (pending) | hand runs, `signoff sim signoff/falran.toml nwbias --samples 0 --at pnp=1`: ff_hot, ss_cold |
| Inrush peak from VDD at wake-up | figure | 0.79 mA (ss_cold), 2.16 mA (ss_cold, 1.32 V); 3.44 mA (ff_cold, 1.32 V) | wake: ss_cold; ff_cold: hand run `signoff sim signoff/falran.toml wake --corner ff_cold --at tenr=130e-9 --at vdd=1.32` |
| D4: VDDS at the first gclk edge, en at 4 phases | >= 0.95 vdd | 1.000 | wake: ss_cold |
| D5: sampling flop hold margin (real clock tree, tiles and XOR tree) | >= 100 ps | 948 ps (ff_cold); 1,028 ps (ff_hot) | sffhold |
| D6: falran_aon in power-down; clock running vs stopped | <= 30 nA; <= 1 nA | 26.9 nA; 0.006 nA | sleep: ff_hot |
| D8, D25: rail droop, active | <= 5% | 3.26% and 3.27% (tt); 3.23% from the first gclk edge (ss_cold) | power: tt; wake: ss_cold |
| D10: tau with 2 mV planted in one position of the extracted tile | <= 10% shift | 0.89% | regen_planted: tt |
| D38: drawn diffusion on the supply nets against the schematic; the extraction | equal | tile: p+ on vdds 30.46 um2 drawn, equal to the schematic units and dummies; the extraction's 151.6 um2: listed miss (tool); n-well generator and clock tree: every port's drawn diffusion equals the schematic (and the generator's two dummies) and the extraction | `make test` (tests/test_diffusion.py) |
| XOR tree settling | <= 5 ns | 2.28 ns | xorsettle: ss_cold |
| Health logic: cases run | >= 13 | 13 | health: tt (logic) |
| Health logic flow at 400 ns: setup / hold slack, DRC, antenna | >= 0; = 0 | 157.6 ns / 0.12 ns; 0; 0 | flow |
| Health logic area | reported | core 7,846 um2, cells 3,153 um2 | flow |
| Drawn blocks: DRC, LVS, area, wiring (D35) | 0 errors, match | tile: DRC clean, LVS matched (160 devices), 1,118 um2 (105.7 x 10.6 um), 136.1 fF; n-well generator: clean, matched (16 devices), 1,696 um2 (67.8 x 25.0 um), 130.5 fF; clock tree: clean, matched (40 devices), 821 um2 (41.6 x 19.8 um), 77.6 fF | the tile's configuration |
| Planted faults (tests/faults), each caught by its item | caught | six of six: RCT cutoff 42, 3 cases missed; APT without the window's first bit, 2 missed; clamp removed, raw high at 7 edges with rdy low; power-on clear cut, the flops at 1.0 vdd at the release; n-well on vdds, tau at the droop 121.1 ps; position 3's n1 detour, offsets 23.6 to 32.4 sigma | faults, both configurations |
| Sign-off time, both configurations (D20, D36) | <= 60 min | **96.7 minutes** (5,799 s), 892 core-minutes (cycles 215, entropy 178, sleep 96, pwrup 58, nwbias 57, vddramp 48; the planted faults 78) | the CI run; `make signoff` prints the share table |

The datasheet ("Falran datasheet") describes pins, modes and sizes, with the main curves.

## Commands

    make signoff    # set up (Python packages into build/venv) and run the whole sign-off, both configurations
    make test       # the project's own tests: the model's known answers, the measurement code, the cocotb cases, the drawn blocks' diffusion

`make test` draws the three drawn blocks and extracts them first (`make layout`, then `signoff
extract`), since tests/test_diffusion.py compares the drawn diffusion with both. `make layout`
writes build/gds/falran_tile.gds, falran_nwbias.gds and falran_clktree.gds (layout/tile.py,
nwbias.py, clktree.py; docs/tile.png, nwbias.png and clktree.png show them). `make plots` writes the
datasheet's plots from the last sign-off run's folders (it installs matplotlib into build/venv).
`make sim BENCH=cycles CORNER=tt` runs one bench at one corner while designing (`signoff sim
signoff/falran.toml BENCH --corner tt`). `.ci/run` installs what it uses, runs `make test`, then
`make signoff`, which draws the three blocks, runs the macro's configuration (signoff/falran.toml) and the
drawn tile's (signoff/falran_tile.toml: DRC, LVS, extraction and tau on the extracted tile) side by
side, and prints both verdicts, the wall times, each bench's share (runs, core-minutes, wall time,
from the run folders: tools/shares.py; the planted faults' reruns count under "fault NAME"), and
signoff/pending.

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
- KLayout with the kit's technology ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout) for `make layout` and
  the diffusion count; signoff runs the kit's DRC deck and Magic and Netgen for LVS and extraction.

## Layout of the repository

- cells/: one block a file, hand-written SPICE subcircuits with the reasons for their sizes beside
  the devices: falran_unit, falran_tile, falran_nwbias, falran_clktree, falran_xor, falran_xortree (written by
  tools/gen_xortree.py), falran_sff, falran_power, falran_por, falran_aon, and the top level falran_core.
- benches/: plain ngspice decks (cycles, power, sleep, wake, vddramp, xorsettle, sffhold, and the
  block benches nwbias, pwrup, wakeblk and sleepblk) and the command benches in Python (regen; entropy, with
  the S-curve of scurve.py at tt; weights, the units' weight table on the extracted tiles; health, the
  cocotb cases; flow, the health logic's OpenROAD flow; with halfnoise.py and falran_meas.py).
- model/falran_model.py: the entropy model, p = Phi(imbalance / noise), the piling-up product and
  the min-entropy of 10,000 fixed-seed macros.
- rtl/falran_health.sv: the SP800-90B health tests, with the repetition count test and the adaptive
  proportion test as submodules (rtl/falran_rct.sv, rtl/falran_apt.sv); tb/: its cocotb cases on Icarus, with streams
  from the model; flow/: its ORFS configuration (400 ns clock, ihp-sg13g2).
- layout/tile.py, nwbias.py, clktree.py: the drawn tile, n-well generator and clock tree (klayout.db;
  GDS to build/gds, never committed), with what they share in layout/common.py; layout/diffusion.py:
  each net's drawn diffusion, counted with klayout.db.
- signoff/: the two configurations (falran.toml for the macro, falran_tile.toml for the drawn tile
  with its generator and clock tree),
  the locked limits of each, the pending list, and falran_skew.toml (the sf and fs corners, run by hand).
- tests/: pytest: the model's known answers, the entropy bench's split and netlists, the measurement
  code, the share table, the health logic's cutoffs and its cocotb cases, the drawn blocks' diffusion;
  tests/faults/: the planted faults, patches that signoff applies to a copy (each says it is a
  deliberate test bug; the [[fault]] entries of the two configurations name them).
  tools/: gen_xortree.py (writes cells/falran_xortree.spice), gen_nominal_asym.py (writes
  benches/nominal_asym.inc), apt_cutoff.py (prints the APT cutoff, 793), shares.py (each bench's
  share of the sign-off) and plots.py (the datasheet's plots).
- docs/: "Falran design" (design.md: blocks, ports, cycle, modes, budgets, benches), the datasheet,
  the design review table (review.md), the design failures (failures.md).
