sar: one search of the SAR (d_cosim) against the Verilog-A master model
*-------------------------------------------------------------------
* sar.sp  one SAR search against the master model
*-------------------------------------------------------------------
* benches/sar.py runs this deck from a run folder that holds sar_case.sp, sar_cosim.so and a
* .spiceinit.
.include ../models/master_model.sp
.include sar_case.sp

* supply and clock
Vdd  vdd 0 1.8
Vclk clk 0 pulse(0 1.8 50n 2n 2n 48n 100n)

* reset and override
Vrst rst_n 0 pwl(0 0 {t_rel} 0 {t_rel + 2n} 1.8 {t_rst0} 1.8 {t_rst0 + 2n} 0
+ {t_rst1} 0 {t_rst1 + 2n} 1.8)
Vovr ovr_en 0 pwl(0 0 {t_ovr0} 0 {t_ovr0 + 2n} 1.8 {t_ovr1} 1.8 {t_ovr1 + 2n} 0)

* SAR through d_cosim, MSB first
.model sar_lib d_cosim simulation="./sar_cosim.so"
.model to_d adc_bridge in_low=0.9 in_high=0.9
.model to_a dac_bridge out_low=0 out_high=1.8
Ain  [cmp ovr_en rst_n clk] [d_cmp d_ovr d_rst d_clk] to_d
Asar [d_cmp d_ovr d_rst d_clk] [d_dec d_pre d_done d_smp d_pol d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] sar_lib
Aout [d_dec d_pre d_done d_smp d_pol d_s5 d_s4 d_s3 d_s2 d_s1 d_s0]
+ [dec pre done smp pol code5 code4 code3 code2 code1 code0] to_a

* master model
Xmaster vdd 0 code0 code1 code2 code3 code4 code5 cmp master_model
+ f_clk={f_clk} c_sc={c_sc} i_lsb={i_lsb} i_g={i_g} r1={r1} i_k={i_k} v_os=0

.control
set num_threads=1
set filetype=binary
save v(clk) v(rst_n) v(ovr_en) v(done) v(pol) v(smp) v(pre) v(dec) v(cmp)
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 1n $&t_stop 0 10n
write sar.raw
.endc
.end
