# Falran design review: findings, their tests and today's results

The findings D1 to D15 are those of the design review of the plan ("Falran design review of the
plan"); the three cases below them come from a second review of the plan, by reading. Each names
the test or run that shows it in this project, and its result today. A result names the run that
made it; "signoff run" means `make signoff` (`signoff run signoff/falran.toml`), whose rows are in
signoff/falran.toml. Rows not met, and parts not built yet, are on signoff/pending.

| ID | Finding | Test or run | Result today |
|---|---|---|---|
| D1 | Power-down lands on the sampling edge | rows d1_en_phases and d1_en_phases_rail: the cycles deck with en falling at eight phases of the clock (four within 1 ns of an edge), nominal, tt; row d1_glitch: a 20 ns en glitch across a capturing edge | see the results table in the README (signoff run, tt) |
| D2 | Health logic delays rdy but not raw | falran_health samples raw and rdy together on the rising clk edge, no synchroniser, valid = sampled rdy; cocotb case interface_replay_no_clamped_bit_counted replays the macro's interface (raw clamped to 0 while rdy is low, a power-down in the middle, 40 equal bits on either side so that one counted clamped zero would make a 41st), in health.misses | passes: 2,624 valid bits equal the 2,624 real bits, no alarm (`signoff sim signoff/falran.toml health --corner tt`; CI run: README table). A copy with a two-flop synchroniser on rdy alarms in it (hand run of the bench on a changed copy, not a product switch) |
| D3 | No power-down with the clock stopped, or after VDD ramps | rows d3_clock_stopped and d3_clock_stopped_rdy (sleep deck, clock held high and low before en falls, ff_hot); rows d3_vdd_ramp and d3_vdd_ramp_rdy (vddramp deck, latches forced set and cleared, ff_hot) | see the README table |
| D4 | The detector cannot mean 95%, and is read every low phase | wake deck prints trip_v and vdds_first_edge; row d4_first_edge over four en phases at ss_cold | see the README table |
| D5 | The worst corner of three rows was not locked | ff_cold is a locked corner; row d5_hold_margin (sffhold at ff_cold and ff_hot); the sf and fs corners run once by hand on regen, cycles and wake, and sffhold at the fast end | d5 rows: README table. sf and fs, run once by `signoff sim signoff/falran_skew.toml BENCH --corner ...` (sf and fs at 1.08 V, -40 C, wcs and at 1.32 V, -40 C, bcs; wake ran before the flop's stand-in capacitor of the nominal decks, see Design failures): regen tau 56.6 ps (sf_slow), 59.1 ps (fs_slow); cycles, 2 seeds at each of the four: 0 unsettled, 0 XOR errors, 4 bits before and 4 or 5 after; wake ready 45.4, 57.0, 33.5, 38.5 ns (sf_slow, fs_slow, sf_fast, fs_fast), VDDS at the first gclk edge 1.000 vdd at all four en phases, droop at most 4.92% (sf_fast); sffhold 1,056 ps (sf_fast), 999 ps (fs_fast). None is worse than the locked corners, so none joins the lock |
| D6 | Always-on clock input eats the power-down budget | sleep deck prints aon_na (falran_aon through a 0 V tap in falran_core); rows d6_aon_current (<= 30 nA) and d6_clock_running_vs_stopped (<= 1 nA), ff_hot | see the README table |
| D7 | rdy shows the flop's power-up state | row d7_flop_init: the cycles deck with the sampling flop's power-up state forced both ways at each wake; every cycles run also counts a rising edge with rdy high and no capture before it as an error | see the README table |
| D8 | Clock-edge charge droops the rail | wake prints droop_pct and ready_ns with VDDS >= 0.95 vdd from ready on; row active_droop (power deck, two seeds, tt); 90 pF of decoupling | see the README table |
| D9 | Cost of a systematic position offset understated | the entropy bench prints yield_pct (with the position offsets of the extracted tiles) and yield_no_position_pct (without) at every corner on both seeds; row position_offsets_over_r (largest position offset over the measured R <= 0.3) | README table (CI run): the position offsets are 0.2 to 0.3 noise sigma, so the two yields differ by a few tenths of a point |
| D10 | tau measured against the injection, not the balance point | regen bisects each position's balance point, injects b +- d (five d from 10 uV to 1 mV, both signs) and prints both slopes; row d10_planted_asymmetry: regen on a copy with 2 mV planted in position 3 | see the README table |
| D11 | Mismatch redrawn at every bisection step (refuted) | entropy prints a draw fingerprint (the sum of the kit's threshold shifts of NAND A's 128 matched devices, the tiles extracted) at every step of both bisections and in the agreement run, and fails if it changes (nominal: must be 0); regen prints its own | every entropy run of the CI run kept one fingerprint per seed |
| D12 | Noise taken as open-loop output noise | entropy integrates the input-referred density at the cross-coupled node from 1.25 MHz to 1/(4 tau), variance doubled for the pair; at tt it also runs the transient S-curve (scurve.py: 500 noisy decisions at 5 imbalances on five units), row d12_scurve (probit sigma within 30% of the .noise figure), and prints the yield with the S-curve's sigma in place of the .noise figure | see the README table |
| D13 | Systematic and random parts from different circuits | the entropy bench bisects the mismatch core and the nominal core (the kit's mismatch coefficients set to zero after the header; fingerprint 0) in one run, both falran_core with the extracted tiles and the real clock tree; random part = mismatch less nominal offset of the same unit; the nominal core through the same split prints nominal_random_max_mv, which must be 0; tests/test_entropy_split.py | nominal_random_max_mv = 0 in every entropy run (CI run); the pytest passes |
| D14 | A 0.85-biased window alarms only when its first bit is the majority | cocotb cases apt_085_window_majority_first_alarms (a window starting on its majority value) and apt_085_stream_alarms_within_3_windows (a long 0.85 stream starting on its minority value) in health.misses; the APT counts the window's first bit (cutoff 793 from tools/apt_cutoff.py) | both pass: the window alarms at its bit 946 (856 ones); the stream's first window passes and it alarms at bit 1,980, inside three windows (`signoff sim signoff/falran.toml health --corner tt`; CI run: README table) |
| D15 | CI time of the sign-off | `make signoff` prints its wall time; the budget is 45 minutes on 8 cores | see the README |

## Second review of the plan (by reading)

| Case | Finding | Test or run | Result today |
|---|---|---|---|
| 1 | Re-enabling soon after power-down starts the latches on an old rail_ok | falran_aon clears both rail_ok flops and rail_good whenever asleep is high; the wake deck re-enables 0.5 us after the header opens; row reenable_first_edge (VDDS at the first gclk edge after it >= 0.95 vdd, ss_cold) and row wake_runts | see the README table |
| 2 | The cycles bench ended before any bit after the wake-up | the cycles run lasts until four bits are handed over after the wake-up; rows bits_before and bits_after (>= 4, every corner, two seeds); with fewer, unsettled and xor_errors are printed as nan | see the README table |
| 3 | ready can rise, and stay high, while the alarm is set | rtl/falran_health.sv: a passing window has no alarm from either test; ready rises after the first passing window after wake-up; any alarm clears ready and holds it low, with alarm, until the next power-down (an edge that samples rdy low) or reset. Every cocotb case checks ready, and that ready is low whenever alarm is high, edge by edge against a reference of the tests | all 13 cases pass (health.misses = 0): e.g. rct_41_across_window_end_alarms, ready rises at the window's end and the alarm clears it 17 bits later; after a power-down ready rises again 1,024 bits into the next wake |

## Review of the first landing (D16 to D21) and one reader on the revised plan (D22 to D26)

The findings of "Falran design review of the plan", sections "Review of the first landing" and "One reader on
the revised plan". Figures name their run; "CI run" means `.ci/run` on a clean clone (`make signoff`, both
configurations), whose figures are in the README's results table.

| ID | Finding | Test or run | Result today |
|---|---|---|---|
| D16 | tau at ss_cold out of reach by sizing | falran_nwbias forward-biases the units' PMOS n-well; regen on the extracted tile at every corner (signoff/falran_tile.toml, locked row tau); the bias at every corner (nwbias bench rows); the n-well's current at ff_hot (nwbias.well_na); vnw at the first gclk edge (wake, row vnw_first_edge); active power at tt | see the README table (CI run). Hand runs: `signoff sim signoff/falran_tile.toml regen --corner ss_cold`, extracted tile, first-cut generator: tau 67.1 ps (was 113.6 ps on the schematic without bias); tt 37.3 ps |
| D17 | The clocked NAND latch carries its clock devices' mismatch | weight table, one 10 mV shift a device, before and after (Design failures, "Unit resized for tau and R"); R at every corner on both seeds (the imbalance bench, now the entropy bench; row imbalance_ratio at four corners) | footer weight 1.38 (first cut, tt) and 2.25 (chosen, tt) at a sigma(Vt) of 10.8 and 3.9 mV: its term falls from 14.9 to 8.8 mV; `signoff sim signoff/falran.toml imbalance --corner tt` (schematic tiles, then): R = 11.8 and 14.3 (was 21.5 and 26.8); on the extracted tiles, every corner: README table (CI run, entropy; 12.9 and 17.0 at tt) |
| D18 | The worst corner of the entropy budget is unmeasured | entropy at tt, ss_cold, ff_cold and ff_hot on two seeds: sigma_offset (random parts), sigma_noise, R, every unit's offset, and the yield from them | README table (CI run) |
| D19 | Power-down with the clock stopped is simulated at one corner only | the sleep deck with the clock stopped high and low at all four corners: d3_clock_stopped (idd_na, ff_hot) and d3_clock_stopped_rdy (rdy, every corner) | fast clear landed, rows at all four corners: see the section "Power-up and the bias over the supply" |
| D20 | CI time grows past the plan | `make signoff` prints the wall time of both configurations, run side by side, and each bench's share (tools/shares.py) | CI run: 96.7 minutes for both (5,799 s, 892 core-minutes, of them 78 for the six planted faults), within CI's two hours, over the 60 minutes (signoff/pending, D20; 82.7 minutes before the drawn generator and tree and the faults) |
| D21 | Benches that do not read as decks | sffhold.sp and xorsettle.sp are short plain decks with a .control loop; their generators are gone (tools/ keeps gen_xortree.py, which writes the 63-cell tree, and gen_nominal_asym.py) | done; hand runs `signoff sim ... sffhold --corner ff_cold`: hold margin 837 ps (836 before), ff_hot 921 (924); xorsettle ss_cold 2.279 ns (2.279) |
| D22 | tau judged on a tile that does not run as in the macro | regen powers vnw from falran_nwbias on the tile's VDDS (both configurations); regen_droop runs the extracted tile with VDDS 3.1% low, the droop the power bench measures (row tau_at_droop <= 80 ps, ss_cold); at 4% (the D25 budget) a hand run gave 81.9 ps; regen prints each position's balance point in mV and noise sigmas, row position_offsets <= 4.5 sigma on the extracted tile at every corner | hand runs, extracted tile: largest position offset 0.057 sigma (tt), 0.019 sigma (ss_cold); tau at the droop: README table (CI run) |
| D23 | The bias window, the tau budget and the power budget may not meet | one table of matched width, footer area and bias with tau at ss_cold and power at tt, before the tile was drawn (Design failures, "Unit resized for tau and R") | chosen: matched 2 x 0.18 um, footers 2 x 0.5 um: tau 65.7 ps at 0.40 V and 63.0 ps at 0.45 V (hand-run estimate), 64.7 ps on the schematic tile in regen at 0.45 V; power at tt: README table |
| D24 | D17's larger first buffer makes R and tau worse | the weight table with the first buffer at 1x, at 4x and skewed | the first buffer weighs 0.001 (1x), 0.022 (4x), 0.003 (skewed) against the matched NMOS's 0.57: it stays at 1x; the 0.13 reported in the first landing came from a bench node (Design failures) |
| D25 | Decoupling sized for the first cut's charge per edge | wake at ss_cold (droop_pct from the first gclk edge, ready_ns) and sleep at ff_hot on the revised cells | the wake bench's droop was measured from the rail's own 95% crossing, so it could not exceed 5% (4.45 to 4.96% read the ramp, not an edge); from the first gclk edge a hand run at ss_cold gave 2.05% with 130 pF; 90 pF is kept: README table (CI run) |
| D26 | The CI budget does not close | entropy's offsets to sigma_noise / 10 (12 steps of the mismatch core from +-100 mV, 7 of the nominal core from +-3.2 mV, the two bisections side by side, one 4 ns transient a step), regen's balance points to sigma_noise / 100 (13 steps); printed as bisection_steps | one entropy run at ss_cold, both seeds side by side: 17.5 min (`signoff sim signoff/falran.toml entropy --corner ss_cold`, beside other runs); wall time of both sign-off runs: README (CI run) |

## Review of the whole macro (D30 to D39, D42)

The findings of "Falran design review of the plan", section "Review of the whole macro", that the
benches, the entropy noise, the extraction's diffusion and the sign-off's time answer. D35 and D44
are not built yet (signoff/pending); D19, D27 to D29, D31, D40, D41 and D43 are in the next section. "CI run" means `.ci/run` on a clean
clone of commit 4835c4f, whose figures are in the README's results table (it passed: both
configurations end in SIGNOFF OPEN).

| ID | Finding | Test or run | Result today |
|---|---|---|---|
| D30 | The re-enable lands 0.1 us after the header opens, not 0.5 us | wake.sp re-enables through a deck-side timer that starts when hdr_on falls after en's fall, and prints the time from hdr_on's fall to the re-enable (reenable_after_hdr_off_ns), VDDS at the re-enable (vdds_at_reenable) and whether rail_ok fell before en rose (reenable_rail_ok_fell; row reenable_case, at least 1); row reenable_first_edge | CI run, wake at ss_cold, four en phases: 500.0 ns after hdr_on fell, VDDS at 1e-4 vdd, rail_ok fell (1), VDDS at 0.99998 vdd at the first gclk edge after it, no runts |
| D32 | The entropy noise comes from a different circuit than the offsets | halfnoise.measure_tile opens the loop of each of the extracted tile's eight positions (NAND A's matched gates on a source, the other half, the other units and the drawn wires in place, each q loaded by one XOR input and the core's 4 fF), tau from the closed extracted tile; entropy prints tau_est_ps, sigma_noise_mv and the position used (noise_position: the least noise, the side that makes R largest) | `signoff sim signoff/falran.toml entropy --corner ss_cold`: tau_est 64.9 ps (regen on the extracted tile: 67.0 ps) against 56.5 ps from the schematic unit; sigma_noise 0.664 mV against 0.738 mV; the eight positions agree to five digits. R rises with it (D39); CI run: tau_est 65.7 ps, sigma_noise 0.664 mV at ss_cold, and the stretch median met at every corner (0.957 at the least) |
| D33 | The rail window of the en-phase rows ends before the last hand-over | cycles.sp: vdds_min_pct is the lowest VDDS from each capture to the rising clk edge that hands its bit over (rail_windows counts the windows; none gives nan); row d1_en_phases_rail at eight en phases | CI run: 98.55% at all eight phases (tt), 0 XOR errors; 98.45 to 98.67% on the two seeds at every corner, 10 windows a run (ss_cold seed 2: the mended deck's rerun, README) |
| D34 | "Stays within 5%" is read as a last crossing | wake.sp prints vdds_min_ready_pct, the lowest VDDS from ready to en's fall; ready_ns is nan when it is below 95% | CI run, wake at ss_cold: 95.11 to 95.23% at the four en phases, ready 68.65 ns |
| D36 | The sign-off takes 84 minutes | the entropy bisection drops only the XOR tree and the flop (D42); rows at a deck's own setting no longer run that deck twice (wake's en at 130 ns, nwbias's wl = 1); `make signoff` prints each bench's runs, core-minutes and wall time (tools/shares.py) and an estimate of the next steps | entropy at ss_cold: 622 and 717 s a seed against 896 and 935 s (`signoff sim ... entropy --corner ss_cold`, beside other runs); with the power-up and the bias rows the CI run of eca0772 took 107.7 minutes with its entropy bench failing at its start; after the cuts in Design failures ("The sign-off over CI's two hours"), CI run: 82.7 minutes, 763 core-minutes (signoff/pending, D20) |
| D37 | Files cite scripts that are not in the project, and a bench simulates stand-ins | sffhold.sp (199 lines) runs falran_clktree, the extracted falran_tile, falran_nwbias, falran_xortree, falran_xor and falran_sff, with no stand-in subcircuit (its unit decisions are set by currents into the real units' cross-coupled nodes; tiles 1 to 6 are held with their clock low, as the deck says); Design failures cites the benches and their `signoff sim` commands, and falran_nwbias.spice names no script | CI run, sffhold: hold margin 966 ps (ff_cold), 1,061 ps (ff_hot), with the clock tree twice as wide; read at this review: no file names a script outside the project |
| D38 | The extraction lumps a supply net's diffusion onto one shorted dummy | layout/diffusion.py counts each net's drawn diffusion with klayout.db; tests/test_diffusion.py (in `make test`) checks it against the schematic and against the extraction | drawn p+ on vdds 30.46 um2, equal to the schematic units and the 20 dummies; the extraction gives 151.6 um2 (one dummy 126.8 um2): a listed miss, signoff/pending extracted_dummy_junction (tool). At ff_hot the well takes 1,062 nA on the extracted tiles against 784 nA on the schematic ones (`signoff sim signoff/falran.toml nwbias --corner ff_hot --samples 0`, with and without --schematic) |
| D39 | R grows by up to 60% when the tile is extracted | weight table on the extracted tile at ss_cold, the clock edge at the units on the schematic and the extracted tile, and the random parts unit by unit on one seed (Design failures, "R grew when the tile was extracted") | cause: about three quarters the extracted tile's other draws (Magic's device order), the rest the footers' weight from the tile's ck spine (1.94 against 1.70 on the schematic, `signoff sim signoff/falran.toml weights --corner ss_cold`); the clock tree twice as wide: footer 1.52, R at ss_cold 21.1 and 15.5 (CI run of ea29622; 24.8 and 17.7 on the first-cut tree with the same noise; 18.8 and 17.0 in the CI run, with falran_por and the reworked n-well generator), power 21.8 and 22.1 uW at tt; R <= 15 stays open (signoff/pending) |
| D42 | D36's smaller entropy netlist changes the draws and the edge | entropy.bisection_core drops only what follows the tiles (the XOR tree, the flop and the supply taps that fed only them), with one XOR input and the core's 4 fF on each q, the flop's clock input on cks (4 fF) and sq held low in their place; falran_aon, falran_power, falran_nwbias and the clock tree stay; tests/test_bench_netlists.py | same seed, ss_cold: draw fingerprint 68,264.386570 uV, equal to the whole core's to 13 digits (hand run of the landed deck's first step); R on the old noise 22.267 and 15.951 against 22.272 and 15.952 on the whole core (five and one units moved, by one bisection step each) |

## Power-up and the bias over the supply (D19, D27 to D29, D31, D40, D41, D43)

The findings of "Falran design review of the plan", sections "Review of the whole macro" and "One
reader on the revision", that the power-on clear, the VDD ramps and the n-well generator answer.

| ID | Finding | Test or run | Result today |
|---|---|---|---|
| D27 | No power-on clear with en high | falran_por (por vdd vss) holds falran_aon's timer latch set while VDD rises, which clears en_s1, en_s2, rok_s1, rok_s2, rail_good, run and run_d; vddramp ramps the whole core from VDD = 0 in 1 us with the clock running, en high and low (rows d27_ramp_rdy_early, d27_ramp_first_gclk, d27_ramp_woke, d27_ramp_header_off at every corner); pwrup ramps falran_por, falran_aon and falran_power over 100 us and 1 ms (rows pwrup_* at every corner) | CI run: no early rdy at any corner, en high or low (vddramp, pwrup); VDDS at the first gclk edge 0.99900 to 0.99997 of VDD (vddramp, 1 us, every corner) and 0.9932 to 0.9954 (pwrup, 100 us); with en low the header stays off and rdy low |
| D31 | The VDD-ramp rows ran no ramp and passed on a failed operating point | vddramp is a PWL ramp of VDD from 0 (no .ic, no forced state); each run prints the figures that show the ramp and the wake-up happened (por_release_v, the first gclk edge, rdy_sampled) | CI run: release 0.707 V (tt), 0.816 V (ss_cold), 0.664 V (ff_cold), 0.569 V (ff_hot) on the ramp; rdy high at 3 rising edges after the first gclk edge at tt, ff_cold and ff_hot and at 2 at ss_cold, where the run ends at 3.4 us (d27_ramp_woke at least 1) |
| D40 | The power-on clear did not fit falran_aon's 30 nA; its threshold was open | falran_por is its own leaf with its own tap (row por_current <= 10 nA at ff_hot); the gates that take por count to falran_aon's 30 nA (d6_aon_current); release at most 1.0 V at ss_cold on both seeds, 100 us and 1 ms (por_release); VDD held at 1.08 V through the wake-up's inrush gives no clear (por_quiet_through_wake, por below vdd/2) | CI run: falran_por 3.04 nA at ff_hot (at most 10), falran_aon 26.9 nA with its por gates (at most 30); release at ss_cold 0.769 and 0.757 V (100 us), 0.765 and 0.753 V (1 ms) against 1.0 V; through the inrush at 1.08 V por stays at 2.5 mV (at most 0.54 V). Hysteresis: the re-arm level (below about 0.2 to 0.3 V) is from hand runs of the cell only, with no row |
| D43 | Slow ramps cannot run on the whole core | the whole core on the 1 us ramp (vddramp); the 100 us and 1 ms ramps on falran_por, falran_aon and falran_power with a lumped VDDS load stated in benches/pwrup.sp | CI run: pwrup at every corner, en high and low (100 us), and at ss_cold on two seeds (100 us and 1 ms): every row met; the lumped VDDS load is stated in the deck |
| D19 | Power-down with the clock stopped, at every corner | the fast clear (a latch of two small nodes) in falran_aon; the sleep deck with the clock held high and low before en falls at all four corners (d3_clock_stopped at ff_hot, d3_clock_stopped_rdy everywhere); timer_overshoot (the timer node above VDD, <= 100 mV) in sleep at every corner and in wake | CI run: every clock-held run ran at all four corners (the latch's nodes at 2 fF and backward Euler in the sleep deck: Design failures, "Runs stopped at falran_aon's latch"): idd_na 44.6 and 45.1 nA at ff_hot (high, low), rdy at most 4.4e-7 VDD everywhere; the timer node at most 0.21 mV below VDD (never above) at every corner, sleep and wake |
| D28 | The bias followed VDDS | falran_nwbias's current from a self-biased loop (I = n Vt ln 4 / R); the nwbias rows at 1.08 and 1.32 V at tt and ss_cold, both seeds, both well loads; the wake rows at ss_cold at 1.32 V (wake_vdd132_*) | CI run, nwbias: settled 0.443 to 0.452 V at ss_cold and 1.08 V, 0.451 to 0.460 V at 1.32 V; smallest from the first edge 0.403 V (3x load, 1.08 V); largest 0.493 V at ss_cold, 0.473 V at the ff corners; at tt and 1.32 V the start-up overshoots to 0.503 and 0.509 V: open (signoff/pending, falran:spec:nwbias_max); wake at ss_cold and 1.32 V: bias 0.431 to 0.483 V (CI run, wake at ss_cold and 1.32 V) |
| D41 | The reference needs a start-up, its rows margin | capacitive start-up on every VDDS rise; nwbias_settle and nwbias_settle_reenable at every corner; vnw_reenable_edge in wake after D30's re-enable; nwbias_power_tt (1.0 uW) | CI run: nwbias_settle met at every corner (699.5 ns at ss_cold, 414.8 to 566 ns elsewhere); after the re-enable 12.3 to 241 ns; in the macro vnw 5.4 to 7.2 mV from its value two edges later at the first gclk edge and 7.9 to 8.0 mV after D30's re-enable (ss_cold, four en phases); falran_nwbias 0.990 uW at tt |
| D29 | The vertical PNP of the forward-biased sources | one nwbias run at ff_hot and one at ss_cold with the kit's pnpMPA at the tiles' well (`signoff sim signoff/falran.toml nwbias --samples 0 --at pnp=1`), sized from the drawn p+ on vdds and the tile's n-well | ff_hot: 941 nA to the substrate, 479 nA into vnw (1,028 nA without), settled bias 0.377 V (0.366 V without); ss_cold: settled bias 0.445 V with and without (tau does not move), but 0.575 V on the ramp (0.467 V without) and vnw 27.5 mV off at the first edge: the well's junction to the substrate, which the extraction omits; open (signoff/pending, D29_well_substrate) |

## Drawn cells and planted faults (D35, D44)

The findings of "Falran design review of the plan", section "One reader on the revision", on what
is drawn, and the faults that each check of the project must catch.

| ID | Finding | Test or run | Result today |
|---|---|---|---|
| D35 | The drawn tile's rows are measured but not signed off | falran_nwbias and falran_clktree drawn (layout/nwbias.py, layout/clktree.py), DRC-clean in the kit's deck and LVS-matched by signoff, listed with their layouts in both configurations: regen in the tile's configuration holds drawn cells only, and every macro bench runs the three drawn blocks as extracted | the tile's configuration ends in SIGNOFF PASS: tau 68.06 ps at ss_cold, position offsets at most 0.054 sigma, tau at the droop 79.76 ps; every macro bench runs the three blocks extracted. What moved in the macro (the CI run against the one of 4835c4f): power 21.1 and 21.4 uW (22.5 and 22.1), hold margin 948 ps at ff_cold (968), R lower at tt, ss_cold and ff_cold on seed 1; the generator's start-up now misses vnw_first_edge (up to 12.2 mV), nwbias_min_edge_ss (0.396 V, seed 2) and nwbias_max at ss_cold and 1.32 V (0.503 V), and the S-curve's ratio on seed 1 (0.687): signoff/pending |
| D44 | Drawing falran_core as one leaf hides the drawn tile, generator and tree | not built yet: falran_source (the VDDS domain) is the next drawn leaf; until then the macro lists the drawn tile, generator and tree as leaves (signoff/pending, D44) | open |

Planted faults. Each is a `[[fault]]` of a configuration: a patch under tests/faults/ whose first
lines say that it is a deliberate test bug, applied by signoff to a copy of the project (the tile's
two rebuilt with `make layout`), which must turn the item named into a failing one. None is a
switch in the product. Results: the faults check of the CI run, both configurations (six of six
caught). Two benches were mended so that a fault gives a figure and not a stopped run (regen's
bracket, pwrup's synchronisation search: Design failures), and the clamp row came with its fault.

| Fault (patch) | What it breaks | Item that must fail | Result today |
|---|---|---|---|
| rct_cutoff_one_high | falran_rct alarms at a run of 42 equal bits, not 41 | spec:health_alarms (macro) | caught: 3 cases missed (at most 0) |
| apt_first_bit_uncounted | falran_apt leaves the window's first bit out of B | spec:health_alarms (macro) | caught: 2 cases missed |
| clamp_removed | falran_aon's clamp NAND no longer sees rdy: raw = sq | spec:d7_clamp (macro; cycles, raw at each rising clk edge with rdy low) | caught: raw high at 7 edges with rdy low (clamp_cases 7; 0 unclamped on the product) |
| por_clear_cut | falran_aon's two por gates tied to vss: no power-on clear | spec:pwrup_cleared_at_release (macro) | caught: the flops at 1.0 vdd at the release (at most 0.1) in 8 of 16 runs, en high |
| nwell_on_vdds | the units' n-well on vdds, drawn and in the schematic: no forward bias | spec:tau_at_droop (tile, ss_cold) | caught: 121.1 ps (at most 80) |
| crosswire_position3 | position 3's n1 with a 100 um Metal3 detour over its half-unit | spec:position_offsets (tile) | caught: 23.6 to 32.4 sigma at the four corners (at most 4.5) |

## Reading of the output pins' timing

| ID | Finding | Test or run | Result today |
|---|---|---|---|
| P1 | raw was timed from the rising clk edge, and the flop's power-up state called never shown | none: the benches check raw at rising clk edges only | datasheet (pin timing, Interface) and design chapter (Modes, run_d) corrected; circuit unchanged |
