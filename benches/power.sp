* power: active power of the whole macro at 2.5 MHz, and the rail's droop (mismatch instance)
*
* The macro wakes from power-down (en rises at 30 ns), then runs. Active power is the mean of
* vdd * I(vdd) over two whole clock periods that start at the third gated rising edge, when the
* rail, the decoupling and every unit are in their steady cycle. droop_pct is the deepest dip of
* VDDS below vdd over those two periods, in % of vdd (design-review D8).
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
run
let vd = v(vdd)[0]
let vth = 0.5 * vd
meas tran tg3 when v(xcore.gclk)=$&vth rise=3
let t2 = tg3 + 800e-9
meas tran iavg avg i(vsup) from=$&tg3 to=$&t2
meas tran vmin min v(xcore.vdds) from=$&tg3 to=$&t2
let active_uw = - iavg * vd * 1e6
let droop_pct = (vd - vmin) / vd * 100
let energy_pj = active_uw * 1e-6 * 400e-9 * 1e12
echo "active_uw = $&active_uw"
echo "droop_pct = $&droop_pct"
echo "energy_per_bit_pj = $&energy_pj"
.endc
