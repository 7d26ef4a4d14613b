master design bench: balance, preset settling, preamp settling at the strobe and decisions
*-------------------------------------------------------------------
* master.sp  balance, settling and decisions of the master
*-------------------------------------------------------------------
.param half=5 n_wait=8 t_clk=100n strobe_on=1 itune_set=20u step_pct=0 clk_hold=0
.param o1p_dc=0 o1n_dc=0
.param t_s = {10n + 1.5n + n_wait*t_clk}
.param t_trial = {(2*half + 1)*t_clk}
.csparam t_s = {t_s}
.csparam t_dec = {t_s + 2*half*t_clk}
.csparam t_two = {t_s + 2*t_trial + 50n}
.csparam t_six = {t_s + 6*t_trial + 50n}
.csparam t_a = {t_s + (half - 3)*t_clk}
.csparam t_b = {t_s + half*t_clk}
.csparam t_c = {t_s + t_trial}
.csparam t_d = {t_s + 2*t_trial}
Vdd   vdd   0 {vdd}
Vss   vss   0 0
Vref  vref  0 0.9
Vcp   vcalp 0 0.925
Vcn   vcaln 0 0.875
Iib   vdd   ib 10u

* clk, stopped by clk_hold
Vclk  clkf  0 PULSE(0 {vdd} 10n 1n 1n 49n 100n)
Bclk  clk   0 V = v(clkf)*(1 - {clk_hold}*u(time - ({t_s} + {2*half*t_clk} + 60n)))

* SAR pattern
* pol, pre, smp and dec follow rtl/sar.sv from 1.5 ns after each clk rise. With clk_hold = 1 the
* pattern freezes in the first trial's dec cycle.
Vpol  pols  0 PULSE({vdd} 0 {t_s + half*t_clk} 1n 1n {(half + 1)*t_clk - 1n} {t_trial})
Vpr1  pres  pr1 PULSE(0 {vdd} {t_s} 1n 1n {t_clk - 1n} {t_trial})
Vpr2  pr1   0 PULSE(0 {vdd} {t_s + half*t_clk} 1n 1n {t_clk - 1n} {t_trial})
Vsm1  smps  sm1 PULSE(0 {vdd} {t_s + (half - 1)*t_clk} 1n 1n {t_clk - 1n} {t_trial})
Vsm2  sm1   0 PULSE(0 {vdd} {t_s + (2*half - 1)*t_clk} 1n 1n {2*t_clk - 1n} {t_trial})
Vdec  decs  0 PULSE(0 {vdd} {t_s + 2*half*t_clk} 1n 1n {t_clk - 1n} {t_trial})
Bpol  pol   0 V = {clk_hold} > 0.5 && time > {t_s + 2*half*t_clk} ? 0 : v(pols)
Bpre  pre   0 V = {clk_hold} > 0.5 && time > {t_s + 2*half*t_clk} ? 0 : v(pres)
Bsmp  smp   0 V = {clk_hold} > 0.5 && time > {t_s + 2*half*t_clk} ? {vdd} : v(smps)
Bdec  dec   0 V = {clk_hold} > 0.5 && time > {t_s + 2*half*t_clk} ? {vdd} : v(decs)

* Itune, stepped in alternate trials
Bit   vdd   itune I = {itune_set}*(1 + 0.01*{step_pct}*(1 - 2*(floor(max(time - {t_s}, 0)/{t_trial}) - 2*floor(max(time - {t_s}, 0)/{t_trial}/2))))
Rit   itune vdd 1g

* master blocks
Xcg   vdd vss clk 0 vdd phi1 phi1b phi2 phi2b idle clkgen
Xrep  vdd vss vref inp inn o1p o1n o2 o2 o2 o2 ctl ctl ctl itune ib vdd gm_rep
Xsc   vdd vss vref o1p o1n capp capn s1 s1b rs rsb prs prsb sc_res
Xcds  vdd vss vref vcalp vcaln pol smp pre dec phi1 phi2 idle inp inn capp capn cmpp cmpn strobe az azb
+ s1 s1b rs rsb prs prsb cds
* strobe_on = 0 reads the preamp without the latch's kickback
Bstb  stb   0 V = {strobe_on}*v(strobe)
Xsa   vdd vss vref cmpp cmpn stb az azb cmp strongarm

* second replica for out1's conductance
Xro   vdd vss vref vcalp vcaln r1p r1n r2 r2 r2 r2 rctl rctl rctl itro ibro vdd gm_rep
Vr1p  r1p   0 {0.9 + o1p_dc}
Vr1n  r1n   0 {0.9 + o1n_dc}
Biro  vdd   itro I = {itune_set}
Ribro vdd   ibro 1g
Iibro vdd   ibro 10u

* Gear, because trapezoidal steps through the latch's regeneration can flip its decision
.options method=gear
.save v(cmpp) v(cmpn) v(strobe) v(cmp) v(capp) v(capn) v(phi1) v(phi2) v(o1p) v(o1n)
.save v(xsa.b2p) v(xsa.b2n) v(dec) v(clk) i(vr1p) i(vr1n)

.control
set num_threads=1
* balance search
setplot const
let ibal = 20e-6
let pct = 10
let it = 0
while it < 2
  set ibs = $&ibal
  set pcts = $&pct
  alterparam itune_set = $ibs
  alterparam step_pct = $pcts
  reset
  tran 0.1n $&t_two 0 5n
  let vd = v(cmpp) - v(cmpn)
  meas tran ts1 when v(strobe)=0.9 rise=1
  meas tran ts2 when v(strobe)=0.9 rise=2
  meas tran va find vd at=ts1
  meas tran vb find vd at=ts2
  set vas = $&va
  set vbs = $&vb
  setplot const
  let slope = ($vas - $vbs)/(0.02*pct*ibal)
  let ibal = ibal - ($vas + $vbs)/2/slope
  let pct = 3
  let it = it + 1
end
let ibal_ua = ibal*1e6
let mv_per_pct = slope*0.01*ibal*1e3
echo "itune_bal_ua = $&ibal_ua"
echo "mv_per_pct_g = $&mv_per_pct"

* decisions at +-0.5% of G (a third of an LSB at code 28)
set ibs = $&ibal
alterparam itune_set = $ibs
alterparam step_pct = 0.5
reset
tran 0.1n $&t_six 0 5n
let vd = v(cmpp) - v(cmpn)
let wrong = 0
let k = 0
let vmin = 1
while k < 6
  let kk = k + 1
  meas tran ts when v(strobe)=0.9 rise=$&kk
  meas tran vdk find vd at=ts
  let tr = ts + 30e-9
  meas tran ck find v(cmp) at=tr
  let vdk_mv = vdk*1e3
  echo "decision_$&kk: cmp_in_mv = $&vdk_mv, cmp = $&ck"
  if (vdk > 0) & (ck < 0.9)
    let wrong = wrong + 1
  end
  if (vdk < 0) & (ck > 0.9)
    let wrong = wrong + 1
  end
  if abs(vdk) < vmin
    let vmin = abs(vdk)
  end
  let k = k + 1
end
let vmin_mv = vmin*1e3
let expect_mv = 0.5*mv_per_pct

* out1 swing
meas tran o1max max v(o1p) from=$&t_c to=$&t_d
meas tran o1min min v(o1p) from=$&t_c to=$&t_d
let swing_mv = (o1max - o1min)*1e3
echo "cmp_wrong = $&wrong"
echo "vd_min_mv = $&vmin_mv"
echo "vd_expect_mv = $&expect_mv"
echo "out1p_swing_mv = $&swing_mv"

* preamp settling
* The clock is held low in dec, so the islands and the preamp stay still. Held longer, the unloaded
* out1 drifts far enough for its off phi1 gate to leak.
alterparam strobe_on = 0
alterparam clk_hold = 1
reset
let t_end = t_dec + 0.25e-6
tran 0.1n $&t_end 0 5n
let vl = v(xsa.b2p) - v(xsa.b2n)
let vd = v(cmpp) - v(cmpn)
meas tran ts when v(strobe)=0.9 rise=1
let tf = ts + 150e-9
meas tran vls find vl at=ts
meas tran vlf find vl at=tf
meas tran vdf find vd at=tf
meas tran vds find vd at=ts
let gain = vlf/vdf
let settle_uv = abs(vls - vlf)/abs(gain)*1e6
let island_uv = abs(vds - vdf)*1e6
echo "preamp_gain = $&gain"
echo "preamp_settle_uv = $&settle_uv"
echo "island_drift_uv = $&island_uv"

* out1 mean, + half
meas tran o1pm avg v(o1p) from=$&t_a to=$&t_b
meas tran o1nm avg v(o1n) from=$&t_a to=$&t_b
let dp = o1pm - 0.9
let dn = o1nm - 0.9
set dpv = $&dp
set dnv = $&dn

* second replica's conductance loss
op
let i_zero = i(vr1p) - i(vr1n)
set izs = $&i_zero
alterparam o1p_dc = $dpv
alterparam o1n_dc = $dnv
reset
op
let loss_pct = 100*(1 - (i(vr1p) - i(vr1n))/$izs)
let dpm = $dpv*1e3
let dnm = $dnv*1e3
echo "out1p_mean_mv = $&dpm"
echo "out1n_mean_mv = $&dnm"
echo "out1_loss_pct = $&loss_pct"
.endc
.end
