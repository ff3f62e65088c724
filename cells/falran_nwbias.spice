* falran_nwbias: forward bias of the units' PMOS n-well, vnw = VDDS - b (design-review D16, D22, D23).
* Ports: vdds (the switched rail: the block draws nothing in power-down), vnw (the units' n-well),
* vss.
*
* b is the source-gate drop of a long, narrow lv PMOS diode (xpr) at a small current: a threshold
* drop, so it is largest at ss and cold (where the latch needs it) and falls with temperature and
* at ff. The current is set by a high-resistance poly resistor at the foot of a two-diode chain:
*   VDDS -> xpr (diode, b) -> vr -> xpg (diode) -> vg -> xr (rhigh) -> vss
* The output is a class-AB replica of that chain: xpu1..8 are eight copies of xpr, diode-connected
* from VDDS to vnw (they pull vnw up exponentially when the bias is above b), and xpd1..8 are eight
* copies of xpg as source followers from vnw (gate vg, drain vss; they pull vnw down exponentially
* when it is above vr). With equal currents in each pair, vnw sits at vr. The well current of the
* units' forward-biased p+ junctions flows into vnw and is sunk by xpd (vnw rises a little, the bias
* falls: it is self-limiting at ff_hot).
* Chain DC point, hand runs (generator alone, the kit's corners): with rhigh l = 1500u, b = 0.483 V
* at ss_cold and 0.456 V at ff_cold; at l = 2000u (this cell) the nwbias bench gives 0.473 (ss_cold),
* 0.453 (tt), 0.438 (ff_cold), 0.407 V (ff_hot). The current is set by a resistor rather than a long
* triode NMOS: a stack of 20 to 30 NMOS of 0.15u x 10u found no operating point in ngspice, and
* 5 such NMOS gave equal bias at ss_cold and ff_cold (their current rises 3.7 times between them).
* Well capacitors: xcc (VDDS to vnw) and xcg (vnw to vss), split half and half (with the units'
* junctions, mostly to VDDS, vnw rides at about 0.6 VDDS during the wake-up ramp, a bias near b);
* they hold the well against the kick of the clock edges: 90 mV at the first rising edge without
* them (hand run at tt, 0.53 pF of well), 34 mV (tt) and 38 mV (ss_cold) with them (nwbias bench).
* Both are lv PMOS in accumulation (gate above the n-well), as falran_power's decoupling, which
* gives 10 fF/um2 and 0.2 pA/um2 of gate leakage.
* Bootstrap capacitors xcvr and xcvg (VDDS to vr and vg) carry the reference nodes up with the ramp
* so that the chain's nanoamp diodes need not charge them alone during the ramp.
* Junctions: ad = as = W*0.34u, pd = ps = 2*(W+0.34u).
.subckt falran_nwbias vdds vnw vss
* reference chain
xpr vr vr vdds vdds sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ sets b: narrow and long for 0.47 V at ss_cold at ~20 nA; 1.2 um2 against its Vt mismatch
xpg vg vg vr vr sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ level shift for the followers' gate; own well at its source (no body effect), as xpd
xr vg vss vss rhigh w=0.5u l=2000u  $ about 5.9 Mohm (typ): 20 nA at ss_cold, 60 nA at tt in the chain
xcvr vr vdds vr vr sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ bootstrap of vr to VDDS (accumulation, ~40 fF)
xcvg vg vdds vg vg sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ bootstrap of vg to VDDS (accumulation, ~20 fF)
* output: eight copies of each chain device (separate devices, each with its own mismatch)
xpu1 vnw vnw vdds vdds sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ pull-up: copy 1 of xpr
xpu2 vnw vnw vdds vdds sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ pull-up: copy 2 of xpr
xpu3 vnw vnw vdds vdds sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ pull-up: copy 3 of xpr
xpu4 vnw vnw vdds vdds sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ pull-up: copy 4 of xpr
xpu5 vnw vnw vdds vdds sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ pull-up: copy 5 of xpr
xpu6 vnw vnw vdds vdds sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ pull-up: copy 6 of xpr
xpu7 vnw vnw vdds vdds sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ pull-up: copy 7 of xpr
xpu8 vnw vnw vdds vdds sg13_lv_pmos w=0.3u l=4u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ pull-up: copy 8 of xpr
xpd1 vss vg vnw vnw sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pull-down follower: copy 1 of xpg
xpd2 vss vg vnw vnw sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pull-down follower: copy 2 of xpg
xpd3 vss vg vnw vnw sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pull-down follower: copy 3 of xpg
xpd4 vss vg vnw vnw sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pull-down follower: copy 4 of xpg
xpd5 vss vg vnw vnw sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pull-down follower: copy 5 of xpg
xpd6 vss vg vnw vnw sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pull-down follower: copy 6 of xpg
xpd7 vss vg vnw vnw sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pull-down follower: copy 7 of xpg
xpd8 vss vg vnw vnw sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pull-down follower: copy 8 of xpg
* well capacitors (accumulation PMOS)
xcc1 vnw vdds vnw vnw sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ VDDS to vnw, ~1 pF at 10 fF/um2
xcc2 vnw vdds vnw vnw sg13_lv_pmos w=10u l=5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ VDDS to vnw, ~0.5 pF
xcg1 vss vnw vss vss sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ vnw to vss, ~1 pF (its n-well on vss)
xcg2 vss vnw vss vss sg13_lv_pmos w=10u l=5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ vnw to vss, ~0.5 pF
.ends falran_nwbias
