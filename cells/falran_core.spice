* falran_core: the Falran macro. 64 SR-latch units in 8 tiles, XORed into one raw bit per clock.
* Not a leaf: decks .include it after the leaf cells. Blocks and budgets: "Falran design", Cells and Budgets.
*
* Instance names are part of the benches' interface: tiles xt0..xt7 (units xu0..xu7 inside; the
* benches run the tile as extracted, where unit u's cross-coupled nodes are xt<t>.xu<u>_n1 and
* xt<t>.xu<u>_n2, e.g. xt7.xu7_n2; in the schematic tile they are xt<t>.xu<u>.n1 and .n2), clock
* tree xck, n-well generator xnw, XOR tree xx, flop xff, power xpw, always-on control xaon. Unit u
* of tile t drives tree input q(8t+u).
.subckt falran_core clk en raw rdy vdd vss
* 0 V supply taps, ideal shorts: the benches read each block's supply current through them (the
* sleep bench's aon_na, design-review D6; the power bench's shares of the active power). On VDD:
* the always-on control, the power block (header, decoupling, discharge, detector) and the
* power-on clear (the sleep bench's por_na); on VDDS,
* which keeps its name at the header's output: each of the eight tiles, the n-well generator, the
* clock tree, the XOR tree and the flop.
vtap_aon vdd vdd_aon 0
vtap_pwr vdd vdd_pwr 0
vtap_por vdd vdd_por 0
vtap_nwbias vdds vdds_nwbias 0
vtap_clktree vdds vdds_clktree 0
vtap_tile0 vdds vdds_tile0 0
vtap_tile1 vdds vdds_tile1 0
vtap_tile2 vdds vdds_tile2 0
vtap_tile3 vdds vdds_tile3 0
vtap_tile4 vdds vdds_tile4 0
vtap_tile5 vdds vdds_tile5 0
vtap_tile6 vdds vdds_tile6 0
vtap_tile7 vdds vdds_tile7 0
vtap_xortree vdds vdds_xortree 0
vtap_sff vdds vdds_sff 0
* Always-on control on VDD: clock entry, synchronisers, ICG, run_d, clamp, timer.
xaon en clk rail_ok sq gclk hdr_on dis_on por raw rdy vdd_aon vss falran_aon
* Header switch, VDDS decoupling, discharge and rail detector.
xpw hdr_on dis_on rail_ok vdd_pwr vdds vss falran_power
* Forward bias of the units' PMOS n-well, made on VDDS (D16).
xnw vdds_nwbias vnw vss falran_nwbias
* Balanced clock tree on VDDS: one leaf a tile, one for the sampling flop.
xck gclk ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 cks vdds_clktree vss falran_clktree
xt0 ck0 q0 q1 q2 q3 q4 q5 q6 q7 vdds_tile0 vnw vss falran_tile
xt1 ck1 q8 q9 q10 q11 q12 q13 q14 q15 vdds_tile1 vnw vss falran_tile
xt2 ck2 q16 q17 q18 q19 q20 q21 q22 q23 vdds_tile2 vnw vss falran_tile
xt3 ck3 q24 q25 q26 q27 q28 q29 q30 q31 vdds_tile3 vnw vss falran_tile
xt4 ck4 q32 q33 q34 q35 q36 q37 q38 q39 vdds_tile4 vnw vss falran_tile
xt5 ck5 q40 q41 q42 q43 q44 q45 q46 q47 vdds_tile5 vnw vss falran_tile
xt6 ck6 q48 q49 q50 q51 q52 q53 q54 q55 vdds_tile6 vnw vss falran_tile
xt7 ck7 q56 q57 q58 q59 q60 q61 q62 q63 vdds_tile7 vnw vss falran_tile
* 63 single-rail XOR cells in 6 levels.
xx q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 x vdds_xortree vss falran_xortree
* C2MOS sampling flop: captures x on the falling edge of cks.
xff x cks sq vdds_sff vss falran_sff
* Power-on clear on VDD (D27, D40): clears falran_aon's synchronisers, rail_good, run and run_d
* until VDD has passed its release threshold. Last in the list, so that the blocks above keep
* their place in the netlist's order (the mismatch draws follow it).
xpor por vdd_por vss falran_por
* Core routing, estimated (no core layout is planned): tile outputs to the tree, about 40 um of
* Metal2 each at 0.1 fF/um; clock leaves to their tiles, about 60 um each; gclk across the macro.
cwq0 q0 vss 4f
cwq1 q1 vss 4f
cwq2 q2 vss 4f
cwq3 q3 vss 4f
cwq4 q4 vss 4f
cwq5 q5 vss 4f
cwq6 q6 vss 4f
cwq7 q7 vss 4f
cwq8 q8 vss 4f
cwq9 q9 vss 4f
cwq10 q10 vss 4f
cwq11 q11 vss 4f
cwq12 q12 vss 4f
cwq13 q13 vss 4f
cwq14 q14 vss 4f
cwq15 q15 vss 4f
cwq16 q16 vss 4f
cwq17 q17 vss 4f
cwq18 q18 vss 4f
cwq19 q19 vss 4f
cwq20 q20 vss 4f
cwq21 q21 vss 4f
cwq22 q22 vss 4f
cwq23 q23 vss 4f
cwq24 q24 vss 4f
cwq25 q25 vss 4f
cwq26 q26 vss 4f
cwq27 q27 vss 4f
cwq28 q28 vss 4f
cwq29 q29 vss 4f
cwq30 q30 vss 4f
cwq31 q31 vss 4f
cwq32 q32 vss 4f
cwq33 q33 vss 4f
cwq34 q34 vss 4f
cwq35 q35 vss 4f
cwq36 q36 vss 4f
cwq37 q37 vss 4f
cwq38 q38 vss 4f
cwq39 q39 vss 4f
cwq40 q40 vss 4f
cwq41 q41 vss 4f
cwq42 q42 vss 4f
cwq43 q43 vss 4f
cwq44 q44 vss 4f
cwq45 q45 vss 4f
cwq46 q46 vss 4f
cwq47 q47 vss 4f
cwq48 q48 vss 4f
cwq49 q49 vss 4f
cwq50 q50 vss 4f
cwq51 q51 vss 4f
cwq52 q52 vss 4f
cwq53 q53 vss 4f
cwq54 q54 vss 4f
cwq55 q55 vss 4f
cwq56 q56 vss 4f
cwq57 q57 vss 4f
cwq58 q58 vss 4f
cwq59 q59 vss 4f
cwq60 q60 vss 4f
cwq61 q61 vss 4f
cwq62 q62 vss 4f
cwq63 q63 vss 4f
cwck0 ck0 vss 6f
cwck1 ck1 vss 6f
cwck2 ck2 vss 6f
cwck3 ck3 vss 6f
cwck4 ck4 vss 6f
cwck5 ck5 vss 6f
cwck6 ck6 vss 6f
cwck7 ck7 vss 6f
cwcks cks vss 6f
cwgclk gclk vss 10f
cwsq sq vss 4f
.ends falran_core
