* cycles: the whole macro over a wake-up, four or more bits, a power-down at a phase not aligned
* to the clock, a re-enable, and four or more bits after it (mismatch instance: one sample a run)
*
* The run starts powered down: with en low the timer holds every always-on flop cleared, so the
* operating point is defined, and VDDS is discharged. en rises at 30 ns; the first whole gclk
* pulse follows the detector, two synchroniser flops, rail_good and a low phase. en falls at tenf,
* 70 ns into a high phase; the macro finishes the pulse, hands over its last bits, opens the
* header and discharges VDDS. en rises again at tenr and the macro wakes from a discharged rail.
*
* Checks ("Falran design", Benches, cycles):
* - at each capturing edge (each falling edge of cks that ends a gated pulse) every unit's q is
*   within 10% of a rail 1 ns before it: unsettled counts the misses, min_margin_mv is the
*   smallest distance inside the valid band (negative where unsettled);
* - the XOR of the 64 q values is compared with sq 3 ns after the capture, and with raw at each
*   rising clk edge where rdy is high (sampled 1 ns before the edge, as the health logic takes
*   them); a rising edge with rdy high that does not follow a capture in the cycle before also
*   counts as an error (the flop's power-up state shown, D7); xor_errors counts all;
* - at each rising clk edge where rdy is low, raw must be low (the output clamp, sampled as the
*   health logic samples it): raw_unclamped counts the misses, clamp_cases the edges where sq was
*   high there, so that the clamp had a one to hold back (none: raw_unclamped is nan);
* - bits_before and bits_after count the bits handed over before en falls and after it rises
*   again; with fewer than four either side, unsettled and xor_errors are printed as nan (a short
*   run compares nothing and proves nothing). A run that ends at the re-enable (tenr = tstop, the
*   power-down rows of design-review D1) has no bits after it: reenabled = 0, and only the bits
*   before are counted for that rule;
* - vdds_min_pct: lowest VDDS from each capture to the rising clk edge that hands its bit over
*   (rdy high, design-review D33), in % of vdd, over every bit handed over; the last bit before
*   the power-down is handed over after en has fallen, as the header must stay on until then
*   (D1). rail_windows counts those windows (none: vdds_min_pct is nan); handed_after_en_fell
*   counts the bits handed over after en fell, and vdds_last_window_pct is the lowest VDDS in the
*   last one's window. vdds_min_bit_pct is as vdds_min_pct from each bit's deciding rising edge, so
*   it also holds the droop of the units' decisions (power's droop_pct, in a steady cycle).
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
* time points at most 1 ns apart for 150 ns from each wake (en rising at 30 ns and at tenr), while
* VDDS ramps: two sources on nodes of their own whose PWL corners, 1 ns apart, are breakpoints. With
* 2 ns steps the ss_cold run on seed 2 stopped 26 ns after the re-enable ("timestep too small",
* node xcore.xt0.xu0_n1; CI run); with these it ran through (hand run of that run's deck: 0
* unsettled, 0 XOR errors, 4 bits after), while 1 ns steps over the whole run stopped at 76 ns
* (Design failures)
vbrk0 pvbrk0 0 pwl(0 0 {30e-9+0n} 0 {30e-9+1n} 1 {30e-9+2n} 0 {30e-9+3n} 1 {30e-9+4n} 0 {30e-9+5n} 1
+ {30e-9+6n} 0 {30e-9+7n} 1 {30e-9+8n} 0 {30e-9+9n} 1 {30e-9+10n} 0 {30e-9+11n} 1 {30e-9+12n} 0
+ {30e-9+13n} 1 {30e-9+14n} 0 {30e-9+15n} 1 {30e-9+16n} 0 {30e-9+17n} 1 {30e-9+18n} 0 {30e-9+19n} 1
+ {30e-9+20n} 0 {30e-9+21n} 1 {30e-9+22n} 0 {30e-9+23n} 1 {30e-9+24n} 0 {30e-9+25n} 1 {30e-9+26n} 0
+ {30e-9+27n} 1 {30e-9+28n} 0 {30e-9+29n} 1 {30e-9+30n} 0 {30e-9+31n} 1 {30e-9+32n} 0 {30e-9+33n} 1
+ {30e-9+34n} 0 {30e-9+35n} 1 {30e-9+36n} 0 {30e-9+37n} 1 {30e-9+38n} 0 {30e-9+39n} 1 {30e-9+40n} 0
+ {30e-9+41n} 1 {30e-9+42n} 0 {30e-9+43n} 1 {30e-9+44n} 0 {30e-9+45n} 1 {30e-9+46n} 0 {30e-9+47n} 1
+ {30e-9+48n} 0 {30e-9+49n} 1 {30e-9+50n} 0 {30e-9+51n} 1 {30e-9+52n} 0 {30e-9+53n} 1 {30e-9+54n} 0
+ {30e-9+55n} 1 {30e-9+56n} 0 {30e-9+57n} 1 {30e-9+58n} 0 {30e-9+59n} 1 {30e-9+60n} 0 {30e-9+61n} 1
+ {30e-9+62n} 0 {30e-9+63n} 1 {30e-9+64n} 0 {30e-9+65n} 1 {30e-9+66n} 0 {30e-9+67n} 1 {30e-9+68n} 0
+ {30e-9+69n} 1 {30e-9+70n} 0 {30e-9+71n} 1 {30e-9+72n} 0 {30e-9+73n} 1 {30e-9+74n} 0 {30e-9+75n} 1
+ {30e-9+76n} 0 {30e-9+77n} 1 {30e-9+78n} 0 {30e-9+79n} 1 {30e-9+80n} 0 {30e-9+81n} 1 {30e-9+82n} 0
+ {30e-9+83n} 1 {30e-9+84n} 0 {30e-9+85n} 1 {30e-9+86n} 0 {30e-9+87n} 1 {30e-9+88n} 0 {30e-9+89n} 1
+ {30e-9+90n} 0 {30e-9+91n} 1 {30e-9+92n} 0 {30e-9+93n} 1 {30e-9+94n} 0 {30e-9+95n} 1 {30e-9+96n} 0
+ {30e-9+97n} 1 {30e-9+98n} 0 {30e-9+99n} 1 {30e-9+100n} 0 {30e-9+101n} 1 {30e-9+102n} 0 {30e-9+103n}
+ 1 {30e-9+104n} 0 {30e-9+105n} 1 {30e-9+106n} 0 {30e-9+107n} 1 {30e-9+108n} 0 {30e-9+109n} 1
+ {30e-9+110n} 0 {30e-9+111n} 1 {30e-9+112n} 0 {30e-9+113n} 1 {30e-9+114n} 0 {30e-9+115n} 1
+ {30e-9+116n} 0 {30e-9+117n} 1 {30e-9+118n} 0 {30e-9+119n} 1 {30e-9+120n} 0 {30e-9+121n} 1
+ {30e-9+122n} 0 {30e-9+123n} 1 {30e-9+124n} 0 {30e-9+125n} 1 {30e-9+126n} 0 {30e-9+127n} 1
+ {30e-9+128n} 0 {30e-9+129n} 1 {30e-9+130n} 0 {30e-9+131n} 1 {30e-9+132n} 0 {30e-9+133n} 1
+ {30e-9+134n} 0 {30e-9+135n} 1 {30e-9+136n} 0 {30e-9+137n} 1 {30e-9+138n} 0 {30e-9+139n} 1
+ {30e-9+140n} 0 {30e-9+141n} 1 {30e-9+142n} 0 {30e-9+143n} 1 {30e-9+144n} 0 {30e-9+145n} 1
+ {30e-9+146n} 0 {30e-9+147n} 1 {30e-9+148n} 0 {30e-9+149n} 1 {30e-9+150n} 0)
rvbrk0 pvbrk0 0 1meg
vbrk1 pvbrk1 0 pwl(0 0 {tenr+0n} 0 {tenr+1n} 1 {tenr+2n} 0 {tenr+3n} 1 {tenr+4n} 0 {tenr+5n} 1
+ {tenr+6n} 0 {tenr+7n} 1 {tenr+8n} 0 {tenr+9n} 1 {tenr+10n} 0 {tenr+11n} 1 {tenr+12n} 0 {tenr+13n} 1
+ {tenr+14n} 0 {tenr+15n} 1 {tenr+16n} 0 {tenr+17n} 1 {tenr+18n} 0 {tenr+19n} 1 {tenr+20n} 0
+ {tenr+21n} 1 {tenr+22n} 0 {tenr+23n} 1 {tenr+24n} 0 {tenr+25n} 1 {tenr+26n} 0 {tenr+27n} 1
+ {tenr+28n} 0 {tenr+29n} 1 {tenr+30n} 0 {tenr+31n} 1 {tenr+32n} 0 {tenr+33n} 1 {tenr+34n} 0
+ {tenr+35n} 1 {tenr+36n} 0 {tenr+37n} 1 {tenr+38n} 0 {tenr+39n} 1 {tenr+40n} 0 {tenr+41n} 1
+ {tenr+42n} 0 {tenr+43n} 1 {tenr+44n} 0 {tenr+45n} 1 {tenr+46n} 0 {tenr+47n} 1 {tenr+48n} 0
+ {tenr+49n} 1 {tenr+50n} 0 {tenr+51n} 1 {tenr+52n} 0 {tenr+53n} 1 {tenr+54n} 0 {tenr+55n} 1
+ {tenr+56n} 0 {tenr+57n} 1 {tenr+58n} 0 {tenr+59n} 1 {tenr+60n} 0 {tenr+61n} 1 {tenr+62n} 0
+ {tenr+63n} 1 {tenr+64n} 0 {tenr+65n} 1 {tenr+66n} 0 {tenr+67n} 1 {tenr+68n} 0 {tenr+69n} 1
+ {tenr+70n} 0 {tenr+71n} 1 {tenr+72n} 0 {tenr+73n} 1 {tenr+74n} 0 {tenr+75n} 1 {tenr+76n} 0
+ {tenr+77n} 1 {tenr+78n} 0 {tenr+79n} 1 {tenr+80n} 0 {tenr+81n} 1 {tenr+82n} 0 {tenr+83n} 1
+ {tenr+84n} 0 {tenr+85n} 1 {tenr+86n} 0 {tenr+87n} 1 {tenr+88n} 0 {tenr+89n} 1 {tenr+90n} 0
+ {tenr+91n} 1 {tenr+92n} 0 {tenr+93n} 1 {tenr+94n} 0 {tenr+95n} 1 {tenr+96n} 0 {tenr+97n} 1
+ {tenr+98n} 0 {tenr+99n} 1 {tenr+100n} 0 {tenr+101n} 1 {tenr+102n} 0 {tenr+103n} 1 {tenr+104n} 0
+ {tenr+105n} 1 {tenr+106n} 0 {tenr+107n} 1 {tenr+108n} 0 {tenr+109n} 1 {tenr+110n} 0 {tenr+111n} 1
+ {tenr+112n} 0 {tenr+113n} 1 {tenr+114n} 0 {tenr+115n} 1 {tenr+116n} 0 {tenr+117n} 1 {tenr+118n} 0
+ {tenr+119n} 1 {tenr+120n} 0 {tenr+121n} 1 {tenr+122n} 0 {tenr+123n} 1 {tenr+124n} 0 {tenr+125n} 1
+ {tenr+126n} 0 {tenr+127n} 1 {tenr+128n} 0 {tenr+129n} 1 {tenr+130n} 0 {tenr+131n} 1 {tenr+132n} 0
+ {tenr+133n} 1 {tenr+134n} 0 {tenr+135n} 1 {tenr+136n} 0 {tenr+137n} 1 {tenr+138n} 0 {tenr+139n} 1
+ {tenr+140n} 0 {tenr+141n} 1 {tenr+142n} 0 {tenr+143n} 1 {tenr+144n} 0 {tenr+145n} 1 {tenr+146n} 0
+ {tenr+147n} 1 {tenr+148n} 0 {tenr+149n} 1 {tenr+150n} 0)
rvbrk1 pvbrk1 0 1meg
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
save v(vdd) v(ptstop) v(clk) v(raw) v(rdy) v(xcore.cks) v(xcore.sq) v(xcore.vdds) v(ptenf) v(ptenr)
* the 64 unit outputs q0 .. q63
let u = 0
while u < 64
  save v(xcore.q$&u)
  let u = u + 1
end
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
let nclamp = 0
let nunclamped = 0
let margin = vd
let vddsmin = vd
let vbitmin = vd
let vwin = -1
let vlate = -1
let nlate = 0
let lastpar = 0
let lastcap = -10
let tclast = 0
let nwin = 0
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
      * the rail from the capture of the bit handed over here to this edge (D33); a failed
      * measure leaves -1, which fails the row
      let te = ts + 1e-9
      let vmin = -1
      meas tran vmin min v(xcore.vdds) from=$&tclast to=$&te
      if vmin < vddsmin
        let vddsmin = vmin
      end
      let vwin = vmin
      let nwin = nwin + 1
      * the same bit from its deciding edge, 200 ns before its capture, to its hand-over
      let td = tclast - 200e-9
      let vmin = -1
      meas tran vmin min v(xcore.vdds) from=$&td to=$&te
      if vmin < vbitmin
        let vbitmin = vmin
      end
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
    if (ts > tdown) & (ts < tup)
      let nlate = nlate + 1
      let vlate = vwin
    end
    if ts > tup
      let nafter = nafter + 1
    end
  else
    * rdy low: the clamp holds raw at 0 where the health logic samples it; clamp_cases counts
    * the edges where it had a one to hold back (sq high, as after a forced flop or a last bit)
    let sqv = -1
    meas tran sqv find v(xcore.sq) at=$&ts
    if sqv > vth
      let nclamp = nclamp + 1
    end
    if rawv > vth
      let nunclamped = nunclamped + 1
      echo "cycles: raw high with rdy low at $&ts s"
    end
  end
  * falling edge k: a capture where cks carried a gated pulse
  let tg = 400.1e-9 + 400e-9 * k - 20e-9
  meas tran cksv find v(xcore.cks) at=$&tg
  if cksv > vth
    meas tran tc when v(xcore.cks)=$&vth fall=1 td=$&tg
    let tq = tc - 1e-9
    let tclast = tc
    let par = 0
    let u = 0
    while u < 64
      meas tran qv find v(xcore.q$&u) at=$&tq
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
      let u = u + 1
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
let vdds_min_bit_pct = vbitmin / vd * 100
echo "captures = $&ncap"
echo "ones = $&ones"
echo "bits_before = $&nbefore"
echo "bits_after = $&nafter"
echo "min_margin_mv = $&min_margin_mv"
echo "rail_windows = $&nwin"
let vdds_last_window_pct = vlate / vd * 100
echo "handed_after_en_fell = $&nlate"
echo "vdds_last_window_pct = $&vdds_last_window_pct"
if nwin < 1
  echo "vdds_min_pct = nan"
  echo "vdds_min_bit_pct = nan"
else
  echo "vdds_min_pct = $&vdds_min_pct"
  echo "vdds_min_bit_pct = $&vdds_min_bit_pct"
end
echo "clamp_cases = $&nclamp"
if nclamp < 1
  echo "raw_unclamped = nan"
else
  echo "raw_unclamped = $&nunclamped"
end
* a run that re-enables (tenr before its end) must hand over four bits after the re-enable too
let reenabled = 0
if tup < v(ptstop)[0] - 1e-9
  let reenabled = 1
end
echo "reenabled = $&reenabled"
if nbefore < 4 or (reenabled and nafter < 4) or ones < 1 or ones > ncap - 1
  echo "cycles: too few bits handed over around the power-down, or the bit never changed; nothing is judged"
  echo "unsettled = nan"
  echo "xor_errors = nan"
else
  echo "unsettled = $&unsettled"
  echo "xor_errors = $&xerr"
end
.endc
