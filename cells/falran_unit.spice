* falran_unit: one SR-latch entropy unit. Two cross-coupled NAND2 with both clock inputs on ck,
* and two matched non-inverting output buffers.
*   ck low : both NAND outputs forced to 1, so n1 = n2 = 1 and q = qb = 1.
*   ck rise: each NAND becomes an inverter of the other node; the latch leaves the common state
*            and resolves on its imbalance plus noise.
* Cross-coupled nodes (a bench interface, keep the names): n1 = NAND A (inputs ck, n2);
* n2 = NAND B (inputs ck, n1). q buffers n1, qb buffers n2.
* Sizing (design tables in Design failures, "Unit resized for tau and R"; hand runs at ss_cold with
* 0.40 V of n-well bias and at tt with 0.45 V):
* - tau = C / gm at the trip point (n1 = n2, ck high), near threshold at ss, 1.08 V, -40 C. The
*   matched devices at L = 0.18 um have a lower threshold than at 0.13 um (the kit's halo devices):
*   2 um devices 75 ps at 0.13 um, 60 to 67 ps at 0.18 um; 0.25 um gave 62 ps again.
* - The footers (clock NMOS under the matched NMOS) weigh 1.3 to 2.5 times their threshold shift
*   in the balance point (they decide which node starts to fall first); the weight grows about as
*   W^0.75 and hardly with L, while tau wants W / L: so they are long (0.5 um) at W / L = 4.
* - The buffers weigh nothing measurable (under 0.2% of their shift): their size is free.
* - Power: 64 units with their tile clocks about 21.8 uW at tt (hand run), within the 25 uW total.
* Junctions: single diffusion ad = as = W*0.34u, pd = ps = 2*(W+0.34u); a diffusion shared by two
* devices counts W*0.19u and W+0.38u for each.
.subckt falran_unit ck q vdds vnw vss
* NAND A (output n1). Footer on ck at the rail, matched device on top: n1 sees only the matched
* NMOS drain; the stack node na is shared diffusion.
xmpa_k n1 ck vdds vnw sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.68u ps=1.28u  $ precharge only, 200 ns to do it: small; weight 0.17, sigma 11 mV
xmpa_x n1 n2 vdds vnw sg13_lv_pmos w=2.0u l=0.18u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u  $ matched pull-up; L 0.18 for tau; weight 0.43
xmna_x n1 n2 na vss sg13_lv_nmos w=2.0u l=0.18u ng=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u  $ matched pull-down, as wide as xmpa_x: 3 um gave 1.5 ps less tau for 4 uW more; weight 0.57
xmna_k na ck vss vss sg13_lv_nmos w=2.0u l=0.5u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u  $ footer: W/L = 4 keeps tau (1 um x 0.13 um: 67 ps), 1 um2 cuts its mismatch term from 15 to 9 mV
* NAND B (output n2), the mirror image of NAND A.
xmpb_k n2 ck vdds vnw sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.68u ps=1.28u  $ mirror of xmpa_k
xmpb_x n2 n1 vdds vnw sg13_lv_pmos w=2.0u l=0.18u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u  $ mirror of xmpa_x
xmnb_x n2 n1 nb vss sg13_lv_nmos w=2.0u l=0.18u ng=1 ad=0.68p as=0.38p pd=4.68u ps=2.38u  $ mirror of xmna_x
xmnb_k nb ck vss vss sg13_lv_nmos w=2.0u l=0.5u ng=1 ad=0.38p as=0.68p pd=2.38u ps=4.68u  $ mirror of xmna_k
* q buffer (n1 -> qi -> q): two inverters, the first at minimum width to keep n1 light.
xmqi_n qi n1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ minimum: light on n1; its threshold shift moves the balance by under 0.2% (hand run, tt)
xmqi_p qi n1 vdds vnw sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ 2x nmos for a mid-rail trip
xmq_n q qi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ drives one XOR input plus about 5 fF of wire
xmq_p q qi vdds vnw sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ 2x nmos
* qb buffer (n2 -> qbi -> qb): identical, so both cross-coupled nodes carry the same load.
xmqbi_n qbi n2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ matched to xmqi_n
xmqbi_p qbi n2 vdds vnw sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ matched to xmqi_p
xmqb_n qb qbi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ matched to xmq_n
xmqb_p qb qbi vdds vnw sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ matched to xmq_p
* Dummy load on qb equal to one XOR input: falran_xor's input stage is an inverter, nmos 0.3u /
* pmos 0.6u, whose output swings, so its Miller charge counts. The same inverter with 1.5 fF on its
* output matches one XOR input within 0.01% at all four corners (1.79 fF at tt); gates alone were
* 24% light. The 1.5 fF is drawn as the gates of a second such pair (about 1.4 fF) and its wire;
* q's wires (beyond the tile) are for the core's layout: qb carries an equal Metal2 stub inside the tile.
xmqd_n qbd qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ as falran_xor's input nmos
xmqd_p qbd qb vdds vnw sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ as falran_xor's input pmos
xmqe_n vss qbd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ load of the dummy: stands for the XOR's inner gates
xmqe_p vdds qbd vdds vnw sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ load of the dummy
* The wires are drawn (layout/tile.py); their capacitance comes from the extracted tile.
.ends falran_unit
