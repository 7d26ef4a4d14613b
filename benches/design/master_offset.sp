master_offset design bench: replica offset left after the double sampling
*-------------------------------------------------------------------
* master_offset.sp  replica offset through the double sampling
*-------------------------------------------------------------------
.param vos=0 itu=20u
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vref  vref  0 0.9
Vcp   vcalp 0 0.925
Vcn   vcaln 0 0.875
Vclk  clk   0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)

* pol and smp, twelve clocks a half
* No preset, so the SC node settles fully.
Vpol  pol   0 PWL(0 {vdd} 1.2105u {vdd} 1.2115u 0)
Vsmp  smp   0 PWL(0 0 1.1105u 0 1.1115u {vdd} 1.2105u {vdd} 1.2115u 0
+ 2.3105u 0 2.3115u {vdd} 2.4105u {vdd} 2.4115u 0)
Iit   vdd   itune {itu}
Iib   vdd   ib 10u

* master with the deliberate offset
Xcg   vdd vss clk 0 vdd phi1 phi1b phi2 phi2b idle clkgen
Vos   inpr  inp {vos}
Xrep  vdd vss vref inpr inn o1p o1n o2 o2 o2 o2 ctl ctl ctl itune ib vdd gm_rep
Xsc   vdd vss vref o1p o1n capp capn s1 s1b rs rsb prs prsb sc_res
Xcds  vdd vss vref vcalp vcaln pol smp 0 0 phi1 phi2 0 inp inn capp capn cmpp cmpn strobe az azb
+ s1 s1b rs rsb prs prsb cds
Xsa   vdd vss vref cmpp cmpn strobe az azb cmp strongarm

* Gear, because trapezoidal steps through the latch's regeneration can flip its decision.
* reltol 1e-4, because at the default the halves' response to vos scattered by 0.2% with the steps.
.options method=gear reltol=1e-4
.save v(cmpp) v(cmpn) v(capp) v(capn) v(phi1)
.tran 0.1n 2.45u 0 5n

.control

* runs 1 and 2, one LSB apart
* The islands are read 20 ns after phi1's fall, while the cap nodes hold the half's last sample.
let i_lsb = 20e-6/70.5
let itu_b = 20e-6 + i_lsb
run
meas tran tfa when v(phi1)=0.9 fall=24
let tb = tfa + 20e-9
let vd = v(cmpp) - v(cmpn)
meas tran rb0 find vd at=$&tb
set rb0s = $&rb0

alterparam itu = $&itu_b
reset
run
meas tran tfb when v(phi1)=0.9 fall=24
let tb = tfb + 20e-9
let vd = v(cmpp) - v(cmpn)
meas tran rb1 find vd at=$&tb
let slope = rb1 - $rb0s
let mv_per_lsb = slope*1e3
let itune_bal = 20e-6 - $rb0s/slope*i_lsb
let itune_bal_ua = itune_bal*1e6
set slopes = $&slope
set mvs = $&mv_per_lsb
set ibs = $&itune_bal_ua

* runs 3 and 4
alterparam itu = $&itune_bal
reset
run
meas tran tfc when v(phi1)=0.9 fall=24
meas tran tfp when v(phi1)=0.9 fall=12
let tb = tfc + 20e-9
let tp = tfp + 20e-9
let vd = v(cmpp) - v(cmpn)
let vc = v(capp) - v(capn)
meas tran rc0 find vd at=$&tb
meas tran sp0 find vc at=$&tp
meas tran sm0 find vc at=$&tb
set rc0s = $&rc0
set sp0s = $&sp0
set sm0s = $&sm0

alterparam vos = 10m
reset
run
meas tran tfd when v(phi1)=0.9 fall=24
meas tran tfq when v(phi1)=0.9 fall=12
let tb = tfd + 20e-9
let tp = tfq + 20e-9
let vd = v(cmpp) - v(cmpn)
let vc = v(capp) - v(capn)
meas tran rc1 find vd at=$&tb
meas tran sp1 find vc at=$&tp
meas tran sm1 find vc at=$&tb

* balance shift and C+/C- mismatch
let bal_shift_lsb = (rc1 - $rc0s)/$slopes
let r_sc_mismatch_pct = ((sm1 - $sm0s)/(sp1 - $sp0s) - 1)*100
let vb0_mv = $rc0s*1e3
echo "mv_per_lsb = $mvs"
echo "itune_bal_ua = $ibs"
echo "vb_bal_mv = $&vb0_mv"
echo "bal_shift_lsb = $&bal_shift_lsb"
echo "r_sc_mismatch_pct = $&r_sc_mismatch_pct"
.endc
.end
