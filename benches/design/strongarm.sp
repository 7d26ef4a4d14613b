strongarm design bench: offset of the auto-zeroed comparator as the master uses it
*-------------------------------------------------------------------
* strongarm.sp  offset search of the auto-zeroed comparator
*-------------------------------------------------------------------
* Each trial auto-zeroes with both inputs at vref, releases az, steps the input difference
* 100 ns later and strobes 1 us after the release, as in the - half of a bit. A successive
* approximation over 14 trials (2 mV first step) finds vos_mv within 0.25 uV. Inputs come
* through 1 kohm onto 1 pF, the cds islands.
.param vd=0 t_rel=400n
Vdd   vdd  0 {vdd}
Vss   vss  0 0
Vref  vref 0 0.9
Raz   azs  az  200
Razb  azbs azb 200
Vaz   azs  0 PWL(0 {vdd} {t_rel} {vdd} {t_rel+0.2n} 0)
Vazb  azbs 0 PWL(0 0 {t_rel+0.1n} 0 {t_rel+0.3n} {vdd})
Vck   clks 0 PWL(0 0 {t_rel+1u} 0 {t_rel+1u+0.2n} {vdd} {t_rel+1u+3n} {vdd} {t_rel+1u+3.2n} 0)
Rck   clks clk 200
Bp    ps   0 V = 0.9 + 0.5*{vd}*(time > {t_rel+100n} ? 1 : 0)
Bn    ns   0 V = 0.9 - 0.5*{vd}*(time > {t_rel+100n} ? 1 : 0)
Rp    ps   inp 1k
Rn    ns   inn 1k
Cp    inp  0 1p
Cn    inn  0 1p
Xsa   vdd vss vref inp inn clk az azb cmp strongarm
.options method=gear
.save v(cmp) i(vdd)
.tran 0.1n {t_rel+1.05u} 0 2n

.control
* successive approximation of the input offset
let v = 0
let step = 2e-3
let n = 0
while n < 14
  alterparam vd = $&v
  reset
  run
  meas tran c find v(cmp) at=1.44e-6
  if n = 0
    meas tran iq avg i(vdd) from=1.42u to=1.44u
    let iq_ua = -iq*1e6
    set iqs = $&iq_ua
  end
  if c > 0.9
    let v = v - step
  else
    let v = v + step
  end
  let step = step/2
  let n = n + 1
end
let vos_mv = v*1e3
echo "vos_mv = $&vos_mv"
echo "iq_ua = $iqs"
.endc
.end
