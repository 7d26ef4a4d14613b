*-------------------------------------------------------------------
* fixture.sp  sources and loads around gmc_core
*-------------------------------------------------------------------
.param lin_run = 0 frozen_code = 0
.func codebit(cc, kk) {floor(cc/2**kk) - 2*floor(cc/2**(kk+1))}
* supply, ramped over 1 us
Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
* vref and clk through source impedances
* One clk pulse at 1.2 us makes d_cosim evaluate the SAR under reset, because it drives no output
* before its first input event.
Vrefs vrefs 0 dc 0.9 pwl(0 0 1u 0.9)
Rref  vrefs vref 1k
Vclk1 clks clkp pwl(0 0 1.2u 0 1.202u {vdd} 1.25u {vdd} 1.252u 0)
Vclks clkp 0 pulse(0 {vdd} {t_clk0} 2n 2n 48n 100n)
Rclk  clks clk 500
* override code
Vovr_en ovr_en 0 {lin_run*vdd}
Vovr0 ovr0 0 {lin_run*vdd*codebit(frozen_code, 0)}
Vovr1 ovr1 0 {lin_run*vdd*codebit(frozen_code, 1)}
Vovr2 ovr2 0 {lin_run*vdd*codebit(frozen_code, 2)}
Vovr3 ovr3 0 {lin_run*vdd*codebit(frozen_code, 3)}
Vovr4 ovr4 0 {lin_run*vdd*codebit(frozen_code, 4)}
Vovr5 ovr5 0 {lin_run*vdd*codebit(frozen_code, 5)}
* input sine from t_sig
Vd vd 0 dc 0 sin(0 0.1 200k {t_sig}) ac 1
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Vcm cm 0 0.9
Rsp sp inp 2k
Rsn sn inn 2k
* load, 2 pF a side
Clp outp 0 2p
Cln outn 0 2p
Xcore vdd 0 vref inp inn outp outn clk rst_n ovr_en ovr0 ovr1 ovr2 ovr3 ovr4 ovr5
+ sar0 sar1 sar2 sar3 sar4 sar5 pol smp pre dec done cmp code0 code1 code2 code3 code4 code5 gmc_core
