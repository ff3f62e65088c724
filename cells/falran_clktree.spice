* falran_clktree: balanced inverter tree from gclk to eight tile clocks and the sampling flop's clock.
* Every leaf is four inverters deep (even: outputs in phase with gclk, units resolve on the rising
* gclk edge). Stages: a (input) -> b (trunk) -> c<k> -> d<k> for ck0..ck7, and c_s -> d_s for cks.
* Loads assumed: each ck<k> one falran_tile (16 NAND clock inputs, 195 fF as charge over swing at tt
* with the footers of 2 um x 0.5 um, hand run, and 28 fF of the drawn tile's ck wiring, 12 fF of it
* coupled to the units' n1 and n2) plus about 6 fF of core wire; cks the flop's clock input (about 4 fF) plus 6 fF of wire. cks's last stage
* equals the ck leaves' but its load is several times lighter, so it falls first at every corner.
* Edge rate: the footers' weight in a unit's balance point falls as the clock edge at the units gets
* faster (D17, D39). Every stage is twice the first cut's: `signoff sim signoff/falran.toml weights
* --corner ss_cold` on the extracted tiles, first cut: ck 10-90% 301 ps, footer weight 1.94, threshold
* terms 13.0 mV a unit; this tree (the same command): 184 ps, 1.52, 11.4 mV. Three times
* the first cut is no better (193 ps, 1.58): the leaf's own drain junctions load ck. Cost: `signoff sim
* signoff/falran.toml power --corner tt` 20.2 uW (first cut) to 21.8 and 22.1 uW, droop 3.15 to 3.36%.
* R at ss_cold falls with it on the same draws (entropy bench: README; Design failures, "R grew
* when the tile was extracted").
* Wiring: none here; it comes from the extraction of the drawn cell (layout/clktree.py: b to every
* c gate the same 23.3 um of Metal2 and Metal3 after a common 21.6 um, each c to its d on one cell's pitch).
* Fingers as drawn: d four of 2 um (NMOS) and 4 um (PMOS), drains inside; b two, drain inside.
* Junctions: ad = as = W*0.34u, pd = ps = 2*(W+0.34u) for one finger; fingered devices count each
* outer diffusion 0.34u and each shared inner one 0.38u long, once, with its full perimeter.
.subckt falran_clktree gclk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 cks vdds vss
* a: input stage, small so gclk (driven from falran_aon) sees about 4 fF.
xma_n a gclk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u  $ light gclk load (about 4 fF)
xma_p a gclk vdds vdds sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u  $ 2x nmos, mid-rail trip
* b: trunk, drives nine c stages (about 26 fF of gates; the drawn wire from the extraction).
xmb_n b a vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u  $ fan-out ~5 from a; ~4.5 into the nine c stages
xmb_p b a vdds vdds sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u  $ 2x nmos
* leaf ck0: c0 -> d0
xmc0_n c0 b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ fan-out ~4 into d
xmc0_p c0 b vdds vdds sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2x nmos
xmd0_n ck0 c0 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ leaf driver: a tile (195 fF of gates, 28 fF of drawn wiring) and 6 fF of core wire
xmd0_p ck0 c0 vdds vdds sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ 2x nmos
* leaf ck1: c1 -> d1
xmc1_n c1 b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ fan-out ~4 into d
xmc1_p c1 b vdds vdds sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2x nmos
xmd1_n ck1 c1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ leaf driver: a tile (195 fF of gates, 28 fF of drawn wiring) and 6 fF of core wire
xmd1_p ck1 c1 vdds vdds sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ 2x nmos
* leaf ck2: c2 -> d2
xmc2_n c2 b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ fan-out ~4 into d
xmc2_p c2 b vdds vdds sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2x nmos
xmd2_n ck2 c2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ leaf driver: a tile (195 fF of gates, 28 fF of drawn wiring) and 6 fF of core wire
xmd2_p ck2 c2 vdds vdds sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ 2x nmos
* leaf ck3: c3 -> d3
xmc3_n c3 b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ fan-out ~4 into d
xmc3_p c3 b vdds vdds sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2x nmos
xmd3_n ck3 c3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ leaf driver: a tile (195 fF of gates, 28 fF of drawn wiring) and 6 fF of core wire
xmd3_p ck3 c3 vdds vdds sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ 2x nmos
* leaf ck4: c4 -> d4
xmc4_n c4 b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ fan-out ~4 into d
xmc4_p c4 b vdds vdds sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2x nmos
xmd4_n ck4 c4 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ leaf driver: a tile (195 fF of gates, 28 fF of drawn wiring) and 6 fF of core wire
xmd4_p ck4 c4 vdds vdds sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ 2x nmos
* leaf ck5: c5 -> d5
xmc5_n c5 b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ fan-out ~4 into d
xmc5_p c5 b vdds vdds sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2x nmos
xmd5_n ck5 c5 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ leaf driver: a tile (195 fF of gates, 28 fF of drawn wiring) and 6 fF of core wire
xmd5_p ck5 c5 vdds vdds sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ 2x nmos
* leaf ck6: c6 -> d6
xmc6_n c6 b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ fan-out ~4 into d
xmc6_p c6 b vdds vdds sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2x nmos
xmd6_n ck6 c6 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ leaf driver: a tile (195 fF of gates, 28 fF of drawn wiring) and 6 fF of core wire
xmd6_p ck6 c6 vdds vdds sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ 2x nmos
* leaf ck7: c7 -> d7
xmc7_n c7 b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ fan-out ~4 into d
xmc7_p c7 b vdds vdds sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2x nmos
xmd7_n ck7 c7 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ leaf driver: a tile (195 fF of gates, 28 fF of drawn wiring) and 6 fF of core wire
xmd7_p ck7 c7 vdds vdds sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ 2x nmos
* leaf cks: cs -> ds
xmcs_n cs b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ fan-out ~4 into d
xmcs_p cs b vdds vdds sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 2x nmos
xmds_n cks cs vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u  $ same driver as the ck leaves on a lighter load (10 fF): falls first
xmds_p cks cs vdds vdds sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u  $ 2x nmos
.ends falran_clktree
