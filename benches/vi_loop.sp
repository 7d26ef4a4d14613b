vi_loop: phase margin of both V-to-I loops of gm_cell at codes 0 and 63 and at the replica point
*-------------------------------------------------------------------
* vi_loop.sp  phase margin of the V-to-I loops
*-------------------------------------------------------------------
* Each half is a unity-feedback follower from its input to M1's source, so the loop gain comes from
* labelled nets that survive extraction: T = H/(1 - H) with H = v(sp)/v(inp).
Vdd vdd 0 {vdd}
Vref vref 0 0.9
Vcm  vc 0 0.9
Vcmg cmg 0 0.7

* loop inputs, one source a half (AC magnitude set one at a time)
Vi0p  i0p  0 0.9
Vi0n  i0n  0 0.9
Vi63p i63p 0 0.9
Vi63n i63n 0 0.9
Vir0p  ir0p  0 0.925
Vir0n  ir0n  0 0.875
Vir63p ir63p 0 0.925
Vir63n ir63n 0 0.875

* XT: one differential AC source split +/- 1/2
Vd  vd 0 0 ac 1
Etp tinp vc vd 0 0.5
Etn tinn vc vd 0 -0.5
.subckt hold o1p o1n o2p o2n
V1p o1p 0 0.9
V1n o1n 0 0.9
V2p o2p 0 0.9
V2n o2n 0 0.9
.ends hold

* code 0
Ib0   vdd ib0 10u
It0   vdd it0 12.1u
X0    vdd 0 vref i0p i0n a1p a1n a2p a2n vref vref ctl0 cmg cmg it0 ib0 vdd gm_cell
XH0   a1p a1n a2p a2n hold

* code 63
Ib63  vdd ib63 10u
It63  vdd it63 30.1u
X63   vdd 0 vref i63p i63n b1p b1n b2p b2n vref vref ctl63 cmg cmg it63 ib63 vdd gm_cell
XH63  b1p b1n b2p b2n hold

* replica, code 0 and 63
IbR0  vdd ibr0 10u
ItR0  vdd itr0 12.1u
XR0   vdd 0 vref ir0p ir0n c1p c1n c2p c2n vref vref ctlr0 cmg cmg itr0 ibr0 vdd gm_rep
XHR0  c1p c1n c2p c2n hold
IbR63 vdd ibr63 10u
ItR63 vdd itr63 30.1u
XR63  vdd 0 vref ir63p ir63n d1p d1n d2p d2n vref vref ctlr63 cmg cmg itr63 ibr63 vdd gm_rep
XHR63 d1p d1n d2p d2n hold

* typical: G and excess phase
IbT   vdd ibt 10u
ItT   vdd itt 20u
XT    vdd 0 vref tinp tinn t1p t1n t2p t2n vref vref ctlt cmg cmg itt ibt vdd gm_cell
VT1p  t1p 0 0.9
VT1n  t1n 0 0.9
VT2p  t2p 0 0.9
VT2n  t2n 0 0.9

.control
op
* R8: the highest M1 gate (op-amp output) at the operating point
let vg = vector(8)
let vg[0] = v(x0.gp)
let vg[1] = v(x0.gn)
let vg[2] = v(x63.gp)
let vg[3] = v(x63.gn)
let vg[4] = v(xr0.gp)
let vg[5] = v(xr0.gn)
let vg[6] = v(xr63.gp)
let vg[7] = v(xr63.gn)
let vgate_max = vecmax(vg)
echo "vgate_max = $&vgate_max"

* G and its excess phase (XT), loop inputs AC-grounded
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

* loop gains, one half at a time
alter vd acmag=0
alter vi0p acmag=1
ac dec 40 1e5 3e9
let hl = v(x0.sp)/v(i0p)
let tl = hl/(1 - hl)
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac ugf_p_0 when tdb=0 fall=1
meas ac phu_p_0 find tph when tdb=0 fall=1
let pm_p_0_deg = 180 + phu_p_0
let ugf_p_0_mhz = ugf_p_0/1e6
echo "ugf_p_0_mhz = $&ugf_p_0_mhz"
echo "pm_p_0_deg = $&pm_p_0_deg"
set sv_p_0 = "$&pm_p_0_deg"
alter vi0p acmag=0

alter vi0n acmag=1
ac dec 40 1e5 3e9
let hl = v(x0.sn)/v(i0n)
let tl = hl/(1 - hl)
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac ugf_n_0 when tdb=0 fall=1
meas ac phu_n_0 find tph when tdb=0 fall=1
let pm_n_0_deg = 180 + phu_n_0
let ugf_n_0_mhz = ugf_n_0/1e6
echo "ugf_n_0_mhz = $&ugf_n_0_mhz"
echo "pm_n_0_deg = $&pm_n_0_deg"
set sv_n_0 = "$&pm_n_0_deg"
alter vi0n acmag=0

alter vi63p acmag=1
ac dec 40 1e5 3e9
let hl = v(x63.sp)/v(i63p)
let tl = hl/(1 - hl)
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac ugf_p_63 when tdb=0 fall=1
meas ac phu_p_63 find tph when tdb=0 fall=1
let pm_p_63_deg = 180 + phu_p_63
let ugf_p_63_mhz = ugf_p_63/1e6
echo "ugf_p_63_mhz = $&ugf_p_63_mhz"
echo "pm_p_63_deg = $&pm_p_63_deg"
set sv_p_63 = "$&pm_p_63_deg"
alter vi63p acmag=0

alter vi63n acmag=1
ac dec 40 1e5 3e9
let hl = v(x63.sn)/v(i63n)
let tl = hl/(1 - hl)
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac ugf_n_63 when tdb=0 fall=1
meas ac phu_n_63 find tph when tdb=0 fall=1
let pm_n_63_deg = 180 + phu_n_63
let ugf_n_63_mhz = ugf_n_63/1e6
echo "ugf_n_63_mhz = $&ugf_n_63_mhz"
echo "pm_n_63_deg = $&pm_n_63_deg"
set sv_n_63 = "$&pm_n_63_deg"
alter vi63n acmag=0

alter vir0p acmag=1
ac dec 40 1e5 3e9
let hl = v(xr0.sp)/v(ir0p)
let tl = hl/(1 - hl)
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac ugf_p_r0 when tdb=0 fall=1
meas ac phu_p_r0 find tph when tdb=0 fall=1
let pm_p_r0_deg = 180 + phu_p_r0
let ugf_p_r0_mhz = ugf_p_r0/1e6
echo "ugf_p_r0_mhz = $&ugf_p_r0_mhz"
echo "pm_p_r0_deg = $&pm_p_r0_deg"
set sv_p_r0 = "$&pm_p_r0_deg"
alter vir0p acmag=0

alter vir0n acmag=1
ac dec 40 1e5 3e9
let hl = v(xr0.sn)/v(ir0n)
let tl = hl/(1 - hl)
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac ugf_n_r0 when tdb=0 fall=1
meas ac phu_n_r0 find tph when tdb=0 fall=1
let pm_n_r0_deg = 180 + phu_n_r0
let ugf_n_r0_mhz = ugf_n_r0/1e6
echo "ugf_n_r0_mhz = $&ugf_n_r0_mhz"
echo "pm_n_r0_deg = $&pm_n_r0_deg"
set sv_n_r0 = "$&pm_n_r0_deg"
alter vir0n acmag=0

alter vir63p acmag=1
ac dec 40 1e5 3e9
let hl = v(xr63.sp)/v(ir63p)
let tl = hl/(1 - hl)
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac ugf_p_r63 when tdb=0 fall=1
meas ac phu_p_r63 find tph when tdb=0 fall=1
let pm_p_r63_deg = 180 + phu_p_r63
let ugf_p_r63_mhz = ugf_p_r63/1e6
echo "ugf_p_r63_mhz = $&ugf_p_r63_mhz"
echo "pm_p_r63_deg = $&pm_p_r63_deg"
set sv_p_r63 = "$&pm_p_r63_deg"
alter vir63p acmag=0

alter vir63n acmag=1
ac dec 40 1e5 3e9
let hl = v(xr63.sn)/v(ir63n)
let tl = hl/(1 - hl)
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac ugf_n_r63 when tdb=0 fall=1
meas ac phu_n_r63 find tph when tdb=0 fall=1
let pm_n_r63_deg = 180 + phu_n_r63
let ugf_n_r63_mhz = ugf_n_r63/1e6
echo "ugf_n_r63_mhz = $&ugf_n_r63_mhz"
echo "pm_n_r63_deg = $&pm_n_r63_deg"
set sv_n_r63 = "$&pm_n_r63_deg"
alter vir63n acmag=0
let pmv = vector(8)
let pmv[0] = $sv_p_0
let pmv[1] = $sv_n_0
let pmv[2] = $sv_p_63
let pmv[3] = $sv_n_63
let pmv[4] = $sv_p_r0
let pmv[5] = $sv_n_r0
let pmv[6] = $sv_p_r63
let pmv[7] = $sv_n_r63
let pm_deg = vecmin(pmv)
echo "pm_deg = $&pm_deg"
.endc
.end
