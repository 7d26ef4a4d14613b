code_sweep: the whole filter's -3 dB frequency at every ovr_code, and the code nearest 1.00 MHz (R3)
*-------------------------------------------------------------------
* code_sweep.sp  f3db of the whole filter at every code
*-------------------------------------------------------------------
.include levels/ladder.sp
.include levels/master.sp
.include levels/gmc_core.sp
.include benches/fixture.sp
.param t_sig = 1u t_clk0 = 50n
Vrst rst_n 0 0
Vsar sar_lo 0 0
Rs0 sar0 sar_lo 1
Rs1 sar1 sar_lo 1
Rs2 sar2 sar_lo 1
Rs3 sar3 sar_lo 1
Rs4 sar4 sar_lo 1
Rs5 sar5 sar_lo 1
Rpol pol sar_lo 1
Rsmp smp sar_lo 1
Rpre pre sar_lo 1
Rdec dec sar_lo 1
Rdone done sar_lo 1
.control
* alterparam holds through every reset below
alterparam lin_run = 1
foreach c 0 63
  alterparam frozen_code = $c
  reset
  op
  let cm1 = 1000*((v(xcore.xlad.n1p) + v(xcore.xlad.n1n))/2 - v(vref))
  let cm2 = 1000*((v(xcore.xlad.n2p) + v(xcore.xlad.n2n))/2 - v(vref))
  let cm3 = 1000*((v(outp) + v(outn))/2 - v(vref))
  let k1 = v(xcore.xlad.ctl1)
  let k2 = v(xcore.xlad.ctl2)
  let k3 = v(xcore.xlad.ctl3)
  echo "cm_n1_mv_c$c = $&cm1"
  echo "cm_n2_mv_c$c = $&cm2"
  echo "cm_n3_mv_c$c = $&cm3"
  echo "cmfb_ctl1_c$c = $&k1"
  echo "cmfb_ctl2_c$c = $&k2"
  echo "cmfb_ctl3_c$c = $&k3"
end
* vectors made in the const plot stay visible through the later analyses
setplot const
let f3s = vector(64)
let code = 0
while code < 64
  alterparam frozen_code = $&code
  reset
  ac dec 40 10k 10Meg
  let h = v(outp) - v(outn)
  meas ac g10k find vdb(h) at=10k
  let lim = g10k - 3.01
  meas ac f3 when vdb(h)=lim
  let f3s[code] = f3/1e6
  let code = code + 1
end
let err = abs(f3s - 1)
let best = 0
let k = 0
while k < 64
  if err[k] < err[best]
    let best = k
  end
  let k = k + 1
end
let f_best = f3s[best]
let lo = best - 1*(best gt 0)
let hi = best + 1*(best lt 63)
let f_below = f3s[lo]
let f_above = f3s[hi]
let f_c0 = f3s[0]
let f_c63 = f3s[63]
echo "best_code = $&best"
echo "f3db_best_mhz = $&f_best"
echo "f3db_below_mhz = $&f_below"
echo "f3db_above_mhz = $&f_above"
echo "f3db_code0_mhz = $&f_c0"
echo "f3db_code63_mhz = $&f_c63"
.endc
.end
