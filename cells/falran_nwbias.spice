* falran_nwbias: forward bias of the units' PMOS n-well, vnw = VDDS - b (design-review D16, D22, D23,
* D28, D41).
* Ports: vdds (the switched rail: the block draws nothing in power-down), vnw (the units' n-well),
* vss.
*
* b is the source-gate drop of a narrow lv PMOS diode (xpr) at a small current: a threshold drop,
* so it is largest at ss and cold (where the latch needs it) and falls with temperature and at ff.
* The current does not follow VDDS: it comes from a self-biased loop (beta multiplier) in weak
* inversion, I = n*Vt*ln(4) / R, set by a threshold difference across a resistor (xr), not by
* VDDS. The previous chain's current, (VDDS - b - Vsg) / R, followed VDDS: at ss_cold b rose from
* 0.46 V at 1.08 V to 0.49 V at 1.32 V settled and to 0.51 V at the first clock edge (D28, D41).
*   reference: xmn1 (diode, vbn), xmn2 = 4 x xmn1 with xr in its source; PMOS mirror xmp3 (diode,
*              vbp) over xmn2 and xmp4 over xmn1. Loop: xr * I = n*Vt*ln(4).
*   chain:     VDDS -> xpr (diode, b) -> vr -> xpg (diode) -> vg -> xmn5 (2 x xmn1's current) -> vss
*   output:    xpu = 6 copies of xpr, diode-connected from VDDS to vnw (pull vnw up exponentially
*              when the bias is above b); xpd = 6 copies of xpg as source followers from vnw (gate
*              vg, drain vss; pull vnw down exponentially when it is above vr). With equal
*              currents in each pair, vnw sits at vr. The units' well current flows into vnw and is
*              sunk by xpd (vnw rises a little, the bias falls: self-limiting at ff_hot).
* Supply: the two mirror outputs whose drain moves with VDDS are self-cascoded (xmp4a/b, xmn5/xmn5t):
* the lower device sits at a nearly fixed drain voltage, the upper one takes the VDDS swing (the
* kit's lv devices lose 13 to 23% of current ratio over 0.2 V of drain swing at ss_cold, even at
* L = 8 um). Settled b at ss_cold on the eight extracted tiles: 0.45 to 0.46 V at 1.32 V (nwbias bench,
* two seeds; the figures and their runs: README).
* Start-up: the loop also rests at zero current (vbp = VDDS, vbn = 0). Two capacitors act on every
* VDDS rise, also a re-enable onto a partly discharged rail: xcst (VDDS to vbn) lifts vbn and xcsp
* (vbp to vss) holds vbp down, so both mirrors conduct as the rail rises and the loop regenerates to
* its operating point. They draw nothing once the rail stands. Sized for the ramp: larger kicks start
* the loop sooner at 1.08 V but overshoot at 1.32 V, where the chain then pulls vnw down on the ramp.
* Well capacitor: xcg (vnw to vss, 1.25 pF). The extracted tiles' well couples to VDDS through the
* units' p+ junctions, so on falran_power's ramp vnw follows VDDS; xcg holds it back to a bias of
* about 0.35 VDDS at the end of the ramp, from where the output settles (from below: b rises).
* Settled b and the block's power on the eight extracted tiles (nwbias bench, nominal, hand runs of
* `signoff sim signoff/falran.toml nwbias --corner C --samples 0`): see "Falran design", Budgets, and
* Design failures, "n-well bias generator".
* Junctions: ad = as = W*0.34u, pd = ps = 2*(W+0.34u) for one finger; fingered devices share their
* inner diffusions, but for xmn2, xmn5, xpu and xpd, whose fingers are drawn as islands of their own
* so that they interleave with xmn1, xpr and xpg (layout/nwbias.py): each finger has both its ends;
* xmp3 and xmp4a share one source diffusion, 0.38 um long, half of it each.
.subckt falran_nwbias vdds vnw vss
* reference (beta multiplier in weak inversion): about 18 nA at ss_cold, 52 nA at tt (the block's
* power is 16 times it: two reference branches, the chain at 2 x, the output at 12 x)
xmn1 vbn vbn vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ reference diode; 4 um2: its threshold against xmn2's sets the current (1 um2 gave half the current on one seed)
xmn2 vbp vbn ns vss sg13_lv_nmos w=8u l=2u ng=4 ad=2.72p as=2.72p pd=18.72u ps=18.72u  $ 4 x xmn1: xr * I = n*Vt*ln(4)
xr ns vss vss rhigh w=0.5u l=185u  $ about 0.77 Mohm at ss_cold (wcs, -40 C), 0.54 Mohm at tt: the chain's current against the 1.0 uW at tt
xmp3 vbp vbp vdds vdds sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u  $ mirror diode, long for its output resistance; 8 um2: its mismatch against xmp4a enters the loop as n*Vt*ln(ratio)
xmp4a m4 vbp vdds vdds sg13_lv_pmos w=2u l=4u ng=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u  $ mirror output into xmn1, copy of xmp3; its source shared with xmp3 (half each)
xmp4b vbn vbp m4 vdds sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ self-cascode of xmp4a (8 x its W/L): holds m4 near vbp's drop
* start-up: acts on every VDDS rise, draws nothing after it
xcst vbn vdds vbn vbn sg13_lv_pmos w=1.5u l=2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u  $ kick of vbn on the rise (accumulation, ~30 fF), in proportion to vbn's gate load; it overshoots to a bias of 0.509 V at tt and 1.32 V (signoff/pending), and 1.0 um left vnw unsettled at the first edge at ss_cold (Design failures, "The bias followed VDDS")
xcsp vss vbp vss vss sg13_lv_pmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u  $ holds vbp down on the rise (~100 fF, in proportion to vbp's gate load): the PMOS mirror conducts; without it the loop rose from a low state in ~1 us
* chain: b = Vsg of xpr at twice the reference current
xpr vr vr vdds vdds sg13_lv_pmos w=0.3u l=1.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ sets b near the window's middle at ss_cold: the first edge kicks it up to 30 mV, the 3x well load's settling takes up to 40 mV from it
xpg vg vg vr vr sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ level shift for the followers' gate; own well at its source (no body effect), as xpd
xmn5 m5 vbn vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u  $ chain sink: 2 x xmn1
xmn5t vg vbn m5 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  $ self-cascode of xmn5 (8 x its W/L): vg swings 0.23 to 0.46 V over the supply at ss_cold
* output: six copies of each chain device in one fingered device each; the output carries six times
* the chain's current (settling of the well: about 5.5 pF with the extracted tiles)
xpu vnw vnw vdds vdds sg13_lv_pmos w=1.8u l=1.2u ng=6 ad=0.612p as=0.612p pd=7.68u ps=7.68u  $ pull-up: 6 x xpr
xpd vss vg vnw vnw sg13_lv_pmos w=6u l=1u ng=6 ad=2.04p as=2.04p pd=16.08u ps=16.08u  $ pull-down follower: 6 x xpg
* well capacitor (accumulation PMOS, 10 fF/um2)
xcg1 vss vnw vss vss sg13_lv_pmos w=10u l=10u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ vnw to vss, ~1 pF (its n-well on vss)
xcg2 vss vnw vss vss sg13_lv_pmos w=10u l=2.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ vnw to vss, ~0.25 pF
.ends falran_nwbias
