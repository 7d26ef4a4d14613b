vi_loop: phase margin of both V-to-I loops of gm_cell at codes 0 and 63 and at the replica point
*-------------------------------------------------------------------
* vi_loop.sp  phase margin of the V-to-I loops
*-------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vref vref 0 0.9
Vcm  vc 0 0.9
Vcmg cmg 0 0.7
* tie for unused outputs
Vtie tie 0 0.7

* loop inputs
Vip0   ip0   0 0.9
Vin0   in0   0 0.9
Vip63  ip63  0 0.9
Vin63  in63  0 0.9
Vipr0  ipr0  0 0.925
Vinr0  inr0  0 0.875
Vipr63 ipr63 0 0.925
Vinr63 inr63 0 0.875

* XT drive
Vd  vd 0 0 ac 1
Etp tinp vc vd 0 0.5
Etn tinn vc vd 0 -0.5
* output holds
.subckt hold o1p o1n o2p o2n
V1p o1p 0 0.9
V1n o1n 0 0.9
V2p o2p 0 0.9
V2n o2n 0 0.9
.ends hold

* bias and DAC per code
XB0   vdd 0 vref bg0 tie tie tie bgr0 bd0 vcp0 vcn0 bias
XD0   vdd 0 bd0 0 0 0 0 0 0 0 0 0 0 0 0 vdd
+     c0b0 c0b1 c0b2 c0b3 c0b4 c0b5 tn0 tie tie tie tnr0 itune_dac
XB63  vdd 0 vref bg63 tie tie tie bgr63 bd63 vcp63 vcn63 bias
XD63  vdd 0 bd63 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+     c63b0 c63b1 c63b2 c63b3 c63b4 c63b5 tn63 tie tie tie tnr63 itune_dac

* ammeters
Vib0   bg0    ib0    0
Vit0   tn0    it0    0
Vib63  bg63   ib63   0
Vit63  tn63   it63   0
Vibr0  bgr0   ibr0   0
Vitr0  tnr0   itr0   0
Vibr63 bgr63  ibr63  0
Vitr63 tnr63  itr63  0

* code 0
X0    vdd 0 vref ip0 in0 a1p a1n a2p a2n vref vref ctl0 cmg cmg it0 ib0 vdd gm_cell
XH0   a1p a1n a2p a2n hold

* code 63
X63   vdd 0 vref ip63 in63 b1p b1n b2p b2n vref vref ctl63 cmg cmg it63 ib63 vdd gm_cell
XH63  b1p b1n b2p b2n hold

* replica, code 0 and 63
XR0   vdd 0 vref ipr0 inr0 c1p c1n c2p c2n vref vref ctlr0 cmg cmg itr0 ibr0 vdd gm_rep
XHR0  c1p c1n c2p c2n hold
XR63  vdd 0 vref ipr63 inr63 d1p d1n d2p d2n vref vref ctlr63 cmg cmg itr63 ibr63 vdd gm_rep
XHR63 d1p d1n d2p d2n hold

* typical cell, ideal sources
IbT   vdd ibt 10u
ItT   vdd itt 20u
XT    vdd 0 vref tinp tinn t1p t1n t2p t2n vref vref ctlt cmg cmg itt ibt vdd gm_cell
VT1p  t1p 0 0.9
VT1n  t1n 0 0.9
VT2p  t2p 0 0.9
VT2n  t2n 0 0.9

.control
op
* bias and DAC currents
let ib_ua = i(vib0)*1e6
let ib_rep_ua = i(vibr0)*1e6
let itune_c0_ua = i(vit0)*1e6
let itune_c63_ua = i(vit63)*1e6
let itune_rep_c0_ua = i(vitr0)*1e6
let itune_rep_c63_ua = i(vitr63)*1e6
echo "ib_ua = $&ib_ua"
echo "ib_rep_ua = $&ib_rep_ua"
echo "itune_c0_ua = $&itune_c0_ua"
echo "itune_c63_ua = $&itune_c63_ua"
echo "itune_rep_c0_ua = $&itune_rep_c0_ua"
echo "itune_rep_c63_ua = $&itune_rep_c63_ua"

* highest M1 gate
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

* loop gains
* Each half is a unity-feedback follower from its input to M1's source, so T = H/(1 - H) comes
* from labelled nets that survive extraction. alter takes one parameter a line, so acmag and
* acphase are set apart.
alter vd acmag=0
set pm_min = 360
foreach k 0 63 r0 r63
  foreach sg -1 1
    if $sg < 0
      set m = d
      alter vip$k acmag=0.5
      alter vin$k acmag=0.5
      alter vin$k acphase=180
    else
      set m = c
      alter vip$k acmag=1
      alter vin$k acmag=1
      alter vin$k acphase=0
    end
    ac dec 40 1e5 3e9
    let hl = (v(x{$k}.sp) + $sg*v(x{$k}.sn))/(v(ip{$k}) + $sg*v(in{$k}))
    let tl = hl/(1 - hl)
    let tdb = db(tl)
    let tph = cph(tl)*180/pi
    meas ac ugf_{$m}_{$k} when tdb=0 fall=1
    meas ac phu_{$m}_{$k} find tph when tdb=0 fall=1
    let pm = 180 + phu_{$m}_{$k}
    let ugf_mhz = ugf_{$m}_{$k}/1e6
    echo "ugf_{$m}_{$k}_mhz = $&ugf_mhz"
    echo "pm_{$m}_{$k}_deg = $&pm"
    let pm_least = $pm_min
    if pm < pm_least
      set pm_min = "$&pm"
    end
  end
  alter vip$k acmag=0
  alter vin$k acmag=0
end
let pm_deg = $pm_min
echo "pm_deg = $&pm_deg"
.endc
.end
