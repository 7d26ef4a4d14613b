*-------------------------------------------------------------------
* gmc_core.sp  analog top of the filter IP
*-------------------------------------------------------------------
.subckt gmc_core vdd vss vref inp inn outp outn clk rst_n ovr_en
+ ovr0 ovr1 ovr2 ovr3 ovr4 ovr5 sar0 sar1 sar2 sar3 sar4 sar5 pol smp pre dec done cmp
+ code0 code1 code2 code3 code4 code5
* vref decoupling
* 10 pF against the charge that sc_res and cds return to vref at every phi2, because the pin may
* come through 1 kohm.
XCvr1 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCvr2 vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* bias
Xbias vdd vss vref ibg1 ibg2 ibg3 ibg4 ibg5 ibd vcalp vcaln bias
* tuning DAC
Xdac vdd vss ibd sar0 sar1 sar2 sar3 sar4 sar5 ovr0 ovr1 ovr2 ovr3 ovr4 ovr5 ovr_en
+ code0 code1 code2 code3 code4 code5 it1 it2 it3 it4 itrep itune_dac
Xclk vdd vss clk done rst_n phi1 phi1b phi2 phi2b idle clkgen
Xlad vdd vss vref inp inn outp outn it1 it2 it3 it4 ibg1 ibg2 ibg3 ibg4 ladder
Xmas vdd vss vref vcalp vcaln phi1 phi2 idle pol smp pre dec itrep ibg5 cmp master
.ends gmc_core
