filter: calibration from reset, offset, HD3 and power in one transient; .ac and .noise at the frozen code
* The specification's "How each figure is taken"; the post step (python3 -m gmcmeas filter) reads
* the raw files written here. 2 kohm source in each input leg, 2 pF on each output. One
* differential source vd, split +-1/2 (R11), serves the sine, .ac and .noise.
.include levels/ladder.sp
.include levels/master.sp
.include levels/gmc_core.sp
.param t_rel = 2u
+ t_sig = 22u
Vdd vdd 0 {vdd}
Vref vref 0 0.9
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vrst rst_n 0 pwl(0 0 {t_rel} 0 {t_rel + 1n} {vdd})
* ovr_en and ovr_code: low in the transient (lin_run = 0); for .op, .ac and .noise (lin_run = 1) the deck
* is reloaded with ovr_en high and ovr_code = the frozen code from DC sources, through the
* transistor-level override mux (R6). d_cosim holds the SAR's outputs low at an operating point.
.param lin_run = 0 frozen_code = 0
.func codebit(cc, kk) {floor(cc/2**kk) - 2*floor(cc/2**(kk+1))}
Vovr_en ovr_en 0 {lin_run*vdd}
Vovr0 ovr0 0 {lin_run*vdd*codebit(frozen_code, 0)}
Vovr1 ovr1 0 {lin_run*vdd*codebit(frozen_code, 1)}
Vovr2 ovr2 0 {lin_run*vdd*codebit(frozen_code, 2)}
Vovr3 ovr3 0 {lin_run*vdd*codebit(frozen_code, 3)}
Vovr4 ovr4 0 {lin_run*vdd*codebit(frozen_code, 4)}
Vovr5 ovr5 0 {lin_run*vdd*codebit(frozen_code, 5)}
* input: legs at 0.9 V through their 2 kohm sources until t_sig (the offset window lies after
* done and before it: done at <= 200 cycles is t_rel + 20 us), then 200 mVpp differential, 200 kHz
Vd vd 0 dc 0 sin(0 0.1 200k {t_sig}) ac 1
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Vcm cm 0 0.9
Rsp sp inp 2k
Rsn sn inn 2k
Clp outp 0 2p
Cln outn 0 2p
Xcore vdd 0 vref inp inn outp outn clk ovr_en ovr0 ovr1 ovr2 ovr3 ovr4 ovr5
+ sar0 sar1 sar2 sar3 sar4 sar5 pol smp cmp code0 code1 code2 code3 code4 code5 gmc_core
* The SAR (rtl/sar.sv) through d_cosim (Verilator's library: make); the first node of each
* vector is its MSB
.model sar_lib d_cosim simulation="$ROOT/build/sar_cosim.so"
.model to_d adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_a dac_bridge out_low=0 out_high={vdd}
Ain [cmp ovr_en rst_n clk] [d_cmp d_ovr d_rst d_clk] to_d
Asar [d_cmp d_ovr d_rst d_clk] [d_done d_smp d_pol d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] sar_lib
Aout [d_done d_smp d_pol d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] [done smp pol sar5 sar4 sar3 sar2 sar1 sar0] to_a
.control
set filetype=binary
save v(vdd) i(vdd) v(clk) v(rst_n) v(done) v(vd) v(outp) v(outn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 2n 37.5u 0 5n
write filter_tran.raw
let vh = v(vdd)[0]/2
let code_tran = 0
let w = 1
* the code at the end of the run, frozen since done
foreach b 0 1 2 3 4 5
  let bitv = v(code$b)[length(v(code$b))-1]
  let code_tran = code_tran + w*(bitv gt vh)
  let w = 2*w
end
echo "code = $&code_tran"
* reload with ovr_en high and ovr_code = the frozen code; the code the DAC uses at the operating
* point is printed (R6), and the node common modes (R4)
alterparam lin_run = 1
alterparam frozen_code = $&code_tran
reset
save all
op
let vh = v(vdd)/2
let code_op = 0
let w = 1
foreach b 0 1 2 3 4 5
  let code_op = code_op + w*(v(code$b) gt vh)
  let w = 2*w
end
echo "code_op = $&code_op"
let cm1 = 1000*((v(xcore.xlad.n1p) + v(xcore.xlad.n1n))/2 - v(vref))
let cm2 = 1000*((v(xcore.xlad.n2p) + v(xcore.xlad.n2n))/2 - v(vref))
let cm3 = 1000*((v(outp) + v(outn))/2 - v(vref))
echo "cm_n1_mv = $&cm1"
echo "cm_n2_mv = $&cm2"
echo "cm_n3_mv = $&cm3"
ac dec 40 10k 10Meg
write filter_ac.raw v(outp) v(outn)
noise v(outp,outn) vd dec 20 10k 1Meg
setplot noise1
write filter_noise.raw
.endc
.end
