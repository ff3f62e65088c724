* wake: from en to a ready rail, clock running (nominal), and a re-enable soon after a power-down
*
* Phase 1: the macro starts powered down (en low, VDDS discharged); en rises at tenr, at a phase
* not aligned to the clock. ready_ns runs from en until rail_ok is high and VDDS stays at or above
* 0.95 vdd at every later point of the phase (which runs on for two or more gated cycles).
* trip_v is VDDS where rail_ok rises (the detector means "rail started", design-review D4);
* vdds_first_edge is VDDS / vdd at the first gclk rising edge; droop_pct is the deepest dip of
* VDDS below vdd from that edge to the power-down, in % of vdd (D8, D25: the clock edges' droop;
* measured from ready it read the rail's own approach to 95%, never above 5% by construction).
* The units' n-well (falran_nwbias, D16, D22): vnw_first_edge_mv is how far vnw stands, 1 ns before
* the first gclk edge, from its settled value 1 ns before the third (800 ns later, the last edge
* before the power-down at the latest en phase); bias_max_v is the largest
* VDDS - vnw over the whole run (ramps, clock edges, power-down and re-enable); bias_min_v the
* smallest from the first gclk edge to the power-down.
* Phase 2 (the second review's case 1): en falls at tenf; once the last bit is handed over the
* header opens and the rail discharges; en rises again tre after run_d has fallen. The first gclk
* rising edge after that must find VDDS at 0.95 vdd or more: vdds_reedge is VDDS / vdd there, and
* runts counts gclk pulses shorter than 150 ns over the whole run.
.include core_cells.inc
* a numerical aid: 1 pA/V from every node to ground (below any device's leakage here). Without it a
* nominal wake run at ss_cold stopped on the VDDS ramp ("timestep too small", 9 ns after en rose);
* with it, or with 0.5 ns steps, the same deck ran through (hand runs of the sign-off's deck); with
* the extracted tiles the run with en at 230 ns stopped 12 ns after en at 2 ns steps (CI run) and
* ran through at 1 ns (hand run of the sign-off's deck: ready 68.4 ns)
.option rshunt=1e12

.param vdd=1.2
.param asymc=3f
* nominal runs: a fixed imbalance on every unit (asymc; see tools/gen_nominal_asym.py)
.include nominal_asym.inc
.param tenr=130n
.param tenf=2670n
.param tre=500n
* en rises again tre after the header opened; the header opens at the rising edge where run_d
* falls, two periods and a half after en falls at this phase (3.0 us here)
.param tre_at={3000.1n + tre}
vsup vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 200n 200p 200p 199.8n 400n)
rclk clks clk 50
ven en 0 pwl(0 0 {tenr} 0 {tenr+0.2n} {vdd} {tenf} {vdd} {tenf+0.2n} 0 {tre_at} 0 {tre_at+0.2n} {vdd})
vtr ptenr 0 {tenr}
vtf ptenf 0 {tenf}
vta ptre 0 {tre_at}
xcore clk en raw rdy vdd 0 falran_core
craw raw 0 5f
crdy rdy 0 5f
.tran 0.5n 5.6u 0 1n

.control
set num_threads=1
save v(vdd) v(ptenr) v(ptenf) v(ptre) v(xcore.vdds) v(xcore.rail_ok) v(xcore.gclk) v(rdy) v(xcore.hdr_on) v(xcore.vnw)
run
let vd = v(vdd)[0]
let vth = 0.5 * vd
let v95 = 0.95 * vd
let ten = v(ptenr)[0]
let toff = v(ptenf)[0]
let tre = v(ptre)[0]
* phase 1
meas tran trok when v(xcore.rail_ok)=$&vth rise=1
meas tran vtrip find v(xcore.vdds) when v(xcore.rail_ok)=$&vth rise=1
meas tran t95 when v(xcore.vdds)=$&v95 rise=last from=$&ten to=$&toff
meas tran tg1 when v(xcore.gclk)=$&vth rise=1
meas tran vfirst find v(xcore.vdds) at=$&tg1
let tready = t95
if trok > t95
  let tready = trok
end
meas tran vafter min v(xcore.vdds) from=$&tg1 to=$&toff
* the n-well bias
meas tran tg3 when v(xcore.gclk)=$&vth rise=3
let tb1 = tg1 - 1e-9
let tb3 = tg3 - 1e-9
meas tran vnw1 find v(xcore.vnw) at=$&tb1
meas tran vnw3 find v(xcore.vnw) at=$&tb3
let bias = v(xcore.vdds) - v(xcore.vnw)
meas tran bmax max bias
meas tran bmin min bias from=$&tb1 to=$&toff
let vnw_first_edge_mv = abs(vnw1 - vnw3) * 1000
let bias_max_v = bmax
let bias_min_v = bmin
let ready_ns = (tready - ten) * 1e9
let trip_v = vtrip
let vdds_first_edge = vfirst / vd
let droop_pct = (vd - vafter) / vd * 100
* phase 2: the first gclk rising edge after the re-enable
meas tran tgre when v(xcore.gclk)=$&vth rise=1 td=$&tre
meas tran vre find v(xcore.vdds) at=$&tgre
meas tran vlow min v(xcore.vdds) from=$&toff to=$&tre
let vdds_reedge = vre / vd
let vdds_at_reenable = vlow / vd
* runts: in each high phase of clk, gclk is low throughout or high throughout (5 ns from the
* edges); in each low phase it stays low. Anything else is a runt.
let runts = 0
let ngclk = 0
let k = 0
while k < 13
  let th0 = 205.1e-9 + 400e-9 * k
  let th1 = th0 + 190e-9
  let tl0 = th1 + 10e-9
  let tl1 = tl0 + 190e-9
  meas tran ghmax max v(xcore.gclk) from=$&th0 to=$&th1
  meas tran ghmin min v(xcore.gclk) from=$&th0 to=$&th1
  meas tran glmax max v(xcore.gclk) from=$&tl0 to=$&tl1
  if ghmin > vth
    let ngclk = ngclk + 1
  else
    if ghmax > 0.1 * vd
      let runts = runts + 1
    end
  end
  if glmax > 0.1 * vd
    let runts = runts + 1
  end
  let k = k + 1
end
echo "ready_ns = $&ready_ns"
echo "trip_v = $&trip_v"
echo "vdds_first_edge = $&vdds_first_edge"
echo "droop_pct = $&droop_pct"
echo "vnw_first_edge_mv = $&vnw_first_edge_mv"
echo "bias_max_v = $&bias_max_v"
echo "bias_min_v = $&bias_min_v"
echo "vdds_reedge = $&vdds_reedge"
echo "vdds_at_reenable = $&vdds_at_reenable"
echo "gclk_pulses = $&ngclk"
echo "runts = $&runts"
.endc
