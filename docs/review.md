# Falran design review: findings, their tests and today's results

The findings D1 to D15 are those of the design review of the plan ("Falran design review of the
plan"); the three cases below them come from a second review of the plan, by reading. Each names
the test or run that shows it in this project, and its result today. A result names the run that
made it; "signoff run" means `make signoff` (`signoff run signoff/falran.toml`), whose rows are in
signoff/falran.toml. Rows not met, and parts not built yet, are on signoff/pending.

| ID | Finding | Test or run | Result today |
|---|---|---|---|
| D1 | Power-down lands on the sampling edge | rows d1_en_phases and d1_en_phases_rail: the cycles deck with en falling at eight phases of the clock (four within 1 ns of an edge), nominal, tt; row d1_glitch: a 20 ns en glitch across a capturing edge | see the results table in the README (signoff run, tt) |
| D2 | Health logic delays rdy but not raw | cocotb case replaying raw and rdy as the transistor run gives them | not built: the health logic and its cocotb bench come with the model (signoff/pending) |
| D3 | No power-down with the clock stopped, or after VDD ramps | rows d3_clock_stopped and d3_clock_stopped_rdy (sleep deck, clock held high and low before en falls, ff_hot); rows d3_vdd_ramp and d3_vdd_ramp_rdy (vddramp deck, latches forced set and cleared, ff_hot) | see the README table |
| D4 | The detector cannot mean 95%, and is read every low phase | wake deck prints trip_v and vdds_first_edge; row d4_first_edge over four en phases at ss_cold | see the README table |
| D5 | The worst corner of three rows was not locked | ff_cold is a locked corner; row d5_hold_margin (sffhold at ff_cold and ff_hot); the sf and fs corners run once by hand on regen, cycles and wake, and sffhold at the fast end | d5 rows: README table. sf and fs, run once by `signoff sim signoff/falran_skew.toml BENCH --corner ...` (sf and fs at 1.08 V, -40 C, wcs and at 1.32 V, -40 C, bcs; wake ran before the flop's stand-in capacitor of the nominal decks, see Design failures): regen tau 56.6 ps (sf_slow), 59.1 ps (fs_slow); cycles, 2 seeds at each of the four: 0 unsettled, 0 XOR errors, 4 bits before and 4 or 5 after; wake ready 45.4, 57.0, 33.5, 38.5 ns (sf_slow, fs_slow, sf_fast, fs_fast), VDDS at the first gclk edge 1.000 vdd at all four en phases, droop at most 4.92% (sf_fast); sffhold 1,056 ps (sf_fast), 999 ps (fs_fast). None is worse than the locked corners, so none joins the lock |
| D6 | Always-on clock input eats the power-down budget | sleep deck prints aon_na (falran_aon through a 0 V tap in falran_core); rows d6_aon_current (<= 30 nA) and d6_clock_running_vs_stopped (<= 1 nA), ff_hot | see the README table |
| D7 | rdy shows the flop's power-up state | row d7_flop_init: the cycles deck with the sampling flop's power-up state forced both ways at each wake; every cycles run also counts a rising edge with rdy high and no capture before it as an error | see the README table |
| D8 | Clock-edge charge droops the rail | wake prints droop_pct and ready_ns with VDDS >= 0.95 vdd from ready on; row active_droop (power deck, two seeds, tt); 90 pF of decoupling | see the README table |
| D9 | Cost of a systematic position offset understated | entropy bench prints yield with and without the position offsets | not built: the entropy bench is part of the model (signoff/pending) |
| D10 | tau measured against the injection, not the balance point | regen bisects each position's balance point, injects b +- d (five d from 10 uV to 1 mV, both signs) and prints both slopes; row d10_planted_asymmetry: regen on a copy with 2 mV planted in position 3 | see the README table |
| D11 | Mismatch redrawn at every bisection step (refuted) | imbalance prints a draw fingerprint (the sum of the kit's threshold shifts of the 256 matched devices) at every step and fails if it changes; regen prints its own | see the imbalance run in the README |
| D12 | Noise taken as open-loop output noise | imbalance and scurve integrate the input-referred density at the cross-coupled node from 1.25 MHz to 1/(4 tau), variance doubled for the pair; row d12_scurve: 500 noisy decisions at 5 imbalances on five units at tt, probit sigma within 30% of the .noise figure | see the README table |
| D13 | Systematic and random parts from different circuits | the nominal core through the formula gives random parts of zero | not built: part of the entropy bench (signoff/pending); imbalance already bisects falran_core with its real clock tree |
| D14 | A 0.85-biased window alarms only when its first bit is the majority | cocotb cases in health.misses | not built: the health logic (signoff/pending) |
| D15 | CI time of the sign-off | `make signoff` prints its wall time; the budget is 45 minutes on 8 cores | see the README |

## Second review of the plan (by reading)

| Case | Finding | Test or run | Result today |
|---|---|---|---|
| 1 | Re-enabling soon after power-down starts the latches on an old rail_ok | falran_aon clears both rail_ok flops and rail_good whenever asleep is high; the wake deck re-enables 0.5 us after the header opens; row reenable_first_edge (VDDS at the first gclk edge after it >= 0.95 vdd, ss_cold) and row wake_runts | see the README table |
| 2 | The cycles bench ended before any bit after the wake-up | the cycles run lasts until four bits are handed over after the wake-up; rows bits_before and bits_after (>= 4, every corner, two seeds); with fewer, unsettled and xor_errors are printed as nan | see the README table |
| 3 | ready can rise, and stay high, while the alarm is set | the rule is written into the health logic's description in the datasheet: a passing window is one with no alarm from either test, and any alarm clears ready until the next wake-up or reset; the cocotb alarm cases are to check ready | not built: the health logic (signoff/pending) |
