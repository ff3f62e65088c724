* power: active power of the whole macro at 2.5 MHz, each block's share, and the rail's droop
* (mismatch instance)
*
* The macro wakes from power-down (en rises at 30 ns), then runs. Every figure is a mean over two
* whole clock periods that start at the third gated rising edge, when the rail, the decoupling and
* every unit are in their steady cycle.
* - active_uw: vdd * I(vsup), the whole macro; energy_per_bit_pj: active_uw times the clock
*   period (one raw bit a period).
* - the shares, in uW, from falran_core's 0 V supply taps (vtap_<block>): tile0_uw .. tile7_uw and
*   their sum tiles_uw, clktree_uw, nwbias_uw, xortree_uw, sff_uw, each VDDS * its tap's current;
*   aon_uw, vdd * falran_aon's current (it also drives gclk into the clock tree's first gate);
*   power_uw, falran_power's: (vdd - VDDS) * its current, the header's loss, with its gate drive
*   and the detector counted at the header's drop.
* - shares_sum_uw, their sum, and shares_off_pct, |sum - active_uw| / active_uw in %. What they
*   leave out is the energy the 90 pF decoupling takes or gives over the window (the rail's own
*   settling) and falran_power's VDD-side currents counted at the header's drop instead of at vdd:
*   both small in a steady cycle, so the sum agrees within 1% (row power_shares_sum) when every
*   block's supply passes its tap.
* - droop_pct: the deepest dip of VDDS below vdd over the window, in % of vdd (design-review D8).
.include core_cells.inc
* a numerical aid: 1 pA/V from every node to ground (below any device's leakage here). Without it a
* nominal wake run at ss_cold stopped on the VDDS ramp ("timestep too small", 9 ns after en rose);
* with it, or with 0.5 ns steps, the same deck ran through (hand runs of the sign-off's deck)
.option rshunt=1e12

.param vdd=1.2
vsup vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 200n 200p 200p 199.8n 400n)
rclk clks clk 50
ven en 0 pwl(0 0 30n 0 30.2n {vdd})
xcore clk en raw rdy vdd 0 falran_core
craw raw 0 5f
crdy rdy 0 5f
.tran 0.5n 3.6u 0 2n

.control
set num_threads=1
save v(vdd) i(vsup) v(xcore.gclk) v(xcore.vdds) v(raw) v(rdy)
save i(v.xcore.vtap_aon) i(v.xcore.vtap_pwr) i(v.xcore.vtap_nwbias) i(v.xcore.vtap_clktree)
save i(v.xcore.vtap_xortree) i(v.xcore.vtap_sff)
let t = 0
while t < 8
  save i(v.xcore.vtap_tile$&t)
  let t = t + 1
end
run
let vd = v(vdd)[0]
let vth = 0.5 * vd
let tg3 = -1
meas tran tg3 when v(xcore.gclk)=$&vth rise=3
let bad = 0
if tg3 < 0
  echo "power: fewer than three gclk edges, nothing is judged"
  let bad = 1
  let tg3 = 2.8e-6
end
let t2 = tg3 + 800e-9
meas tran iavg avg i(vsup) from=$&tg3 to=$&t2
meas tran vmin min v(xcore.vdds) from=$&tg3 to=$&t2
let active_uw = - iavg * vd * 1e6
let droop_pct = (vd - vmin) / vd * 100
let energy_pj = active_uw * 1e-6 * 400e-9 * 1e12
* the blocks on VDDS: VDDS times each tap's current
let tiles_uw = 0
let t = 0
while t < 8
  let p = v(xcore.vdds) * i(v.xcore.vtap_tile$&t)
  meas tran pavg avg p from=$&tg3 to=$&t2
  let pt = pavg * 1e6
  set tn = "$&t"
  echo "tile{$tn}_uw = $&pt"
  let tiles_uw = tiles_uw + pt
  let t = t + 1
end
let p = v(xcore.vdds) * i(v.xcore.vtap_clktree)
meas tran pck avg p from=$&tg3 to=$&t2
let p = v(xcore.vdds) * i(v.xcore.vtap_nwbias)
meas tran pnw avg p from=$&tg3 to=$&t2
let p = v(xcore.vdds) * i(v.xcore.vtap_xortree)
meas tran pxor avg p from=$&tg3 to=$&t2
let p = v(xcore.vdds) * i(v.xcore.vtap_sff)
meas tran psff avg p from=$&tg3 to=$&t2
* the blocks on VDD: falran_aon at vdd, falran_power at the header's drop
meas tran iaon avg i(v.xcore.vtap_aon) from=$&tg3 to=$&t2
let p = (v(vdd) - v(xcore.vdds)) * i(v.xcore.vtap_pwr)
meas tran ppwr avg p from=$&tg3 to=$&t2
let clktree_uw = pck * 1e6
let nwbias_uw = pnw * 1e6
let xortree_uw = pxor * 1e6
let sff_uw = psff * 1e6
let aon_uw = iaon * vd * 1e6
let power_uw = ppwr * 1e6
let shares_sum_uw = tiles_uw + clktree_uw + nwbias_uw + xortree_uw + sff_uw + aon_uw + power_uw
let shares_off_pct = abs(shares_sum_uw - active_uw) / active_uw * 100
if bad > 0
  echo "active_uw = nan"
  echo "droop_pct = nan"
  echo "shares_off_pct = nan"
else
  echo "active_uw = $&active_uw"
  echo "droop_pct = $&droop_pct"
  echo "shares_off_pct = $&shares_off_pct"
end
echo "energy_per_bit_pj = $&energy_pj"
echo "tiles_uw = $&tiles_uw"
echo "clktree_uw = $&clktree_uw"
echo "nwbias_uw = $&nwbias_uw"
echo "xortree_uw = $&xortree_uw"
echo "sff_uw = $&sff_uw"
echo "aon_uw = $&aon_uw"
echo "power_uw = $&power_uw"
echo "shares_sum_uw = $&shares_sum_uw"
.endc
