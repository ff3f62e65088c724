* wake: from en to a ready rail, clock running (nominal), and a re-enable soon after a power-down
*
* Phase 1: the macro starts powered down (en low, VDDS discharged); en rises at tenr, at a phase
* not aligned to the clock. ready is the later of rail_ok's rise and VDDS's last rise through
* 0.95 vdd before the power-down; ready_ns runs from en to ready. vdds_min_ready_pct is the lowest
* VDDS from ready to the power-down (en falling at tenf), in % of vdd: "stays within 5%" is that
* minimum, not a last crossing (design-review D34), so ready_ns is void (nan) when it is below 95.
* trip_v is VDDS where rail_ok rises (the detector means "rail started", design-review D4);
* vdds_first_edge is VDDS / vdd at the first gclk rising edge; droop_pct is the deepest dip of
* VDDS below vdd from that edge to the power-down, in % of vdd (D8, D25: the clock edges' droop;
* measured from ready it read the rail's own approach to 95%, never above 5% by construction).
* The units' n-well (falran_nwbias, D16, D22): vnw_first_edge_mv is how far vnw stands, 1 ns before
* the first gclk edge, from its settled value 1 ns before the third (800 ns later, the last edge
* before the power-down at the latest en phase); bias_max_v is the largest
* VDDS - vnw over the whole run (ramps, clock edges, power-down and re-enable); bias_min_v the
* smallest from the first gclk edge to the power-down.
* Phase 2 (the second review's case 1: a re-enable on a discharged rail, through the detector's
* reset; D30): en falls at tenf; once the last bit is handed over hdr_on falls, the header opens
* and the rail discharges. en rises again tre after hdr_on's fall, timed from the run itself by
* the deck's re-enable timer below. reenable_after_hdr_off_ns is the time from hdr_on's fall to
* en's rise (both at vdd/2), vdds_at_reenable is VDDS / vdd at en's rise, and
* reenable_rail_ok_fell is 1 when rail_ok fell below vdd/2 between hdr_on's fall and en's rise
* (0: the detector was never reset, the case did not happen, and its row fails). The first gclk
* rising edge after the re-enable must find VDDS at 0.95 vdd or more: vdds_reedge is VDDS / vdd
* there (nan when no gclk edge came), and runts counts gclk pulses that are not whole clock high
* phases over the whole run.
* vnw_reedge_mv is how far vnw stands, 1 ns before that first gclk edge after the re-enable, from
* its settled value of phase 1 (1 ns before the third gclk edge): the generator restarted on the
* partly discharged rail (design-review D41). inrush_ma is the largest current from VDD within
* 200 ns of en's first rise (the header's inrush into VDDS, design-review D29).
* t_over_mv is the largest excursion of falran_aon's timer node t above VDD over the run, in mV
* (negative: never above; en's edges at wake-up, power-down and re-enable). por_max_v is the largest
* output of falran_por over the run, VDD held at the corner's supply through the wake-up's inrush and
* the re-enable: the power-on clear must not fire (at most vdd/2).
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
* the re-enable comes tre after hdr_on's fall (design-review D30)
.param tre=500n
vsup vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 200n 200p 200p 199.8n 400n)
rclk clks clk 50
* phase 1's en: rises at tenr, falls at tenf
ven1 pen1 0 pwl(0 0 {tenr} 0 {tenr+0.2n} {vdd} {tenf} {vdd} {tenf+0.2n} 0)
* The re-enable timer, a stimulus of the deck (no part of the macro): ptm integrates 1 uA into
* 1 pF (1 V a microsecond) from the moment hdr_on falls below vdd/2 after tenf, and keeps running
* once started (ptm above 1 mV), so en's own rise, which sets hdr_on again, does not stop it. en
* rises as a smooth step over 5 ns (5 mV of ptm, s = 3x^2 - 2x^3), through vdd/2 when ptm reaches
* tre in microseconds. A 0.2 ns linear edge here, with no breakpoint for the integrator, stopped
* the run at ss_cold at its corner ("timestep too small", trouble at a unit node; the sign-off's
* deck, `signoff sim signoff/falran.toml wake --corner ss_cold`, and a 0.7 us hand run of it from
* power-down); the smooth edge ran through.
btm 0 ptm i = 1u * u(time - {tenf}) * max(u({0.5*vdd} - v(xcore.hdr_on)), u(v(ptm) - 1m))
ctm ptm 0 1p
bx px 0 v = min(max((v(ptm) - {tre*1e6} + 2.5m) / 5m, 0), 1)
ben en 0 v = max(v(pen1), {vdd} * v(px) * v(px) * (3 - 2 * v(px)))
vtr ptenr 0 {tenr}
vtf ptenf 0 {tenf}
xcore clk en raw rdy vdd 0 falran_core
craw raw 0 5f
crdy rdy 0 5f
* 6 us: the re-enable lands near 3.9 us and its first gclk edge some 1.2 to 1.6 us later
.tran 0.5n 6u 0 1n

.control
set num_threads=1
save i(vsup) v(vdd) v(ptenr) v(ptenf) v(en) v(xcore.vdds) v(xcore.rail_ok) v(xcore.gclk) v(rdy) v(xcore.hdr_on) v(xcore.vnw) v(xcore.xaon.t) v(xcore.por)
run
* a run that stopped short of its end (ngspice: "timestep too small") gives no figure: each
* figure is printed as nan and the deck ends here
let tend_run = 6e-6
let tlast = time[length(time) - 1]
if tlast < tend_run - 1e-10
  echo "wake: the run stopped at $&tlast s, before its end"
  echo "bias_max_v = nan"
  echo "bias_min_v = nan"
  echo "droop_pct = nan"
  echo "gclk_pulses = nan"
  echo "inrush_ma = nan"
  echo "por_max_v = nan"
  echo "ready_ns = nan"
  echo "reedge_after_reenable_ns = nan"
  echo "reenable_after_hdr_off_ns = nan"
  echo "reenable_rail_ok_fell = nan"
  echo "runts = nan"
  echo "t_over_mv = nan"
  echo "trip_v = nan"
  echo "vdds_at_reenable = nan"
  echo "vdds_first_edge = nan"
  echo "vdds_min_ready_pct = nan"
  echo "vdds_reedge = nan"
  echo "vnw_first_edge_mv = nan"
  echo "vnw_reedge_mv = nan"
  quit
end
let vd = v(vdd)[0]
let vth = 0.5 * vd
let v95 = 0.95 * vd
let ten = v(ptenr)[0]
let toff = v(ptenf)[0]
* every measure starts from a sentinel (-1), as a failed meas keeps the old value; bad counts the
* measures of phase 1 that failed, and voids its figures
let bad = 0
* phase 1
let trok = -1
meas tran trok when v(xcore.rail_ok)=$&vth rise=1
let vtrip = -1
meas tran vtrip find v(xcore.vdds) when v(xcore.rail_ok)=$&vth rise=1
let t95 = -1
meas tran t95 when v(xcore.vdds)=$&v95 rise=last from=$&ten to=$&toff
let tg1 = -1
meas tran tg1 when v(xcore.gclk)=$&vth rise=1
let tg3 = -1
meas tran tg3 when v(xcore.gclk)=$&vth rise=3
if (trok < 0) | (vtrip < 0) | (t95 < 0) | (tg1 < 0) | (tg3 < 0)
  let bad = 1
  echo "wake: rail_ok, VDDS at 95% or three gclk edges missing in phase 1"
  let tg1 = toff - 2e-9
  let tg3 = toff - 1e-9
end
let tready = t95
if trok > t95
  let tready = trok
end
* the lowest VDDS from ready to the power-down (D34)
let vready = -1
meas tran vready min v(xcore.vdds) from=$&tready to=$&toff
meas tran vfirst find v(xcore.vdds) at=$&tg1
meas tran vafter min v(xcore.vdds) from=$&tg1 to=$&toff
* the n-well bias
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
let vdds_min_ready_pct = vready / vd * 100
let ready_ns = (tready - ten) * 1e9
let trip_v = vtrip
let vdds_first_edge = vfirst / vd
let droop_pct = (vd - vafter) / vd * 100
* phase 2: hdr_on's fall after tenf, en's rise after it (the timer's), rail_ok in between, and the
* first gclk rising edge after the re-enable
let thoff = -1
meas tran thoff when v(xcore.hdr_on)=$&vth fall=1 from=$&toff
let tre = -1
meas tran tre when v(en)=$&vth rise=1 from=$&toff
let vre0 = -1
let tokf = -1
let tgre = -1
let vre = -1
if (thoff > 0) & (tre > thoff)
  meas tran vre0 find v(xcore.vdds) at=$&tre
  meas tran tokf when v(xcore.rail_ok)=$&vth fall=1 from=$&thoff to=$&tre
  meas tran tgre when v(xcore.gclk)=$&vth rise=1 from=$&tre
  if tgre > tre
    meas tran vre find v(xcore.vdds) at=$&tgre
    let tbre = tgre - 1e-9
    meas tran vnwre find v(xcore.vnw) at=$&tbre
  end
end
let reenable_after_hdr_off_ns = (tre - thoff) * 1e9
let vdds_at_reenable = vre0 / vd
let reenable_rail_ok_fell = 0
if tokf > 0
  let reenable_rail_ok_fell = 1
end
let reedge_after_reenable_ns = (tgre - tre) * 1e9
let ten2 = ten + 200e-9
meas tran iinrush min i(vsup) from=$&ten to=$&ten2
let inrush_ma = - iinrush * 1e3
let vdds_reedge = vre / vd
* runts: in each high phase of clk, gclk is low throughout or high throughout (5 ns from the
* edges); in each low phase it stays low. Anything else is a runt.
let runts = 0
let ngclk = 0
let k = 0
while k < 14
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
echo "vdds_min_ready_pct = $&vdds_min_ready_pct"
if (bad > 0) | (vready < v95)
  echo "wake: VDDS below 95% after ready, or phase 1 incomplete: ready_ns is void"
  echo "ready_ns = nan"
else
  echo "ready_ns = $&ready_ns"
end
if bad > 0
  echo "trip_v = nan"
  echo "vdds_first_edge = nan"
  echo "droop_pct = nan"
  echo "vnw_first_edge_mv = nan"
  echo "bias_min_v = nan"
else
  echo "trip_v = $&trip_v"
  echo "vdds_first_edge = $&vdds_first_edge"
  echo "droop_pct = $&droop_pct"
  echo "vnw_first_edge_mv = $&vnw_first_edge_mv"
  echo "bias_min_v = $&bias_min_v"
end
echo "bias_max_v = $&bias_max_v"
if (thoff > 0) & (tre > thoff)
  echo "reenable_after_hdr_off_ns = $&reenable_after_hdr_off_ns"
  echo "vdds_at_reenable = $&vdds_at_reenable"
else
  echo "wake: no fall of hdr_on after tenf followed by a re-enable"
  echo "reenable_after_hdr_off_ns = nan"
  echo "vdds_at_reenable = nan"
end
echo "reenable_rail_ok_fell = $&reenable_rail_ok_fell"
if tgre > tre
  echo "reedge_after_reenable_ns = $&reedge_after_reenable_ns"
  echo "vdds_reedge = $&vdds_reedge"
  if bad > 0
    echo "vnw_reedge_mv = nan"
  else
    let vnw_reedge_mv = abs(vnwre - vnw3) * 1000
    echo "vnw_reedge_mv = $&vnw_reedge_mv"
  end
else
  echo "wake: no gclk edge after the re-enable"
  echo "reedge_after_reenable_ns = nan"
  echo "vdds_reedge = nan"
  echo "vnw_reedge_mv = nan"
end
echo "inrush_ma = $&inrush_ma"
meas tran tmax max v(xcore.xaon.t)
meas tran por_max_v max v(xcore.por)
let t_over_mv = (tmax - vd) * 1000
echo "t_over_mv = $&t_over_mv"
echo "por_max_v = $&por_max_v"
echo "gclk_pulses = $&ngclk"
echo "runts = $&runts"
.endc
