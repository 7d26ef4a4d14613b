master design bench: SC-node settling, strobes and decisions against the latch input
*-------------------------------------------------------------------
* master.sp  settling, strobe count and decision check
*-------------------------------------------------------------------
* settle_cycles counts phi1 samples after a one-MSB Itune step or a polarity change until every
* later one stays within 0.1% of the half's last sample.
.include levels/master.sp
.param mode=0 i_a=16.57u i_b=25.71u i_bal=20u
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vref  vref  0 0.9
Vcp   vcalp 0 0.925
Vcn   vcaln 0 0.875
Vclk  clk   0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)

* pol and smp: run 1 (mode 0) and the SAR's pattern (mode 1)
Vpol1 pol1  0 PWL(0 {vdd} 2.6105u {vdd} 2.6115u 0)
Vpol2 pol2  0 PULSE(0 {vdd} 10.5n 1n 1n 999n 2000n)
Vsmp2 smp2  0 PULSE(0 {vdd} 910.5n 1n 1n 99n 1000n)
Bpol  pol   0 V = {mode} < 0.5 ? v(pol1) : v(pol2)
Bsmp  smp   0 V = {mode} < 0.5 ? 0 : v(smp2)

* Itune: one MSB step in run 1; the six trial values in run 2, each set at its bit's start
Iit1  vdd itune PWL(0 {(1-mode)*i_a} 1.01u {(1-mode)*i_a} 1.011u {(1-mode)*i_b})
Iit2  vdd itune PWL(0 {mode*i_bal*1.3} 2.01u {mode*i_bal*1.3} 2.011u {mode*i_bal*0.7}
+ 4.01u {mode*i_bal*0.7} 4.011u {mode*i_bal*1.06} 6.01u {mode*i_bal*1.06} 6.011u {mode*i_bal*0.94}
+ 8.01u {mode*i_bal*0.94} 8.011u {mode*i_bal*1.025} 10.01u {mode*i_bal*1.025} 10.011u {mode*i_bal*0.975})
Iib   vdd ib 10u

Xcg   vdd vss clk 0 phi1 phi1b phi2 phi2b clkgen
Xm    vdd vss vref vcalp vcaln phi1 phi1b phi2 phi2b pol smp itune ib cmp master

* Gear integration: trapezoidal steps through the latch's regeneration can flip its decision
.options method=gear
.save v(xm.cmpp) v(xm.cmpn) v(xm.strobe) v(cmp) v(xm.capp) v(xm.capn) v(phi1) v(phi2)
.tran 0.1n 4.25u 0 5n

.control
run

* gap between phi1's fall and phi2's rise, cycle 20
meas tran tg1 when v(phi1)=0.9 fall=20
meas tran tg2 when v(phi2)=0.9 rise=20
let gap_ns = (tg2 - tg1)*1e9

* capacitor-side samples, 1.5 ns after each phi1 fall
let vc = v(xm.capp) - v(xm.capn)
let s = vector(42)
let m = 0
while m < 42
  let mm = m + 1
  meas tran tf when v(phi1)=0.9 fall=$&mm
  let tc = tf + 1.5e-9
  meas tran sv find vc at=$&tc
  let s[m] = sv
  let m = m + 1
end

* settling after the code step (cycle 10) and after the polarity change (cycle 26)
let f1 = s[25]
let f2 = s[41]
let last1 = 9
let last2 = 25
let m = 10
while m < 26
  if abs(s[m] - f1) > 1e-3*abs(f1)
    let last1 = m
  end
  let m = m + 1
end
let m = 26
while m < 42
  if abs(s[m] - f2) > 1e-3*abs(f2)
    let last2 = m
  end
  let m = m + 1
end
let settle_code = last1 - 10 + 2
let settle_pol = last2 - 26 + 2
let settle_cycles = max(settle_code, settle_pol)
let gr = abs(f1 - f2)/0.1
let itune_bal_ua = 25.71/gr
set gaps = $&gap_ns
set scs = $&settle_code
set sps = $&settle_pol
set ss = $&settle_cycles
set grs = $&gr
set ibs = $&itune_bal_ua

* run 2: six decisions about the balance
alterparam mode = 1
let i_bal_a = itune_bal_ua*1e-6
alterparam i_bal = $&i_bal_a
reset
tran 0.1n 12.05u 0 5n

let st = v(xm.strobe) gt 0.45
let n = length(st)
let sa = st[0,n-2]
let sb = st[1,n-1]
let r = (sb - sa) gt 0.5
let strobes = mean(r)*length(r)

let wrong = 0
let vmin = 1
let k = 0
let vdiff = v(xm.cmpp) - v(xm.cmpn)
while k < 6
  let ta = 10e-9 + 2e-6*k + 1.9e-6
  let tb = ta + 0.1e-6
  meas tran ts when v(xm.strobe)=0.9 rise=1 from=$&ta to=$&tb
  meas tran vdk find vdiff at=$&ts
  let tr = tb - 1e-9
  meas tran ck find v(cmp) at=$&tr
  if (vdk > 1e-3) & (ck < 0.9)
    let wrong = wrong + 1
  end
  if (vdk < -1e-3) & (ck > 0.9)
    let wrong = wrong + 1
  end
  if abs(vdk) < vmin
    let vmin = abs(vdk)
  end
  let k = k + 1
end
let vmin_mv = vmin*1e3
echo "gap_ns = $gaps"
echo "settle_code_cycles = $scs"
echo "settle_pol_cycles = $sps"
echo "settle_cycles = $ss"
echo "gr_at_i_b = $grs"
echo "itune_bal_ua = $ibs"
echo "strobes = $&strobes"
echo "cmp_wrong = $&wrong"
echo "vd_min_mv = $&vmin_mv"
.endc
.end
