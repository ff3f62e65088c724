* sffhold: falran_sff's hold time against the shortest path from the same falling clock edge (D5)
* All circuits are the macro's cells (falran_clktree, falran_tile extracted, falran_nwbias,
* falran_xortree, falran_xor, falran_sff); the deck adds sources, core wires and forcing currents.
* Part A, the hold (a loop of short runs in .control): two flops on the cks leaf of their own
*   falran_clktree (gclk falls at 1 ns, rises at 2 ns, falls at 3.8 ns: the capture). Each d
*   comes from a source through two falran_xor (b = 0) with the tree's wires, so it has the root's
*   edge, and moves tdh after the capture: on flop f it falls (keep 1), on r it rises (keep 0).
*   A run passes when q is on the kept side of vdd/2 at 1.1 clk_q_ps (the run at tdh = 1.5 ns)
*   and past 90% at 6.4 ns; -0.4 ns, then 10 bisections (1.9 ps). hold = d at vdd/2 - cks at
*   vdd/2 at the passing bound: hold_fall_ps (f), hold_rise_ps (r), hold_ps the larger.
* Part B, the shortest path (one run, three 400 ns cycles): one falran_clktree clocks the flop
*   (cks) and tiles 0 and 7 (ck0, ck7); tiles 1 to 6 hold their clocks low, so their 48 units stay
*   at q = 1 (as decided 1: no edge at the reset); leaves ck1 .. ck6 are unloaded (the trunk's
*   stage loads, so cks, ck0 and ck7, are unchanged). Each unit of tiles 0 and 7 gets its decision
*   from 20 uA into its cross-coupled nodes (about 150 mV, far above the tile's own offsets),
*   scaled by its tile clock and on only 1 to 59 ns into each period, so the latch holds it and
*   nothing pushes the reset edge. min_path_ps: from the tile clock at vdd/2 falling to x's first
*   vdd/2 crossing, glitches included (skew_tile_after_cks_ps, not counted). The core's 4 fF wire
*   on each q is left out: a faster q is the harder case.
*   cycle 1 (gclk high 10 .. 210 ns): q0 alone at 0, x = 1, reset through a inputs at every level;
*   cycle 2 (410 .. 610 ns): q1 q2 q3 q5 q57 q58 q60 q63 at 0, x = 0, reset together (glitches:
*   x_glitch_at_reset_v); cycle 3 (810 .. 1010 ns): q63 alone at 0, x = 1, through b inputs.
*   capture_ok: 1, 0, 1 captured, each held to the end of the next high phase; q3 at 0 before its
*   reset in cycle 2 and 1 after. sff_uw: the flop's own supply over 10 .. 810 ns.
* hold_margin_ps = min_path_ps - hold_ps (-999 when a check failed).
.include ../cells/falran_xortree.spice
.param tdhf=1.5n tdhr=1.5n
vsup vdds 0 {vdd}
vga gai 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 2n 0 2.2n {vdd} 3.8n {vdd} 4n 0)
xcka gai ca0 ca1 ca2 ca3 ca4 ca5 ca6 ca7 ckh vdds 0 falran_clktree
cwckh ckh 0 6f  $ the core's wire on cks
vdhf dhfi 0 pwl(0 0 2.3n 0 2.5n {vdd} {4e-9+tdhf} {vdd} {4.2e-9+tdhf} 0)
vdhr dhri 0 pwl(0 {vdd} 2.3n {vdd} 2.5n 0 {4e-9+tdhr} 0 {4.2e-9+tdhr} {vdd})
xd5f dhfi 0 d5f vdds 0 falran_xor
xd5r dhri 0 d5r vdds 0 falran_xor
cw5f d5f 0 16f  $ falran_xortree's level-5 wire, then its root wire (4 fF)
cw5r d5r 0 16f
xd6f d5f 0 dhf vdds 0 falran_xor
xd6r d5r 0 dhr vdds 0 falran_xor
cw6f dhf 0 4f
cw6r dhr 0 4f
xfhf dhf ckh qhf vdds 0 falran_sff
xfhr dhr ckh qhr vdds 0 falran_sff
cqhf qhf 0 2f  $ always-on AND input
cqhr qhr 0 2f
* ---- part B: gclk rising at 10, 410, 810 ns, falling at 210, 610, 1010 ns
vgb gbi 0 pwl(0 0 10n 0 10.2n {vdd} 210n {vdd} 210.2n 0 410n 0 410.2n {vdd} 610n {vdd} 610.2n 0
+ 810n 0 810.2n {vdd} 1010n {vdd} 1010.2n 0)
cwg gbi 0 10f  $ gclk's wire in falran_core
xck gbi ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 cks vdds 0 falran_clktree
cwck0 ck0 0 6f  $ the core's wire from a leaf to its tile, and to the flop
cwck7 ck7 0 6f
cwcks cks 0 6f
xnw vdds vnw 0 falran_nwbias
xt0 ck0 q0 q1 q2 q3 q4 q5 q6 q7 vdds vnw 0 falran_tile
xt1 0 q8 q9 q10 q11 q12 q13 q14 q15 vdds vnw 0 falran_tile
xt2 0 q16 q17 q18 q19 q20 q21 q22 q23 vdds vnw 0 falran_tile
xt3 0 q24 q25 q26 q27 q28 q29 q30 q31 vdds vnw 0 falran_tile
xt4 0 q32 q33 q34 q35 q36 q37 q38 q39 vdds vnw 0 falran_tile
xt5 0 q40 q41 q42 q43 q44 q45 q46 q47 vdds vnw 0 falran_tile
xt6 0 q48 q49 q50 q51 q52 q53 q54 q55 vdds vnw 0 falran_tile
xt7 ck7 q56 q57 q58 q59 q60 q61 q62 q63 vdds vnw 0 falran_tile
xx q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25
+ q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49
+ q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 x vdds 0 falran_xortree
vtf vdds vdd_f 0  $ the flop's supply tap
xs x cks sq vdd_f 0 falran_sff
csq sq 0 2f  $ always-on AND input
* decisions, a sign per period (+1: q = 1, -1: q = 0), on from 1 to 59 ns of each period
vs1 s1 0 pulse(0 1 0 1n 1n 57n 400n)  $ q = 1 in every cycle
vsa sa 0 pwl(0 0 1n -1 59n -1 60n 0 400n 0 401n 1 459n 1 460n 0 800n 0 801n 1 859n 1 860n 0)  $ q0
vsb sb 0 pwl(0 0 1n 1 59n 1 60n 0 400n 0 401n -1 459n -1 460n 0 800n 0 801n 1 859n 1 860n 0)  $ cycle 2
vsc sc 0 pwl(0 0 1n 1 59n 1 60n 0 400n 0 401n -1 459n -1 460n 0 800n 0 801n -1 859n -1 860n 0)  $ q63
* the extracted tile is flat: unit u's nodes are xu<u>_n1 and xu<u>_n2; the current flows into n1
bf0 xt0.xu0_n2 xt0.xu0_n1 i = 20u * v(sa) * v(ck0) / {vdd}
bf1 xt0.xu1_n2 xt0.xu1_n1 i = 20u * v(sb) * v(ck0) / {vdd}
bf2 xt0.xu2_n2 xt0.xu2_n1 i = 20u * v(sb) * v(ck0) / {vdd}
bf3 xt0.xu3_n2 xt0.xu3_n1 i = 20u * v(sb) * v(ck0) / {vdd}
bf4 xt0.xu4_n2 xt0.xu4_n1 i = 20u * v(s1) * v(ck0) / {vdd}
bf5 xt0.xu5_n2 xt0.xu5_n1 i = 20u * v(sb) * v(ck0) / {vdd}
bf6 xt0.xu6_n2 xt0.xu6_n1 i = 20u * v(s1) * v(ck0) / {vdd}
bf7 xt0.xu7_n2 xt0.xu7_n1 i = 20u * v(s1) * v(ck0) / {vdd}
bf56 xt7.xu0_n2 xt7.xu0_n1 i = 20u * v(s1) * v(ck7) / {vdd}
bf57 xt7.xu1_n2 xt7.xu1_n1 i = 20u * v(sb) * v(ck7) / {vdd}
bf58 xt7.xu2_n2 xt7.xu2_n1 i = 20u * v(sb) * v(ck7) / {vdd}
bf59 xt7.xu3_n2 xt7.xu3_n1 i = 20u * v(s1) * v(ck7) / {vdd}
bf60 xt7.xu4_n2 xt7.xu4_n1 i = 20u * v(sb) * v(ck7) / {vdd}
bf61 xt7.xu5_n2 xt7.xu5_n1 i = 20u * v(s1) * v(ck7) / {vdd}
bf62 xt7.xu6_n2 xt7.xu6_n1 i = 20u * v(s1) * v(ck7) / {vdd}
bf63 xt7.xu7_n2 xt7.xu7_n1 i = 20u * v(sc) * v(ck7) / {vdd}
.control
set num_threads=1
save v(ckh) v(dhf) v(dhr) v(qhf) v(qhr) v(cks) v(ck0) v(ck7) v(x) v(sq) v(q3) v(vdds) i(vtf)
* part A: vectors [flop f, flop r], made before the first tran so they live in the const plot
let kr = vector(2)
let kf = 1 - kr
let lo = -0.4e-9*unitvec(2)
let hi = 1.5e-9*unitvec(2)
let m = hi
let cq = unitvec(2)
let hd = unitvec(2)
let bad = 0
let stp = 0
while stp lt 12
  if stp gt 0
    let m = (stp eq 1)*lo + (stp gt 1)*(lo + hi)/2
  end
  let mf = m[0]
  let mr = m[1]
  alterparam tdhf = $&mf
  alterparam tdhr = $&mr
  reset
  tran 2p 6.5n 0 25p
  let vd = v(vdds)[0]
  meas tran tck when v(ckh)=0.5*vd fall=1 from=3n to=5n
  meas tran tdf when v(dhf)=0.5*vd fall=1 from=2.8n to=6.4n
  meas tran tdr when v(dhr)=0.5*vd rise=1 from=2.8n to=6.4n
  if stp eq 0
    meas tran tqf when v(qhf)=0.5*vd rise=1 from=3.9n to=6.4n
    meas tran tqr when v(qhr)=0.5*vd fall=1 from=3.9n to=6.4n
    let cq = (tqf - tck)*kf + (tqr - tck)*kr
  end
  let tl = tck + 1.1*cq
  let tlf = tl[0]
  let tlr = tl[1]
  meas tran qaf find v(qhf) at=$&tlf
  meas tran qar find v(qhr) at=$&tlr
  meas tran qef find v(qhf) at=6.4n
  meas tran qer find v(qhr) at=6.4n
  let ok = ((qaf ge 0.5*vd) & (qef ge 0.9*vd))*kf + ((qar le 0.5*vd) & (qer le 0.1*vd))*kr
  let bad = bad + (stp eq 0)*(vecmin(ok) lt 1)
  * keep the passing tdh in hi and its hold in hd, the failing one in lo
  let hd = ok*((tdf - tck)*kf + (tdr - tck)*kr) + (1 - ok)*hd
  let hi = ok*m + (1 - ok)*hi
  let lo = ok*lo + (1 - ok)*m
  let stp = stp + 1
end
* part B: the real path, three cycles
reset
tran 5p 1020n 0 0.5n
let vd = v(vdds)[0]
meas tran tc1 when v(ck0)=0.5*vd fall=1 from=205n to=215n
meas tran tc2 when v(ck0)=0.5*vd fall=1 from=605n to=615n
meas tran tc3 when v(ck7)=0.5*vd fall=1 from=1005n to=1015n
meas tran ts1 when v(cks)=0.5*vd fall=1 from=205n to=215n
meas tran tx1 when v(x)=0.5*vd fall=1 from=205n to=215n
meas tran tx3 when v(x)=0.5*vd fall=1 from=1005n to=1015n
meas tran xg2 max v(x) from=605n to=615n
let min_path_ps = vecmin((tx1 - tc1)*kf + (tx3 - tc3)*kr)*1e12
if xg2 gt 0.5*vd
  meas tran tx2 when v(x)=0.5*vd rise=1 from=605n to=615n
  if (tx2 - tc2)*1e12 lt min_path_ps
    let min_path_ps = (tx2 - tc2)*1e12
  end
end
meas tran isf avg i(vtf) from=10n to=810n
* captures: x before each edge and just after the first; sq after each edge and at the end of
* the next high phase; q3 before and after its reset in cycle 2
compose tat values 209n 609n 1009n 220n 215n 609n 615n 1009n 1019n 600n 620n
compose xexp values 1 0 1 0 1 1 0 0 1 0 1
let capture_ok = 1
let k = 0
while k lt 11
  let tk = tat[k]
  meas tran vk find v(x) at=$&tk
  if (k ge 4) & (k lt 9)
    meas tran vk find v(sq) at=$&tk
  end
  if k ge 9
    meas tran vk find v(q3) at=$&tk
  end
  if abs(vk - xexp[k]*vd) gt 0.1*vd
    let capture_ok = 0
  end
  let k = k + 1
end
if (bad gt 0) | (capture_ok lt 1) | (isf lt 0)
  let capture_ok = 0
  let bad = 1
end
let hold_fall_ps = hd[0]*1e12
let hold_rise_ps = hd[1]*1e12
let hold_ps = vecmax(hd)*1e12
let clk_q_ps = vecmax(cq)*1e12
let hold_margin_ps = min_path_ps - hold_ps - bad*(min_path_ps - hold_ps + 999)
let skew_tile_after_cks_ps = (tc1 - ts1)*1e12
let sff_uw = isf*vd*1e6
echo "hold_fall_ps = $&hold_fall_ps"
echo "hold_rise_ps = $&hold_rise_ps"
echo "hold_ps = $&hold_ps"
echo "clk_q_ps = $&clk_q_ps"
echo "min_path_ps = $&min_path_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "skew_tile_after_cks_ps = $&skew_tile_after_cks_ps"
echo "x_glitch_at_reset_v = $&xg2"
echo "sff_uw = $&sff_uw"
echo "capture_ok = $&capture_ok"
.endc
.end
