* vddramp: the whole macro powered up from zero, clock running (nominal; design-review D27, D31)
*
* VDD rises from 0 to the corner's supply in tramp (1 us), en held high (en = 1) or low (en = 0)
* through the ramp, the clock running from the start. en and the clock come from the host's logic on
* the same VDD, so their high level follows the ramp. Every node starts at 0 V with VDD: the
* always-on flops take whatever state the ramp gives them, and only falran_por's clear (design,
* Power-up) defines it.
* en = 1: the macro must wake up as from power-down: no rising clk edge samples rdy high before the
*   first gclk edge, and that edge finds VDDS at 95% of vdd or more.
*   rdy_early: rising clk edges at or before the first gclk edge at which rdy is high 1 ns before
*     the edge (must be 0); over the whole run when no gclk edge comes.
*   vdds_first_gclk: VDDS / vdd at the first gclk rising edge (through vdd/2); nan without one.
*   first_gclk_us, vdd_first_gclk: the time of that edge and VDD there (the case happened: VDD up).
*   rdy_sampled: rising clk edges after the first gclk edge at which rdy is high (the wake-up ended).
*   The run ends at 3.4 us: the first gclk edge comes at 1.80 us (tt, ff_cold, ff_hot) and 2.20 us
*   (ss_cold; `signoff sim signoff/falran.toml vddramp`), so rdy is sampled at two edges or more
*   after it at every corner.
* en = 0: the macro must end powered down.
*   idd_na: all of VDD, mean over the last 1 us (to 1 ns before the end, 5.4 to 6.4 us): por holds
*     the state cleared from the ramp on, and with en low the timer node charges from por's release
*     (0.43 to 0.76 us) for T_pd (3.48 us at ss_cold, the slowest corner: sleep bench), so the window
*     starts after its trip at every corner; rdy_end: rdy / vdd at the end; hdr_on_end: the header
*     request / vdd at the end; vdds_end_mv: VDDS at the end.
* Both: por_release_v, VDD where falran_por's output falls through half of VDD (its release).
.include core_cells.inc
* numerical aids: 1 pA/V from every node to ground (below any device's leakage here; see wake.sp),
* and backward Euler (maxord=1): with second-order steps the run at ss_cold with en low stopped at
* por's release, where falran_aon's latch snaps (Design failures, "Runs stopped at falran_aon's latch")
.option rshunt=1e12 maxord=1

.param vdd=1.2
.param asymc=3f
* nominal runs: a fixed imbalance on every unit (asymc; see tools/gen_nominal_asym.py)
.include nominal_asym.inc
.param en=1
.param tramp=1u
.param tstop={en > 0.5 ? 3.4u : 6.4u}
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vclkp clkp 0 pulse(0 1 200n 200p 200p 199.8n 400n)
bclk clks 0 v = v(clkp) * v(vdd)
rclk clks clk 50
ben en 0 v = {en} * v(vdd)
xcore clk en raw rdy vdd 0 falran_core
craw raw 0 5f
crdy rdy 0 5f
* the deck's parameters, read by the control block; por's distance from half of VDD
vpen pen 0 {en}
vpstop pstop 0 {tstop}
bporh porh 0 v = v(xcore.por) - 0.5 * v(vdd)
* steps of at most 1 ns: at 2 ns, with backward Euler, the run at ss_cold with en high stopped at por's
* release in the CI run (Design failures, "Runs stopped at falran_aon's latch")
.tran 1n {tstop} 0 1n

.control
set num_threads=1
save v(vdd) v(pen) v(pstop) v(porh) i(vsup) v(rdy) v(xcore.vdds) v(xcore.gclk) v(xcore.hdr_on)
run
* a run that stopped short of its end (ngspice: "timestep too small") gives no figure: each
* figure is printed as nan and the deck ends here
let tend_run = v(pstop)[0]
let tlast = time[length(time) - 1]
if tlast < tend_run - 1e-10
  echo "vddramp: the run stopped at $&tlast s, before its end"
  echo "first_gclk_us = nan"
  echo "hdr_on_end = nan"
  echo "idd_na = nan"
  echo "por_release_v = nan"
  echo "rdy_early = nan"
  echo "rdy_end = nan"
  echo "rdy_sampled = nan"
  echo "vdd_first_gclk = nan"
  echo "vdds_end_mv = nan"
  echo "vdds_first_gclk = nan"
  quit
end
let npt = length(v(vdd))
let vd = v(vdd)[npt - 1]
let vh = 0.5 * vd
let tend = v(pstop)[0]
let en = v(pen)[0]
* falran_por's release: VDD where por falls through half of VDD
* every measure that decides starts from a sentinel (-1): a failed meas keeps the old value
let trel = -1
meas tran trel when v(porh)=0 fall=last
if trel > 0
  meas tran vrel find v(vdd) at=$&trel
  echo "por_release_v = $&vrel"
else
  echo "vddramp: por never fell through half of VDD"
  echo "por_release_v = nan"
end
if en > 0.5
  let tg1 = -1
  meas tran tg1 when v(xcore.gclk)=$&vh rise=1
  let tlim = tend
  let gclk_ok = 0
  if tg1 > 0
    let tlim = tg1
    let gclk_ok = 1
  end
  let early = 0
  let late = 0
  let k = 0
  let te = 200e-9
  while te < tend
    let ts = te - 1e-9
    meas tran rk find v(rdy) at=$&ts
    if rk > vh
      if te <= tlim + 1e-9
        let early = early + 1
      else
        let late = late + 1
      end
    end
    let k = k + 1
    let te = 200e-9 + k * 400e-9
  end
  echo "rdy_early = $&early"
  echo "rdy_sampled = $&late"
  if gclk_ok > 0
    meas tran vsg find v(xcore.vdds) at=$&tg1
    meas tran vdg find v(vdd) at=$&tg1
    let vdds_first_gclk = vsg / vd
    let first_gclk_us = tg1 * 1e6
    echo "vdds_first_gclk = $&vdds_first_gclk"
    echo "first_gclk_us = $&first_gclk_us"
    echo "vdd_first_gclk = $&vdg"
  else
    echo "vddramp: no gclk edge with en high"
    echo "vdds_first_gclk = nan"
    echo "first_gclk_us = nan"
    echo "vdd_first_gclk = nan"
  end
else
  let ta1 = tend - 1e-9
  let ta0 = ta1 - 1e-6
  meas tran itot avg i(vsup) from=$&ta0 to=$&ta1
  meas tran rdyend find v(rdy) at=$&ta1
  meas tran hdrend find v(xcore.hdr_on) at=$&ta1
  meas tran vddsend find v(xcore.vdds) at=$&ta1
  let idd_na = - itot * 1e9
  let rdy_end = rdyend / vd
  let hdr_on_end = hdrend / vd
  let vdds_end_mv = vddsend * 1000
  echo "idd_na = $&idd_na"
  echo "rdy_end = $&rdy_end"
  echo "hdr_on_end = $&hdr_on_end"
  echo "vdds_end_mv = $&vdds_end_mv"
end
.endc
