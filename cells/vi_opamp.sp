*-------------------------------------------------------------------
* vi_opamp.sp  two-stage Miller op-amp of a V-to-I half
*-------------------------------------------------------------------
.subckt vi_opamp vdd vss inp inm out vbn

* tail, 20 uA
XMT   tail vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.8 as=1.8 pd=12.6 ps=12.6

* input pair
* inp sits on the output side, so the amplifier is non-inverting from inp to out.
XMIN  xa inm tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=4 ad=12 as=12 pd=92 ps=92
XMIP  x  inp tail vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=4 ad=12 as=12 pd=92 ps=92

* mirror load
XML1  xa xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.4 as=2.4 pd=18.6 ps=18.6
XML2  x  xa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.4 as=2.4 pd=18.6 ps=18.6

* second stage
XM6   out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=2 ad=4.8 as=4.8 pd=35.6 ps=35.6
XM7   out vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 ad=3.6 as=3.6 pd=24.6 ps=24.6

* compensation: Cc sets the unity-gain frequency gm1/Cc; the nulling resistor Rz > 1/gm6 moves
* the Miller zero into the left half plane; Rz ~ 7 kohm puts it near the second pole.
* Cc is 15 x 15 um for the common-mode loop: there R1 carries no current, so M1 follows its gate
* with a gain near 1 (0.78 in differential mode) and that loop crosses over 1.25 times higher.
XCC   out ccz sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XRZ   ccz x vss sky130_fd_pr__res_high_po w=0.69 l=15
.ends vi_opamp
