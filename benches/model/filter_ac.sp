model_filter_ac: the transistor filter's -3 dB response at ovr_code, filter path only
*-------------------------------------------------------------------
* filter_ac.sp  transistor filter path, .ac at codes
*-------------------------------------------------------------------
* @CODES@ is the list of codes.
.include levels/ladder.sp
Vdd   vdd 0 {vdd}
Vrefs vrefs 0 0.9
Rref  vrefs vref 1k
XCvr1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCvr2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* bias, DAC and ladder
Xbias vdd 0 vref ibg1 ibg2 ibg3 ibg4 ibg5 ibd vcalp vcaln bias
Vhold hold 0 0.7
Vib5  ibg5 hold 0
Vorep orep hold 0
Vsar  sar 0 0
Ven   ovr_en 0 {vdd}
Vov0  ovr0 0 0
Vov1  ovr1 0 0
Vov2  ovr2 0 0
Vov3  ovr3 0 0
Vov4  ovr4 0 0
Vov5  ovr5 0 0
Xdac  vdd 0 ibd sar sar sar sar sar sar ovr0 ovr1 ovr2 ovr3 ovr4 ovr5 ovr_en
+ code0 code1 code2 code3 code4 code5 it1 it2 it3 it4 orep itune_dac
Xlad  vdd 0 vref inp inn outp outn it1 it2 it3 it4 ibg1 ibg2 ibg3 ibg4 ladder

* source and load
Vd  vd 0 dc 0 ac 1
Ep  sp cm vd 0 0.5
En  sn cm vd 0 -0.5
Vcm cm 0 0.9
Rsp sp inp 2k
Rsn sn inn 2k
Clp outp 0 2p
Cln outn 0 2p

.control
set filetype=binary
op
set vdd_v = "$&v(vdd)"
foreach c @CODES@
  let k = 0
  while k < 6
    let bit = $vdd_v*(floor($c/2^k) - 2*floor($c/2^(k+1)))
    alter vov$&k dc = $&bit
    let k = k + 1
  end
  op
  let code_op = 0
  let k = 0
  while k < 6
    let code_op = code_op + 2^k*(v(code$&k) gt $vdd_v/2)
    let k = k + 1
  end
  echo "code_op_c$c = $&code_op"
  ac dec 40 1e4 1e7
  write filter_ac_c{$c}.raw v(outp) v(outn)
end
.endc
.end
