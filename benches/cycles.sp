* cycles: the whole macro over a wake-up, four or more bits, a power-down at a phase not aligned
* to the clock, a re-enable, and four or more bits after it (mismatch instance: one sample a run)
*
* The run starts powered down: with en low the timer holds every always-on flop cleared, so the
* operating point is defined, and VDDS is discharged. en rises at 30 ns; the first whole gclk
* pulse follows the detector, two synchroniser flops, rail_good and a low phase. en falls at tenf,
* 70 ns into a high phase; the macro finishes the pulse, hands over its last bits, opens the
* header and discharges VDDS. en rises again at tenr and the macro wakes from a discharged rail.
*
* Checks (the architecture's Benches section, cycles):
* - at each capturing edge (each falling edge of cks that ends a gated pulse) every unit's q is
*   within 10% of a rail 1 ns before it: unsettled counts the misses, min_margin_mv is the
*   smallest distance inside the valid band (negative where unsettled);
* - the XOR of the 64 q values is compared with sq 3 ns after the capture, and with raw at each
*   rising clk edge where rdy is high (sampled 1 ns before the edge, as the health logic takes
*   them); a rising edge with rdy high that does not follow a capture in the cycle before also
*   counts as an error (the flop's power-up state shown, D7); xor_errors counts all;
* - bits_before and bits_after count the bits handed over before en falls and after it rises
*   again; with fewer than four either side, unsettled and xor_errors are printed as nan (a short
*   run compares nothing and proves nothing);
* - vdds_min_pct: lowest VDDS in the 400 ns before each capture, in % of vdd.
* A transient has no noise, so each unit of the mismatch instance resolves the same way every
* cycle. To check both values of sq and raw, one unit (tile 7, unit 7) gets a differential current
* of 20 uA (about 150 mV at its nodes, six times the offset spread) whose sign changes every clock
* period, in the low phase. It flows only while that tile's clock is high (it is scaled by
* v(ck7) / vdd), so it never pushes a node past a rail in the precharge phase or while VDDS ramps.
* The compared bit then changes every cycle. ones counts the captures of a one; with none, or all,
* nothing is judged.
* flopinit (0, 1 or -1) forces the sampling flop's power-up state (design-review D7): a current of
* 2 uA, scaled by VDDS / vdd, into or out of its master node while VDDS ramps up at each wake,
* released 300 ns after en rises, long before the first capture. rdy must not show that state: every rising edge with rdy
* high must still give the XOR of a capture in the cycle before.
.include core_cells.inc
* a numerical aid: 1 pA/V from every node to ground (below any device's leakage here). Without it a
* nominal wake run at ss_cold stopped on the VDDS ramp ("timestep too small", 9 ns after en rose);
* with it, or with 0.5 ns steps, the same deck ran through (hand runs of the sign-off's deck)
.option rshunt=1e12

.param vdd=1.2
.param asymc=0
* nominal runs: a fixed imbalance on every unit (asymc; see tools/gen_nominal_asym.py)
.include nominal_asym.inc
.param tenf=3070n
.param tenr=4650n
.param tstop=7850n
.param flopinit=0

vsup vdd 0 {vdd}
* clock through 50 ohm with 200 ps edges: rising edges at 200.1 ns + k * 400 ns
vclk clks 0 pulse(0 {vdd} 200n 200p 200p 199.8n 400n)
rclk clks clk 50
ven en 0 pwl(0 0 30n 0 30.2n {vdd} {tenf} {vdd} {tenf+0.2n} 0 {tenr} 0 {tenr+0.2n} {vdd})
* the control times, read back in .control
vtf ptenf 0 {tenf}
vtr ptenr 0 {tenr}
vts ptstop 0 {tstop}
.tran 0.5n {tstop} 0 2n
xcore clk en raw rdy vdd 0 falran_core
* the flop's power-up state, forced where flopinit asks (see above)
vinit pinit 0 pwl(0 0 30n 0 31n {flopinit} 330n {flopinit} 331n 0
+ {tenr} 0 {tenr+1n} {flopinit} {tenr+300n} {flopinit} {tenr+301n} 0)
binit 0 xcore.xff.mb i = 2u * v(pinit) * v(xcore.vdds) / {vdd}
* the forcing current that changes the compared bit every cycle (see above)
vsgn psgn 0 pulse(-1 1 100n 1n 1n 399n 800n)
bforce xcore.xt7.xu7_n2 xcore.xt7.xu7_n1 i = 20u * v(psgn) * v(xcore.ck7) / {vdd}
craw raw 0 5f
crdy rdy 0 5f

.control
set num_threads=1
save v(vdd) v(ptstop) v(clk) v(raw) v(rdy) v(xcore.cks) v(xcore.sq) v(xcore.vdds) v(ptenf) v(ptenr) v(xcore.q0) v(xcore.q1) v(xcore.q2) v(xcore.q3) v(xcore.q4) v(xcore.q5) v(xcore.q6) v(xcore.q7) v(xcore.q8) v(xcore.q9) v(xcore.q10) v(xcore.q11) v(xcore.q12) v(xcore.q13) v(xcore.q14) v(xcore.q15) v(xcore.q16) v(xcore.q17) v(xcore.q18) v(xcore.q19) v(xcore.q20) v(xcore.q21) v(xcore.q22) v(xcore.q23) v(xcore.q24) v(xcore.q25) v(xcore.q26) v(xcore.q27) v(xcore.q28) v(xcore.q29) v(xcore.q30) v(xcore.q31) v(xcore.q32) v(xcore.q33) v(xcore.q34) v(xcore.q35) v(xcore.q36) v(xcore.q37) v(xcore.q38) v(xcore.q39) v(xcore.q40) v(xcore.q41) v(xcore.q42) v(xcore.q43) v(xcore.q44) v(xcore.q45) v(xcore.q46) v(xcore.q47) v(xcore.q48) v(xcore.q49) v(xcore.q50) v(xcore.q51) v(xcore.q52) v(xcore.q53) v(xcore.q54) v(xcore.q55) v(xcore.q56) v(xcore.q57) v(xcore.q58) v(xcore.q59) v(xcore.q60) v(xcore.q61) v(xcore.q62) v(xcore.q63)
run
let vd = v(vdd)[0]
let tdown = v(ptenf)[0]
let tup = v(ptenr)[0]
let vth = 0.5 * vd
let vhi = 0.9 * vd
let vlo = 0.1 * vd
let unsettled = 0
let xerr = 0
let ncap = 0
let ones = 0
let nbefore = 0
let nafter = 0
let margin = vd
let vddsmin = vd
let lastpar = 0
let lastcap = -10
let ncyc = floor((v(ptstop)[0] - 200.1e-9) / 400e-9)
let k = 0
while k < ncyc
  * rising edge k: a bit is handed over where rdy is high
  let ts = 200.1e-9 + 400e-9 * k - 1e-9
  meas tran rdyv find v(rdy) at=$&ts
  meas tran rawv find v(raw) at=$&ts
  if rdyv > vth
    if lastcap < k - 1
      let xerr = xerr + 1
      echo "cycles: rdy high at $&ts s with no capture in the cycle before"
    else
      let rawbit = 0
      if rawv > vth
        let rawbit = 1
      end
      if rawbit <> lastpar
        let xerr = xerr + 1
        echo "cycles: raw differs from the XOR at $&ts s"
      end
    end
    if ts < tdown
      let nbefore = nbefore + 1
    end
    if ts > tup
      let nafter = nafter + 1
    end
  end
  * falling edge k: a capture where cks carried a gated pulse
  let tg = 400.1e-9 + 400e-9 * k - 20e-9
  meas tran cksv find v(xcore.cks) at=$&tg
  if cksv > vth
    meas tran tc when v(xcore.cks)=$&vth fall=1 td=$&tg
    let tq = tc - 1e-9
    let tw = tc - 400e-9
    meas tran vmin min v(xcore.vdds) from=$&tw to=$&tc
    if vmin < vddsmin
      let vddsmin = vmin
    end
    let par = 0
    foreach u 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
      meas tran qv find v(xcore.q$u) at=$&tq
      if qv > vhi
        let par = par + 1
        let m = qv - vhi
      else
        if qv < vlo
          let m = vlo - qv
        else
          let unsettled = unsettled + 1
          let m = - abs(qv - vth)
        end
      end
      if m < margin
        let margin = m
      end
    end
    let par = par - 2 * floor(par / 2)
    let tsq = tc + 3e-9
    meas tran sqv find v(xcore.sq) at=$&tsq
    let sqbit = 0
    if sqv > vth
      let sqbit = 1
    end
    if sqbit <> par
      let xerr = xerr + 1
      echo "cycles: sq differs from the XOR at $&tc s"
    end
    let lastpar = par
    let ones = ones + par
    let lastcap = k
    let ncap = ncap + 1
  end
  let k = k + 1
end
let min_margin_mv = margin * 1000
let vdds_min_pct = vddsmin / vd * 100
echo "captures = $&ncap"
echo "ones = $&ones"
echo "bits_before = $&nbefore"
echo "bits_after = $&nafter"
echo "min_margin_mv = $&min_margin_mv"
echo "vdds_min_pct = $&vdds_min_pct"
if nbefore < 4 or nafter < 4 or ones < 1 or ones > ncap - 1
  echo "cycles: too few bits handed over around the power-down, or the bit never changed; nothing is judged"
  echo "unsettled = nan"
  echo "xor_errors = nan"
else
  echo "unsettled = $&unsettled"
  echo "xor_errors = $&xerr"
end
.endc
