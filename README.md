# Falran

Falran is a metastability-based true random bit source for secure sensor-node chips: a hard macro
on IHP SG13G2 that XORs 64 matched SR-latch units into one raw random bit per cycle of a 2.5 MHz
clock, with power-down, a defined wake-up and (to come) SP800-90B health tests. This repository
holds its transistor-level design (hand-written ngspice netlists on sg13_lv devices, with an
sg13_hv header), its benches, the measurement code and the sign-off configuration.

Status: the whole macro works on transistors at every corner (schematic netlists, wire loads
estimated). Not met yet: the regeneration time constant at ss_cold, and the offset-to-noise ratio
R of the entropy budget. Not built yet: the drawn tile, the entropy model, the health logic. The
one list of both is signoff/pending.

## Block diagram

```
VDD (always on) ─┬──────────────────────────────────────────────────────────────────┐
                 │ falran_power: hv PMOS header, 90 pF on VDDS, discharge NMOS,     │
                 │               skewed-inverter detector ──► rail_ok                │
en ──► falran_aon┤ (NOR clock entry, synchronisers, ICG, run_d, timer, clamp)        │
clk ─►           ├─► gclk ─► falran_clktree ─► ck[7:0] ─► 8 × falran_tile ─► q[63:0] │
                 │                         └─► cks ─► falran_sff ◄─ x ◄─ falran_xortree
                 └─► raw = sq AND run_d ; rdy = run_d      (VDDS domain: tiles, tree, XOR, flop)
raw, rdy, clk ─► falran_health (SystemVerilog, to come): RCT, APT, ready, alarm
```

## Results

RESULTS_TABLE

## Commands

    make signoff    # set up (Python packages into build/venv) and run the whole sign-off
    make test       # the project's own tests: the measurement code's known answers

`make sim BENCH=cycles CORNER=tt` runs one bench at one corner while designing
(`signoff sim signoff/falran.toml BENCH --corner tt`). `.ci/run` installs what it uses, runs
`make test`, then `make signoff`, which prints signoff/pending and its wall time.

## Tools the project needs

- `signoff`, the project's sign-off (on this machine's PATH). It judges the benches against the
  locked limits of the specification (signoff/falran.limits.toml, included by signoff/falran.toml).
  Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on
  signoff/pending, and is not a sign-off.
- ngspice 45 with the IHP SG13G2 kit under PDK_ROOT (its PSP models compiled for ngspice).
- Python 3 with venv; the Makefile installs numpy, scipy and pytest into build/venv.

## Layout of the repository

- cells/: one block a file, hand-written SPICE subcircuits with the reasons for their sizes beside
  the devices: falran_unit, falran_tile, falran_clktree, falran_xor, falran_xortree (written by
  tools/gen_xortree.py), falran_sff, falran_power, falran_aon, and the top level falran_core.
- benches/: plain ngspice decks (cycles, power, sleep, wake, vddramp, xorsettle, sffhold, and the
  block benches wakeblk and sleepblk) and the command benches in Python (regen, imbalance, scurve,
  with halfnoise.py and falran_meas.py).
- signoff/: the configuration, the locked limits and the pending list.
- tests/: pytest on the measurement code. tools/: generators of the written netlists and decks.
- docs/: datasheet, the design review table, the design failures.
