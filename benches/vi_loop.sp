vi_loop: loop gain of both V-to-I loops of every cell in the ladder and of the replica
*-------------------------------------------------------------------
* vi_loop.sp  phase margin of the V-to-I loops
*-------------------------------------------------------------------
* Run by python3 -m gmcmeas vi_loop, which puts the opened cells (gm_cell_open, gm_rep_open,
* ladder_open) ahead of this deck and writes the loop runs below.
.include levels/ladder.sp
Vdd   vdd 0 {vdd}
Vrefs vrefs 0 0.9
Rref  vrefs vref 1k
XCvr1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCvr2 vref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Vcm   cm 0 0.9
Vcmg  cmg 0 0.7
Vtie  tie 0 0.7

*** ladder as the filter has it, at codes 0 and 63
* Cell D is opened at its op-amps' inverting inputs. D is the cell whose inputs come from the
* 2 kohm source; A, B and C take theirs from the ladder's nodes, so their breaks also carry the
* ladder's own loops below a few MHz.
.func codebit(cc, kk) {floor(cc/2**kk) - 2*floor(cc/2**(kk+1))}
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
XL0   vdd vref inj_vp inj_vn inj_ip inj_in l0c0 l0c1 l0c2 l0c3 l0c4 l0c5 ladder_at code=0
XL63  vdd vref inj_vp inj_vn inj_ip inj_in l63c0 l63c1 l63c2 l63c3 l63c4 l63c5 ladder_at code=63

*** replica at codes 0 and 63, inputs at +-25 mV
XB0   vdd 0 vref tie tie tie tie bgr0 bd0 vcp0 vcn0 bias
XD0   vdd 0 bd0 0 0 0 0 0 0 0 0 0 0 0 0 vdd
+     c0b0 c0b1 c0b2 c0b3 c0b4 c0b5 tie tie tie tie tnr0 itune_dac
XB63  vdd 0 vref tie tie tie tie bgr63 bd63 vcp63 vcn63 bias
XD63  vdd 0 bd63 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+     c63b0 c63b1 c63b2 c63b3 c63b4 c63b5 tie tie tie tie tnr63 itune_dac
Vibr0  bgr0  ibr0  0
Vitr0  tnr0  itr0  0
Vibr63 bgr63 ibr63 0
Vitr63 tnr63 itr63 0
Vipr  ipr 0 0.925
Vinr  inr 0 0.875
XR0   vdd 0 vref ipr inr r0o1p r0o1n r0o2p r0o2n vref vref ctlr0 cmg cmg itr0 ibr0 vdd
+     inj_vp inj_vn inj_ip inj_in gm_rep_open
XR63  vdd 0 vref ipr inr r63o1p r63o1n r63o2p r63o2n vref vref ctlr63 cmg cmg itr63 ibr63 vdd
+     inj_vp inj_vn inj_ip inj_in gm_rep_open
* output holds
.subckt hold o1p o1n o2p o2n
V1p o1p 0 0.9
V1n o1n 0 0.9
V2p o2p 0 0.9
V2n o2n 0 0.9
.ends hold
XHR0  r0o1p r0o1n r0o2p r0o2n hold
XHR63 r63o1p r63o1n r63o2p r63o2n hold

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
let ib_rep_ua = i(vibr0)*1e6
let itune_rep_c0_ua = i(vitr0)*1e6
let itune_rep_c63_ua = i(vitr63)*1e6
echo "ib_rep_ua = $&ib_rep_ua"
echo "itune_rep_c0_ua = $&itune_rep_c0_ua"
echo "itune_rep_c63_ua = $&itune_rep_c63_ua"

* codes the ladders' DACs took
let vh = v(vdd)/2
foreach c 0 63
  let code_op = 0
  let k = 0
  while k < 6
    let code_op = code_op + 2^k*(v(l{$c}c$&k) gt vh)
    let k = k + 1
  end
  echo "code_op_c$c = $&code_op"
end

* highest M1 gate in the ladders
let vg = vector(16)
let k = 0
foreach c 0 63
  foreach x xd xa xb xc
    let vg[$&k] = v(xl{$c}.xlad.{$x}.gp)
    let k = k + 1
    let vg[$&k] = v(xl{$c}.xlad.{$x}.gn)
    let k = k + 1
  end
end
let vgate_max = vecmax(vg)
echo "vgate_max = $&vgate_max"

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
