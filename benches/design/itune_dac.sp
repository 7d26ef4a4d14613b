itune_dac design bench: codes, replica offset, mux, compliance and settling
*-------------------------------------------------------------------
* itune_dac.sp  tuning DAC codes, replica offset and mux
*-------------------------------------------------------------------
Vdd vdd 0 {vdd}
* ideal 10 uA into ibd
Iibd vdd ibd 10u
* output ammeters at 0.7 V
Vn1 n1 0 0.7
Vnl nl 0 0.7
Vo1 o1 n1 0
Vo2 o2 nl 0
Vo3 o3 nl 0
Vo4 o4 nl 0
Vorep orep nl 0
* code pin loads
Cq0 code0 0 5f
Cq1 code1 0 5f
Cq2 code2 0 5f
Cq3 code3 0 5f
Cq4 code4 0 5f
Cq5 code5 0 5f
* sar code from V(cn)
Vcn cn 0 dc 0
Vtg tg 0 dc 1 pwl(0 0 200n 0 201n 1)
Bs0 sar0 0 V = {vdd}*V(tg)*(floor((V(cn)+0.25)/1) - 2*floor((V(cn)+0.25)/2))
Bs1 sar1 0 V = {vdd}*V(tg)*(floor((V(cn)+0.25)/2) - 2*floor((V(cn)+0.25)/4))
Bs2 sar2 0 V = {vdd}*V(tg)*(floor((V(cn)+0.25)/4) - 2*floor((V(cn)+0.25)/8))
Bs3 sar3 0 V = {vdd}*V(tg)*(floor((V(cn)+0.25)/8) - 2*floor((V(cn)+0.25)/16))
Bs4 sar4 0 V = {vdd}*V(tg)*(floor((V(cn)+0.25)/16) - 2*floor((V(cn)+0.25)/32))
Bs5 sar5 0 V = {vdd}*V(tg)*(floor((V(cn)+0.25)/32) - 2*floor((V(cn)+0.25)/64))
* ovr code from V(co)
Vco co 0 dc 0
Ven ovr_en 0 dc 0
Bo0 ovr0 0 V = {vdd}*(floor((V(co)+0.25)/1) - 2*floor((V(co)+0.25)/2))
Bo1 ovr1 0 V = {vdd}*(floor((V(co)+0.25)/2) - 2*floor((V(co)+0.25)/4))
Bo2 ovr2 0 V = {vdd}*(floor((V(co)+0.25)/4) - 2*floor((V(co)+0.25)/8))
Bo3 ovr3 0 V = {vdd}*(floor((V(co)+0.25)/8) - 2*floor((V(co)+0.25)/16))
Bo4 ovr4 0 V = {vdd}*(floor((V(co)+0.25)/16) - 2*floor((V(co)+0.25)/32))
Bo5 ovr5 0 V = {vdd}*(floor((V(co)+0.25)/32) - 2*floor((V(co)+0.25)/64))
Xdut vdd 0 ibd sar0 sar1 sar2 sar3 sar4 sar5 ovr0 ovr1 ovr2 ovr3 ovr4 ovr5 ovr_en
+ code0 code1 code2 code3 code4 code5 o1 o2 o3 o4 orep itune_dac
.options method=gear
.control
* --- all 64 sar codes
dc vcn 0 63 1
let i1 = i(vo1)
let i2 = i(vo2)
let i3 = i(vo3)
let i4 = i(vo4)
let ir = i(vorep)
let lsb = (i1[63] - i1[0])/63
let lsbr = (ir[63] - ir[0])/63
let ilsb = lsb*1e6
echo "i_lsb_ua = $&ilsb"
let a = i1[0]*1e6
let b = i1[28]*1e6
let c = i1[63]*1e6
echo "i_c0_ua_o1 = $&a"
echo "i_c28_ua_o1 = $&b"
echo "i_c63_ua_o1 = $&c"
let a = ir[0]*1e6
let b = ir[28]*1e6
let c = ir[63]*1e6
echo "i_c0_ua_orep = $&a"
echo "i_c28_ua_orep = $&b"
echo "i_c63_ua_orep = $&c"
let h = (i1[0] - ir[0])/lsb
echo "half_lsb_lsb_c0 = $&h"
let h = (i1[28] - ir[28])/lsb
echo "half_lsb_lsb_c28 = $&h"
let h = (i1[63] - ir[63])/lsb
echo "half_lsb_lsb_c63 = $&h"
* base in LSB (ideal 42.5 and 42)
let bo = i1[0]/lsb
let br = ir[0]/lsbr
echo "base_lsb_o1 = $&bo"
echo "base_lsb_orep = $&br"
* DNL and end-point INL
let kk = vector(64)
let d1 = abs((i1[1,63] - i1[0,62])/lsb - 1)
let dr = abs((ir[1,63] - ir[0,62])/lsbr - 1)
let n1 = abs((i1 - i1[0] - kk*lsb)/lsb)
let nr = abs((ir - ir[0] - kk*lsbr)/lsbr)
let dnl = max(vecmax(d1), vecmax(dr))
let inl = max(vecmax(n1), vecmax(nr))
echo "dnl_lsb = $&dnl"
echo "inl_lsb = $&inl"
* output-to-output mismatch
let m2 = (i2[28]/i1[28] - 1)*100
let m3 = (i3[28]/i1[28] - 1)*100
let m4 = (i4[28]/i1[28] - 1)*100
let mr = (ir[28]/(i1[28]*70/70.5) - 1)*100
echo "mm_o2_c28_pct = $&m2"
echo "mm_o3_c28_pct = $&m3"
echo "mm_o4_c28_pct = $&m4"
echo "mm_rep_c28_pct = $&mr"
let m2 = (i2[0]/i1[0] - 1)*100
let mr = (ir[0]/(i1[0]*42/42.5) - 1)*100
echo "mm_o2_c0_pct = $&m2"
echo "mm_rep_c0_pct = $&mr"
* --- override mux
alter vcn dc = 0
alter vco dc = 63
alter ven dc = $&v(vdd)
op
let q = (v(code0)  gt v(vdd)/2) + 2*(v(code1)  gt v(vdd)/2) + 4*(v(code2)  gt v(vdd)/2) + 8*(v(code3)  gt v(vdd)/2) + 16*(v(code4)  gt v(vdd)/2) + 32*(v(code5)  gt v(vdd)/2)
echo "code_ovr = $&q"
let hi = min(min(min(v(code0), v(code1)), min(v(code2), v(code3))), min(v(code4), v(code5)))/v(vdd)
echo "code_high_min_vdd = $&hi"
let io = i(vo1)*1e6
echo "i_ovr63_ua_o1 = $&io"
alter vcn dc = 21
alter vco dc = 42
alter ven dc = 0
op
let q = (v(code0)  gt v(vdd)/2) + 2*(v(code1)  gt v(vdd)/2) + 4*(v(code2)  gt v(vdd)/2) + 8*(v(code3)  gt v(vdd)/2) + 16*(v(code4)  gt v(vdd)/2) + 32*(v(code5)  gt v(vdd)/2)
echo "code_sar = $&q"
let idd = -i(vdd)*1e6
echo "idd_c21_ua = $&idd"
* --- compliance
let vtop = v(vdd) - 0.5
set vtop = $&vtop
alter vcn dc = 63
dc vn1 0.3 $vtop 0.01
let io = i(vo1)
let cp = (vecmax(io) - vecmin(io))/mean(io)*100
echo "compliance_c63_pct = $&cp"
alter vcn dc = 0
dc vn1 0.3 $vtop 0.01
let io = i(vo1)
let cp = (vecmax(io) - vecmin(io))/mean(io)*100
echo "compliance_c0_pct = $&cp"
* --- settling to 0.1 %
alter vcn dc = 63
tran 0.1n 400n
let it = i(vo1)
meas tran i_final_a avg it from=350n to=400n
let err = abs(it - i_final_a)/i_final_a
meas tran t_settled_s when err=1e-3 cross=last
let st = (t_settled_s - 200.5e-9)*1e9
echo "settle_ns = $&st"
.endc
.end
