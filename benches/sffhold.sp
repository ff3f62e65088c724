* sffhold: falran_sff hold time against the shortest path from the same falling clock edge (D5)
* Part A, the flop's hold (a .control loop of short runs): two flops on one clock leaf; each d comes
*   through a unit-like buffer and one falran_xor (b = 0), so it has the tree's edge. d moves tdh
*   after the capturing edge: on flop f it falls (the flop must keep 1), on flop r it rises (keep 0).
*   A run passes when q reaches the kept value no more than 10% later than at tdh = 1.5 ns (the
*   reference run, which gives clk_q_ps) and holds it (past 90% of the swing at 6.4 ns). Run 1
*   tries tdh = -0.4 ns, then 10 bisections (1.9 ps). hold = d at vdd/2 - ck at vdd/2 at the
*   passing bound; hold_fall_ps (flop f), hold_rise_ps (flop r), hold_ps the larger.
* Part B, the real shortest path (one run of three 400 ns cycles): falran_sff on x of the real
*   falran_xortree, whose 64 inputs come from unit-like drivers: NAND2(tile clock, decision), then
*   the unit's output buffer. The flop's clock cks and the tile clock come from one source through
*   their own leaves. min_path_ps runs from the tile clock at vdd/2 falling to x's first vdd/2
*   crossing after it, glitches included: cks and tile clocks falling together, the core's worst
*   case. Their skew is printed apart (skew_tile_after_cks_ps) and not counted.
*   Decisions (the net on each driver, table below), x before each falling edge:
*     cycle 1 (ck high 10 .. 210 ns): q0 alone at 0, x = 1; reset through an a input at every level
*     cycle 2 (410 .. 610 ns): 32 units at 0, x = 0; they reset together: glitches only (x_glitch_at_reset_v)
*     cycle 3 (810 .. 1010 ns): q63 alone at 0, x = 1; reset through a b input at every level
*   capture_ok: 1, 0, 1 captured, each held to the end of the following high phase; q3, one of
*   cycle 2's units, at 0 before its reset and 1 after it.
*   sff_uw: the flop's own supply over two cycles (10 .. 810 ns).
* hold_margin_ps = min_path_ps - hold_ps (-999 when a check failed).
.include ../cells/falran_xor.spice
.include ../cells/falran_xortree.spice
.include ../cells/falran_sff.spice

.param tdhf=1.5n tdhr=1.5n

* clock leaf like a falran_clktree output stage (non-inverting pair)
.subckt leaf in o vdds vss
xp1 n in vdds vdds sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xn1 n in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xp2 o n vdds vdds sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xn2 o n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
cw o vss 5f  $ wire load of the clock branch
.ends leaf
* tile clock: 16x stronger, 64 NAND clock inputs
.subckt tleaf in o vdds vss
xp1 n in vdds vdds sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xn1 n in vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xp2 o n vdds vdds sg13_lv_pmos w=9.6u l=0.13u ng=8 ad=3.264p as=3.264p pd=19.88u ps=19.88u
xn2 o n vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4 ad=1.632p as=1.632p pd=10.28u ps=10.28u
cw o vss 40f  $ wire load of the tile clock net
.ends tleaf
* unit-like output buffer: nmos/pmos 0.15u/0.3u, then 0.3u/0.6u as the unit's
.subckt buf in q vdds vss
xp1 nb in vdds vdds sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xn1 nb in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp2 q nb vdds vdds sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xn2 q nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends buf
* a unit as seen from its output: NAND2 with ck on both halves' paths, then the output buffer
.subckt udrv ck oth q vdds vss
xpa n ck vdds vdds sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpb n oth vdds vdds sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xna n ck m vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xnb m oth vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
cn n vss 2f  $ cross-coupled wire and the other NAND's gate
xb n q vdds vss buf
cw q vss 2f  $ wire load from the unit to its level-1 cell
.ends udrv
* eight of them, as one tile's units
.subckt udrv8 ck o0 o1 o2 o3 o4 o5 o6 o7 q0 q1 q2 q3 q4 q5 q6 q7 vdds vss
xu0 ck o0 q0 vdds vss udrv
xu1 ck o1 q1 vdds vss udrv
xu2 ck o2 q2 vdds vss udrv
xu3 ck o3 q3 vdds vss udrv
xu4 ck o4 q4 vdds vss udrv
xu5 ck o5 q5 vdds vss udrv
xu6 ck o6 q6 vdds vss udrv
xu7 ck o7 q7 vdds vss udrv
.ends udrv8
* data driver for part A: unit-like buffer, then one XOR level (b = 0) so d has the tree's edge
.subckt ddrv in d vdds vss
xb in a vdds vss buf
xx a vss d vdds vss falran_xor
cw d vss 4f  $ root wire to the flop, as in falran_xortree
.ends ddrv

vsup vdds 0 {vdd}
vss vss 0 0
* part A: ck falls at 1.2 ns (sets q to the value to keep), rises at 2.2 ns, captures at 4.0 .. 4.2 ns
vckh ckhi 0 pwl(0 {vdd} 1n {vdd} 1.2n 0 2n 0 2.2n {vdd} 4n {vdd} 4.2n 0)
xlh ckhi ckh vdds vss leaf
vdhf dhfi 0 pwl(0 0 2.3n 0 2.5n {vdd} {4e-9+tdhf} {vdd} {4.2e-9+tdhf} 0)
vdhr dhri 0 pwl(0 {vdd} 2.3n {vdd} 2.5n 0 {4e-9+tdhr} 0 {4.2e-9+tdhr} {vdd})
xdhf dhfi dhf vdds vss ddrv
xdhr dhri dhr vdds vss ddrv
xfhf dhf ckh qhf vdds vss falran_sff
xfhr dhr ckh qhr vdds vss falran_sff
cqhf qhf vss 2f  $ always-on AND input
cqhr qhr vss 2f  $ always-on AND input
* part B: clock low at 0, rising 10, 410, 810 ns, falling 210, 610, 1010 ns
vck cki 0 pwl(0 0 10n 0 10.2n {vdd} 210n {vdd} 210.2n 0 410n 0 410.2n {vdd} 610n {vdd} 610.2n 0
+ 810n 0 810.2n {vdd} 1010n {vdd} 1010.2n 0)
xls cki cks vdds vss leaf
xlt cki ckt vdds vss tleaf
* decisions: a unit whose other half is high while ck is high gives q = 0, until ck falls
voa oa 0 pwl(0 {vdd} 700n {vdd} 700.2n 0)   $ q0: cycles 1 and 2
vob ob 0 pwl(0 0 300n 0 300.2n {vdd} 700n {vdd} 700.2n 0)   $ 31 units: cycle 2
voc oc 0 pwl(0 0 750n 0 750.2n {vdd})   $ q63: cycle 3
* which decision drives which unit (vss: q stays 1); the ob set is the scattered draw of xorsettle's P1
*            o q8k+0 .. q8k+7             q8k+0 .. q8k+7
xb0 ckt oa  vss vss ob  ob  ob  ob  ob    q0 q1 q2 q3 q4 q5 q6 q7             vdds vss udrv8
xb1 ckt vss ob  vss vss vss ob  ob  ob    q8 q9 q10 q11 q12 q13 q14 q15       vdds vss udrv8
xb2 ckt vss vss vss vss vss vss vss ob    q16 q17 q18 q19 q20 q21 q22 q23     vdds vss udrv8
xb3 ckt vss ob  ob  ob  vss vss vss vss   q24 q25 q26 q27 q28 q29 q30 q31     vdds vss udrv8
xb4 ckt ob  vss ob  ob  ob  ob  ob  ob    q32 q33 q34 q35 q36 q37 q38 q39     vdds vss udrv8
xb5 ckt vss ob  vss vss vss vss ob  ob    q40 q41 q42 q43 q44 q45 q46 q47     vdds vss udrv8
xb6 ckt ob  vss vss ob  ob  vss vss vss   q48 q49 q50 q51 q52 q53 q54 q55     vdds vss udrv8
xb7 ckt vss ob  ob  ob  ob  vss ob  oc    q56 q57 q58 q59 q60 q61 q62 q63     vdds vss udrv8
xtree q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ x vdds vss falran_xortree
vsf vdd_f 0 {vdd}
xs x cks sq vdd_f vss falran_sff
csq sq vss 2f  $ always-on AND input

.control
set num_threads=1
save v(ckh) v(dhf) v(dhr) v(qhf) v(qhr) v(cks) v(ckt) v(x) v(sq) v(q3) v(vdds) i(vsf)
* ---- part A. Two-element vectors: [flop f, flop r]. Made before the first tran, so they live in
* the const plot and outlast the plot that each tran opens; what a run measures lives in its plot.
let kr = vector(2)
let kf = 1 - kr
let lo = -0.4e-9*unitvec(2)
let hi = 1.5e-9*unitvec(2)
let m = hi
let mf = 0
let mr = 0
let cq = unitvec(2)
let hd = unitvec(2)
let bad = 0
let stp = 0
while stp lt 12
  if stp eq 1
    let m = lo
  end
  if stp gt 1
    let m = (lo + hi)/2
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
  * pass: q on the kept side of vdd/2 at 1.1 times the reference clock-to-q, and past 90% at the end
  let tl = tck + 1.1*cq
  let tlf = tl[0]
  let tlr = tl[1]
  meas tran qaf find v(qhf) at=$&tlf
  meas tran qar find v(qhr) at=$&tlr
  meas tran qef find v(qhf) at=6.4n
  meas tran qer find v(qhr) at=6.4n
  let ok = ((qaf ge 0.5*vd) & (qef ge 0.9*vd))*kf + ((qar le 0.5*vd) & (qer le 0.1*vd))*kr
  if (stp eq 0) & (vecmin(ok) lt 1)
    let bad = 1
  end
  * keep the passing tdh in hi and its hold in hd, the failing one in lo
  let hd = ok*((tdf - tck)*kf + (tdr - tck)*kr) + (1 - ok)*hd
  let hi = ok*m + (1 - ok)*hi
  let lo = ok*lo + (1 - ok)*m
  let okf = ok[0]
  let okr = ok[1]
  echo "step $&stp tdhf $&mf pass $&okf tdhr $&mr pass $&okr"
  let stp = stp + 1
end
* ---- part B: the real path, three cycles
reset
tran 5p 1020n 0 0.5n
let vd = v(vdds)[0]
let v10 = 0.1*vd
let v50 = 0.5*vd
let v90 = 0.9*vd
meas tran tc1 when v(ckt)=v50 fall=1 from=205n to=215n
meas tran tc2 when v(ckt)=v50 fall=1 from=605n to=615n
meas tran tc3 when v(ckt)=v50 fall=1 from=1005n to=1015n
meas tran ts1 when v(cks)=v50 fall=1 from=205n to=215n
let skew_tile_after_cks_ps = (tc1 - ts1)*1e12
meas tran tx1 when v(x)=v50 fall=1 from=205n to=215n
meas tran tx3 when v(x)=v50 fall=1 from=1005n to=1015n
meas tran xg2 max v(x) from=605n to=615n
let min_path_ps = (tx1 - tc1)*1e12
if (tx3 - tc3)*1e12 lt min_path_ps
  let min_path_ps = (tx3 - tc3)*1e12
end
if xg2 gt v50
  meas tran tx2 when v(x)=v50 rise=1 from=605n to=615n
  if (tx2 - tc2)*1e12 lt min_path_ps
    let min_path_ps = (tx2 - tc2)*1e12
  end
end
let x_glitch_at_reset_v = xg2
meas tran isf avg i(vsf) from=10n to=810n
let sff_uw = -isf*vd*1e6
if isf gt 0
  let bad = 1
end
* captures: x before each edge and just after the first; sq after each edge and at the end of
* the following high phase; q3, one of the 31 units of cycle 2, decided 0 and then reset
compose tat values 209n 609n 1009n 220n 215n 609n 615n 1009n 1019n 600n 620n
compose xexp values 1 0 1 0 1 1 0 0 1 0 1
let capture_ok = 1
let k = 0
while k lt 11
  let tk = tat[k]
  if k lt 4
    meas tran vk find v(x) at=$&tk
  end
  if (k ge 4) & (k lt 9)
    meas tran vk find v(sq) at=$&tk
  end
  if k ge 9
    meas tran vk find v(q3) at=$&tk
  end
  if ((xexp[k] eq 1) & (vk lt v90)) | ((xexp[k] eq 0) & (vk gt v10))
    let capture_ok = 0
  end
  let k = k + 1
end
if (bad gt 0) | (capture_ok lt 1)
  let capture_ok = 0
  let bad = 1
end
* part A's results, from the vectors in the const plot
let hold_fall_ps = hd[0]*1e12
let hold_rise_ps = hd[1]*1e12
let hold_ps = vecmax(hd)*1e12
let clk_q_ps = vecmax(cq)*1e12
let hold_margin_ps = min_path_ps - hold_ps
if bad gt 0
  let hold_margin_ps = -999
end
let tran_points = length(time)
echo "hold_fall_ps = $&hold_fall_ps"
echo "hold_rise_ps = $&hold_rise_ps"
echo "hold_ps = $&hold_ps"
echo "clk_q_ps = $&clk_q_ps"
echo "min_path_ps = $&min_path_ps"
echo "hold_margin_ps = $&hold_margin_ps"
echo "skew_tile_after_cks_ps = $&skew_tile_after_cks_ps"
echo "x_glitch_at_reset_v = $&x_glitch_at_reset_v"
echo "sff_uw = $&sff_uw"
echo "capture_ok = $&capture_ok"
echo "tran_points = $&tran_points"
.endc
.end
