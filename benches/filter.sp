filter: calibration from reset, offset, HD3 and power in one transient; .ac and .noise at the frozen code
*-------------------------------------------------------------------
* filter.sp  whole filter from reset to frozen code
*-------------------------------------------------------------------
.include levels/ladder.sp
.include levels/master.sp
.include levels/gmc_core.sp
.include benches/fixture.sp
* timeline
* Reset is released at t_rel = 24 us, the shortest hold the datasheet allows, because the DAC's
* output and the CMFB integrators need up to 18 us at ss_cold. After done come the 2 us offset
* window and the sine, one period to settle and one for the FFT.
.param t_rel = 24u n_start = 8 half = 5
* clock start
.param t_clk0 = {t_rel - 950n}
.param t_sig = {t_rel + (n_start + 6*(2*half + 1) + 1)*100n + 2.2u}
.csparam t_stop = {t_sig + 10.2u}
Vrsts rsts 0 pwl(0 0 {t_rel} 0 {t_rel + 2n} {vdd})
Rrst  rsts rst_n 1k
* SAR through d_cosim, MSB first
.model sar_lib d_cosim simulation="$ROOT/build/sar_cosim.so"
.model to_d adc_bridge in_low={vdd/2} in_high={vdd/2}
.model to_a dac_bridge out_low=0 out_high={vdd}
Ain [cmp ovr_en rst_n clk] [d_cmp d_ovr d_rst d_clk] to_d
Asar [d_cmp d_ovr d_rst d_clk] [d_dec d_pre d_done d_smp d_pol d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] sar_lib
Aout [d_dec d_pre d_done d_smp d_pol d_s5 d_s4 d_s3 d_s2 d_s1 d_s0]
+ [dec pre done smp pol sar5 sar4 sar3 sar2 sar1 sar0] to_a
.control
set filetype=binary
save v(vdd) i(vdd) v(clk) v(rst_n) v(done) v(vd) v(outp) v(outn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
save v(cmp) v(xcore.xmas.cmpp) v(xcore.xmas.cmpn) v(xcore.xmas.strobe) v(pre) i(v.xcore.xbias.vsns)
* XSPICE sets trtol to 1 whenever 'A' devices are present, which triples the time points of this
* clocked deck; the blocks were designed at ngspice's default trtol of 7, which xtrtol restores
set xtrtol=7
* Trapezoidal steps through a bare latch's regeneration can resolve it to the wrong side. The
* preamp gives the latch 50 to 109 times its input, and cmp_wrong (post step) counts decisions
* that disagree with the comparator input's sign by more than 0.2 mV.
* KLU factors the extracted cells' denser matrix in 28% less time than Sparse 1.3. The noise
* analysis runs only on Sparse, which the reload below takes back.
option klu
tran 2n $&t_stop 0 50n
write filter_tran.raw
* threshold at the final supply
let vh = v(vdd)[length(v(vdd))-1]/2
let code_tran = 0
let w = 1
* frozen code
foreach b 0 1 2 3 4 5
  let bitv = v(code$b)[length(v(code$b))-1]
  let code_tran = code_tran + w*(bitv gt vh)
  let w = 2*w
end
echo "code = $&code_tran"
* reload at the frozen code
* d_cosim holds the SAR's outputs low at an operating point, so .ac and .noise reach the frozen
* code through ovr_en after a reset with lin_run = 1.
alterparam lin_run = 1
alterparam frozen_code = $&code_tran
reset
option sparse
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
set code_frozen = "$&code_op"
let vdd_op = v(vdd)
set vdd_final = "$&vdd_op"
let cm1 = 1000*((v(xcore.xlad.n1p) + v(xcore.xlad.n1n))/2 - v(vref))
let cm2 = 1000*((v(xcore.xlad.n2p) + v(xcore.xlad.n2n))/2 - v(vref))
let cm3 = 1000*((v(outp) + v(outn))/2 - v(vref))
echo "cm_n1_mv = $&cm1"
echo "cm_n2_mv = $&cm2"
echo "cm_n3_mv = $&cm3"
ac dec 40 10k 10Meg
write filter_ac.raw v(outp) v(outn)
* neighbour code toward 1.00 MHz
let hdb = db(v(outp) - v(outn))
meas ac gain_ref_db find hdb at=10k
meas ac gain_1m_db find hdb at=1e6
let step = 2*((gain_ref_db - gain_1m_db) gt 3.01) - 1
let near = $code_frozen + step
let step = step + 2*(near lt 0) - 2*(near gt 63)
set step_side = "$&step"
noise v(outp,outn) vd dec 20 10k 1Meg
setplot noise1
write filter_noise.raw
* response at the neighbour code
let near = $code_frozen + $step_side
let w = 1
foreach b 0 1 2 3 4 5
  let vbit = (floor(near/w) - 2*floor(near/(2*w)))*$vdd_final
  alter vovr$b dc = $&vbit
  let w = 2*w
end
ac dec 40 10k 10Meg
write filter_ac_step{$step_side}.raw v(outp) v(outn)
.endc
.end
