# Falran design

The design chapter of the macro: its blocks and their ports, the clock cycle, the modes, the
budgets the blocks are sized to, and what each bench measures. The limits are the specification's
("Falran specification", locked in signoff/falran.limits.toml and signoff/falran_tile.limits.toml);
the faults found in review and their tests are in the review table ("Falran design review:
findings, their tests and today's results", docs/review.md); what failed on the way is in "Design
failures" (docs/failures.md); measured figures are in the README's results table, each with the run
that made it.

## 1. What it is

A metastability true random bit source on IHP SG13G2. 64 SR-latch units resolve on every rising
edge of a 2.5 MHz clock; a tree of XOR cells folds their outputs into one raw bit, which a C2MOS
flip-flop captures on the falling edge. A header switch powers everything but a few always-on gates
down; SP800-90B health tests, in logic, watch the raw bits.

```
VDD (always on) ─┬──────────────────────────────────────────────────────────────────┐
                 │ falran_power: hv PMOS header, VDDS decoupling, discharge NMOS,   │
                 │               skewed-inverter detector ──► rail_ok                │
en ──► falran_aon┤ (NOR clock entry, synchronisers, ICG, run_d, timer, clamp)        │
clk ─►           ├─► gclk ─► falran_clktree ─► ck[7:0] ─► 8 × falran_tile ─► q[63:0] │
                 │     falran_nwbias ─► vnw (the units' PMOS n-well) ──┘              │
                 │                         └─► cks ─► falran_sff ◄─ x ◄─ falran_xortree
                 └─► raw = sq AND run_d ; rdy = run_d      (VDDS domain: tiles, tree, XOR, flop)
raw, rdy, clk ─► falran_health (SystemVerilog, on the rising clk edge): RCT, APT, ready, alarm
```

Supplies: VDD (1.08 to 1.32 V, always on), VSS, and VDDS, the switched rail inside the macro; there
is no second supply. The always-on devices are few, static, and see no clock in power-down (on this
kit an off lv NMOS leaks least at L = 0.13 um, a PMOS at 0.26 um). vnw, the n-well of the units'
PMOS, is made on VDDS, so it is off in power-down with the rest of the VDDS domain.

## 2. Cells

One block a file under cells/; the leaves are listed in signoff/falran.toml and the levels above
are included by the decks (benches/core_cells.inc).

| Cell | Leaf | Ports, in order | What it holds |
|---|---|---|---|
| falran_unit | no (inside the tile) | ck q vdds vnw vss | two cross-coupled NAND2 (n1 = NAND A, n2 = NAND B), both clock inputs on ck; two matched output buffers; the qb buffer drives a dummy equal to one XOR input; every PMOS in the n-well vnw |
| falran_tile | yes, drawn (layout/tile.py) | ck q0 .. q7 vdds vnw vss | eight units in a row with equal wires, one n-well at vnw; its schematic is the tile and unit files |
| falran_nwbias | yes, drawn (layout/nwbias.py) | vdds vnw vss | the forward bias of the units' n-well, VDDS - vnw: at least 0.40 V at ss_cold, at most 0.50 V at every corner |
| falran_clktree | yes, drawn (layout/clktree.py) | gclk ck0 .. ck7 cks vdds vss | balanced inverter tree, equal depth to every leaf; cks falls no later than ck0 .. ck7 |
| falran_xor | yes | a b y vdds vss | transmission-gate XOR with its own input inverter |
| falran_xortree | no (written by tools/gen_xortree.py) | q0 .. q63 x vdds vss | 63 falran_xor in six levels, single-rail |
| falran_sff | yes | d ck q vdds vss | C2MOS flip-flop, captures on the falling edge of ck |
| falran_power | yes | hdr_on dis_on rail_ok vdd vdds vss | sg13_hv PMOS header, VDDS decoupling, discharge NMOS, skewed-inverter detector |
| falran_por | yes | por vdd vss | power-on clear on VDD: high from the start of a VDD ramp until VDD passes the release threshold (sg13_hv NMOS detector), with hysteresis |
| falran_aon | yes | en clk rail_ok sq gclk hdr_on dis_on por raw rdy vdd vss | always-on control on VDD |
| falran_core | no (the top) | clk en raw rdy vdd vss | the macro |

Instance names in falran_core are part of the benches' interface: tiles xt0 .. xt7 (unit u of tile
t drives q(8t+u); in the extracted tile its cross-coupled nodes are xt<t>.xu<u>_n1 and
xt<t>.xu<u>_n2, in the schematic xt<t>.xu<u>.n1 and .n2), clock tree xck, n-well generator xnw, XOR
tree xx, flop xff, power xpw, always-on control xaon, power-on clear xpor (last in the list, so
that the blocks before it keep their place in the order of the mismatch draws).

The XOR tree is single-rail on purpose: in the clock-low phase both NAND outputs are 1, so q and qb
are not complements then, and a dual-rail tree would fight itself for 200 ns of every cycle.

## 3. The cycle

Clock low: both NAND clock inputs at 0 force n1 = n2 = 1, so every q is 1 and the XOR of 64 ones is 0.
Rising edge: each latch leaves the common state and resolves on its imbalance plus noise. High
phase: the XOR tree settles in under 5 ns. Falling edge: the flop captures x while the units start to
reset; so cks falls no later than the tiles' clocks, and the flop's hold time is shorter than the
path NAND, buffer and six XOR levels (a margin of 100 ps at ff_cold and ff_hot).

## 4. Modes (falran_aon, on VDD)

- Clock entry: clk enters only through NOR2(clk, asleep), asleep = NOT(en OR run OR run_d), so no
  always-on node moves in power-down.
- en and rail_ok each pass two VDD flops clocked on the falling clk edge. rail_good is set by the
  synchronised rail_ok and cleared only by power-down, so a droop at an edge never chops the clock.
- run is an ICG latch, transparent while clk is low, of (en synchronised AND rail_good), taken on
  the second low phase after rail_good; gclk = clk AND run carries whole pulses only.
- run_d is run registered on the rising clk edge; rdy = run_d and raw = sq AND run_d (the clamp).
  The interface: at a rising clk edge where rdy is high, raw is the bit captured at the falling edge
  before. The sampling flop's power-up state is never sampled: it can appear on raw for the half
  cycle from rdy's rise to the first capture.
- hdr_on = en OR run OR run_d: the rail falls only after the last bit has been handed over. dis_on
  turns on only once the header's gate has been sensed off (break before make).
- Timer: en held low longer than T_pd (three clock periods at the fastest corner, at most 10 us at
  the slowest) clears the synchronisers, run and run_d, so the macro powers down with the clock
  stopped at either level and after VDD ramps with unknown latch states; a running clock always
  ends first. The timer draws no static current. Its charging PMOS has its gate at VSS and its
  source on NOT en, so en's edges find no channel charge to push into the timer node (D19's
  waveforms: 0.52 V above VDD at ff_cold when the gate was en). The trip is caught by a latch of
  two small nodes, set by the timer and reset by en: clr and clrb switch within a nanosecond and
  never sit at mid-rail together (D19).
- Wake: en rises at any phase; the header turns on at once; the detector flags (it trips well below
  95% of VDD: it means "rail started"); two flops and two low phases later the first whole gclk pulse
  comes, on a rail at 95% or more. A re-enable soon after a power-down starts from a partly
  discharged rail: both rail_ok flops and rail_good are cleared whenever asleep is high.
- Power-up (falran_por, D27, D40): from VDD = 0, por follows VDD from about 0.35 V on and sets the
  timer's latch, so en_s1, en_s2, rok_s1, rok_s2, rail_good, run and run_d stay cleared while the
  clock runs; it falls once VDD passes the release threshold, set by an sg13_hv NMOS (about 0.75 to
  0.8 V at ss_cold, 0.5 V at ff_hot: above the VDD where the lv gates switch fully, below the
  supply's 1.08 V). With en low the latch holds and the macro stays powered down; with en high en
  releases it and a whole wake-up follows (rail_ok synchronised, the first gclk on a rail at 95% of
  VDD or more). Once released, falran_por has no static path (a few nA of leakage at ff_hot); it
  rises again only on a deep brown-out (below about 0.2 to 0.3 V). The pwrup bench ramps VDD over
  100 us and 1 ms.

## 5. Budgets (tt unless named)

| Block | Active power | Power-down current (ff_hot) | Other |
|---|---|---|---|
| 8 tiles (64 units) | 13 uW | 0 (rail discharged) | tau at most 65 ps at ss_cold before layout; the 80 ps limit is on the extracted tile |
| falran_nwbias | 1.0 uW | 0 | vnw settled by the first gclk edge; the n-well's current at ff_hot printed |
| falran_clktree | 4 uW | 0 | unit-to-unit skew under 50 ps |
| falran_xortree | 4 uW | 0 | settles in under 5 ns at ss_cold |
| falran_sff | 0.5 uW | 0 | hold margin at least 100 ps |
| falran_power | 0.2 uW | header at most 30 nA | VDDS at least 0.95 vdd at all times from ready; decoupling for a droop of at most 4% at ss_cold; header at least 250 uA at ss_cold |
| falran_aon | 0.3 uW | at most 30 nA, clock running or stopped | |
| falran_por | 0 | at most 10 nA | release at most 1.0 V at ss_cold on both mismatch seeds, for ramps of 1 us to 1 ms |
| margin | 2.0 uW | 30 nA | |
| total | 25 uW | 100 nA | 10 pJ per raw bit |

The blocks' shares of the 25 uW may move between them; the total does not. The power bench prints
each block's share in one run (the datasheet's table): the clock tree charges the tiles' clock
inputs (the 2 x 0.5 um footers of section 6), and, since it was made twice as wide to sharpen
that edge (Design failures, "R grew when the tile was extracted"), its share is about 9.2 uW at tt
against the tiles' own 9.4 to 9.6 uW: together 18.6 to 18.8 uW, 1.7 uW over the 17 uW of the two
budget lines, taken from the 2.0 uW margin; the total stays under 25 uW.

## 6. Entropy budget

With unit offsets drawn from N(0, R) in noise sigmas, the model gives these yields at 0.5 bit (and
median min-entropy): R = 10: 99.8% (0.999); 15: 96.7% (0.98); 20: 91% (0.94); 30: 76% (0.82). A
systematic position offset of one R sigma costs about 12 points at R = 20. Targets at the worst
corner: R at most 15 (a stretch row); a systematic offset per position at most 0.3 R.

For the matched pair, offset and noise both scale as one over the root of device area, so R is set
by how much of each cross-coupled node's capacitance is gate of the matched devices: buffers, wires
and junctions stay small against it, and every device carries its junction areas (ad, as, pd, ps),
which the kit defaults to zero. Every device's weight times its sigma(Vt) counts. The clock
footers decide which node starts to fall on the clock's edge, so they carry most of their threshold
mismatch into the balance point: they get the area their weight asks for (or a faster local clock
edge lowers the weight). The first buffer stage, whose weight comes from its Miller charge, stays
small.

## 7. Regeneration

tau is C / gm at the trip point with ck high. At ss, 1.08 V, -40 C that point sits near threshold
(Vtn + |Vtp| is about 1.00 V), so sizing alone gave over 100 ps. Forward-biasing the units' PMOS
n-well by 0.40 to 0.50 V lowers |Vtp| and raises the current at the trip point; falran_nwbias makes
that bias on VDDS and draws nothing in power-down. The rail droops at each clock edge while vnw, a
weakly driven well, does not follow: the droop takes bias away, so tau is judged with vnw from
falran_nwbias and also with VDDS at its measured droop. The forward-biased p+ sources on vdds in
the vnw well are also the emitters of the vertical PNP (p+ / n-well / p-substrate), so part of their
forward current goes to the substrate (at ff_hot about two thirds; the bench's pnp parameter adds the
kit's PNP at the well, and with it the well's junction to the substrate, which the extracted tile
omits: Design failures, "The vertical PNP at the tiles' well").

The bias is a threshold drop at a small current that comes from a self-biased loop, not from VDDS, so
it holds over the whole 1.08 to 1.32 V supply (D28). The loop also rests at zero current, so it has a
start-up that acts on every VDDS rise, also a re-enable onto a partly discharged rail, and draws
nothing after it (D41).

## 8. Benches

Benches are plain ngspice decks, or Python command benches where a search or a model is needed; each
is listed with its rows in signoff/falran.toml (the macro) or signoff/falran_tile.toml (the drawn
tile). Each simulates the real cells of the macro; a bench that checks a case prints the figure that
shows the case happened.

| Bench | Netlist | Prints (the rows' figures among them) |
|---|---|---|
| regen | extracted tile, a falran_clktree leaf, falran_nwbias; nominal | tau_ps, the worst of eight positions and both signs; each position's balance point |
| cycles | falran_core, mismatch | unsettled, xor_errors, bits before and after a power-down, the rail's lowest point to each hand-over |
| power | falran_core, mismatch | active_uw, each block's share, droop_pct |
| sleep | falran_core, nominal | idd_na, aon_na, por_na, T_pd, the timer node's excursion above VDD (t_over_mv) |
| wake | falran_core, nominal | ready_ns, VDDS at the first gclk edge, the detector's trip, droop, the n-well bias, the re-enable case, por_max_v (no clear through the inrush), t_over_mv |
| pwrup | falran_por, falran_aon, falran_power, a lumped VDDS load; nominal and mismatch | release_v, the clear held and the flops cleared at the release, rdy_early, VDDS / VDD at the first gclk edge (en high); rdy, hdr_on and gclk at the end (en low) |
| entropy | falran_core, mismatch and nominal, tiles extracted | every unit's offset, the noise, R, yield_pct, median_hmin, match_pct |
| health | rtl, cocotb on Icarus | misses, cases |
| flow | rtl, ORFS on ihp-sg13g2 | slack, DRC, antennas, area |

- cycles: 12 or more cycles at 2.5 MHz: active, en falls at a phase not aligned to the clock,
  power-down, en rises, active again with four or more bits after the wake-up. A unit is settled
  when its q is within 10% of a rail 1 ns before each capturing edge; the XOR is compared with sq at
  each capture and with raw at each rising edge where rdy is high.
- Bisection (entropy, regen): one netlist and one seed for all steps; .option seed keeps every
  mismatch draw across alterparam and reset, and each step prints a draw fingerprint. All units of a
  netlist are bisected together, one short transient a step; the step count is set by resolution:
  offsets to sigma_noise / 10 (what the model and the three-sigma agreement need), regen's balance
  points to sigma_noise / 100 (what its 10 uV injections need). The imbalance is a differential
  stimulus at the cross-coupled nodes.
- Noise: .noise of the balanced half-circuit at its trip point, the loop opened, the other half as
  load; the input-referred density at the cross-coupled node integrated from half the clock rate to
  1/(4 tau), doubled for the pair. It is an estimate for a clocked circuit. A transient S-curve at
  tt with seeded noise sources checks it.
- Systematic and random parts: both from falran_core with its tiles extracted and the real clock
  tree. The nominal run (the kit's mismatch coefficients set to zero by a later .param) gives each
  unit's systematic offset, and per position the mean over the eight tiles. A unit's random part is
  its mismatch offset less its nominal offset.
- Sign-off time: both sign-off runs within 60 minutes on 8 cores; `make signoff` prints each bench's
  runs, core-minutes and wall time (tools/shares.py).

## 9. Model

p_i = Phi((r_i + s_pos(i)) / sigma_n); eps_i = p_i - 1/2; eps = 2^63 * prod(eps_i);
H_min = -log2(1/2 + |eps|). 10,000 seeded macros: r_i from N(0, sigma_r) fitted to the random parts
of the 64-unit set at that corner, plus each position's systematic offset. Yield is the share with
H_min at or above 0.5 bit; it is also reported with sigma_r at the top of its 90% confidence
interval from 64 samples, and without the position offsets. Agreement: a unit with
|r_i + s_i| > 3 sigma_n is predicted to settle to its sign's value, and is compared with its q over
four active cycles of the same mismatch instance. The code is model/falran_model.py.

## 10. Health logic

falran_health (rtl/falran_health.sv): clk, rst_n, raw, rdy in; bit, valid, alarm, ready out. raw and
rdy are sampled together on the rising clk edge with no synchroniser; valid is the sampled rdy. The
repetition count test has cutoff 41 (1 + 20 / 0.5); the adaptive proportion test a window of 1024
and cutoff 793 = 1 + critbinom(1024, 2^-0.5, 1 - 2^-20), counting the window's first bit
(tools/apt_cutoff.py prints it). A window passes when neither test alarmed in it; ready rises after
the first passing window after a wake-up; any alarm clears ready and holds it low, with alarm,
until the next power-down or reset. The two tests are submodules, falran_rct (rtl/falran_rct.sv)
and falran_apt (rtl/falran_apt.sv), each giving a hit for the valid bit that reaches its cutoff
(and the APT the window's last bit); falran_health sets their cutoffs and holds alarm and ready.
Its ORFS flow on ihp-sg13g2 runs at a 400 ns clock (flow/); the
area is reported, not bound.

## 11. Layout

layout/tile.py (klayout.db) draws the eight-unit tile: each unit mirror-symmetric about its
cross-coupled axis; equal wires from ck to each NAND input, between the cross-coupled nodes and to
each buffer; shorted dummies at the row's ends and on the q side, so q and qb see the same
neighbours; the units' PMOS in one n-well at vnw with its own taps; ports labelled on metal. The
kit's KLayout DRC deck, and LVS and capacitance extraction, are run by signoff on the tile's own
configuration. Once drawn, the tile lost its wire-load capacitors and every macro bench runs it as
extracted. layout/nwbias.py draws the n-well generator: the reference NMOS fingers as islands at
one pitch, mirrored about the diode xmn1; the chain's xpr among the six pull-up copies (xpu x 3,
xpr, xpu x 3) and xpg among the six followers (xpd x 3, xpg, xpd x 3), each n-well on the net of
its devices' bulk (vdds, vbn, vr, vnw, vss); the resistor as 17 straight segments of the kit's
rhigh cell in series, so that the model and LVS see the same length. layout/clktree.py draws the
clock tree: one row, the nine branches drawn by one function at one pitch, and b's wire from a
star point to each branch's c input of one length (23.3 um of Metal2 and Metal3, the nearer
branches padded with depth); the outputs ck0 .. ck7, cks on Metal2 at the top edge, in that order
from the left. Both configurations list the three drawn cells with their layouts, so every bench
runs them as extracted. layout/diffusion.py counts each net's drawn diffusion, which `make test`
compares with the schematic and the extraction (the tile, and the ports of the generator and the
tree).
