# Falran datasheet (preliminary: the tile drawn and extracted; the macro's benches on schematic tiles)

Falran is a metastability-based true random bit source for secure sensor-node chips: a hard macro
on IHP SG13G2 that XORs 64 matched SR-latch units into one raw bit per cycle of a 2.5 MHz clock,
with a power-down mode and a defined wake-up. This sheet describes the macro as simulated on
transistors (schematic netlists, wire loads estimated); every figure names the run that made it.
The results table in the README is the summary; signoff/pending lists what is not met or not
built yet.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| clk | in | VDD | 2.5 MHz clock; enters only through the always-on NOR with asleep, so in power-down no always-on node moves with it |
| en | in | VDD | enable; may change at any phase |
| raw | out | VDD | the raw bit: at a rising clk edge where rdy is high, raw is the bit captured at the previous falling edge; clamped low while rdy is low |
| rdy | out | VDD | raw is valid at this rising clk edge |
| vdd, vss | supply | | 1.08 to 1.32 V, always on; the switched rail VDDS is inside the macro |

## Operation

- Clock low: every unit's two NAND outputs are forced high; all unit outputs q are 1 and their XOR
  is 0. Rising edge: each unit resolves on its imbalance plus noise. High phase: the XOR tree
  settles (2.28 ns at ss_cold: `signoff sim signoff/falran.toml xorsettle --corner ss_cold`).
  Falling edge: the C2MOS flop captures the XOR while the units reset; the flop's clock leaf falls
  before the tiles' clocks (38 to 52 ps over the corners, hand runs of the tree).
- Interface (the health logic samples raw and rdy together on the rising clk edge, with no
  synchroniser): at a rising edge where rdy is high, raw is the bit captured at the previous
  falling edge. The sampling flop's power-up state is never shown.
- Wake: en rises at any phase; the header turns on at once; the rail detector flags when VDDS has
  started (it trips near half the supply); rail_ok passes two flops and sets rail_good; the clock
  gate opens on the next low phase, so the first whole gclk pulse finds VDDS at 95% or more.
- Power-down: en falls at any phase; the macro finishes the pulse it is in, hands over its last
  bit, then opens the header (hdr_on = en OR run OR run_d) and, once the header gate is sensed off,
  discharges VDDS. Re-enabling at any time after that starts from a cleared rail_ok.
- Clock stopped, or VDD ramped with unknown latch states: en held low longer than T_pd (a timer
  with no static current; 1.98 us at ff_cold to 3.99 us at ss_cold, sleep bench in `make signoff`)
  clears the always-on state and powers the macro down.

## Health tests (to come with the health logic)

SP800-90B for a claimed 0.5 bit at a false-alarm rate of 2^-20: a repetition count test with
cutoff 41 and an adaptive proportion test with window 1024 and cutoff 793 (the window's first bit
counted). ready rises after the first passing window that follows a wake-up, where a passing window
is one with no alarm from either test; any alarm clears ready and holds it low, with the alarm,
until the next power-down or reset. A user may therefore gate on ready alone. The logic is not
built yet (signoff/pending).

## Sizes and reasons (summary; each cell file gives them beside the devices)

- Latch unit: matched NMOS and PMOS 2 um by 0.18 um (at 0.18 um this kit's devices have a lower
  threshold than at 0.13 um, which speeds the latch at ss_cold); clock footers 2 um by 0.5 um
  (their threshold mismatch weighs 1.3 to 2.5 times in the balance point; 1 um2 of area at W / L = 4
  keeps tau); precharge PMOS 0.3 um; non-inverting buffers, first inverter at minimum width (it
  weighs nothing in the balance point); the qb buffer drives a dummy equal to one XOR input. Every
  PMOS of the unit sits in the n-well vnw. The design tables are in Design failures ("Unit resized
  for tau and R").
- N-well bias (falran_nwbias): vnw about 0.43 to 0.46 V below VDDS (0.46 V at ss_cold, less hot and
  fast, at most 0.5 V through ramps and clock edges): a short PMOS-diode reference chain on a rhigh
  resistor, a class-AB copy of it driving the well, and 3 pF of well capacitors split between VDDS
  and VSS. It is on VDDS, so it draws nothing in power-down.
- Tile: eight units in a row, drawn by layout/tile.py (105.7 um by 10.6 um, 1,118 um2), each unit
  mirror-symmetric about its cross-coupled axis, n1 and n2 on equal Metal2 tracks either side of the
  clock spine, one n-well at vnw with its own tap strip, shorted dummies at the row ends.
- Clock tree: four inverters to every leaf; the leaves (4 um / 8 um) drive a tile's 195 fF of clock
  input; the flop's leaf is the same on a lighter load and falls first.
- XOR cell: an input inverter on each input (0.3/0.6 um), a transmission gate and a pass pair.
- Sampling flop: static C2MOS with keepers.
- Power: sg13_hv PMOS header 160 um by 0.45 um (306 uA at a 54 mV drop at ss_cold); 90 pF of
  accumulated thin-oxide PMOS on VDDS; a 1 um discharge NMOS; a skewed-inverter detector.
- Always-on control: PMOS at L = 0.26 um; NMOS at L = 0.13 um, where this kit's NMOS leaks least
  (the architecture's L >= 0.26 um rule would have cost 64 nA at ff_hot against a 30 nA budget);
  the power-down timer's clear is as landed before this issue (a faster clear is held back: see
  signoff/pending, D19).

## Figures

The README's results table holds every figure with the run and corner that made it. The plots
below are written by tools/plots.py (`make plots`) from the folders of that run of `.ci/run`
(`make signoff`, both configurations).

![The drawn tile, its left end](tile.png)

The drawn tile (layout/tile.py, `make layout`), its left end: the shorted dummy columns, then units 0
and 1, each mirror-symmetric about its axis; NMOS below, the gate pads and the Metal2 channel (q, n1,
ck spine, n2, qb tracks) in the middle, PMOS in the n-well above with the vdds rail and the vnw tap
strip at the top. The whole tile is 105.7 um by 10.6 um (1,118 um2); DRC clean and LVS matched in
the tile's configuration (signoff/falran_tile.toml).

![Resolution time against imbalance](regen.png)

Regeneration on the extracted tile: resolution time of position 0 against the imbalance from its
balance point, both signs, at each corner (regen, signoff/falran_tile.toml); the slope is tau:
36.4 ps at tt, 67.0 ps at ss_cold (limit 80 ps), 23.2 and 31.1 ps at ff_cold and ff_hot.

![Unit offsets against the noise](offsets.png)

Offsets of the 64 units of falran_core at tt, seed 1 (imbalance), against the estimated noise sigma
(0.85 mV): R = 13.5 (12.7 on seed 2). The entropy budget asks R <= 15 at every corner; at ss_cold
seed 1 gives 16.4 and at ff_cold 15.9 and 15.6 (README's results table).

![S-curve with seeded noise](scurve.png)

One unit with seeded noise sources at tt (scurve): P(q = 1) of 500 decisions at five imbalances, the
probit fit and the curve of the .noise estimate: probit sigma 0.66 mV against the .noise estimate's 0.85 mV, a ratio of 0.78, inside the 30% that design-review D12 allows.
