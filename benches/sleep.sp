* sleep: supply current of the whole macro in power-down (nominal), clock running or stopped
*
* The macro wakes (en rises at 30 ns), runs, and is powered down: en falls at 2270 ns, 70 ns into
* a high phase. The current is the mean over 1 us that starts 5 us after en falls (window A), after
* the timer (T_pd 3.48 us at ss_cold, the slowest corner: tpd_us below) and the rail's discharge
* (about 0.2 us); it is taken from a transient, never from an operating point. The run ends with
* window A (tstop), except with the clock running:
* clkmode 0: the clock keeps running (window A), then stops high 6.2 us after en falls (window B,
*   7 to 8 us after en falls): aon_na is falran_aon's current in A, aon_stop_na in B, and
*   aon_delta_na their difference (design-review D6: at most 1 nA).
* clkmode 1 or -1: the clock stops high or low 100 ns before en falls, so that only the timer can
*   clear the always-on state (design-review D3); window A as above.
* idd_na: all of VDD in window A; aon_na through the core's 0 V tap on falran_aon; pwr_na through
* the tap on falran_power (header leakage, its gates and the detector); rdy_end: rdy / vdd at the
* end of window A (must be 0); tpd_us: the timer's delay T_pd, from en falling to its clear (the
* see "Falran design", Modes: at least 3 clock periods at the fastest corner, at most 10 us at the slowest).
* por_na: falran_por's current through its 0 V tap, window A; t_over_mv: the largest excursion of
* falran_aon's timer node t above VDD over the whole run (en's edges, the clear), in mV (negative:
* t never rose above VDD; design-review D19's waveforms found 520 mV at ff_cold in the first cut).
.include core_cells.inc
* numerical aids: 1 pA/V from every node to ground (below any device's leakage here); steps of at
* most 1 ns (at 2 to 5 ns the runs with the clock held high stopped at the timer's clear; a step
* limit set from clkmode by .param did not take, so all runs take 1 ns); and maxord=1 (backward
* Euler): with the fast clear, second-order steps stopped those runs at the timer's latch at every
* corner (NaN in every node, whatever the step limit, shunt or tolerance:
* Design failures, "Runs stopped at falran_aon's latch"); the figures here are 1 us means and one crossing.
.option rshunt=1e12 maxord=1

.param vdd=1.2
.param asymc=3f
* nominal runs: a fixed imbalance on every unit (asymc; see tools/gen_nominal_asym.py)
.include nominal_asym.inc
.param clkmode=0
.param tenf=2270n
* the clock is held from tclk on: before en falls for clkmode 1 or -1, after window A for 0
.param tclk={clkmode == 0 ? tenf + 6.2u : tenf - 100n}
.param tstop={clkmode == 0 ? tenf + 8.01u : tenf + 6.01u}
.param clkheld={clkmode < 0 ? 0 : vdd}
vsup vdd 0 {vdd}
vclkp clkp 0 pulse(0 {vdd} 200n 200p 200p 199.8n 400n)
* the hold blends in over 1 ns from tclk, a PWL step whose corners are the simulator's breakpoints
* (a switch on time inside the expression had none, and stopped ngspice's time steps)
vstop pstop 0 pwl(0 0 {tclk} 0 {tclk+1n} 1)
bclk clks 0 v = v(clkp) * (1 - v(pstop)) + clkheld * v(pstop)
rclk clks clk 50
ven en 0 pwl(0 0 30n 0 30.2n {vdd} {tenf} {vdd} {tenf+0.2n} 0)
vtf ptenf 0 {tenf}
xcore clk en raw rdy vdd 0 falran_core
craw raw 0 5f
crdy rdy 0 5f
.tran 1n {tstop} 0 1n
vts ptstop 0 {tstop}

.control
set num_threads=1
save v(vdd) v(ptenf) v(ptstop) i(vsup) i(v.xcore.vtap_aon) i(v.xcore.vtap_pwr) i(v.xcore.vtap_por) v(rdy) v(xcore.vdds) v(xcore.xaon.clr) v(xcore.xaon.t)
run
* a run that stopped short of its end (ngspice: "timestep too small") gives no figure: each
* figure is printed as nan and the deck ends here
let tend_run = v(ptstop)[0]
let tlast = time[length(time) - 1]
if tlast < tend_run - 1e-10
  echo "sleep: the run stopped at $&tlast s, before its end"
  echo "aon_delta_na = nan"
  echo "aon_na = nan"
  echo "aon_stop_na = nan"
  echo "idd_na = nan"
  echo "por_na = nan"
  echo "pwr_na = nan"
  echo "rdy_end = nan"
  echo "t_over_mv = nan"
  echo "tpd_us = nan"
  echo "vdds_sleep_mv = nan"
  quit
end
let vd = v(vdd)[0]
let ta0 = v(ptenf)[0] + 5e-6
let ta1 = ta0 + 1e-6
let tb0 = ta0 + 2e-6
let tb1 = tb0 + 1e-6
* window B only with the clock running (clkmode 0); else aon_stop_na and aon_delta_na are nan
let haveb = 1
if tb1 > tend_run + 1e-10
  let haveb = 0
  let tb0 = ta0
  let tb1 = ta1
end
meas tran itot avg i(vsup) from=$&ta0 to=$&ta1
meas tran iaon avg i(v.xcore.vtap_aon) from=$&ta0 to=$&ta1
meas tran ipwr avg i(v.xcore.vtap_pwr) from=$&ta0 to=$&ta1
meas tran ipor avg i(v.xcore.vtap_por) from=$&ta0 to=$&ta1
meas tran tmax max v(xcore.xaon.t)
meas tran iaonb avg i(v.xcore.vtap_aon) from=$&tb0 to=$&tb1
meas tran vddsmax max v(xcore.vdds) from=$&ta0 to=$&ta1
meas tran rdyend find v(rdy) at=$&ta1
let vth = 0.5 * vd
let toff = v(ptenf)[0]
meas tran tclr when v(xcore.xaon.clr)=$&vth rise=1 td=$&toff
let tpd_us = (tclr - toff) * 1e6
let idd_na = - itot * 1e9
let aon_na = iaon * 1e9
let pwr_na = ipwr * 1e9
let por_na = ipor * 1e9
let t_over_mv = (tmax - vd) * 1000
let aon_stop_na = iaonb * 1e9
let aon_delta_na = abs(aon_na - aon_stop_na)
let vdds_mv = vddsmax * 1000
let rdy_end = rdyend / vd
echo "idd_na = $&idd_na"
echo "aon_na = $&aon_na"
echo "pwr_na = $&pwr_na"
echo "por_na = $&por_na"
echo "t_over_mv = $&t_over_mv"
if haveb
  echo "aon_stop_na = $&aon_stop_na"
  echo "aon_delta_na = $&aon_delta_na"
else
  echo "aon_stop_na = nan"
  echo "aon_delta_na = nan"
end
echo "vdds_sleep_mv = $&vdds_mv"
echo "rdy_end = $&rdy_end"
echo "tpd_us = $&tpd_us"
.endc
