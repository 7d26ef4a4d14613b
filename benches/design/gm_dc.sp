gm_dc: gm_cell G, chord error at +/-50 mV, offset, supply current, noise, output conductance, node CM
*-------------------------------------------------------------------
* gm_dc.sp  transconductor DC, noise and common-mode loop
*-------------------------------------------------------------------
Vdd vdd 0 {vdd}
Vref vref 0 0.9
Vcm  vc 0 0.9
Vcmg cmg 0 0.75
* owning cells' vref
Vrk1 vrk1 0 0.9
Vrk2 vrk2 0 0.9
Vrk4 vrk4 0 0.9
Vrk5 vrk5 0 0.9
Vd   vd 0 0 ac 1
Ep   gip vc vd 0 0.5
En   gin vc vd 0 -0.5
Vmg  vdd vddg 0
* XG at typical bias
IbG  vdd ibg 10u
ItG  vdd itg 20u
XG   vddg 0 vref gip gin g1p g1n g2p g2n vref vref ctlg cmg cmg itg ibg vddg gm_cell
Vh1p g1p 0 0.9
Vh1n g1n 0 0.9
Vh2p g2p 0 0.9
Vh2n g2n 0 0.9
* transresistance taps for .noise
Hzp  nzp 0 Vh1p 1e4
Hzn  nzn 0 Vh1n 1e4
* bias and DAC at codes 0 and 63
* They set the K cells' ib and Itune at the corner: ideal sources copy into the cells the currents
* read at the cells' pin voltages, so the K nodes keep the operating point that gmin stepping finds.
XB0   vdd 0 vref sb1 sb5 sb5b sbx0 sby0 bd0 vcp0 vcn0 bias
XD0   vdd 0 bd0 0 0 0 0 0 0 0 0 0 0 0 0 vdd
+     c0b0 c0b1 c0b2 c0b3 c0b4 c0b5 st1 st5 st5b stx0 sty0 itune_dac
XB63  vdd 0 vref sb2 sb4 sb4b sbx63 sby63 bd63 vcp63 vcn63 bias
XD63  vdd 0 bd63 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd
+     c63b0 c63b1 c63b2 c63b3 c63b4 c63b5 st2 st4 st4b stx63 sty63 itune_dac
* pin-voltage sinks
Vsb1  sb1  0 0.7
Vsb2  sb2  0 0.7
Vsb4  sb4  0 0.7
Vsb4b sb4b 0 0.7
Vsb5  sb5  0 0.7
Vsb5b sb5b 0 0.7
Vst1  st1  0 0.7
Vst2  st2  0 0.7
Vst4  st4  0 0.7
Vst4b st4b 0 0.7
Vst5  st5  0 0.7
Vst5b st5b 0 0.7
* unused outputs
Vsx   sbx0 0 0.7
Vsy   sby0 0 0.7
Vsx63 sbx63 0 0.7
Vsy63 sby63 0 0.7
Vtx   stx0 0 0.7
Vty   sty0 0 0.7
Vtx63 stx63 0 0.7
Vty63 sty63 0 0.7

* CM loop nodes, each cell's own CMFB on self-terminated integrators
*   K1  1 pair  (out1; out2 held), code 0,  16 pF floating + 2 pF grounded a side (slowest CM loop)
*   K2  2 pairs (out1, out2),      code 63,  8 pF floating
*   K4  4 pairs (two cells),       code 63,  8 pF floating (fastest CM loop)
*   K4S 4 pairs (two cells),       code 0,  16 pF floating + 2 pF grounded a side
* K1
IbK1 vdd ibk1 10u
ItK1 vdd itk1 12.1u
XK1  vdd 0 vrk1 k1n k1p k1p k1n q1p q1n k1p k1n ctlk1 ctlk1 cmg itk1 ibk1 vdd gm_cell
Vq1p q1p 0 0.9
Vq1n q1n 0 0.9
CK1  k1p k1n 16p
CK1p k1p 0 2p
CK1n k1n 0 2p
* K2
IbK2 vdd ibk2 10u
ItK2 vdd itk2 30.1u
XK2  vdd 0 vrk2 k2n k2p k2p k2n k2p k2n k2p k2n ctlk2 ctlk2 ctlk2 itk2 ibk2 vdd gm_cell
CK2  k2p k2n 8p
* K4, XK4 owning the node
IbK4 vdd ibk4 10u
ItK4 vdd itk4 30.1u
XK4  vdd 0 vrk4 k4n k4p k4p k4n k4p k4n k4p k4n ctlk4 ctlk4 ctlk4 itk4 ibk4 vdd gm_cell
IbK4B vdd ibk4b 10u
ItK4B vdd itk4b 30.1u
XK4B vdd 0 vref k4n k4p k4p k4n k4p k4n vref vref nck4b ctlk4 ctlk4 itk4b ibk4b 0 gm_cell
CK4  k4p k4n 8p
* K4S
IbK5 vdd ibk5 10u
ItK5 vdd itk5 12.1u
XK5  vdd 0 vrk5 k5n k5p k5p k5n k5p k5n k5p k5n ctlk5 ctlk5 ctlk5 itk5 ibk5 vdd gm_cell
IbK5B vdd ibk5b 10u
ItK5B vdd itk5b 12.1u
XK5B vdd 0 vref k5n k5p k5p k5n k5p k5n vref vref nck5b ctlk5 ctlk5 itk5b ibk5b 0 gm_cell
CK5  k5p k5n 16p
CK5p k5p 0 2p
CK5n k5n 0 2p

.control
op
* corner currents into K cells
foreach k 1 2 4 4b 5 5b
  let vpin = v(ibk$k)
  alter vsb$k dc = $&vpin
  let vpin = v(itk$k)
  alter vst$k dc = $&vpin
end
op
foreach k 1 2 4 4b 5 5b
  let icor = i(vsb$k)
  alter ibk$k dc = $&icor
  let icor = i(vst$k)
  alter itk$k dc = $&icor
end
op
let ib_c0_ua = i(vsb1)*1e6
let ib_c63_ua = i(vsb2)*1e6
let itune_c0_ua = i(vst1)*1e6
let itune_c63_ua = i(vst2)*1e6
echo "ib_c0_ua = $&ib_c0_ua"
echo "ib_c63_ua = $&ib_c63_ua"
echo "itune_c0_ua = $&itune_c0_ua"
echo "itune_c63_ua = $&itune_c63_ua"
let idd_ua = i(vmg)*1e6
echo "idd_ua = $&idd_ua"
let cme = vector(4)
let cme[0] = (v(k1p)+v(k1n))/2 - 0.9
let cme[1] = (v(k2p)+v(k2n))/2 - 0.9
let cme[2] = (v(k4p)+v(k4n))/2 - 0.9
let cme[3] = (v(k5p)+v(k5n))/2 - 0.9
let cm_err_k1_mv = cme[0]*1000
let cm_err_k2_mv = cme[1]*1000
let cm_err_k4_mv = cme[2]*1000
let cm_err_k4s_mv = cme[3]*1000
let cm_err_mv = vecmax(abs(cme))*1000
echo "cm_err_k1_mv = $&cm_err_k1_mv"
echo "cm_err_k2_mv = $&cm_err_k2_mv"
echo "cm_err_k4_mv = $&cm_err_k4_mv"
echo "cm_err_k4s_mv = $&cm_err_k4s_mv"
echo "cm_err_mv = $&cm_err_mv"
let ctl_k1 = v(ctlk1)
let ctl_k4 = v(ctlk4)
echo "ctl_k1 = $&ctl_k1"
echo "ctl_k4 = $&ctl_k4"
let io0 = (i(vh1p)-i(vh1n))/2
set sv_io0 = "$&io0"

* G, chord error and offset
alter vd dc=0.05
op
let iot = (i(vh1p)-i(vh1n))/2
set s_p50 = "$&iot"
alter vd dc=-0.05
op
let iot = (i(vh1p)-i(vh1n))/2
set s_m50 = "$&iot"
alter vd dc=0.001
op
let iot = (i(vh1p)-i(vh1n))/2
set s_p1 = "$&iot"
alter vd dc=-0.001
op
let iot = (i(vh1p)-i(vh1n))/2
set s_m1 = "$&iot"
alter vd dc=0
let ip50 = $s_p50
let im50 = $s_m50
let ip1 = $s_p1
let im1 = $s_m1
let i0 = $sv_io0
let g_ss = (ip1-im1)/0.002
let g_us = g_ss*1e6
let g_chord = (ip50-im50)/0.1
let chord_err_pct = (g_chord/g_ss - 1)*100
let vos_mv = -i0/g_ss*1000
echo "g_us = $&g_us"
echo "chord_err_pct = $&chord_err_pct"
echo "vos_mv = $&vos_mv"
set sv_g = "$&g_ss"

* output conductance
alter vh1p dc=0.95
alter vh1n dc=0.85
op
let io1 = (i(vh1p)-i(vh1n))/2
let g_o = -(io1 - $sv_io0)/0.1
let g_o_ns = g_o*1e9
let gr_node4 = $sv_g/(0.25e-6 + 4*g_o)
echo "g_o_ns = $&g_o_ns"
echo "gr_node4 = $&gr_node4"
alter vh1p dc=0.9
alter vh1n dc=0.9

* input noise at 100 kHz
noise v(nzp,nzn) vd dec 10 1e4 1e6
setplot previous
let vn = inoise_spectrum[10]
let fchk = frequency[10]
echo "noise_f_chk = $&fchk"
let vn_nv = vn*1e9
echo "vn_nv = $&vn_nv"

* CM loop gains
* The loop holds the sense mid-point at vref, so H = v(mid)/v(vref) and T = H/(1 - H).
alter vd acmag=0
alter vrk1 acmag=1
ac dec 20 1e3 1e9
let hl = v(xk1.mid)/v(vrk1)
let tl = hl/(1 - hl)
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac ugf_k1 when tdb=0 fall=1
meas ac phu_k1 find tph when tdb=0 fall=1
meas ac t0_k1 find tdb at=1e3
let cm_pm_k1_deg = 180 + phu_k1
let cm_ugf_k1_mhz = ugf_k1/1e6
echo "cm_ugf_k1_mhz = $&cm_ugf_k1_mhz"
echo "cm_pm_k1_deg = $&cm_pm_k1_deg"
echo "cm_t0_k1_db = $&t0_k1"
set sv_k1 = "$&cm_pm_k1_deg"
alter vrk1 acmag=0
alter vrk2 acmag=1
ac dec 20 1e3 1e9
let hl = v(xk2.mid)/v(vrk2)
let tl = hl/(1 - hl)
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac ugf_k2 when tdb=0 fall=1
meas ac phu_k2 find tph when tdb=0 fall=1
meas ac t0_k2 find tdb at=1e3
let cm_pm_k2_deg = 180 + phu_k2
let cm_ugf_k2_mhz = ugf_k2/1e6
echo "cm_ugf_k2_mhz = $&cm_ugf_k2_mhz"
echo "cm_pm_k2_deg = $&cm_pm_k2_deg"
echo "cm_t0_k2_db = $&t0_k2"
set sv_k2 = "$&cm_pm_k2_deg"
alter vrk2 acmag=0
alter vrk4 acmag=1
ac dec 20 1e3 1e9
let hl = v(xk4.mid)/v(vrk4)
let tl = hl/(1 - hl)
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac ugf_k4 when tdb=0 fall=1
meas ac phu_k4 find tph when tdb=0 fall=1
meas ac t0_k4 find tdb at=1e3
let cm_pm_k4_deg = 180 + phu_k4
let cm_ugf_k4_mhz = ugf_k4/1e6
echo "cm_ugf_k4_mhz = $&cm_ugf_k4_mhz"
echo "cm_pm_k4_deg = $&cm_pm_k4_deg"
echo "cm_t0_k4_db = $&t0_k4"
set sv_k4 = "$&cm_pm_k4_deg"
alter vrk4 acmag=0
alter vrk5 acmag=1
ac dec 20 1e3 1e9
let hl = v(xk5.mid)/v(vrk5)
let tl = hl/(1 - hl)
let tdb = db(tl)
let tph = cph(tl)*180/pi
meas ac ugf_k4s when tdb=0 fall=1
meas ac phu_k4s find tph when tdb=0 fall=1
meas ac t0_k4s find tdb at=1e3
let cm_pm_k4s_deg = 180 + phu_k4s
let cm_ugf_k4s_mhz = ugf_k4s/1e6
echo "cm_ugf_k4s_mhz = $&cm_ugf_k4s_mhz"
echo "cm_pm_k4s_deg = $&cm_pm_k4s_deg"
echo "cm_t0_k4s_db = $&t0_k4s"
set sv_k4s = "$&cm_pm_k4s_deg"
alter vrk5 acmag=0
let pmv = vector(4)
let pmv[0] = $sv_k1
let pmv[1] = $sv_k2
let pmv[2] = $sv_k4
let pmv[3] = $sv_k4s
let cm_pm_deg = vecmin(pmv)
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
