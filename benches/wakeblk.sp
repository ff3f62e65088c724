* wakeblk: falran_power + falran_aon wake-up, droop and re-enable after a short power-down
* Clock 2.5 MHz through 50 ohm, 200 ps edges (rising edges at k*400 ns, falling at 200 + k*400 ns).
* Phase 1: en rises at 263 ns (clock low: the entry NOR opens on an internal falling edge);
*          ready_ns, trip_v, vdds_first_edge, droop_pct and the gclk pulses up to 3430 ns.
* Phase 2: en falls at 3430 ns (unaligned); the header opens near 4400 ns (after the last
*          hand-over at a rising edge); en rises again at 4913 ns (clock high), ~0.5 us after
*          the header opened; vdds_reedge is VDDS/vdd at the first gclk edge after it.
* Core model on VDDS: 5 pF of rail, 240 kohm (~5 uA of steady current) and 2.5 pC (at 1.08 V;
* C*VDDS) drawn within ~1 ns at each gclk edge; gclk also sees 10 fF (the clock tree's input).
* sq: a VDDS-domain bit pattern (a source scaled by VDDS, so it floats low when VDDS is off).

.include ../cells/falran_power.spice
.include ../cells/falran_por.spice
.include ../cells/falran_aon.spice

vdd vdd 0 {vdd}
vssrc vss 0 0
vpwr vddp vdd 0
vaon vdda vdd 0

vclk clks 0 pulse(0 {vdd} 0 200p 200p 199.8n 400n)
rclk clks clk 50
ven en 0 pwl(0 0 263n 0 263.2n {vdd} 3430n {vdd} 3430.2n 0 4913n 0 4913.2n {vdd})
vpat pat 0 pulse(0 1 100n 1n 1n 399n 800n)
bsq sq 0 v = v(vdds)*v(pat)

* power-on clear on its own ammeter; VDD is held, so it stays released
vpor vddpo vdd 0
xpor por vddpo vss falran_por
xpwr hdr_on dis_on rail_ok vddp vdds vss falran_power
xaon en clk rail_ok sq gclk hdr_on dis_on por raw rdy vdda vss falran_aon

* core load: 5 pF of rail, ~5 uA steady, and a clock-tree proxy: two inverters on VDDS driven by
* ideal buffers of gclk and of its complement (gclk itself sees only 10 fF), each charging
* 2.32 pF (2.5 pC at 1.08 V) from VDDS within ~1 ns,
* so every gclk edge, rising and falling, draws about 2.5 pC from the rail
vload vdds vldx 0
rload vldx vddsc 0.01  $ 10 mohm beside the ammeter: keeps the solver off a bare source between two rails
ccore vddsc 0 5p
rcore vddsc 0 240k
bgk gkt 0 v = v(gclk)
bgkb gkb 0 v = {vdd} - v(gclk)
xlp1 lo1 gkt vddsc vddsc sg13_lv_pmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u
xln1 lo1 gkt 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
clo1 lo1 0 2.32p
xlp2 lo2 gkb vddsc vddsc sg13_lv_pmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u
xln2 lo2 gkb 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u
clo2 lo2 0 2.32p
cload gclk 0 10f

.control
set num_threads=1
save i(vpwr) i(vaon) i(vload) v(vdd) v(vdds) v(en) v(clk) v(gclk) v(rail_ok) v(rdy) v(raw) v(hdr_on) v(dis_on)
tran 0.2n 7550n
let vd = v(vdd)[0]
let thr = 0.95*vd
let half = 0.5*vd
* ---- phase 1
meas tran ten when v(en)=half rise=1
meas tran tlast when v(vdds)=thr cross=last from=100n to=3400n
meas tran trok when v(rail_ok)=half rise=1
meas tran trip find v(vdds) when v(rail_ok)=half rise=1
let tr = max(tlast, trok)
meas tran tg1 when v(gclk)=half rise=1
let tw = tg1 - 1n
meas tran vmin1 min v(vdds) from=$&tw to=3400n
meas tran vmax1 max v(vdds) from=$&tr to=3400n
meas tran vfe find v(vdds) when v(gclk)=half rise=1
let ready_ns = (tr - ten)*1e9
let trip_v = trip
let vdds_first_edge = vfe/vd
let droop_pct = (vd - vmin1)/vd*100
let first_gclk_ns = (tg1 - ten)*1e9
meas tran vmin1r min v(vdds) from=$&tr to=3400n
if vmin1r < thr - 1m
  echo "ERROR: VDDS below 0.95 vdd after ready"
  let ready_ns = 1e6
end
* gated cycles after ready within phase 1
let ncyc_after_ready = floor((3400n - max(tr, tg1))/400n)
print ready_ns trip_v vdds_first_edge droop_pct first_gclk_ns ncyc_after_ready
* ---- gclk pulses over the whole run: rises through 10% of vdd counted on the waveform, then each
* pulse checked whole: 10%-to-10% width >= 190 ns and peak >= 0.95 vdd
let lo = 0.1*vd
let g = v(gclk) gt lo
let n = length(g)
let ga = g[0,n-2]
let gb = g[1,n-1]
let nrise = mean((gb - ga) gt 0.5)*(n-1)
let nrise = floor(nrise + 0.5)
let nwhole = 0
let k = 1
while k <= nrise
  meas tran ta when v(gclk)=lo rise=$&k
  meas tran tb when v(gclk)=lo fall=$&k
  meas tran gmx max v(gclk) from=$&ta to=$&tb
  if tb - ta > 190n
    if gmx > 0.95*vd
      let nwhole = nwhole + 1
    end
  end
  let k = k + 1
end
let gclk_pulses = nrise
let runts = nrise - nwhole
print gclk_pulses runts
* ---- active power over three whole gated periods (2.0 to 3.2 us): falran_aon's supply, and
* falran_power's supply less the power it hands to the core on VDDS (the header's loss stays in)
meas tran iaon avg i(vaon) from=2.0u to=3.2u
meas tran ipwr avg i(vpwr) from=2.0u to=3.2u
let pl = v(vdds)*i(vload)
meas tran pload avg pl from=2.0u to=3.2u
let p_aon_uw = -iaon*vd*1e6
let p_power_uw = (-ipwr*vd - pload)*1e6
let p_core_uw = pload*1e6
print p_aon_uw p_power_uw p_core_uw
* ---- phase 2: power-down and re-enable
meas tran tenf when v(en)=half fall=1
meas tran thoff when v(hdr_on)=half fall=1
meas tran ten2 when v(en)=half rise=2
meas tran vre find v(vdds) at=$&ten2
meas tran tg2 when v(gclk)=half rise=1 from=$&ten2
meas tran vreedge find v(vdds) when v(gclk)=half rise=1 from=$&ten2
meas tran trok2 when v(rail_ok)=half rise=1 from=$&thoff
meas tran tlast2 when v(vdds)=thr cross=last from=$&ten2 to=7550n
let tw2 = tg2 - 1n
meas tran vmin2 min v(vdds) from=$&tw2 to=7550n
let vdds_reedge = vreedge/vd
let hdr_off_after_enfall_ns = (thoff - tenf)*1e9
let reenable_after_hdr_off_ns = (ten2 - thoff)*1e9
let vdds_at_reenable = vre/vd
let reedge_after_rok_ns = (tg2 - trok2)*1e9
let ready2_ns = (max(tlast2, trok2) - ten2)*1e9
let droop2_pct = (vd - vmin2)/vd*100
print hdr_off_after_enfall_ns reenable_after_hdr_off_ns vdds_at_reenable vdds_reedge reedge_after_rok_ns ready2_ns droop2_pct
.endc
.end
