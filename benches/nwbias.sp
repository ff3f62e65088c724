* nwbias: falran_nwbias on the n-well of eight falran_tile (64 units), VDDS from falran_power
*
* Wake-up, four clock cycles, the clock stopped, a short power-down, a re-enable onto the partly
* discharged rail, then power-down:
*   0 .. 100 ns      power-down (discharge on, header off; VDDS at 0)
*   100 ns           header on: VDDS ramps through falran_power's header into its 90 pF
*   1000 .. 2400 ns  four tile clock cycles at 2.5 MHz (ck rises at 1000, 1400, 1800, 2200 ns)
*   2400 .. 4000 ns  clock stopped (ck low, units precharged), the well settles
*   4000 ns          header off, discharge on: VDDS falls
*   4140 ns          header on again, discharge off, with VDDS partly discharged (vdds_re_v): the
*                    generator's reference may rest at zero current there, and its start-up must
*                    act on this rise, as on the first
*   5700 ns          header off, discharge on: VDDS falls in about 0.2 us
* Tile clocks: falran_clktree on VDDS, its gclk from a source on VDD that idles low (ck low), as
* falran_aon's gclk; cks carries the flop's clock input and wire (10 fF). The first ck edge comes
* 0.83 to 0.87 us after VDDS reaches 95%; the macro's first gclk edge is never earlier than about 0.8 us after it (two synchroniser
* flops and two low phases of the 2.5 MHz clock; 1.18 us in a hand run of benches/wake.sp at ss_cold),
* so the figures below take t95 + 800 ns to stand for the first gclk edge. After the re-enable the
* same holds (falran_aon clears both rail_ok flops and rail_good whenever asleep is high), and the
* clock stays stopped here.
* wl: the well load. wl = 1 is the present tiles; wl = 3 adds 16 more tiles (clocks held low) on
* the same vnw and VDDS, for the resized units' junction area and capacitance (about three times
* the present), as one instance multiplied by 16 (see below). The n-well's own junction to the
* substrate is not in the tile netlist, nor here.
* pnp (design-review D29; 0 by default): 1 adds the kit's vertical PNP pnpMPA at the tiles' well,
* emitter on vdds, base on vnw, collector on vss, sized from the tiles' drawn p+ on vdds (30.464 um2
* a tile, emitter area) and their n-well (427.5 um2 a tile, the collector junction), both counted with
* klayout.db (layout/diffusion.py for the p+), times the tiles on vnw (8 wl). The units' MOS junction
* diodes stay: they carry the same p+ / n-well junction's current into the well, so the PNP adds its
* collector current to the substrate on top of them (an upper bound on the emitter side).
* Every unit gets 3 fF on n1 or n2 (below), so that nominal runs resolve at the clock edges.
* Figures:
*   bias_v          VDDS - vnw, settled (mean over 3700..3950 ns, clock stopped)
*   bias_max_v      largest VDDS - vnw from VDDS's first rise through 0.3 V to its last fall through
*                   it: ramp up, run, power-down, re-enable, power-down
*   bias_min_edge_v smallest VDDS - vnw from t95 + 800 ns (the first gclk edge) to the power-down
*   settle_ns       from VDDS at 95% until vnw stays within 10 mV of its settled value (before
*                   the first clock edge); a lower bound if it is not within 10 mV by the first
*                   clock edge (settle_ok = 0)
*   well_na         current the well takes from the units' junctions, settled, clock stopped
*   bounce_mv       vnw's largest move at a clock edge (within 100 ns of each of the 8 edges)
*   nwbias_uw       falran_nwbias's power from VDDS, settled, clock stopped
*   well_uw         the well current's power (VDDS times well_na), same window
*   vdds_re_v       VDDS at the re-enable (the partly discharged rail)
*   bias_re_v       VDDS - vnw settled after the re-enable (mean over 5400..5650 ns)
*   settle_re_ns    as settle_ns, after the re-enable: from VDDS at 95% (its second rise) until vnw
*                   stays within 10 mV of its settled value, judged at t95 + 800 ns (the first gclk
*                   edge that the macro could give); a lower bound if not within 10 mV there
*                   (settle_re_ok = 0)
*   bias_min_re_v   smallest VDDS - vnw from that edge time to the final power-down
*   pnp_c_na        the PNP's collector current into the substrate, settled (0 when pnp = 0)
.include ../cells/falran_unit.spice
.include ../cells/falran_tile.spice
.include ../cells/falran_power.spice
.include ../cells/falran_nwbias.spice
.include ../cells/falran_clktree.spice

.param wl=1
.param wload={wl}
.param pnp=0
.param pnpon={pnp}
vsup vdd 0 {vdd}
vhdr hdr_on 0 pwl(0 0 100n 0 100.2n {vdd} 4000n {vdd} 4000.2n 0 4140n 0 4140.2n {vdd} 5700n {vdd}
+ 5700.2n 0)
vdis dis_on 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 4000n 0 4000.2n {vdd} 4140n {vdd} 4140.2n 0 5700n 0
+ 5700.2n {vdd})
xpw hdr_on dis_on rail_ok vdd vdds 0 falran_power
crok rail_ok 0 2f

* the generator, with ammeters on its supply and on its output
vgs vdds vdds_nw 0
xnw vdds_nw vnw_g 0 falran_nwbias
vwell vnw_g vnw 0

* the vertical PNP of the tiles' p+ on vdds (pnp = 1): emitter vdds, base vnw, collector vss
vpc pnp_c 0 0
.if (pnpon > 0)
xqv pnp_c vnw vdds pnpMPA a={30.464e-12*8*wload} p={266.24e-6*8*wload} ac={427.5e-12*8*wload} pc={219.2e-6*8*wload}
.endif

* clock: gclk idles low (ck low); the macro's clock tree on VDDS drives the eight tiles
vck gclk 0 pwl(0 0 1000n 0 1000.2n {vdd} 1200n {vdd} 1200.2n 0 1400n 0 1400.2n {vdd}
+ 1600n {vdd} 1600.2n 0 1800n 0 1800.2n {vdd} 2000n {vdd} 2000.2n 0 2200n 0 2200.2n {vdd}
+ 2400n {vdd} 2400.2n 0)
xck gclk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 cks vdds 0 falran_clktree
ccks cks 0 10f
xt0 ck0 q0 q1 q2 q3 q4 q5 q6 q7 vdds vnw 0 falran_tile
xt1 ck1 q8 q9 q10 q11 q12 q13 q14 q15 vdds vnw 0 falran_tile
xt2 ck2 q16 q17 q18 q19 q20 q21 q22 q23 vdds vnw 0 falran_tile
xt3 ck3 q24 q25 q26 q27 q28 q29 q30 q31 vdds vnw 0 falran_tile
xt4 ck4 q32 q33 q34 q35 q36 q37 q38 q39 vdds vnw 0 falran_tile
xt5 ck5 q40 q41 q42 q43 q44 q45 q46 q47 vdds vnw 0 falran_tile
xt6 ck6 q48 q49 q50 q51 q52 q53 q54 q55 vdds vnw 0 falran_tile
xt7 ck7 q56 q57 q58 q59 q60 q61 q62 q63 vdds vnw 0 falran_tile
* core wires on the clock leaves and the tile outputs (as falran_core's estimates)
cwck0 ck0 0 6f
cwck1 ck1 0 6f
cwck2 ck2 0 6f
cwck3 ck3 0 6f
cwck4 ck4 0 6f
cwck5 ck5 0 6f
cwck6 ck6 0 6f
cwck7 ck7 0 6f
* a fixed imbalance on every unit (3 fF on n1 or n2, alternating), so that nominal runs resolve
* at each clock edge instead of sitting at the latch's metastable point
cas00 xt0.xu0_n1 0 3f
cas01 xt0.xu1_n2 0 3f
cas02 xt0.xu2_n1 0 3f
cas03 xt0.xu3_n2 0 3f
cas04 xt0.xu4_n1 0 3f
cas05 xt0.xu5_n2 0 3f
cas06 xt0.xu6_n1 0 3f
cas07 xt0.xu7_n2 0 3f
cas10 xt1.xu0_n1 0 3f
cas11 xt1.xu1_n2 0 3f
cas12 xt1.xu2_n1 0 3f
cas13 xt1.xu3_n2 0 3f
cas14 xt1.xu4_n1 0 3f
cas15 xt1.xu5_n2 0 3f
cas16 xt1.xu6_n1 0 3f
cas17 xt1.xu7_n2 0 3f
cas20 xt2.xu0_n1 0 3f
cas21 xt2.xu1_n2 0 3f
cas22 xt2.xu2_n1 0 3f
cas23 xt2.xu3_n2 0 3f
cas24 xt2.xu4_n1 0 3f
cas25 xt2.xu5_n2 0 3f
cas26 xt2.xu6_n1 0 3f
cas27 xt2.xu7_n2 0 3f
cas30 xt3.xu0_n1 0 3f
cas31 xt3.xu1_n2 0 3f
cas32 xt3.xu2_n1 0 3f
cas33 xt3.xu3_n2 0 3f
cas34 xt3.xu4_n1 0 3f
cas35 xt3.xu5_n2 0 3f
cas36 xt3.xu6_n1 0 3f
cas37 xt3.xu7_n2 0 3f
cas40 xt4.xu0_n1 0 3f
cas41 xt4.xu1_n2 0 3f
cas42 xt4.xu2_n1 0 3f
cas43 xt4.xu3_n2 0 3f
cas44 xt4.xu4_n1 0 3f
cas45 xt4.xu5_n2 0 3f
cas46 xt4.xu6_n1 0 3f
cas47 xt4.xu7_n2 0 3f
cas50 xt5.xu0_n1 0 3f
cas51 xt5.xu1_n2 0 3f
cas52 xt5.xu2_n1 0 3f
cas53 xt5.xu3_n2 0 3f
cas54 xt5.xu4_n1 0 3f
cas55 xt5.xu5_n2 0 3f
cas56 xt5.xu6_n1 0 3f
cas57 xt5.xu7_n2 0 3f
cas60 xt6.xu0_n1 0 3f
cas61 xt6.xu1_n2 0 3f
cas62 xt6.xu2_n1 0 3f
cas63 xt6.xu3_n2 0 3f
cas64 xt6.xu4_n1 0 3f
cas65 xt6.xu5_n2 0 3f
cas66 xt6.xu6_n1 0 3f
cas67 xt6.xu7_n2 0 3f
cas70 xt7.xu0_n1 0 3f
cas71 xt7.xu1_n2 0 3f
cas72 xt7.xu2_n1 0 3f
cas73 xt7.xu3_n2 0 3f
cas74 xt7.xu4_n1 0 3f
cas75 xt7.xu5_n2 0 3f
cas76 xt7.xu6_n1 0 3f
cas77 xt7.xu7_n2 0 3f

* the extra well load (wl = 3): 16 more tiles with their clocks held low, on the same vnw and VDDS,
* as one falran_tile instance with ngspice's instance multiplier m = 16. Held precharged, the sixteen
* would sit in one and the same state, so one instance counted 16 times is the same junction current
* and capacitance on vnw and VDDS at a sixteenth of their cost; what it leaves out is their own
* mismatch draws, which move little in a precharged tile, whose well current is junction current
* (they come after every draw of the circuit above in the netlist, so those draws are unchanged)
.if (wload > 2)
xtxl 0 xl0 xl1 xl2 xl3 xl4 xl5 xl6 xl7 vdds vnw 0 falran_tile m=16
.endif

.tran 0.2n 6100n 0 2n

.control
set num_threads=1
save v(vdds) v(vnw) v(ck0) i(vgs) i(vwell) i(vpc) v(xnw.vr) v(xnw.vg)
run
* a run that stopped short of its end (ngspice: "timestep too small") gives no figure: each
* figure is printed as nan and the deck ends here
let tend_run = 6100e-9
let tlast = time[length(time) - 1]
if tlast < tend_run - 1e-10
  echo "nwbias: the run stopped at $&tlast s, before its end"
  echo "bias_max_v = nan"
  echo "bias_min_edge_v = nan"
  echo "bias_min_re_v = nan"
  echo "bias_re_v = nan"
  echo "bias_v = nan"
  echo "bounce_mv = nan"
  echo "err_edge_mv = nan"
  echo "err_re_edge_mv = nan"
  echo "nwbias_uw = nan"
  echo "pnp_c_na = nan"
  echo "settle_ns = nan"
  echo "settle_ok = nan"
  echo "settle_re_ns = nan"
  echo "settle_re_ok = nan"
  echo "vdds_re_v = nan"
  echo "well_na = nan"
  echo "well_uw = nan"
  quit
end
let vd = v(vdds)
let vnw = v(vnw)
let bias = vd - vnw
* the supply: the deck's vdd, read back from the run
meas tran vddv find v(vdds) at=3900n
let thr95 = 0.95 * vddv
meas tran t95 when v(vdds)=$&thr95 rise=1
meas tran t03r when v(vdds)=0.3 rise=1
meas tran t03f when v(vdds)=0.3 fall=last
meas tran bias_v avg bias from=3700n to=3950n
meas tran vnw_set avg v(vnw) from=3700n to=3950n
meas tran bias_max_v max bias from=$&t03r to=$&t03f
let tedge = t95 + 800e-9
meas tran bias_min_edge_v min bias from=$&tedge to=4000n
* settle: last time vnw is 10 mV or more from its settled value, before the first clock edge
let err = abs(vnw - vnw_set)
meas tran err_edge max err from=995n to=1000n
let err_edge_mv = err_edge * 1000
let settle_ok = 1
if err_edge > 0.01
  * not within 10 mV by the first clock edge: no crossing to measure (a failed measure would void the
  * run's other figures), and the settling time is at least the time to that edge, printed as such
  let settle_ok = 0
  let settle_ns = (1000e-9 - t95) * 1e9
  echo "note: vnw not within 10 mV by the first clock edge; settle_ns is a lower bound"
else
  meas tran t_last when err=0.01 cross=last from=$&t95 to=1000n
  let settle_ns = (t_last - t95) * 1e9
end
* bounce: largest move of vnw within 100 ns of each clock edge, from its value 1 ns before it
let bounce = 0
foreach te 1000 1200 1400 1600 1800 2000 2200 2400
  let tb = $te * 1e-9 - 1e-9
  let tz = $te * 1e-9 + 100e-9
  meas tran v0 find v(vnw) at=$&tb
  meas tran vhi max v(vnw) from=$&tb to=$&tz
  meas tran vlo min v(vnw) from=$&tb to=$&tz
  let mv = max(vhi - v0, v0 - vlo)
  if mv > bounce
    let bounce = mv
  end
end
let bounce_mv = bounce * 1000
meas tran iw avg i(vwell) from=3700n to=3950n
meas tran ig avg i(vgs) from=3700n to=3950n
let well_na = -iw * 1e9
let nwbias_uw = ig * vddv * 1e6
let well_uw = well_na * vddv * 1e-3
* the re-enable onto the partly discharged rail
meas tran vdds_re_v find v(vdds) at=4140n
meas tran t95r when v(vdds)=$&thr95 rise=1 from=4140n
meas tran bias_re_v avg bias from=5400n to=5650n
meas tran vnw_re_set avg v(vnw) from=5400n to=5650n
let tedger = t95r + 800e-9
let tedger0 = tedger - 5e-9
let errr = abs(vnw - vnw_re_set)
meas tran err_re_edge max errr from=$&tedger0 to=$&tedger
let err_re_edge_mv = err_re_edge * 1000
meas tran bias_min_re_v min bias from=$&tedger to=5700n
let settle_re_ok = 1
if err_re_edge > 0.01
  let settle_re_ok = 0
  let settle_re_ns = 800
  echo "note: vnw not within 10 mV of its settled value 800 ns after the re-enable's 95% point; settle_re_ns is a lower bound"
else
  meas tran t_last_re when errr=0.01 cross=last from=$&t95r to=$&tedger
  let settle_re_ns = (t_last_re - t95r) * 1e9
end
meas tran ipc avg i(vpc) from=3700n to=3950n
let pnp_c_na = ipc * 1e9
echo "bias_v = $&bias_v"
echo "bias_max_v = $&bias_max_v"
echo "bias_min_edge_v = $&bias_min_edge_v"
echo "settle_ns = $&settle_ns"
echo "settle_ok = $&settle_ok"
echo "err_edge_mv = $&err_edge_mv"
echo "well_na = $&well_na"
echo "bounce_mv = $&bounce_mv"
echo "nwbias_uw = $&nwbias_uw"
echo "well_uw = $&well_uw"
echo "vdds_re_v = $&vdds_re_v"
echo "bias_re_v = $&bias_re_v"
echo "settle_re_ns = $&settle_re_ns"
echo "settle_re_ok = $&settle_re_ok"
echo "err_re_edge_mv = $&err_re_edge_mv"
echo "bias_min_re_v = $&bias_min_re_v"
echo "pnp_c_na = $&pnp_c_na"
.endc
.end
