*-------------------------------------------------------------------
* gm_cell.sp  translinear tunable transconductor, dual folded outputs
*-------------------------------------------------------------------
.subckt gm_cell vdd vss vref inp inn out1p out1n out2p out2n snsp snsn cmfb_ctl cm1 cm2 itune ib
+ cmen
Xbody vdd vss vref inp inn sp sn gp gn mid out1p out1n out2p out2n snsp snsn cmfb_ctl cm1 cm2 itune ib cmen gm_body

* R1, 18.95 kohm in common centroid
* A unit is 230.3 ohm/um * (l + 1.207 um) at w = 1.41 um, which gives G = 50.3 uS at
* Itune = 20 uA (tt).
XR1A  sp  r1a vss sky130_fd_pr__res_high_po w=1.41 l=81.09
XR1B  r1a sn  vss sky130_fd_pr__res_high_po w=1.41 l=81.09
XR1C  sp  r1c vss sky130_fd_pr__res_high_po w=1.41 l=81.09
XR1D  r1c sn  vss sky130_fd_pr__res_high_po w=1.41 l=81.09
.ends gm_cell
