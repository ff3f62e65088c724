* falran_aon: always-on control of the Falran macro, on VDD (IHP SG13G2)
* Clock entry, en and rail_ok synchronisers, rail_good, ICG latch (run), run_d, power-down
* timer, header and discharge requests, output clamp, the power-on clear's gates. See "Falran
* design", Modes (D1 to D4, D6, D7, D19, D27, D40).
*
* Ports: en      in   macro enable, any phase
*        clk     in   2.5 MHz clock (50 ohm, 200 ps edges)
*        rail_ok in   from falran_power: VDDS has started
*        sq      in   sampling flop output (VDDS domain; may float low when VDDS is off)
*        gclk    out  clk AND run, whole pulses only, full-swing VDD (to falran_clktree)
*        hdr_on  out  en OR run OR run_d (to falran_power)
*        dis_on  out  asleep = NOT hdr_on (to falran_power, which adds break before make)
*        por     in   power-on clear from falran_por (1 = clear)
*        raw     out  sq AND run_d (clamped low while run_d = 0)
*        rdy     out  run_d
*        vdd vss
*
* Function:
*   asleep = NOT(en OR run OR run_d); ckn = NOR(clk, asleep), ck = NOT ckn: in power-down the
*   internal clock is parked at ck = 1 and no always-on node moves with clk (D6).
*   en_s1, en_s2: two flops on the falling clk edge, cleared by clr (the timer or por).
*   rok_s1, rok_s2: two flops on the falling clk edge, cleared whenever asleep or clr (review
*   case 1: a re-enable never starts on an old rail_ok).
*   rail_good: flop on the falling edge, D = rok_s2 OR rail_good: set by the synchronised rail_ok,
*   held through any droop, cleared only by power-down (asleep) or clr (D4).
*   run: latch transparent while clk is low, D = en_s2 AND rail_good; it opens the clock on the
*   low phase after rail_good rises, i.e. the second low phase after rok_s2 rises.
*   gclk = clk AND run (NOR of ckn and NOT run): run moves only while clk is low.
*   run_d: flop on the rising clk edge of run, cleared by clr. rdy = run_d, raw = sq AND run_d.
*   Timer: while en is low a 80 um long PMOS charges a 32 um2 MOS capacitor; after T_pd (at least
*   3 clock periods at the fastest corner, at most 10 us at the slowest; measured at xpt1 below)
*   a latch snaps, clr rises and clears en_s1, en_s2, run and run_d (and, through clr_r, the
*   rail_ok flops and rail_good), so the macro also powers down with the clock stopped at either
*   level (D3). No static current: every node rests at a rail.
*   Power-on clear: por sets the same latch regardless of en, so from a VDD ramp every flop and
*   the ICG latch are cleared until falran_por releases; with en low the latch then holds (the
*   macro stays powered down), with en high en releases it and a whole wake-up follows (D27, D40).
*   Entry edge: when en rises with clk low the NOR opens and makes an internal falling edge;
*   the flops then take en (en_s1 only) and the present rail_ok; run stays 0 because
*   rail_good is still 0, so no gclk can come before rail_good has been re-synchronised.
*
* Devices: every device is always on. PMOS L = 0.26 um, NMOS L = 0.13 um, W minimum 0.15 um
* unless said. The design chapter ("Falran design", What it is) plans L >= 0.26 um for always-on devices, to leak less; on this kit
* the lv NMOS does the opposite (narrow-width and reverse short-channel effects): off at ff_hot,
* W = 0.15 um, it leaks 1.1 nA at L = 0.13 um, 5.5 nA at 0.26 um and 10.5 nA at 0.5 to 1 um. With
* the NMOS at 0.26 um this block drew 64 nA in power-down at ff_hot (budget 30 nA); at 0.13 um,
* 25 nA. A lone PMOS leaks 0.57 nA at L = 0.26 um. Every node that is high in power-down is
* pulled down by a stack of two NMOS.
* Power-down state: ck=1 ckn=0 t=1 ta=0 c=1 cb=0 clr=1 clrb=0 clr_r=1 clrb_r=0 hdr_on=0 asleep=1
* por=0, all flops 0 (q=0, qs=1).

* ---- flop with clear: captures d at the falling edge of ck (swap ck and ckn for the rising edge)
* master: m1 (transparent while ck high) -> mb = NAND(m1, clrb); keeper xm = NOT mb
* slave:  qs (transparent while ck low) = mb = NOT d; q = NOR(qs, clr); keeper xs = NAND(q, clrb)
* cleared: mb = 1, q = 0, qs = 1, a state consistent in both halves, so release never glitches.
.subckt falran_aon_dff d q qs ck ckn clr clrb vdd vss
xtmn d ck m1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ master input gate
xtmp d ckn m1 vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ master input gate
xpm1 mb m1 vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ NAND(m1, clrb)
xpm2 mb clrb vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ clear forces mb = 1
xnm1 mb m1 nm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.68u  $ stack of two: mb high in power-down
xnm2 nm clrb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.051p pd=0.68u ps=0.98u  $ stack
xpx xm mb vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ master keeper, weak
xnx xm mb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ master keeper
xtfn xm ckn m1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ keeper gate, on while ck low
xtfp xm ck m1 vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ keeper gate
xtsn mb ckn qs vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ slave input gate, on while ck low
xtsp mb ck qs vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ slave input gate
xpq1 nq clr vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u  $ NOR(qs, clr): clear on top
xpq2 q qs nq vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u  $ NOR
xnq1 q qs vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ NOR
xnq2 q clr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ clear forces q = 0
xps1 xs q vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ slave keeper NAND(q, clrb), weak
xps2 xs clrb vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ clear holds qs = 1
xns1 xs q ns vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.68u  $ stack of two: xs high in power-down
xns2 ns clrb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.051p pd=0.68u ps=0.98u  $ stack
xtkn xs ck qs vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ keeper gate, on while ck high
xtkp xs ckn qs vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ keeper gate
cwm1 m1 vss 0.5f  $ wire load, removed when drawn
cwqs qs vss 0.5f  $ wire load, removed when drawn
cwq q vss 1f  $ wire load, removed when drawn
.ends falran_aon_dff

* ---- ICG latch with clear: transparent while ck low; q = run, qb = NOT run
.subckt falran_aon_lat d q qb ck ckn clrb vdd vss
xtln d ckn l1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ input gate, on while ck low
xtlp d ck l1 vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ input gate
xpl1 qb l1 vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ NAND(l1, clrb)
xpl2 qb clrb vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ clear forces qb = 1
xnl1 qb l1 nl vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.68u  $ stack of two: qb high in power-down
xnl2 nl clrb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.051p pd=0.68u ps=0.98u  $ stack
xpq q qb vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ q = NOT qb, also the keeper
xnq q qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ q low in power-down: lone NMOS is fine
xtkn q ck l1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ keeper gate, on while ck high
xtkp q ckn l1 vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ keeper gate
cwl1 l1 vss 0.5f  $ wire load, removed when drawn
.ends falran_aon_lat

.subckt falran_aon en clk rail_ok sq gclk hdr_on dis_on por raw rdy vdd vss

* ---- clock entry: ckn = NOR(clk, dis_on), asleep PMOS on the VDD side so the stack's middle
* node is cut from VDD in power-down; ck = NOT ckn (stack: ck high in power-down)
xpe1 ne dis_on vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 ad=0.114p as=0.204p pd=1.58u ps=1.88u  $ entry NOR, asleep side
xpe2 ckn clk ne vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 ad=0.204p as=0.114p pd=1.88u ps=1.58u  $ entry NOR, clk side (the only always-on gate that sees clk)
xne1 ckn clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ entry NOR
xne2 ckn dis_on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ entry NOR, holds ckn = 0 in power-down
xpc ck ckn vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ ck driver, ~26 gate loads
xnc1 ck ckn nc vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u  $ stack: ck high in power-down
xnc2 nc ckn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u  $ stack
cwck ck vss 3f  $ wire load, removed when drawn
cwckn ckn vss 3f  $ wire load, removed when drawn

* ---- power-down timer: t rises while en is low; the trip is latched into c (clear), clrb = NOT c
* xpt1's gate is at VSS and its source on enb, so its gate never moves: the timer charges while
* enb is high (en low), and the edges of en find no channel charge to push into t. With the gate
* on en (the first cut), en's rise pushed the inverted 12 um2 channel's charge into t while t sat
* at VDD, where xct has no field (74 fF): t rose 0.52 V above VDD at ff_cold (aon_timer_overshoot).
* one long PMOS, not a series stack: the inner nodes of a stack float while en is high, and the
* gate's 1 V step couples their channel charge up to a forward-biased junction above VDD
xpt1 t vss enb vdd sg13_lv_pmos w=0.15u l=80u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ ~20 nA charge from enb; T_pd: sleep bench (tpd_us), README
xnt1 t en nt vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.68u  $ reset in ~10 ns when en is high; stack: t high in power-down
xnt2 nt en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.051p pd=0.68u ps=0.98u  $ stack
xct vdd t vdd vdd sg13_lv_pmos w=4u l=8u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 32 um2 timer capacitor, PMOS inverted; no field when t = vdd
* Fast clear (D19): ta = NOT t feeds a NAND latch (c, cb), set by ta low and reset by enb low (en
* high) once t has fallen. The latch's two nodes are small, so once ta crosses c's trip the pair
* snaps in well under 1 ns and clrb and clr follow it through inverters: clr and clrb never sit at
* mid-rail together (the first cut's half Schmitt drove the whole clrb net and took 10 to 30 ns).
* por sets the latch through cb regardless of en (power-on clear, D27, D40); once por falls the
* latch holds with en low (the macro stays powered down) and is released by en high.
* No static current: every node rests at a rail, and xpt8 pulls t to VDD once tripped.
xpta ta t vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ ta = NOT t; off in power-down, long: low leak
xnta ta t vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ on in power-down; long: moves the trip up (T_pd)
xpk1 c ta vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ latch c = NAND(ta, cb): set by ta low
xpk2 c cb vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ latch feedback
xnk1 c ta nk vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.68u  $ stack: c high in power-down
xnk2 nk cb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.051p pd=0.68u ps=0.98u  $ stack
* cb = NOT(c AND enb OR por): the latch's other half, reset by en (enb low), set by por
xpcb3 pcb por vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u  $ por cuts the pull-up
xpcb1 cb c pcb vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.68u  $ off in power-down, long: low leak
xpcb2 cb enb pcb vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.68u  $ en high releases the latch; off in power-down
xncb1 cb c ncb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.68u  $ latch feedback
xncb2 ncb enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.051p pd=0.68u ps=0.98u  $ stack
xncb3 cb por vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ por sets the latch (no drain voltage in power-down)
xpt8 t cb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ once tripped, pulls t to vdd: no subthreshold path left in ta; off as soon as en rises
xpclb clrb c vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ clrb = NOT c, drives 14 gates; off in power-down, L 0.5 um: low leak
xnclb clrb c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ the clearing edge: strong
xpcl clr clrb vdd vdd sg13_lv_pmos w=0.6u l=0.26u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ clr = NOT clrb, drives 3 NOR inputs and clrb_r's NOR
xncl1 clr clrb ncl vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u  $ stack: clr high in power-down
xncl2 ncl clrb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u  $ stack
cwc c vss 2f  $ wire load, removed when drawn: c runs to four gates, about 2 fF with its wire; at 0.5 fF the runs stopped at the latch's snap (Design failures, "Runs stopped at falran_aon's latch")
cwcb cb vss 2f  $ wire load, removed when drawn: cb runs to three gates and the por pull-down, as c
cwclrb clrb vss 3f  $ wire load, removed when drawn (runs to 4 cells)
cwclr clr vss 3f  $ wire load, removed when drawn (runs to 3 cells)
* rail_ok's flops and rail_good: cleared while asleep (dis_on) or while clr (timer or por):
* clrb_r = NOR(dis_on, clr) = hdr_on AND clrb, clr_r = NOT clrb_r
xprr1 nrr dis_on vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u  $ NOR, series pair off in power-down
xprr2 clrb_r clr nrr vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u  $ NOR
xnrr1 clrb_r dis_on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ NOR, drives 12 gates
xnrr2 clrb_r clr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ NOR
xpcr clr_r clrb_r vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ clr_r = NOT clrb_r, drives 6 gates
xncr1 clr_r clrb_r ncr vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.68u  $ stack: clr_r high in power-down
xncr2 ncr clrb_r vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.051p pd=0.68u ps=0.98u  $ stack
cwclrbr clrb_r vss 2f  $ wire load, removed when drawn
cwclrr clr_r vss 2f  $ wire load, removed when drawn

* ---- header request: hdr_on = NAND(enb, runb, run_db) = en OR run OR rdy; asleep = NOT hdr_on
xpen enb en vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ enb = NOT en
xnen1 enb en nen vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.68u  $ stack: enb high in power-down
xnen2 nen en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.051p pd=0.68u ps=0.98u  $ stack
xph1 hdr_on enb vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ NAND3
xph2 hdr_on runb vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ NAND3
xph3 hdr_on run_db vdd vdd sg13_lv_pmos w=0.15u l=0.26u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ NAND3
xnh1 hdr_on enb nh1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u  $ NAND3 stack
xnh2 nh1 runb nh2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.057p pd=0.98u ps=0.98u  $ NAND3 stack
xnh3 nh2 run_db vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u  $ NAND3 stack
xpas dis_on hdr_on vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ dis_on = asleep = NOT hdr_on
xnas1 dis_on hdr_on nas vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.68u  $ stack: asleep high in power-down
xnas2 nas hdr_on vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.051p pd=0.68u ps=0.98u  $ stack
cwhdr hdr_on vss 2f  $ wire load, removed when drawn
cwas dis_on vss 2f  $ wire load, removed when drawn

* ---- synchronisers (falling clk edge)
xens1 en ens1 ens1s ck ckn clr clrb vdd vss falran_aon_dff  $ en, first flop
xens2 ens1 ens2 ens2s ck ckn clr clrb vdd vss falran_aon_dff  $ en_s
xrok1 rail_ok rok1 rok1s ck ckn clr_r clrb_r vdd vss falran_aon_dff  $ rail_ok, cleared while dis_on or clr
xrok2 rok1 rok2 rok2s ck ckn clr_r clrb_r vdd vss falran_aon_dff  $ rail_ok synchronised
* rail_good: D = rok_s2 OR rail_good = NAND(NOT rok_s2, NOT rail_good)
xpg1 drg rok2s vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ set-and-hold NAND
xpg2 drg rgs vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ set-and-hold NAND
xng1 drg rok2s ng vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.68u  $ set-and-hold NAND
xng2 ng rgs vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.051p pd=0.68u ps=0.98u  $ set-and-hold NAND
xrg drg rg rgs ck ckn clr_r clrb_r vdd vss falran_aon_dff  $ rail_good

* ---- run: D = en_s2 AND rail_good = NOR(NOT en_s2, NOT rail_good); latch open while clk low
xpr1 nr ens2s vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.057p as=0.102p pd=0.98u ps=1.28u  $ NOR
xpr2 dr rgs nr vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.98u  $ NOR
xnr1 dr ens2s vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ NOR
xnr2 dr rgs vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ NOR
xrun dr run runb ck ckn clrb vdd vss falran_aon_lat  $ ICG latch
* rdy: rising clk edge (ck and ckn swapped)
xrund run rdy run_db ckn ck clr clrb vdd vss falran_aon_dff  $ run_d = rdy

* ---- gclk = clk AND run = NOR(ckn, runb): runb moves only while ckn is high
xpgk1 ngk runb vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1 ad=0.19p as=0.34p pd=2.38u ps=2.68u  $ gclk NOR, runb side (static in a pulse)
xpgk2 gclk ckn ngk vdd sg13_lv_pmos w=1u l=0.26u ng=1 ad=0.34p as=0.19p pd=2.68u ps=2.38u  $ gclk NOR, clock side; ~0.3 ns edges into ~10 fF
xngk1 gclk ckn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ gclk NOR
xngk2 gclk runb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ gclk NOR, holds gclk = 0 in power-down
cwgk gclk vss 2f  $ wire load, removed when drawn

* ---- clamp: raw = sq AND rdy; the rdy NMOS is at the bottom of the stack, so a floating
* sq draws no current while run_d = 0
xpw1 rawb sq vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ clamp NAND
xpw2 rawb rdy vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ clamp NAND, holds rawb = 1 in power-down
xnw1 rawb sq nw vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.0285p pd=0.98u ps=0.68u  $ clamp NAND, sq side (top)
xnw2 nw rdy vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.051p pd=0.68u ps=0.98u  $ clamp NAND, rdy cuts the stack
xpraw raw rawb vdd vdd sg13_lv_pmos w=0.3u l=0.26u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ raw driver
xnraw raw rawb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ raw driver
cwraw raw vss 2f  $ wire load, removed when drawn

.ends falran_aon
