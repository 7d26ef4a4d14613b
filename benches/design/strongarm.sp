strongarm design bench: offset of the auto-zeroed comparator as the master uses it
*-------------------------------------------------------------------
* strongarm.sp  offset search of the auto-zeroed comparator
*-------------------------------------------------------------------
.param vd=0 t_rel=400n t0={t_rel+100n} ckon=1 tw=3n
Vdd   vdd  0 {vdd}
Vss   vss  0 0
Vref  vref 0 0.9
* auto-zero release
Raz   azs  az  200
Razb  azbs azb 200
Vaz   azs  0 PWL(0 {vdd} {t_rel} {vdd} {t_rel+0.2n} 0)
Vazb  azbs 0 PWL(0 0 {t_rel+0.1n} 0 {t_rel+0.3n} {vdd})

* strobe of the gap's width
Vclk  ck   0 PULSE(0 {ckon*vdd} 10n 1n 1n 49n 100n)
Xcg   vdd vss ck 0 vdd phi1 phi1b phi2 phi2b idle clkgen
Vck   clks 0 PWL(0 0 {t_rel+1u} 0 {t_rel+1u+0.2n} {vdd} {t_rel+1u+tw} {vdd} {t_rel+1u+tw+0.2n} 0)
Rck   clks clk 200
* input difference
* It steps 100 ns after the release. Until 50 ns before the strobe it also drops by 30 mV for the
* first 50 ns of every 100 ns, as the islands do in the master, which swings the preamp rail to rail.
Bp    ps   0 V = 0.9 + 0.5*v(vdiff)
Bn    ns   0 V = 0.9 - 0.5*v(vdiff)
Bd    vdiff 0 V = {vd}*u(time - t0) - 0.03*u(time - t0)*u(t0 + 850n - time)
+ *u(50n - (time - t0 - 100n*floor((time - t0)/100n)))
Rd    vdiff 0 1meg
* cds islands
Rp    ps   inp 1k
Rn    ns   inn 1k
Cp    inp  0 1p
Cn    inn  0 1p
Xsa   vdd vss vref inp inn clk az azb cmp strongarm
.options method=gear
.save v(cmp) i(vdd) v(phi1) v(phi2)

.control
* strobe width from clkgen's gap
tran 0.1n 300n 0 2n
meas tran tg1 when v(phi1)=0.9 fall=2
meas tran tg2 when v(phi2)=0.9 rise=2
let tw = tg2 - tg1
set tws = $&tw
let gap_ns = tw*1e9
set gaps = $&gap_ns
alterparam ckon = 0
alterparam tw = $tws

* successive approximation of the input offset
* 14 trials from a 2 mV step resolve 0.25 uV. The loop state lives in the const plot.
setplot const
let v = 0
let step = 2e-3
let n = 0
while n < 14
  alterparam vd = $&v
  reset
  tran 0.1n 1.45u 0 2n
  meas tran c find v(cmp) at=1.44e-6
  meas tran iq avg i(vdd) from=1.42u to=1.44u
  set cs = $&c
  set iqs = $&iq
  setplot const
  let cc = $cs
  if cc > 0.9
    let v = v - step
  else
    let v = v + step
  end
  let step = step/2
  let n = n + 1
end
let vos_mv = v*1e3
let iqv = $iqs
let iq_ua = -iqv*1e6
echo "vos_mv = $&vos_mv"
echo "iq_ua = $&iq_ua"
echo "gap_ns = $gaps"
.endc
.end
