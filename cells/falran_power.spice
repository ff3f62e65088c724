* falran_power: switched-rail power block of the Falran macro (IHP SG13G2)
* sg13_hv PMOS header VDD -> VDDS, thin-oxide MOS decoupling on VDDS, discharge NMOS,
* break-before-make between header and discharge, skewed-inverter rail detector.
*
* Ports: hdr_on  in   1 = header on (from falran_aon: en OR run OR run_d)
*        dis_on  in   1 = discharge wanted (from falran_aon: asleep)
*        rail_ok out  1 = VDDS has started (detector trips well below 95%: "rail started")
*        vdd vdds vss
*
* Break before make, both ways: the header gate hg goes low only while the discharge gate
* is sensed low (dgb high), and the discharge gate rises only once hg is sensed high
* (NAND input skewed to trip near 0.8 V, where the hv header is already in weak subthreshold).
* Everything on VDD here is always on: L >= 0.26 um, and every node that is high in power-down
* is pulled down by a stack of two NMOS (the kit's lv NMOS leaks 5.5 nA alone at ff_hot).
* Power-down state: hdr_on=0 dis_on=1 hg=1 dgb=0 dg=1 vdds=0 d1=1 rail_ok=0.

.subckt falran_power hdr_on dis_on rail_ok vdd vdds vss

* ---- header: sg13_hv PMOS, 40 fingers of 4 um
* 160 um: 306 uA at |Vds| = 54 mV (5% of 1.08 V) at ss_cold (>= 250 uA), 0.8 mA at half rail,
* so VDDS reaches 95% in ~80 ns at ss_cold (inrush ~2 mA peak); leakage 4.8 nA at ff_hot
* (<= 30 nA). L 0.45 um, above the hv minimum.
xhdr vdds hg vdd vdd sg13_hv_pmos w=160u l=0.45u ng=40 ad=30.4p as=31.6p pd=175.2u ps=183.8u  $ header (kit finger formulas)
* header gate: hg = NAND(hdr_on, dgb); pull-up fast (turn off), pull-down a small stack
* (the stack keeps the power-down leak at ~2 nA; the header still turns on within a few ns)
xphg1 hg hdr_on vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ turns header off in ~3 ns
xphg2 hg dgb vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ holds off while discharge on
xnhg1 hg hdr_on nhg vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u  $ stack: low leak
xnhg2 nhg dgb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u  $ on only when discharge is off
cwhg hg vss 2f  $ wire load, removed when drawn

* ---- discharge: dgb = NAND(dis_on, hg) with the hg input skewed high; dg = NOT dgb
xpdb1 dgb dis_on vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ releases discharge on wake
xpdb2 dgb hg vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ strong: hg trip near 0.8 V
xndb1 dgb hg ndb vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.029p pd=0.98u ps=0.68u  $ weak, long: skews the hg trip high
xndb2 ndb dis_on vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1 ad=0.029p as=0.051p pd=0.68u ps=0.98u  $ series with dis_on
xpdg dg dgb vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ drives the discharge gate
xndg1 dg dgb ndg vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u  $ stack: dg high in power-down
xndg2 ndg dgb vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u  $ stack
cwdg dg vss 1f  $ wire load, removed when drawn
* discharge NMOS on VDDS: ~0.5 mA, empties ~60 pF in ~0.2 us; sees no voltage in power-down
xdis vdds dg vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ discharge

* ---- decoupling on VDDS: lv PMOS in accumulation (gate on VDDS, n-well and S/D on VSS)
* 90 x 10 um x 10 um = 9000 um2: 90 pF at 1.08 V ss_cold (108 pF at 1.2 V tt); the
* accumulated thin oxide leaks 0.2 pA/um2 (2 nA at tt) against 77 pA/um2 for the inverted
* PMOS and 400 pA/um2 for the inverted NMOS. 2.5 pC a clock edge droops the rail ~25 mV (D8);
* the size is set by active power rather than droop: each edge's charge is recharged through
* the header from a rail dipped by dV, losing Q*dV/2 = Q^2/(2C) in the header, which is
* 0.25 uW at 60 pF and ~0.15 uW at 90 pF (10 edges a microsecond).
* In power-down the rail is discharged, so it leaks nothing.
xdec vss vdds vss vss sg13_lv_pmos w=10u l=10u ng=1 m=90 ad=3.4p as=3.4p pd=20.68u ps=20.68u  $ 90 pF decoupling

* ---- detector: skewed inverter on VDD reading VDDS (weak long PMOS: trips near 0.4 to 0.5 V)
xpd1 d1 vdds vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ weak: low trip, ramp crowbar < 1 uA
xnd1a d1 vdds nd1 vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u  $ stack: d1 high in power-down
xnd1b nd1 vdds vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u  $ stack
xpro rail_ok d1 vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ rail_ok driver
xnro rail_ok d1 vss vss sg13_lv_nmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ rail_ok driver
cwro rail_ok vss 2f  $ wire load, removed when drawn

.ends falran_power
