* sleepblk: power-down current of falran_power + falran_aon, clock running, stopped high, stopped low
* Three copies of the pair in one run, each fed from {vdd} through its own 0 V ammeters
* (vp*: falran_power, va*: falran_aon). All wake at 263 ns and run gated cycles from 1.6 us.
*   copy r: clock keeps running; en falls at 2530 ns (unaligned).
*   copy h: clock stops high at 2100 ns (mid high phase), then en falls at 2530 ns.
*   copy l: clock stops low at 2300 ns (mid low phase), then en falls at 2530 ns.
* With the clock stopped, the ICG latch and the synchronisers keep run = 1 until the timer
* clears them (D3); t_pd_*_ns is en falling to the timer's clear rising, in each copy.
* Idle currents are averages over 8.4 to 10.0 us (four whole clock periods, so the clock coupling averages out) of the transient (not an operating point),
* after the timer (~2 to 4 us) and the rail discharge (~0.2 us) have settled.
* Core model on VDDS: 5 pF and 240 kohm; sq is a VDDS-domain bit (a source scaled by VDDS).
* One falran_por, on its own ammeter (vpo), gives por to the three copies; VDD is held, so it
* stays released (por_max_v: its largest output over the run).

.include ../cells/falran_power.spice
.include ../cells/falran_por.spice
.include ../cells/falran_aon.spice

vdd vdd 0 {vdd}
vssrc vss 0 0
vclk clks 0 pulse(0 {vdd} 0 200p 200p 199.8n 400n)
ven en 0 pwl(0 0 263n 0 263.2n {vdd} 2530n {vdd} 2530.2n 0)
vpat pat 0 pulse(0 1 100n 1n 1n 399n 800n)

* power-on clear, shared by the three copies
vpo vdd vddpo 0
xpor por vddpo vss falran_por

* copy r: clock running
vpr vdd vddpr 0
var vdd vddar 0
rclkr clks clkr 50
bsqr sqr 0 v = v(vddsr)*v(pat)
xpwrr hdr_onr dis_onr rail_okr vddpr vddsr vss falran_power
xaonr en clkr rail_okr sqr gclkr hdr_onr dis_onr por rawr rdyr vddar vss falran_aon
ccorer vddsr 0 5p
rcorer vddsr 0 240k
cgkr gclkr 0 10f

* copy h: clock stopped high at 2100 ns
vph vdd vddph 0
vah vdd vddah 0
bclkh clksh 0 v = time < 2100n ? v(clks) : {vdd}
rclkh clksh clkh 50
bsqh sqh 0 v = v(vddsh)*v(pat)
xpwrh hdr_onh dis_onh rail_okh vddph vddsh vss falran_power
xaonh en clkh rail_okh sqh gclkh hdr_onh dis_onh por rawh rdyh vddah vss falran_aon
ccoreh vddsh 0 5p
rcoreh vddsh 0 240k
cgkh gclkh 0 10f

* copy l: clock stopped low at 2300 ns
vpl vdd vddpl 0
val vdd vddal 0
bclkl clksl 0 v = time < 2300n ? v(clks) : 0
rclkl clksl clkl 50
bsql sql 0 v = v(vddsl)*v(pat)
xpwrl hdr_onl dis_onl rail_okl vddpl vddsl vss falran_power
xaonl en clkl rail_okl sql gclkl hdr_onl dis_onl por rawl rdyl vddal vss falran_aon
ccorel vddsl 0 5p
rcorel vddsl 0 240k
cgkl gclkl 0 10f

.control
set num_threads=1
save v(por) i(vpo) v(xaonr.t) v(xaonh.t) v(xaonl.t) v(vdd) v(en) i(vpr) i(var) i(vph) i(vah) i(vpl) i(val) v(vddsr) v(vddsh) v(vddsl) v(hdr_onr) v(hdr_onh) v(hdr_onl) v(rdyr) v(rdyh) v(rdyl) v(rawr) v(rawh) v(rawl) v(gclkr) v(gclkh) v(gclkl) v(xaonr.clr) v(xaonh.clr) v(xaonl.clr) v(xaonr.ck) v(xaonh.ck) v(xaonl.ck)
tran 1n 10u
let vd = v(vdd)[0]
let half = 0.5*vd
* the wake worked in each copy (gclk ran), else the sleep figures mean nothing
meas tran gr max v(gclkr) from=1.5u to=2.1u
meas tran gh max v(gclkh) from=1.5u to=2.1u
meas tran gl max v(gclkl) from=1.5u to=2.1u
let woke = (gr gt half) & (gh gt half) & (gl gt half)
* timer: en falling to clear rising
meas tran tenf when v(en)=half fall=1
meas tran tclrr when v(xaonr.clr)=half rise=1 from=2.5u
meas tran tclrh when v(xaonh.clr)=half rise=1 from=2.5u
meas tran tclrl when v(xaonl.clr)=half rise=1 from=2.5u
let t_pd_run_ns = (tclrr - tenf)*1e9
let t_pd_hi_ns = (tclrh - tenf)*1e9
let t_pd_lo_ns = (tclrl - tenf)*1e9
* header turned off: hdr_on falling after en falls
meas tran thr when v(hdr_onr)=half fall=1 from=2.5u
meas tran thh when v(hdr_onh)=half fall=1 from=2.5u
meas tran thl when v(hdr_onl)=half fall=1 from=2.5u
let hdr_off_run_ns = (thr - tenf)*1e9
let hdr_off_hi_ns = (thh - tenf)*1e9
let hdr_off_lo_ns = (thl - tenf)*1e9
* idle state at the end: everything at a rail, rail discharged
meas tran vsr find v(vddsr) at=9.99u
meas tran vsh find v(vddsh) at=9.99u
meas tran vsl find v(vddsl) at=9.99u
meas tran mx_rdyr max v(rdyr) from=8.4u to=10u
meas tran mx_rdyh max v(rdyh) from=8.4u to=10u
meas tran mx_rdyl max v(rdyl) from=8.4u to=10u
meas tran mx_rawr max v(rawr) from=8.4u to=10u
meas tran mx_rawh max v(rawh) from=8.4u to=10u
meas tran mx_rawl max v(rawl) from=8.4u to=10u
meas tran mx_gclkr max v(gclkr) from=8.4u to=10u
meas tran mx_gclkh max v(gclkh) from=8.4u to=10u
meas tran mx_gclkl max v(gclkl) from=8.4u to=10u
meas tran mx_hdr_onr max v(hdr_onr) from=8.4u to=10u
meas tran mx_hdr_onh max v(hdr_onh) from=8.4u to=10u
meas tran mx_hdr_onl max v(hdr_onl) from=8.4u to=10u
let outmax = max(max(max(mx_rdyr, mx_rdyh), max(mx_rdyl, mx_rawr)), max(max(mx_rawh, mx_rawl), max(mx_gclkr, mx_gclkh)))
let outmax = max(outmax, max(max(mx_gclkl, mx_hdr_onr), max(mx_hdr_onh, mx_hdr_onl)))
let outs_low = outmax lt 0.1
* clock seen by always-on nodes in power-down: swing of the internal clock ck in the running copy
meas tran ckmin min v(xaonr.ck) from=8.4u to=10u
let ck_swing_mv = (vd - ckmin)*1e3
* idle currents, averaged over 8.4 to 10 us (four clock periods); drift: 9.2 to 10 us less 8.4 to 10 us
meas tran ipr avg i(vpr) from=8.4u to=10u
meas tran iar avg i(var) from=8.4u to=10u
meas tran iph avg i(vph) from=8.4u to=10u
meas tran iah avg i(vah) from=8.4u to=10u
meas tran ipl avg i(vpl) from=8.4u to=10u
meas tran ial avg i(val) from=8.4u to=10u
meas tran iar2 avg i(var) from=9.2u to=10u
let idd_na = (ipr + iar)*1e9
let aon_na = iar*1e9
let hdr_na = ipr*1e9
let aon_stop_hi_na = iah*1e9
let aon_stop_lo_na = ial*1e9
let idd_stop_hi_na = (iph + iah)*1e9
let idd_stop_lo_na = (ipl + ial)*1e9
let aon_run_vs_stop_na = max(abs(iar - iah), abs(iar - ial))*1e9
let aon_drift_na = (iar2 - iar)*1e9
meas tran ipo avg i(vpo) from=8.4u to=10u
let por_na = ipo*1e9
meas tran por_max_v max v(por)
* the timer node's largest excursion above VDD, over the three copies (en's edges, the clears)
meas tran tor max v(xaonr.t)
meas tran toh max v(xaonh.t)
meas tran tol max v(xaonl.t)
let t_over_mv = (max(max(tor, toh), tol) - vd)*1e3
print por_na por_max_v t_over_mv
print woke outs_low idd_na aon_na hdr_na aon_stop_hi_na aon_stop_lo_na idd_stop_hi_na idd_stop_lo_na aon_run_vs_stop_na aon_drift_na
print t_pd_run_ns t_pd_hi_ns t_pd_lo_ns hdr_off_run_ns hdr_off_hi_ns hdr_off_lo_ns ck_swing_mv vsr vsh vsl
.endc
.end
