# Falran datasheet

Falran is a metastability-based true random bit source for secure sensor-node chips: a hard macro
on IHP SG13G2 that XORs 64 matched SR-latch units into one raw bit per cycle of a 2.5 MHz clock,
with a power-down mode, a defined wake-up and SP800-90B health tests in a separate logic block. This
sheet describes the macro as simulated on transistors, its eight tiles as extracted from the drawn
layout and its other blocks as schematics, and the health logic as simulated and laid out by its
flow. Every figure names the run that made it: "CI run" is one run of `.ci/run` on a clean clone
of commit 4835c4f (`make signoff`, both configurations; both end in SIGNOFF OPEN, every miss on
signoff/pending). Hand runs are `signoff sim signoff/falran.toml BENCH --corner ...`. The results table in
the README is the summary; signoff/pending lists what is not met.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| clk | in | VDD | 2.5 MHz clock; enters only through the always-on NOR with asleep, so in power-down no always-on node moves with it |
| en | in | VDD | enable; may change at any phase |
| raw | out | VDD | the raw bit: at a rising clk edge where rdy is high, raw is the bit captured at the previous falling edge; clamped low while rdy is low |
| rdy | out | VDD | raw is valid at this rising clk edge |
| vdd, vss | supply | | 1.08 to 1.32 V, always on; the switched rail VDDS is inside the macro |

Health logic (falran_health, synthesised standard cells on the same clock):

| Pin | Direction | Function |
|---|---|---|
| clk | in | the macro's clk; raw and rdy are sampled together on its rising edge, with no synchroniser |
| rst_n | in | asynchronous, active low: clears the tests, alarm and ready |
| raw, rdy | in | from the macro |
| bit | out | the sampled raw |
| valid | out | the sampled rdy: bit is a raw bit of the macro |
| alarm | out | a test failed; held, with ready low, until the next power-down or reset |
| ready | out | the first window after wake-up passed and no alarm has come since |

## Operating conditions

The macro is simulated at four corners (the specification's); the process corner applies to every
MOS device, the resistors and capacitors take the kit's worst or best case with it.

| Corner | MOS | Resistors, capacitors | VDD | Temperature | Used for |
|---|---|---|---|---|---|
| tt | typical | typical | 1.20 V | 27 C | typical figures; active power |
| ss_cold | slow | worst case | 1.08 V | -40 C | regeneration, wake-up, the bias's lower end, T_pd's longest |
| ff_cold | fast | best case | 1.32 V | -40 C | the flop's hold race, the largest offsets against the noise |
| ff_hot | fast | best case | 1.32 V | 105 C | leakage: power-down current |

The supply is 1.08 to 1.32 V; the bias rows also run at both ends of it at tt and ss_cold.

Pins, as every bench drives and loads them (other levels, slopes and loads were not simulated):

| Pin | Levels | Timing | Load or drive |
|---|---|---|---|
| clk | rail to rail | 2.5 MHz, 50% duty (200 ns high and low), 200 ps edges | one always-on NOR input; 50 ohm from an ideal source |
| en | rail to rail | any phase of clk; 200 ps edges; held low longer than T_pd for power-down with the clock stopped | falran_aon's gates |
| raw, rdy | rail to rail | rdy changes after the rising clk edge, raw after the falling clk edge (the flop's capture) and when rdy changes; both are sampled together at the next rising edge | 5 fF each |
| vdd | 1.08 to 1.32 V | ramps from 0 of 1 us to 1 ms | inrush peak 0.79 mA (ss_cold) to 3.44 mA (ff_cold, 1.32 V) at wake-up |

| Figure | Min | Typ (tt) | Max | Run |
|---|---|---|---|---|
| Active power at 2.5 MHz | | 22.1 to 22.5 uW (2 seeds) | | CI run, power: tt only (the specification's corner) |
| Power-down current, after T_pd | 0.67 nA (ss_cold) | 2.20 nA | 45.1 nA (ff_hot, clock held low) | CI run, sleep: clock held, and clock running at ff_hot |
| Power-down timer T_pd | 1.67 us (ff_cold) | 2.73 us | 3.48 us (ss_cold) | CI run, sleep |
| Wake-up: en to rail within 5% and the detector flagged | | | 69.2 ns (ss_cold) | CI run, wake: ss_cold only (the specification's corner) |
| Release threshold of the power-on clear (1 us ramp) | 0.569 V (ff_hot) | 0.707 V | 0.816 V (ss_cold) | CI run, vddramp |
| n-well forward bias, settled | 0.363 V (ff_hot) | 0.403 to 0.414 V (1.08 V) | 0.460 V (ss_cold, 1.32 V) | CI run, nwbias, 2 seeds |
| n-well forward bias, largest at any time | | 0.430 to 0.440 V (1.08 V) | 0.509 V (tt, 1.32 V: not met) | CI run, nwbias |
| Regeneration time constant tau | 23.5 ps (ff_cold) | 37.4 ps | 67.8 ps (ss_cold); 79.5 ps with VDDS 3.4% low | CI run, regen and regen_droop, the tile's configuration |
| Inrush peak from VDD at wake-up | 0.79 mA (ss_cold, 1.08 V) | | 3.44 mA (ff_cold, 1.32 V) | CI run, wake: ss_cold; hand run at ff_cold |
| Substrate current (the units' vertical PNP) | 1 nA (ss_cold) | | 0.94 uA (ff_hot) | hand runs, nwbias with pnp = 1 |
| Sampling flop hold margin | 968 ps (ff_cold) | | | CI run, sffhold: ff_cold and ff_hot (1,061 ps) |

## Operation

- Clock low: every unit's two NAND outputs are forced high; all unit outputs q are 1 and their XOR
  is 0. Rising edge: each unit resolves on its imbalance plus noise. High phase: the XOR tree
  settles (2.28 ns at ss_cold: `signoff sim signoff/falran.toml xorsettle --corner ss_cold`).
  Falling edge: the C2MOS flop captures the XOR while the units reset; the flop's clock leaf falls
  before the tiles' clocks (34.9 ps at ff_cold, 39.2 ps at ff_hot: CI run, sffhold).
- Interface (the health logic samples raw and rdy together on the rising clk edge, with no
  synchroniser): at a rising edge where rdy is high, raw is the bit captured at the previous
  falling edge. The sampling flop's power-up state is never sampled: it can appear on raw for the
  half cycle from rdy's rise to the first capture.
- Wake: en rises at any phase; the header turns on at once; the rail detector flags when VDDS has
  started (it trips near half the supply); rail_ok passes two flops and sets rail_good; the clock
  gate opens on the next low phase, so the first whole gclk pulse finds VDDS at 95% or more.
- Power-down: en falls at any phase; the macro finishes the pulse it is in, hands over its last
  bit, then opens the header (hdr_on = en OR run OR run_d) and, once the header gate is sensed off,
  discharges VDDS. Re-enabling at any time after that starts from a cleared rail_ok.
- Clock stopped, or VDD ramped with unknown latch states: en held low longer than T_pd (a timer
  with no static current; 1.67 us at ff_cold to 3.48 us at ss_cold, sleep bench, CI run) clears the
  always-on state and powers the macro down.

## Power-up

falran_por (on VDD, its own leaf) holds falran_aon's timer latch set from about 0.35 V of VDD up to
its release threshold, so the synchronisers, rail_good, run and run_d are cleared while the clock
runs; above the release it has no static path. With en low the macro stays powered down; with en
high en releases the latch and a whole wake-up follows.

| Figure | Value | Run and corner |
|---|---|---|
| Release threshold, VDD rising in 1 us | 0.707 V (tt), 0.816 V (ss_cold), 0.664 V (ff_cold), 0.569 V (ff_hot) | CI run, vddramp: each corner |
| Release threshold, 100 us and 1 ms ramps | 100 us: 0.769 and 0.757 V; 1 ms: 0.765 and 0.753 V | CI run, pwrup: ss_cold, 2 seeds (row at most 1.0 V) |
| Hysteresis | once released, por stays low through the wake-up's inrush with VDD at 1.08 V (por at most 2.5 mV); it rises again only on a brown-out below about 0.2 to 0.3 V of VDD | CI run, wake: ss_cold; the re-arm level from hand runs of the cell alone (no row) |
| State at the release | the cleared always-on state reads within 6e-7 of VDD of 0 (0.0018 at ff_hot with en high), por at least 99.9% of VDD until the release | CI run, pwrup: every corner, en high and low |
| rdy before a whole wake-up | no rising clk edge samples rdy high before the wake-up has ended, at every corner, en high and low | CI run, vddramp and pwrup: every corner |
| VDDS at the first gclk edge after power-up (en high) | 1 us: 0.99993 (tt), 0.99997 (ss_cold, ff_cold), 0.99900 (ff_hot) of VDD, at 1.80 us (2.20 us at ss_cold); 100 us: 0.9932 to 0.9954 of VDD, with VDD still rising (0.49 to 0.78 V at that edge) | CI run, vddramp (1 us) and pwrup (100 us): every corner |
| After power-up with en low | header off, rdy at most 4.4e-7 VDD, no gclk edge; 44.5 nA at ff_hot, 1.75 nA at tt, 5.4 to 6.4 us into the run (vddramp) | CI run, vddramp and pwrup |
| falran_por's current in power-down | 3.04 nA (falran_aon 26.9 nA beside it) | CI run, sleep: ff_hot (row at most 10 nA) |


## Power, timing and area

| Figure | Value | Run and corner |
|---|---|---|
| Active power at 2.5 MHz | 21.1 and 21.4 uW (two seeds), 8.4 and 8.6 pJ per raw bit | CI run, power: tt |
| Rail droop at the clock edges | 3.26 and 3.27% (tt); 3.23% (ss_cold) | CI run, power: tt; wake: ss_cold |
| Power-down current, clock running | 44.6 nA (falran_aon 26.9 nA, falran_por 3.0 nA) | CI run, sleep: ff_hot |
| Power-down current, clock held high / low | 44.6 / 45.1 nA, rdy low at every corner | CI run, sleep: every corner |
| Power-down current after a VDD ramp from 0, en low | 44.5 nA, rdy low | CI run, vddramp: ff_hot |
| Wake-up: en to rail within 5% and the detector flagged | 69.2 ns; VDDS at least 95.16% from then to the power-down | CI run, wake: ss_cold |
| Power-down timer T_pd | 1.67 us (ff_cold), 2.15 us (ff_hot), 2.73 us (tt), 3.48 us (ss_cold) | CI run, sleep |
| Re-enable 0.5 us after the header opens | VDDS 1e-4 vdd at the re-enable, the detector reset, VDDS 1.000 vdd at the next first gclk edge | CI run, wake: ss_cold |
| XOR tree settling | 2.28 ns | CI run, xorsettle: ss_cold |
| Sampling flop hold margin | 948 ps (ff_cold), 1,028 ps (ff_hot) | CI run, sffhold |
| n-well forward bias VDDS - vnw, 1.08 and 1.32 V | settled 0.442 to 0.460 V at ss_cold, 0.396 V at the least from the first edge (3x well load, seed 2: not met), 0.503 V at most at ss_cold and 1.32 V (seed 1: not met); 0.532 V at tt and 1.32 V on the start-up (not met) | CI run, nwbias |

Active power by block, each through its own supply tap in falran_core (CI run, power: tt, seeds 1
and 2; the sum is within 0.20% of the supply's; the tiles, the clock tree and the n-well generator as extracted from their layouts):

| Block | Power (uW) | Budget ("Falran design", Budgets) |
|---|---|---|
| eight tiles (64 units) | 9.48, 9.57 | 13 |
| falran_clktree (it charges the tiles' clock inputs) | 8.55, 8.56 | 4 |
| falran_nwbias | 0.86, 1.03 | 1.0 (nominal: 0.982, nwbias bench) |
| falran_xortree | 1.73, 1.78 | 4 |
| falran_sff | 0.02, 0.04 | 0.5 |
| falran_aon | 0.18, 0.17 | 0.3 |
| falran_power (header loss, gate drive, detector) | 0.28, 0.29 | 0.2 |
| whole macro | 21.1, 21.4 | 25 |

The clock tree is twice as wide as its first cut, for a faster edge at the units that lowers the
footers' weight in R (Design failures, "R grew when the tile was extracted"); with the tiles it
takes 18.0 to 18.1 uW against the 17 uW of their two budget lines, within the 25 uW total. The lever
for the 8.4 to 8.6 pJ per raw bit is that edge: the tiles' clock inputs and the tree that drives them.

Regeneration time constant tau of the extracted tile, worst of its eight positions and both signs
(CI run, regen on the extracted tile clocked from a leaf of the extracted clock tree, its well from
the extracted n-well generator): 37.3 ps (tt), 68.06 ps (ss_cold; 79.76 ps with VDDS 3.4% low, the
power bench's droop, regen_droop), 23.3 ps (ff_cold), 30.9 ps (ff_hot), against 80 ps. The
positions' systematic balance points are at most 0.054 noise sigma (ss_cold) in the tile alone.

Area and wiring of the drawn blocks (the tile's configuration, CI run: DRC clean in the kit's deck,
LVS matched, wiring as the sum of the extracted capacitances):

| Block | Size | Area | Wiring | LVS |
|---|---|---|---|---|
| falran_tile (eight for the macro: 8,945 um2) | 105.7 x 10.6 um | 1,118 um2 | 136.1 fF | 160 devices, 12 ports |
| falran_nwbias | 67.8 x 25.0 um | 1,696 um2 | 130.5 fF | 16 devices, 3 ports |
| falran_clktree | 41.6 x 19.8 um | 821 um2 | 77.6 fF | 40 devices, 12 ports |

The XOR tree, the flop and the VDD-domain blocks are not drawn yet. The health logic: cells 3,153
um2, core 7,846 um2.

Drawn diffusion on the tile's supply nets (layout/diffusion.py, `make test`): p+ on vdds in the vnw
well 30.46 um2 (forward-biased in operation), n+ on vss 20.65 um2. The extraction that the benches
simulate lumps 151.6 um2 of p+ junction on vdds, so the simulated n-well current at ff_hot (1,062 nA)
overstates the drawn one (784 nA with the schematic units' junctions, which omit the 20 dummies;
`signoff sim signoff/falran.toml nwbias --corner ff_hot --samples 0`, with and without --schematic).

## Health tests

SP800-90B (section 4.4) for a claimed 0.5 bit per raw bit at a false-alarm rate of 2^-20, on valid
bits only (rtl/falran_health.sv):
- Repetition count test: alarm when a run of equal bits reaches 41 (1 + 20 / 0.5).
- Adaptive proportion test: windows of 1024 valid bits; B counts the bits equal to the window's
  first bit, that bit included; alarm at B >= 793 = 1 + critbinom(1024, 2^-0.5, 1 - 2^-20), printed
  by tools/apt_cutoff.py (false-alarm probability 7.4e-7 at 793 against 9.5e-7).
- A power-down, to the logic, is a rising clk edge that samples rdy low: it clears both tests'
  counters, alarm and ready; the next valid bit starts a new run and a new window.
- ready rises at the end of the first window of a wake period that ends with no alarm from either
  test; any alarm clears ready and holds it low, with alarm high, until the next power-down or
  reset. A user may gate on ready alone. Alarm and ready change on the edge that presents the
  deciding bit on bit and valid.
- Cases (cocotb on Icarus, streams from the entropy model with fixed seeds; `health` bench): 41
  equal bits alarm and 40 do not (both values, and across a window's end); a window biased to 0.85
  and starting on its majority value alarms (at its bit 946); a long 0.85 stream starting on its
  minority value alarms within three windows (at bit 1,980); streams of 64 windows from four
  modelled macros of 0.50 to 1.0 bit do not alarm; a replay of the macro's interface with clamped
  zeros while rdy is low counts none of them (D2). All 13 pass (CI run).
- Layout (ORFS on ihp-sg13g2, 400 ns clock; `flow` bench, CI run): 188 cells
  (32 flops), cells 3,135 um2, core 7,846 um2, die 15,787 um2; setup slack 157.6 ns and hold slack
  0.12 ns (worst of the slow and fast corners, routed, extracted); 0 DRC and 0 antenna violations.

## Entropy

Every unit's imbalance is found by bisection on falran_core with its extracted tiles, n-well
generator and clock tree (less the XOR
tree and the flop, which follow the tiles and are replaced by their loads), at the real clock edge,
over two fixed-seed mismatch instances, and split into a systematic part (the same bisection on the
nominal core; per position, the mean over the eight tiles) and a random part. The noise at the
cross-coupled nodes is a .noise estimate for a clocked circuit, on the extracted tile's unit with its
wiring and q load. The model (model/falran_model.py) draws 10,000 fixed-seed macros from these and
gives each one's min-entropy per raw bit. CI run, entropy bench:

| Corner | Noise sigma (mV); tau estimate (ps) | R (seeds 1, 2) | Yield at 0.5 bit (%) | Median (bit) | Largest position offset (mV; over R) | Agreement (%) |
|---|---|---|---|---|---|---|
| tt | 0.786; 34.8 | 12.6, 13.5 | 98.47, 97.89 | 0.994, 0.991 | 0.075; 0.008, 0.007 | 100, 100 |
| ss_cold | 0.664; 65.8 | 15.7, 16.7 | 95.84, 94.38 | 0.980, 0.973 | 0.025; 0.002, 0.002 | 100, 100 |
| ff_cold | 0.692; 22.0 | 14.8, 15.7 | 96.81, 95.90 | 0.986, 0.981 | 0.125; 0.012, 0.012 | 100, 100 |
| ff_hot | 0.928; 28.2 | 10.4, 11.3 | 99.40, 99.17 | 0.998, 0.997 | 0.125; 0.013, 0.012 | 100, 100 |

Besides: without the position offsets the yields move by at most 0.1 points; with sigma_r at the top
of its 90% interval from 64 samples they are 92.39 and 90.53% at ss_cold (93.72 and 92.24% at
ff_cold); with the noise of the transient S-curve (on the schematic unit, 0.69 and 0.73 times the
.noise figure; 0.69 is below the 0.7 that design-review D12 allows: signoff/pending) in place of
the .noise figure, 94.07 and 93.74% at tt. R exceeds the budget's 15 at ss_cold on both seeds and
at ff_cold on seed 2 (signoff/pending); the yield row holds at every corner. With the generator and
tree extracted the netlist's order changes, and with it each seed's draws, so R's move against the
previous run is partly the draw. The noise
from the extracted unit is about 8% below the schematic unit's at tt (0.786 against 0.850 mV: its
wiring adds capacitance), which raised R and lowered the yield against the landed figures: the more
honest figure, not a better one.

## Sizes and reasons (summary; each cell file gives them beside the devices)

- Latch unit: matched NMOS and PMOS 2 um by 0.18 um (at 0.18 um this kit's devices have a lower
  threshold than at 0.13 um, which speeds the latch at ss_cold); clock footers 2 um by 0.5 um
  (their threshold mismatch weighs 1.3 to 2.5 times in the balance point; 1 um2 of area at W / L = 4
  keeps tau); precharge PMOS 0.3 um; non-inverting buffers, first inverter at minimum width (it
  weighs nothing in the balance point); the qb buffer drives a dummy equal to one XOR input. Every
  PMOS of the unit sits in the n-well vnw. The design tables are in Design failures ("Unit resized
  for tau and R").
- N-well bias (falran_nwbias): vnw below VDDS by the source-gate drop of a narrow PMOS diode at a
  small current (a threshold drop, largest at ss and cold, where the latch needs it). The current
  comes from a self-biased loop in weak inversion (I = n Vt ln 4 / R, on a 185 um rhigh resistor),
  not from VDDS, so the bias holds from 1.08 to 1.32 V; its reference devices are 4 to 8 um2 against
  their mismatch; two capacitors start the loop on every VDDS rise and draw nothing after it; six
  copies of the chain, a pull-up diode and a follower, drive the well; 1.25 pF from vnw to vss.
  It is on VDDS, so it draws nothing in power-down. Drawn by layout/nwbias.py (67.8 um by 25.0 um,
  1,696 um2): the chain's diode among its six pull-up copies and its follower among its six
  follower copies, each finger its own island at one pitch; the reference NMOS mirrored about their
  diode; every n-well on its devices' own net; the resistor in 17 straight segments of the kit's
  rhigh cell.
- Tile: eight units in a row, drawn by layout/tile.py (105.7 um by 10.6 um, 1,118 um2), each unit
  mirror-symmetric about its cross-coupled axis, n1 and n2 on equal Metal2 tracks either side of the
  clock spine, one n-well at vnw with its own tap strip, shorted dummies at the row ends.
- Clock tree: four inverters to every leaf, every stage twice the first cut's width (leaf drivers
  8 um / 16 um in four fingers) for a fast edge at the units on a tile's 195 fF of clock input and
  28 fF of drawn wiring; the flop's leaf is the same on a lighter load and falls first. Drawn by
  layout/clktree.py (41.6 um by 19.8 um, 821 um2): one row, the nine branches identical, the same
  23.3 um of Metal2 and Metal3 from the trunk's star point to every branch; ck0 .. ck7, cks on
  Metal2 at the top edge in that order from the left.
- XOR cell: an input inverter on each input (0.3/0.6 um), a transmission gate and a pass pair.
- Sampling flop: static C2MOS with keepers.
- Power: sg13_hv PMOS header 160 um by 0.45 um (306 uA at a 54 mV drop at ss_cold); 90 pF of
  accumulated thin-oxide PMOS on VDDS; a 1 um discharge NMOS; a skewed-inverter detector.
- Always-on control: PMOS at L = 0.26 um; NMOS at L = 0.13 um, where this kit's NMOS leaks least
  (the design chapter's L >= 0.26 um rule for always-on devices would have cost 64 nA at ff_hot against a 30 nA budget);
  the power-down timer's trip is caught by a latch of two small nodes (2 fF each), set by the timer
  and reset by en, so clr and clrb switch within a nanosecond and never sit at mid-rail together
  (D19); the timer's charging PMOS has its gate at VSS, so en's edges push no charge into it.
- Power-on clear (falran_por): an sg13_hv NMOS sets the release threshold; por sets the timer's
  latch while VDD rises, and once released the cell has no static path.

## Figures

The README's results table holds every figure with the run and corner that made it. The plots
below are written by tools/plots.py (`make plots`) from the folders of the CI run of `.ci/run`
(`make signoff`, both configurations).

![The drawn tile, its left end](tile.png)

The drawn tile (layout/tile.py, `make layout`), its left end: the shorted dummy columns, then units 0
and 1, each mirror-symmetric about its axis; NMOS below, the gate pads and the Metal2 channel (q, n1,
ck spine, n2, qb tracks) in the middle, PMOS in the n-well above with the vdds rail and the vnw tap
strip at the top. The whole tile is 105.7 um by 10.6 um (1,118 um2); DRC clean and LVS matched in
the tile's configuration (signoff/falran_tile.toml).

![The drawn n-well bias generator](nwbias.png)

The drawn n-well bias generator (layout/nwbias.py, `make layout`): the reference NMOS, the chain's
cascode, the capacitors and the resistor's 17 segments in the bottom row; the start-up capacitor,
the PMOS mirror, the pull-up row (a dummy, three copies, the chain's diode, three copies, a dummy)
and the follower row (three copies, the chain's follower in its own well, three copies) under the
vdds rail; the Metal2 channel between. 67.8 um by 25.0 um.

![The drawn clock tree](clktree.png)

The drawn clock tree (layout/clktree.py, `make layout`): the input stage and the trunk at the left,
then the nine branches (ck0 .. ck7, cks) at one pitch; below the row, the trunk's wire to its star
point under ck4 and from there one wire of equal length to each branch. 41.6 um by 19.8 um.

![Resolution time against imbalance](regen.png)

Regeneration on the extracted tile: resolution time of position 0 against the imbalance from its
balance point, both signs, at each corner (regen, signoff/falran_tile.toml, CI run; the tile
clocked from the extracted clock tree, its well from the extracted generator); the slope is tau; the
legend gives the worst position and sign: 37.3 ps at tt, 68.06 ps at ss_cold (limit 80 ps), 23.3 and
30.9 ps at ff_cold and ff_hot.

![Unit offsets against the noise](offsets.png)

Offsets of the 64 units of falran_core at tt, seed 1, tiles extracted (entropy, CI run), against the
estimated noise sigma (0.786 mV, from the extracted unit): R = 12.6 (13.5 on seed 2).

![Min-entropy of the modelled macros](entropy.png)

Min-entropy per raw bit of the 10,000 modelled macros at the worst corner and seed of the yield
row (ss_cold, seed 2; entropy, CI run): 94.38% at 0.5 bit or more, median 0.973 bit.

![S-curve with seeded noise](scurve.png)

One unit with seeded noise sources at tt (entropy's S-curve, seed 1, CI run): P(q = 1) of 500
decisions at five imbalances, the probit fit and the curve of the .noise estimate: probit sigma
0.583 mV against the .noise estimate's 0.849 mV on the same schematic unit, a ratio of 0.687 (0.687
and 0.726 on the two seeds): seed 1 is outside the 30% that design-review D12 allows
(signoff/pending).
