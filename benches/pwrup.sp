* pwrup: VDD rising from 0, falran_por, falran_aon and falran_power, clock running (design-review D27, D40, D43)
*
* VDD rises linearly from 0 to the corner's supply over tramp (100 us; 1 ms with tramp = 1e-3) and
* is held 5 us. en is high (enhi = 1: en follows VDD from the start) or low (enhi = 0). The clock,
* 2.5 MHz through 50 ohm, runs from the start; its swing and en's follow VDD (their drivers are on
* the same supply). Every node starts at 0.
* The VDDS domain is a stand-in here, a lumped load on falran_power's rail: 5 pF and 240 kohm (about
* 5 uA at 1.2 V). It leaves out the clock tree, the tiles, the n-well generator, the XOR tree and the
* sampling flop: their own power-up states, their share of the rail's capacitance beyond 5 pF and
* each clock edge's charge; sq (the sampling flop's output) is held at 0. What this deck judges is on
* VDD: the power-on clear, the always-on control and the header.
* Figures:
*   release_v      VDD where por falls through VDD/2 for the last time on the ramp (the release)
*   por_min_ratio  the lowest por / VDD from VDD = 0.4 V until VDD is 20 mV short of the release:
*                  the clear was really held (1: full level; 0.4 V is below every corner's release
*                  and above the VDD where por takes hold at ss_cold, 0.35 V)
*   state_at_release  the highest of rdy, run, rail_good, en_s2 and rail_ok's second flop, over VDD,
*                  at the release: the flops were cleared when por let go (0)
*   rdy_early      rising clk edges from VDD = 0.4 V on at which rdy was above VDD/2 before rail_ok
*                  was synchronised (rail_ok's second flop rising through VDD/2): must be 0
*   vdds_first_gclk  VDDS / VDD at the first rising gclk edge (en high): the first pulse comes on a
*                  rail at 95% or more of the supply at that moment (VDD may still be rising)
*   vdd_first_gclk_v  VDD at that edge
*   rdy_end, hdr_on_end  rdy / vdd and hdr_on / vdd at the end (en low: the macro powered down, 0)
*   gclk_enlow     1 if gclk rose through VDD/2 from VDD = 0.4 V on with en low, else 0
* Cost (hand runs, one ngspice thread): 105 us (tramp = 100 us) about 1 to 2 minutes; the 1 ms ramp
* runs its clock over the whole ramp too, about 10 times that.
.include ../cells/falran_power.spice
.include ../cells/falran_por.spice
.include ../cells/falran_aon.spice
* numerical aids: 1 pA/V from every node to ground, as in the whole-macro decks; and backward Euler
* (maxord=1): with second-order steps the run at ss_cold stopped at por's release, where falran_aon's
* latch snaps (Design failures, "Runs stopped at falran_aon's latch")
.option rshunt=1e12 maxord=1

.param vdd=1.2
.param tramp=100u
.param enhi=1
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vtr ptramp 0 {tramp}
* taps on VDD: power-on clear, always-on control, power block
vtpor vdd vdd_por 0
vtaon vdd vdd_aon 0
vtpwr vdd vdd_pwr 0
vclkp pclk 0 pulse(0 1 200n 200p 200p 199.8n 400n)
bclk clks 0 v = v(vdd) * v(pclk)
rclk clks clk 50
ben en 0 v = {enhi} * v(vdd)
vsq sq 0 0
xpor por vdd_por 0 falran_por
xaon en clk rail_ok sq gclk hdr_on dis_on por raw rdy vdd_aon 0 falran_aon
xpw hdr_on dis_on rail_ok vdd_pwr vdds 0 falran_power
* the VDDS domain's stand-in (see above) and gclk's load (the clock tree's input and wire)
cdom vdds 0 5p
rdom vdds 0 240k
cgk gclk 0 10f
craw raw 0 5f
crdy rdy 0 5f
.tran 2n {tramp + 5u} 0 20n

.control
set num_threads=1
save v(vdd) v(ptramp) v(por) v(rdy) v(gclk) v(clk) v(vdds) v(hdr_on) v(xaon.run) v(xaon.rg) v(xaon.ens2) v(xaon.rok2) v(en)
run
* a run that stopped short of its end (ngspice: "timestep too small") gives no figure: each
* figure is printed as nan and the deck ends here
let tend_run = v(ptramp)[0] + 5e-6
let tlast = time[length(time) - 1]
if tlast < tend_run - 1e-10
  echo "pwrup: the run stopped at $&tlast s, before its end"
  echo "gclk_enlow = nan"
  echo "hdr_on_end = nan"
  echo "por_min_ratio = nan"
  echo "rdy_early = nan"
  echo "rdy_end = nan"
  echo "release_v = nan"
  echo "state_at_release = nan"
  echo "vdd_first_gclk_v = nan"
  echo "vdds_first_gclk = nan"
  quit
end
let vd = v(vdd)[length(v(vdd)) - 1]
let tr = v(ptramp)[0]
let tend = tr + 5e-6
let bad = 0
* the release: por falls through VDD/2 for the last time on the ramp
let prel = v(por) - 0.5 * v(vdd)
let trel = -1
meas tran trel when prel=0 fall=last from=0 to=$&tr
let t04 = -1
meas tran t04 when v(vdd)=0.4 rise=1
if (trel < 0) | (t04 < 0) | (trel < t04)
  let bad = 1
  echo "pwrup: no release of por after VDD = 0.4 V on the ramp"
end
let release_v = -1
meas tran release_v find v(vdd) at=$&trel
* por held: the lowest por / VDD from VDD = 0.4 V until VDD is 20 mV short of the release
let trel1 = tr * (release_v - 0.02) / vd
let pratio = v(por) / max(v(vdd), 1e-3)
let por_min_ratio = -1
meas tran por_min_ratio min pratio from=$&t04 to=$&trel1
* the flops' state at the release
let st = max(max(v(rdy), v(xaon.run)), max(max(v(xaon.rg), v(xaon.ens2)), v(xaon.rok2))) / max(v(vdd), 1e-3)
let state_at_release = -1
meas tran state_at_release find st at=$&trel
* rail_ok synchronised (rok_s2 rising through VDD/2 after the release), else the end of the run;
* every crossing is looked for only where a maximum shows it is there (a failed measure voids a run)
let tend1 = tend - 1e-9
let tsync = tend
let ts = -1
let prok = v(xaon.rok2) - 0.5 * v(vdd)
let tfrom = t04
if trel > t04
  let tfrom = trel
end
meas tran rokmax max prok from=$&tfrom to=$&tend1
meas tran rok0 find prok at=$&tfrom
if rok0 > 0
  * already above VDD/2 where the search starts: rail_ok's flop was not cleared (state_at_release
  * shows it), so it counts as synchronised there and no rising crossing is looked for
  let tsync = tfrom
else
  if rokmax > 0
    meas tran ts when prok=0 rise=1 from=$&tfrom
    let tsync = ts
  end
end
* rdy above VDD/2 at a rising clk edge before tsync: only if rdy was ever above VDD/2 there
let rdy_early = 0
let prdy = v(rdy) - 0.5 * v(vdd)
let rmax = 1
meas tran rmax max prdy from=$&t04 to=$&tsync
if rmax > 0
  let k = 0
  let tk = 200e-9
  while tk < tsync
    if tk > t04
      meas tran rk find prdy at=$&tk
      if rk > 0
        let rdy_early = rdy_early + 1
      end
    end
    let k = k + 1
    let tk = 200e-9 + 400e-9 * k
  end
end
* the first rising gclk edge (through VDD/2)
let pg = v(gclk) - 0.5 * v(vdd)
let tg1 = -1
let vdds_first_gclk = -1
let vdd_first_gclk_v = -1
meas tran gmax max pg from=$&t04 to=$&tend1
if gmax > 0
  meas tran tg1 when pg=0 rise=1 from=$&t04
  meas tran vsg find v(vdds) at=$&tg1
  meas tran vdg find v(vdd) at=$&tg1
  let vdds_first_gclk = vsg / vdg
  let vdd_first_gclk_v = vdg
end
* the end state (1 ns before the run's last point)
meas tran rdye find v(rdy) at=$&tend1
meas tran hdre find v(hdr_on) at=$&tend1
let rdy_end = rdye / vd
let hdr_on_end = hdre / vd
let gclk_enlow = 0
if tg1 > 0
  let gclk_enlow = 1
end
if bad > 0
  echo "release_v = nan"
  echo "por_min_ratio = nan"
  echo "state_at_release = nan"
else
  echo "release_v = $&release_v"
  echo "por_min_ratio = $&por_min_ratio"
  echo "state_at_release = $&state_at_release"
end
echo "rdy_early = $&rdy_early"
if v(en)[length(v(en)) - 1] > 0.5 * vd
  if tg1 > 0
    echo "vdds_first_gclk = $&vdds_first_gclk"
    echo "vdd_first_gclk_v = $&vdd_first_gclk_v"
  else
    echo "pwrup: en high and no gclk edge"
    echo "vdds_first_gclk = nan"
    echo "vdd_first_gclk_v = nan"
  end
else
  echo "rdy_end = $&rdy_end"
  echo "hdr_on_end = $&hdr_on_end"
  echo "gclk_enlow = $&gclk_enlow"
end
.endc
