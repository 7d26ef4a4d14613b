vi_loop: loop gain of both V-to-I loops of cell D in the ladder and of the replica, codes 0 and 63
*-------------------------------------------------------------------
* vi_loop.sp  phase margin of the V-to-I loops
*-------------------------------------------------------------------
* Run by python3 -m gmcmeas vi_loop once at code 0 and once at code 63, which puts the opened
* cells (gm_cell_open, gm_rep_open, ladder_open) ahead of this deck and writes the loop runs
* below.
.include levels/ladder.sp
.param code = @CODES@
.func codebit(cc, kk) {floor(cc/2**kk) - 2*floor(cc/2**(kk+1))}
Vdd   vdd 0 {vdd}
Vrefs vrefs 0 0.9
Rref  vrefs vref 1k
XCvr1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCvr2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Vcm   cm 0 0.9
Vcmg  cmg 0 0.7
Vtie  tie 0 0.7

*** ladder as the filter has it, at the run's code (0 or 63)
* Cell D is opened at its op-amps' inverting inputs. D is the cell whose inputs come from the
* 2 kohm source; A, B and C take theirs from the ladder's nodes, so their breaks also carry the
* ladder's own loops below a few MHz.
.subckt ladder_at vdd vref vp vn ip in code0 code1 code2 code3 code4 code5 params: code=0
Vtie  tie 0 0.7
* bias and DAC
Xbias vdd 0 vref ibg1 ibg2 ibg3 ibg4 ibg5 ibd vcalp vcaln bias
Vib5  ibg5 tie 0
Vorep orep tie 0
Vsar  sar 0 0
Ven   ovr_en 0 {vdd}
Vov0  ovr0 0 {vdd*codebit(code, 0)}
Vov1  ovr1 0 {vdd*codebit(code, 1)}
Vov2  ovr2 0 {vdd*codebit(code, 2)}
Vov3  ovr3 0 {vdd*codebit(code, 3)}
Vov4  ovr4 0 {vdd*codebit(code, 4)}
Vov5  ovr5 0 {vdd*codebit(code, 5)}
Xdac  vdd 0 ibd sar sar sar sar sar sar ovr0 ovr1 ovr2 ovr3 ovr4 ovr5 ovr_en
+ code0 code1 code2 code3 code4 code5 it1 it2 it3 it4 orep itune_dac
Xlad  vdd 0 vref inp inn outp outn it1 it2 it3 it4 ibg1 ibg2 ibg3 ibg4 vp vn ip in ladder_open
* source and load
Vcm   cm 0 0.9
Rsp   cm inp 2k
Rsn   cm inn 2k
Clp   outp 0 2p
Cln   outn 0 2p
.ends ladder_at
XL    vdd vref inj_vp inj_vn inj_ip inj_in lc0 lc1 lc2 lc3 lc4 lc5 ladder_at code={code}

*** replica at the same code, inputs at +-25 mV
XBR   vdd 0 vref tie tie tie tie bgr bdr vcpr vcnr bias
XDR   vdd 0 bdr 0 0 0 0 0 0 ovr0 ovr1 ovr2 ovr3 ovr4 ovr5 vdd
+     rc0 rc1 rc2 rc3 rc4 rc5 tie tie tie tie tnr itune_dac
Vor0  ovr0 0 {vdd*codebit(code, 0)}
Vor1  ovr1 0 {vdd*codebit(code, 1)}
Vor2  ovr2 0 {vdd*codebit(code, 2)}
Vor3  ovr3 0 {vdd*codebit(code, 3)}
Vor4  ovr4 0 {vdd*codebit(code, 4)}
Vor5  ovr5 0 {vdd*codebit(code, 5)}
Vibr  bgr ibr 0
Vitr  tnr itr 0
Vipr  ipr 0 0.925
Vinr  inr 0 0.875
XR    vdd 0 vref ipr inr ro1p ro1n ro2p ro2n vref vref ctlr cmg cmg itr ibr vdd
+     inj_vp inj_vn inj_ip inj_in gm_rep_open
* output holds
.subckt hold o1p o1n o2p o2n
V1p o1p 0 0.9
V1n o1n 0 0.9
V2p o2p 0 0.9
V2n o2n 0 0.9
.ends hold
XHR   ro1p ro1n ro2p ro2n hold

* injection controls, zero between runs; every opened loop is an independent circuit, so one
* injection serves them all at once
Vinj_vp inj_vp 0 0 ac 0
Vinj_vn inj_vn 0 0 ac 0
Vinj_ip inj_ip 0 0 ac 0
Vinj_in inj_in 0 0 ac 0

*** typical cell on ideal sources, for G and its excess phase
IbT   vdd ibt 10u
ItT   vdd itt 20u
Vd    vd 0 0 ac 1
Etp   tinp cm vd 0 0.5
Etn   tinn cm vd 0 -0.5
XT    vdd 0 vref tinp tinn t1p t1n t2p t2n vref vref ctlt cmg cmg itt ibt vdd gm_cell
VT1p  t1p 0 0.9
VT1n  t1n 0 0.9
VT2p  t2p 0 0.9
VT2n  t2n 0 0.9

.control
set filetype=binary
op
* bias and DAC currents
let ib_rep_ua = i(vibr)*1e6
let itune_rep_ua = i(vitr)*1e6
echo "ib_rep_c@CODES@_ua = $&ib_rep_ua"
echo "itune_rep_c@CODES@_ua = $&itune_rep_ua"

* codes the DACs took
let vh = v(vdd)/2
let code_op = 0
let code_rep = 0
let k = 0
while k < 6
  let code_op = code_op + 2^k*(v(lc$&k) gt vh)
  let code_rep = code_rep + 2^k*(v(rc$&k) gt vh)
  let k = k + 1
end
echo "code_op_c@CODES@ = $&code_op"
echo "code_rep_c@CODES@ = $&code_rep"

* highest M1 gate in the ladder
let vg = vector(8)
let k = 0
foreach x xd xa xb xc
  let vg[$&k] = v(xl.xlad.{$x}.gp)
  let k = k + 1
  let vg[$&k] = v(xl.xlad.{$x}.gn)
  let k = k + 1
end
let vgate_max = vecmax(vg)
echo "vgate_max_c@CODES@ = $&vgate_max"

* G and excess phase
ac dec 40 1e4 1e9
let gxt = (i(vt1p) - i(vt1n))/2
let gph = cph(gxt)*180/pi
let gmag = mag(gxt)
meas ac g_s find gmag at=1e4
meas ac ph1m find gph at=1e6
let g_us = g_s*1e6
let phase_1m_deg = -ph1m
echo "g_us = $&g_us"
echo "phase_1m_deg = $&phase_1m_deg"
alter vd acmag=0
destroy all

* loop runs
@LOOPS@
.endc
.end
