model_model_ac: the Verilog-A model filter's -3 dB response at each code
*-------------------------------------------------------------------
* model_ac.sp  model filter, .ac at codes
*-------------------------------------------------------------------
* The parameters fitted at this corner come as .param lines ahead of this deck. @CODES@ is the
* list of codes.
.include models/filter_model.sp
.param code = 0
.func codebit(cc, kk) {floor(cc/2**kk) - 2*floor(cc/2**(kk+1))}
Vdd  vdd 0 {vdd}
Vref vref 0 0.9
Vc0  code0 0 {vdd*codebit(code, 0)}
Vc1  code1 0 {vdd*codebit(code, 1)}
Vc2  code2 0 {vdd*codebit(code, 2)}
Vc3  code3 0 {vdd*codebit(code, 3)}
Vc4  code4 0 {vdd*codebit(code, 4)}
Vc5  code5 0 {vdd*codebit(code, 5)}
XF   vdd 0 vref inp inn outp outn code0 code1 code2 code3 code4 code5 filter_model
+ i_lsb={i_lsb} i_g={i_g} r1={r1} i_k={i_k} tau_x0={tau_x0} tau_x1={tau_x1} i_ref={i_ref}
+ g_o0={g_o0} g_o1={g_o1} c_o={c_o} c_in={c_in} g_sns={g_sns} c_sns={c_sns}
+ c_scale={c_scale} r_scale={r_scale}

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
foreach c @CODES@
  alterparam code = $c
  reset
  ac dec 40 1e4 1e7
  write model_ac_c{$c}.raw v(outp) v(outn)
end
.endc
.end
