*-------------------------------------------------------------------
* clkgen.sp  two-phase non-overlapping clock from the 10 MHz clk
*-------------------------------------------------------------------
.subckt clkgen vdd vss clk stop run phi1 phi1b phi2 phi2b idle

* input gate
* stop or run low holds phi1 low and phi2 high, so C_sc rests reset to vref and nothing toggles
* near the filter once the code is frozen.
Xs0   stop stopb vdd vss clkgen_inv
Xb0   clk  stopb run ckb vdd vss clkgen_nand3
Xb1   ckb  ck    vdd vss clkgen_inv
Xb2   stopb run  idle vdd vss clkgen_nand2

* phi1 side
* phi1b is one stage and phi1 two stages from a1, so the pfet of each gate turns off first.
Xg1   ckb  f2    a1    vdd vss clkgen_nor2
Xo1   a1   phi1b vdd vss clkgen_inv wn=2 wp=4 lgn=0.18
Xo2   a1   e1    vdd vss clkgen_inv wn=1 wp=2 lgn=0.18
Xo3   e1   phi1  vdd vss clkgen_inv wn=2 wp=4 lgn=0.18

* phi2 side
Xg2   ck   f1    a2    vdd vss clkgen_nor2
Xo4   a2   phi2b vdd vss clkgen_inv wn=2 wp=4 lgn=0.18
Xo5   a2   e2    vdd vss clkgen_inv wn=1 wp=2 lgn=0.18
Xo6   e2   phi2  vdd vss clkgen_inv wn=2 wp=4 lgn=0.18

* non-overlap delay lines
* Gap 3.7 ns at ff_cold, 6.3 ns at tt and 13 ns at ss_cold, with phi1 still 37 ns wide.
Xd1   phi1 b1 vdd vss clkgen_dly
Xd2   b1   f1 vdd vss clkgen_dly
Xd3   phi2 b2 vdd vss clkgen_dly
Xd4   b2   f2 vdd vss clkgen_dly

* estimated wire loads
Cw1   phi1  vss 20f
Cw2   phi1b vss 15f
Cw3   phi2  vss 20f
Cw4   phi2b vss 15f
Cw5   ckb   vss 2f
Cw6   ck    vss 2f
Cw7   a1    vss 3f
Cw8   a2    vss 3f
Cw9   idle  vss 5f
.ends clkgen

* inverter
* nfets wider than 0.65 um take L = 0.18, out of the bin that stalls Newton at -40 C.
.subckt clkgen_inv a y vdd vss wn=0.65 wp=1.3 lgn=0.15
XMn   y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lgn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp   y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_inv

* NAND2
.subckt clkgen_nand2 a b y vdd vss
XMna  y a x   vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.18 ad=0.38 as=0.2  pd=3.18 ps=1.6
XMnb  x b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.18 ad=0.2  as=0.38 pd=1.6  ps=3.18
XMpa  y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMpb  y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends clkgen_nand2

* NAND3
.subckt clkgen_nand3 a b c y vdd vss
XMna  y a x1  vss sky130_fd_pr__nfet_01v8 w=2   l=0.18 ad=0.58 as=0.3  pd=4.58 ps=2.3
XMnb  x1 b x2 vss sky130_fd_pr__nfet_01v8 w=2   l=0.18 ad=0.3  as=0.3  pd=2.3  ps=2.3
XMnc  x2 c vss vss sky130_fd_pr__nfet_01v8 w=2  l=0.18 ad=0.3  as=0.58 pd=2.3  ps=4.58
XMpa  y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMpb  y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMpc  y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends clkgen_nand3

* NOR2
.subckt clkgen_nor2 a b y vdd vss
XMna  y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMnb  y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMpa  x a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.75 as=0.4  pd=5.78 ps=3.2
XMpb  y b x   vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.4  as=0.75 pd=3.2  ps=5.78
.ends clkgen_nor2

* delay stage
.subckt clkgen_dly a y vdd vss
XMn   yb a  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp   yb a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.24 as=0.24 pd=2.26 ps=2.26
XC    yb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMn2  y  yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp2  y  yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends clkgen_dly
