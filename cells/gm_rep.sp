*-------------------------------------------------------------------
* gm_rep.sp  calibration replica, R1 four times the cell's
*-------------------------------------------------------------------
.subckt gm_rep vdd vss vref inp inn out1p out1n out2p out2n snsp snsn cmfb_ctl cm1 cm2 itune ib
+ cmen
Xbody vdd vss vref inp inn sp sn gp gn mid out1p out1n out2p out2n snsp snsn cmfb_ctl cm1 cm2 itune ib cmen gm_body

* R1, four units in series
* The cell's units joined by one metal change, so G_rep = G/4.
XR1A  sp  r1a vss sky130_fd_pr__res_high_po w=1.41 l=81.09
XR1B  r1a r1b vss sky130_fd_pr__res_high_po w=1.41 l=81.09
XR1C  r1b r1c vss sky130_fd_pr__res_high_po w=1.41 l=81.09
XR1D  r1c sn  vss sky130_fd_pr__res_high_po w=1.41 l=81.09

.ends gm_rep
