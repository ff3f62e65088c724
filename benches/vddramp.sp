* vddramp: power-down after VDD ramps up with the always-on latches in unknown states (nominal)
*
* Design-review D3: after a VDD ramp the synchronisers, the ICG latch and run_d may hold either
* state, and with en low and the clock stopped only the timer can clear them. The run starts with
* VDD up, en low and clk held low (no edge ever comes), the timer discharged (t = 0, as the ramp
* leaves it at worst), and every always-on flop and the ICG latch forced by .ic: state = 1 gives
* the running state (en_s, rail_ok synchronised, rail_good, run and run_d all 1, VDDS up), state = 0
* the cleared one. Window: 8 to 10 us, after the timer (at most 3.8 us at the slowest corner).
* idd_na: all of VDD in the window; rdy_end: rdy / vdd at the end; vdds_end_mv: VDDS at the end.
.include core_cells.inc
* a numerical aid: 1 pA/V from every node to ground (below any device's leakage here). Without it a
* nominal wake run at ss_cold stopped on the VDDS ramp ("timestep too small", 9 ns after en rose);
* with it, or with 0.5 ns steps, the same deck ran through (hand runs of the sign-off's deck)
.option rshunt=1e12

.param vdd=1.2
.param asymc=3f
* nominal runs: a fixed imbalance on every unit (asymc; see tools/gen_nominal_asym.py)
.include nominal_asym.inc
.param state=1
vsup vdd 0 {vdd}
vclk clks 0 0
rclk clks clk 50
ven en 0 0
xcore clk en raw rdy vdd 0 falran_core
craw raw 0 5f
crdy rdy 0 5f
.ic v(xcore.xaon.t)=0
.ic v(xcore.vdds)={vdd*state}
.ic v(xcore.xaon.run)={vdd*state}
.ic v(xcore.xaon.runb)={vdd*(1-state)}
.ic v(xcore.xaon.xrun.l1)={vdd*state}
.ic v(xcore.xaon.xens1.m1)={vdd*state}
.ic v(xcore.xaon.xens1.mb)={vdd*(1-state)}
.ic v(xcore.xaon.xens1.xm)={vdd*state}
.ic v(xcore.xaon.xens1.xs)={vdd*(1-state)}
.ic v(xcore.xaon.ens1s)={vdd*(1-state)}
.ic v(xcore.xaon.ens1)={vdd*state}
.ic v(xcore.xaon.xens2.m1)={vdd*state}
.ic v(xcore.xaon.xens2.mb)={vdd*(1-state)}
.ic v(xcore.xaon.xens2.xm)={vdd*state}
.ic v(xcore.xaon.xens2.xs)={vdd*(1-state)}
.ic v(xcore.xaon.ens2s)={vdd*(1-state)}
.ic v(xcore.xaon.ens2)={vdd*state}
.ic v(xcore.xaon.xrok1.m1)={vdd*state}
.ic v(xcore.xaon.xrok1.mb)={vdd*(1-state)}
.ic v(xcore.xaon.xrok1.xm)={vdd*state}
.ic v(xcore.xaon.xrok1.xs)={vdd*(1-state)}
.ic v(xcore.xaon.rok1s)={vdd*(1-state)}
.ic v(xcore.xaon.rok1)={vdd*state}
.ic v(xcore.xaon.xrok2.m1)={vdd*state}
.ic v(xcore.xaon.xrok2.mb)={vdd*(1-state)}
.ic v(xcore.xaon.xrok2.xm)={vdd*state}
.ic v(xcore.xaon.xrok2.xs)={vdd*(1-state)}
.ic v(xcore.xaon.rok2s)={vdd*(1-state)}
.ic v(xcore.xaon.rok2)={vdd*state}
.ic v(xcore.xaon.xrg.m1)={vdd*state}
.ic v(xcore.xaon.xrg.mb)={vdd*(1-state)}
.ic v(xcore.xaon.xrg.xm)={vdd*state}
.ic v(xcore.xaon.xrg.xs)={vdd*(1-state)}
.ic v(xcore.xaon.rgs)={vdd*(1-state)}
.ic v(xcore.xaon.rg)={vdd*state}
.ic v(xcore.xaon.xrund.m1)={vdd*state}
.ic v(xcore.xaon.xrund.mb)={vdd*(1-state)}
.ic v(xcore.xaon.xrund.xm)={vdd*state}
.ic v(xcore.xaon.xrund.xs)={vdd*(1-state)}
.ic v(xcore.xaon.run_db)={vdd*(1-state)}
.ic v(rdy)={vdd*state}
* Steps of at most 2 ns: with 20 ns steps ngspice stopped ("timestep too small") at the timer's
* clear with the latches set (ff_hot), as clrb snapped through the Schmitt trigger; 5, 2 and 1 ns ran through.
.tran 2n 10u 0 2n

.control
set num_threads=1
save v(vdd) i(vsup) v(rdy) v(xcore.vdds)
run
let vd = v(vdd)[0]
meas tran itot avg i(vsup) from=8u to=10u
meas tran rdyend find v(rdy) at=10u
meas tran vddsend find v(xcore.vdds) at=10u
let idd_na = - itot * 1e9
let rdy_end = rdyend / vd
let vdds_end_mv = vddsend * 1000
echo "idd_na = $&idd_na"
echo "rdy_end = $&rdy_end"
echo "vdds_end_mv = $&vdds_end_mv"
.endc
