* falran_nwbias: forward bias of the units' PMOS n-well, vnw = VDDS - b (design-review D16, D22, D23).
* Ports: vdds (the switched rail: the block draws nothing in power-down), vnw (the units' n-well),
* vss.
*
* b is the source-gate drop of a narrow lv PMOS diode (xpr) at a small current: a threshold drop,
* so it is largest at ss and cold (where the latch needs it) and falls with temperature and at ff.
* The current is set by a high-resistance poly resistor at the foot of a two-diode chain:
*   VDDS -> xpr (diode, b) -> vr -> xpg (diode) -> vg -> xr (rhigh) -> vss
* The output is a class-AB replica of that chain: xpu1, xpu2 are two copies of xpr, diode-connected
* from VDDS to vnw (they pull vnw up exponentially when the bias is above b), and xpd1, xpd2 are two
* copies of xpg as source followers from vnw (gate vg, drain vss; they pull vnw down exponentially
* when it is above vr). With equal currents in each pair, vnw sits at vr. The well current of the
* units' forward-biased p+ junctions flows into vnw and is sunk by xpd (vnw rises a little, the bias
* falls: it is self-limiting at ff_hot).
* Speed: the chain is short and fast (xpr 1 um long, a 1.5 Mohm resistor) so that vr and vg follow
* falran_power's wake-up ramp (VDDS at 95% 30 to 65 ns after the header opens): the first cut's
* chain (xpr 0.3u x 4u, 5.9 Mohm with about 45 fF of its own at each end) lagged the ramp, its
* followers pulled vnw down, and the bias reached 0.52 V (tt) to 0.57 V (ff_cold) on the ramp.
* Settled b and the block's power with the eight extracted tiles on vnw (the nwbias bench, nominal:
* `signoff sim signoff/falran.toml nwbias --corner C --samples 0`): 0.460 V, 0.26 uW (ss_cold);
* 0.432 V, 0.84 uW (tt); 0.426 V, 1.43 uW (ff_cold); 0.367 V, 1.73 uW (ff_hot, where the units'
* well current lifts vnw). xpr at w = 0.3u gave about 16 mV more at ss_cold; 0.45u keeps b near 0.46 V
* so that the first rising clock edge's kick (about 20 to 25 mV at ss_cold) stays under 0.50 V.
* Well capacitors: xcc (VDDS to vnw, 1.75 pF) and xcg (vnw to vss, 1.25 pF). On falran_power's
* ramp (30 to 65 ns) the output's nanoamps cannot move the well, so the split sets the bias on the
* ramp: about 0.38 VDDS with half and half (0.498 V at ff_cold, nwbias bench, hand run), about
* 0.35 VDDS with this split (0.460 V at ff_cold); at ss_cold vnw then comes down to vr from below
* (settle_ns 366 ns with wl = 1, 647 ns with wl = 3, hand runs). They hold the well against the
* kick of the clock edges: 90 mV at the first rising edge without them (first cut, hand run at tt,
* 0.53 pF of well), 30 mV at ss_cold with them.
* Both are lv PMOS in accumulation (gate above the n-well), as falran_power's decoupling, which
* gives 10 fF/um2 and 0.2 pA/um2 of gate leakage.
* Bootstrap capacitors xcvr and xcvg (VDDS to vr and vg) carry the reference nodes up with the ramp
* from below, so that the chain's diodes need not charge them alone.
* Junctions: ad = as = W*0.34u, pd = ps = 2*(W+0.34u).
.subckt falran_nwbias vdds vnw vss
* reference chain
xpr vr vr vdds vdds sg13_lv_pmos w=0.45u l=1u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  $ sets b: 0.46 V at ss_cold at about 80 nA (240 nA at tt)
xpg vg vg vr vr sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ level shift for the followers' gate; own well at its source (no body effect), as xpd
xr vg vss vss rhigh w=0.5u l=500u  $ about 1.5 Mohm (typ): the chain's current, about 80 nA at ss_cold and 240 nA at tt
xcvr vr vdds vr vr sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ bootstrap of vr to VDDS (accumulation, ~40 fF)
xcvg vg vdds vg vg sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ bootstrap of vg to VDDS (accumulation, ~20 fF)
* output: two copies of each chain device (separate devices, each with its own mismatch); the
* output carries twice the chain's current
xpu1 vnw vnw vdds vdds sg13_lv_pmos w=0.45u l=1u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  $ pull-up: copy 1 of xpr
xpu2 vnw vnw vdds vdds sg13_lv_pmos w=0.45u l=1u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u  $ pull-up: copy 2 of xpr
xpd1 vss vg vnw vnw sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pull-down follower: copy 1 of xpg
xpd2 vss vg vnw vnw sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pull-down follower: copy 2 of xpg
* well capacitors (accumulation PMOS)
xcc1 vnw vdds vnw vnw sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ VDDS to vnw, ~1 pF at 10 fF/um2
xcc2 vnw vdds vnw vnw sg13_lv_pmos w=10u l=7.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ VDDS to vnw, ~0.75 pF
xcg1 vss vnw vss vss sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ vnw to vss, ~1 pF (its n-well on vss)
xcg2 vss vnw vss vss sg13_lv_pmos w=10u l=2.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ vnw to vss, ~0.25 pF
.ends falran_nwbias
