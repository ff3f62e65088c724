* falran_por: power-on clear of the Falran macro, on VDD (IHP SG13G2)
* por is high from the start of a VDD ramp until VDD has passed the release threshold, then low; it
* rises again on a brown-out below a lower threshold. It clears falran_aon's synchronisers,
* rail_good, run and run_d ("Falran design", Modes; design-review D27, D40).
*
* Ports: por  out  1 = clear (full-swing VDD)
*        vdd vss
*
* Detector: node d is pulled down by an sg13_hv NMOS whose gate is VDD, so it conducts only once
* VDD nears the thick-oxide threshold (0.76 V at ss_cold, 0.46 V at ff_hot at 100 nA x W/L), and
* pulled up by two lv PMOS in series, xpw (gate at VSS) and xpf (gate x = NOT d). Below the
* release d follows VDD and por = d (through two inverters); at the release the hv NMOS wins, d
* falls, x rises and cuts xpf: a regenerative edge, and no static path once released (the
* hysteresis). On a brown-out the hv NMOS's current falls below xpf's off current and d rises again.
* The release tracks the logic it clears: the thick-oxide threshold lies above the lv thresholds at
* every corner, so falran_aon's gates switch fully while por is still high.
* Release threshold (VDD where por falls through VDD/2), hand runs of the cell alone (ramps of
* 1 us, 100 us, 1 ms): 0.75 to 0.81 V at ss_cold, 0.60 to 0.66 V at ff_cold, 0.47 to 0.57 V at
* ff_hot; the sign-off's figures are the pwrup bench's (release_v). Current once released: 3.0 nA
* at ff_hot, 0.06 nA at ss_cold (hand runs; the sleep bench's por_na is the sign-off's).
* Power-up from VDD = 0: every node starts at 0; d's pull-up has gate drive VDD while the hv NMOS
* is still far below its threshold, so d rises with VDD, x stays low and por follows VDD from about
* 0.35 V on (below that no gate of falran_aon switches either). xcd (d to VDD) and xcx (x to VSS)
* keep that order on a 1 us ramp.
* Devices: every device is always on. Off in the released state: xpf, xnx1/xnx2, xpo and xno's
* partner; lv NMOS at L = 0.13 um in stacks of two, PMOS at L >= 0.5 um where they are off (on this
* kit an off lv PMOS at ff_hot, W = 0.15 um, leaks 0.57 nA at L = 0.26 um and 0.24 nA at 0.5 um).
* Power-down (released) state: d=0 x=1 por=0; pw at VDD.

.subckt falran_por por vdd vss
xnd d vdd vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ detector: hv threshold sets the release
xpw pw vss vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ d pull-up, always on; weak, so the release sits near the hv threshold
xpf d x pw vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ feedback: cut once released (hysteresis, no static path); its off current sets the brown-out
xcd vdd d vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 4 um2, d to VDD: d follows a fast ramp
xpx x d vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ x = NOT d; weak pull-up, so x stays low while d rises at power-up
xnx1 x d nx vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u  $ stack: x high once released
xnx2 nx d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u  $ stack
xcx vss x vss vss sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 2 um2, x to VSS (accumulated when x high: no gate leakage to speak of)
xpo por x vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ por = NOT x, drives 2 gates in falran_aon
xno1 por x no vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.68u  $ stack
xno2 no x vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.051p pd=0.68u ps=0.98u  $ stack
cwpor por vss 2f  $ wire load to falran_aon, removed when drawn
.ends falran_por
