* xorsettle: falran_xortree settling, function and power at 2.5 MHz
* Driven: the tree's 64 inputs, each from a unit-like driver (inverter pair on its own supply,
* output inverter 0.3u/0.6u like the unit buffer, 2 fF of wire), fed from 10 shared PWL sources
* with 200 ps edges. The flop falran_sff (ck high) loads x as in the core. Idle state between the
* patterns: every input 1 (clock low, units reset), x = 0.
* Sources (an input that falls is a unit resolving to 0):
*   r0 .. r7  P1: fall at 10 + k/8 ns (class k), rise at 210 ns;
*             P2: fall again at 410 + (7-k)/8 ns (reverse order), rise at 440 ns
*   u0  (q0)  as class 0 in P1 (10.0 ns), last in P2 (411.0 ns); P3: falls alone at 470 ns
*   u63 (q63) P1 only, last at 11.0 ns; P4: falls alone at 510 ns
*   hi        tied high: the 31 inputs that stay 1
* Patterns, checked in one run:
*   P1  33 inputs fall over 1 ns, as units resolve: x -> 1. At every level some cells (10, 9, 6,
*       4, 2, 1 from level 1) have inputs of this set under both a and b: glitches.
*       The whole cycle 10 .. 410 ns gives the tree's power (xortree_uw) and the drivers'.
*   P2  the same inputs less q63 (32) fall over 1 ns in the other order: x toggles and ends at 0.
*   P3  q0 alone: the a input of a cell at every level.   P4  q63 alone: the b input at every level.
* settle = the last input's q crossing vdd/2 to the last time x enters 10% of its final rail
* (0 when x never leaves it); settle_ns is the worst of the four. xor_ok: x at the end of each
* window is the XOR of the inputs (1, 0, 0, 0, 1, 1, 0 at 200, 400, 438, 468, 488, 528, 549 ns).
.include ../cells/falran_xor.spice
.include ../cells/falran_xortree.spice
.include ../cells/falran_sff.spice

* a unit's output as the tree sees it
.subckt drv in q vdds vss
xp1 nb in vdds vdds sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xn1 nb in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xp2 q nb vdds vdds sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xn2 q nb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
cw q vss 2f  $ wire load from the unit to its level-1 cell
.ends drv
* eight of them, as one tile's units
.subckt drv8 i0 i1 i2 i3 i4 i5 i6 i7 q0 q1 q2 q3 q4 q5 q6 q7 vdds vss
xd0 i0 q0 vdds vss drv
xd1 i1 q1 vdds vss drv
xd2 i2 q2 vdds vss drv
xd3 i3 q3 vdds vss drv
xd4 i4 q4 vdds vss drv
xd5 i5 q5 vdds vss drv
xd6 i6 q6 vdds vss drv
xd7 i7 q7 vdds vss drv
.ends drv8

vdrv vdd_d 0 {vdd}
vtree vdd_t 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
vr0 r0 0 pwl(0 {vdd} 10.000n {vdd} 10.200n 0 210n 0 210.2n {vdd} 410.875n {vdd} 411.075n 0 440n 0 440.2n {vdd})
vr1 r1 0 pwl(0 {vdd} 10.125n {vdd} 10.325n 0 210n 0 210.2n {vdd} 410.750n {vdd} 410.950n 0 440n 0 440.2n {vdd})
vr2 r2 0 pwl(0 {vdd} 10.250n {vdd} 10.450n 0 210n 0 210.2n {vdd} 410.625n {vdd} 410.825n 0 440n 0 440.2n {vdd})
vr3 r3 0 pwl(0 {vdd} 10.375n {vdd} 10.575n 0 210n 0 210.2n {vdd} 410.500n {vdd} 410.700n 0 440n 0 440.2n {vdd})
vr4 r4 0 pwl(0 {vdd} 10.500n {vdd} 10.700n 0 210n 0 210.2n {vdd} 410.375n {vdd} 410.575n 0 440n 0 440.2n {vdd})
vr5 r5 0 pwl(0 {vdd} 10.625n {vdd} 10.825n 0 210n 0 210.2n {vdd} 410.250n {vdd} 410.450n 0 440n 0 440.2n {vdd})
vr6 r6 0 pwl(0 {vdd} 10.750n {vdd} 10.950n 0 210n 0 210.2n {vdd} 410.125n {vdd} 410.325n 0 440n 0 440.2n {vdd})
vr7 r7 0 pwl(0 {vdd} 10.875n {vdd} 11.075n 0 210n 0 210.2n {vdd} 410.000n {vdd} 410.200n 0 440n 0 440.2n {vdd})
vu0 u0 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 210n 0 210.2n {vdd} 411n {vdd} 411.2n 0 440n 0 440.2n {vdd}
+ 470n {vdd} 470.2n 0 490n 0 490.2n {vdd})
vu63 u63 0 pwl(0 {vdd} 11n {vdd} 11.2n 0 210n 0 210.2n {vdd} 510n {vdd} 510.2n 0 530n 0 530.2n {vdd})

* which source drives which input (a scattered draw, the classes spread over every level)
*       in q8k+0 .. q8k+7                q8k+0 .. q8k+7
xb0 u0 hi hi r6 r5 r1 r4 r4     q0 q1 q2 q3 q4 q5 q6 q7             vdd_d vss drv8
xb1 hi r7 hi hi hi r5 r2 r7     q8 q9 q10 q11 q12 q13 q14 q15       vdd_d vss drv8
xb2 hi hi hi hi hi hi hi r0     q16 q17 q18 q19 q20 q21 q22 q23     vdd_d vss drv8
xb3 hi r3 r6 r1 hi hi hi hi     q24 q25 q26 q27 q28 q29 q30 q31     vdd_d vss drv8
xb4 r3 hi r0 r5 r6 r4 r7 r2     q32 q33 q34 q35 q36 q37 q38 q39     vdd_d vss drv8
xb5 hi r5 hi hi hi hi r4 r4     q40 q41 q42 q43 q44 q45 q46 q47     vdd_d vss drv8
xb6 r3 hi hi r6 r7 hi hi hi     q48 q49 q50 q51 q52 q53 q54 q55     vdd_d vss drv8
xb7 hi r3 r5 r0 r5 hi r5 u63    q56 q57 q58 q59 q60 q61 q62 q63     vdd_d vss drv8

xtree q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47
+ q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63
+ x vdd_t vss falran_xortree
xload x vdd_d sq vdd_d vss falran_sff
csq sq vss 2f  $ always-on AND input

.control
set num_threads=1
save v(x) v(q0) v(q63) v(vdd_t) i(vtree) i(vdrv)
* the step is capped at 0.5 ns over the idle phases; the error control refines the edges
tran 5p 550n 0 0.5n
let vd = v(vdd_t)[0]
let v10 = 0.1*vd
let v50 = 0.5*vd
let v90 = 0.9*vd
* settling: the last input (q63, q0, q0, q63) to x's last entry into its final rail's 10%
meas tran tq1 when v(q63)=v50 fall=1 from=5n to=30n
meas tran tx1 when v(x)=v90 rise=last from=5n to=200n
let settle_p1_ns = (tx1 - tq1)*1e9
meas tran tq2 when v(q0)=v50 fall=1 from=405n to=430n
meas tran xm2 max v(x) from=405n to=438n
let settle_p2_ns = 0
if xm2 gt v10
  meas tran tx2 when v(x)=v10 fall=last from=405n to=438n
  let settle_p2_ns = (tx2 - tq2)*1e9
end
meas tran tq3 when v(q0)=v50 fall=1 from=465n to=488n
meas tran tx3 when v(x)=v90 rise=last from=465n to=488n
let settle_q0_ns = (tx3 - tq3)*1e9
meas tran tq4 when v(q63)=v50 fall=1 from=505n to=528n
meas tran tx4 when v(x)=v90 rise=last from=505n to=528n
let settle_q63_ns = (tx4 - tq4)*1e9
compose sv values $&settle_p1_ns $&settle_p2_ns $&settle_q0_ns $&settle_q63_ns
let settle_ns = vecmax(sv)
* function: x at the end of each window against its expected value
let xor_ok = 1
compose tend values 200n 400n 438n 468n 488n 528n 549n
compose xexp values 1 0 0 0 1 1 0
let k = 0
while k lt 7
  let tk = tend[k]
  meas tran xk find v(x) at=$&tk
  if (xexp[k] eq 1) & (xk lt v90)
    let xor_ok = 0
  end
  if (xexp[k] eq 0) & (xk gt v10)
    let xor_ok = 0
  end
  let k = k + 1
end
* power over one whole cycle, 10 .. 410 ns
meas tran it avg i(vtree) from=10n to=410n
meas tran idr avg i(vdrv) from=10n to=410n
let xortree_uw = -it*vd*1e6
let drivers_uw = -idr*vd*1e6
let tran_points = length(time)
echo "settle_p1_ns = $&settle_p1_ns"
echo "settle_p2_ns = $&settle_p2_ns"
echo "settle_q0_ns = $&settle_q0_ns"
echo "settle_q63_ns = $&settle_q63_ns"
echo "settle_ns = $&settle_ns"
echo "xor_ok = $&xor_ok"
echo "xortree_uw = $&xortree_uw"
echo "drivers_uw = $&drivers_uw"
echo "tran_points = $&tran_points"
.endc
.end
