* falran_sff: static C2MOS flip-flop on VDDS, captures d on the falling edge of ck.
* ck high: master clocked inverter open (mb = NOT d), slave closed and held by its keeper.
* ck falling: master closes (held by its keeper), slave opens: q = d until the next falling edge.
* Both phases come from two local inverters, so ck sees one inverter gate and the phases have
* their own sharp edges. Keepers make every node static: q holds a whole period at ff_hot.
* The hold time is about the two local inverter delays (the master closes when ckp falls and ckb
* rises); it must stay below NAND + buffer + six XOR levels after the same edge (D5).
* d is the XOR tree output x; q (sq) drives one always-on AND input (about 2 fF) on VDD.
.subckt falran_sff d ck q vdds vss
* local clock phases: ckb = NOT ck, ckp = ck delayed
xmc1p ckb ck vdds vdds sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ the only load on ck: one small inverter
xmc1n ckb ck vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u    $ minimum
xmc2p ckp ckb vdds vdds sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ drives 4 clock gates; short so the hold stays short
xmc2n ckp ckb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ minimum
* master: clocked inverter d -> mb, open while ck high (ckp = 1, ckb = 0); data devices at the rails
xmm1 mp1 d vdds vdds sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ data pmos; 2-stack at 2x nmos width
xmm2 mb ckb mp1 vdds sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ clock pmos next to the output node
xmm3 mb ckp mn1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     $ clock nmos next to the output node
xmm4 mn1 d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u      $ data nmos, minimum: 200 ns to settle
* master keeper: mf = NOT mb, fed back to mb through a clocked inverter closed while ck low
xmk1p mf mb vdds vdds sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ feedback inverter
xmk1n mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     $ minimum
xmk2 kp1 mf vdds vdds sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ keeper only holds the level: minimum
xmk3 mb ckp kp1 vdds sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u    $ on while ck low
xmk4 mb ckb kn1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     $ on while ck low
xmk5 kn1 mf vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     $ minimum
* slave: clocked inverter mb -> s, open while ck low (ckp = 0, ckb = 1): s = d
xms1 sp1 mb vdds vdds sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ data pmos
xms2 s ckp sp1 vdds sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ clock pmos
xms3 s ckb sn1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u      $ clock nmos
xms4 sn1 mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     $ data nmos
* slave keeper: sf = NOT s, fed back to s through a clocked inverter closed while ck high
xml1p sf s vdds vdds sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u     $ feedback inverter, also drives the output stage
xml1n sf s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u      $ minimum
xml2 lp1 sf vdds vdds sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u   $ keeper: minimum
xml3 s ckb lp1 vdds sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     $ on while ck high
xml4 s ckp ln1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u      $ on while ck high
xml5 ln1 sf vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u     $ minimum
* output: q = NOT sf = d, keeps the AND input and its wire off the storage node
xmop q sf vdds vdds sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u      $ 2 fF gate + wire, changes at most once a cycle
xmon q sf vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u       $ minimum
cwckb ckb vss 0.5f  $ wire load, removed when drawn
cwckp ckp vss 0.5f  $ wire load, removed when drawn
cwmb mb vss 0.5f    $ wire load, removed when drawn
cws s vss 0.5f      $ wire load, removed when drawn
.ends falran_sff
