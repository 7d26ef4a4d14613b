model_blocks: gm_cell's G, excess phase and admittances against code, from bias and itune_dac
*-------------------------------------------------------------------
* blocks.sp  gm_cell fit figures against code
*-------------------------------------------------------------------
* @CODES@ is the list of codes.
Vdd  vdd 0 {vdd}
Vref vref 0 0.9
Vcmg cmg 0 0.75
Vhold hold 0 0.7

* bias and DAC
Xbias vdd 0 vref ibt ibg2 ibg3 ibg4 ibg5 ibd vcalp vcaln bias
Vib2 ibg2 hold 0
Vib3 ibg3 hold 0
Vib4 ibg4 hold 0
Vib5 ibg5 hold 0
Vsar sar 0 0
Ven  ovr_en 0 {vdd}
Vov0 ovr0 0 0
Vov1 ovr1 0 0
Vov2 ovr2 0 0
Vov3 ovr3 0 0
Vov4 ovr4 0 0
Vov5 ovr5 0 0
Xdac vdd 0 ibd sar sar sar sar sar sar ovr0 ovr1 ovr2 ovr3 ovr4 ovr5 ovr_en
+ code0 code1 code2 code3 code4 code5 o1 o2 o3 o4 orep itune_dac
Vo1  o1 itt 0
Vo2  o2 hold 0
Vo3  o3 hold 0
Vo4  o4 hold 0
Vorep orep hold 0

* transconductor under test
Vip  ip 0 dc 0.9 ac 0.5
Vin  in 0 dc 0.9 ac 0.5 180
XT   vdd 0 vref ip in t1p t1n t2p t2n snp snn ctlt cmg cmg itt ibt vdd gm_cell
Vt1p t1p 0 dc 0.9 ac 0
Vt1n t1n 0 dc 0.9 ac 0
Vt2p t2p 0 0.9
Vt2n t2n 0 0.9
Vsnp snp 0 dc 0.9 ac 0
Vsnn snn 0 dc 0.9 ac 0

* ladder passives and R1
* Design values: C1's 118 units at 2 fF/um^2 and 5.45 um, R_lead 641.6 ohm.
Vcs  cs 0 dc 0 ac 1
XCS  cs 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=118 mult=118
Vrs  rs 0 1
XRS  rs 0 0 sky130_fd_pr__res_generic_nd w=2 l=10.79
Vr1  r1 0 1
XR1A r1  r1a 0 sky130_fd_pr__res_high_po w=1.41 l=81.09
XR1B r1a 0   0 sky130_fd_pr__res_high_po w=1.41 l=81.09
XR1C r1  r1c 0 sky130_fd_pr__res_high_po w=1.41 l=81.09
XR1D r1c 0   0 sky130_fd_pr__res_high_po w=1.41 l=81.09

.control
op
set vdd_v = "$&v(vdd)"
let r_lead = -1/i(vrs)
let r_r1 = -1/i(vr1)
echo "r_lead_ohm = $&r_lead"
echo "r1_ohm = $&r_r1"
ac lin 1 1e6 1e6
let c_mim = imag(-i(vcs))/(2*pi*1e6)
echo "c_mim_f = $&c_mim"

foreach c @CODES@
  let k = 0
  while k < 6
    let bit = $vdd_v*(floor($c/2^k) - 2*floor($c/2^(k+1)))
    alter vov$&k dc = $&bit
    let k = k + 1
  end
  op
  let it = i(vo1)
  let irep = i(vorep)
  echo "itune_a_c$c = $&it"
  echo "itune_rep_a_c$c = $&irep"

* G, phase and input admittance
  alter vip acmag = 0.5
  alter vin acmag = 0.5
  ac dec 1 1e4 1e6
  let gd = (i(vt1p) - i(vt1n))/2
  let yi = -(i(vip) - i(vin))/2
  let g_s = real(gd[0])
  let ph_deg = -cph(gd[2])*180/pi
  let c_in = imag(yi[2])/(2*pi*1e6)
  echo "g_s_c$c = $&g_s"
  echo "phase_deg_c$c = $&ph_deg"
  echo "c_in_f_c$c = $&c_in"
  alter vip acmag = 0
  alter vin acmag = 0

  * output pair admittance
  alter vt1p acmag = 0.5
  alter vt1n acmag = 0.5
  alter vt1n acphase = 180
  ac dec 1 1e4 1e6
  let yo = -(i(vt1p) - i(vt1n))/2
  let g_o = real(yo[0])
  let c_o = imag(yo[2])/(2*pi*1e6)
  echo "g_o_s_c$c = $&g_o"
  echo "c_o_f_c$c = $&c_o"
  alter vt1p acmag = 0
  alter vt1n acmag = 0

  * sense string admittance
  alter vsnp acmag = 0.5
  alter vsnn acmag = 0.5
  alter vsnn acphase = 180
  ac dec 1 1e4 1e6
  let ys = -(i(vsnp) - i(vsnn))/2
  let g_sns = real(ys[0])
  let c_sns = imag(ys[2])/(2*pi*1e6)
  echo "g_sns_s_c$c = $&g_sns"
  echo "c_sns_f_c$c = $&c_sns"
  alter vsnp acmag = 0
  alter vsnn acmag = 0
end
.endc
.end
