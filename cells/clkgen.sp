*-------------------------------------------------------------------
* clkgen.sp  two-phase non-overlapping clock from the 10 MHz clk
*-------------------------------------------------------------------
* stop high (the SAR's done) or run low (rst_n) holds the phases as with clk low: phi1 low,
* phi2 high, so the master's switches rest with C_sc reset to vref, nothing toggles near the
* filter once the code is frozen, and nothing is clocked while the bias starts under reset.
* idle marks that state for the master, which then ties the replica's out1 to vref.
* phi1 lies inside clk high and phi2 inside clk low (each ends one buffer delay after its
* clk edge). A cross-coupled NOR pair starts each phase only after the other has fallen at
* its own output pin; the gap is a feedback delay line of two loaded stages plus a NOR:
* 3.7 ns at ff_cold, 6.3 ns at tt, 13 ns at ss_cold.
.subckt clkgen vdd vss clk stop run phi1 phi1b phi2 phi2b idle

* input gate: ckb = NAND(clk, NOT stop, run) restores slow edges and stops the clock
Xs0   stop stopb vdd vss clkgen_inv
Xb0   clk  stopb run ckb vdd vss clkgen_nand3
Xb1   ckb  ck    vdd vss clkgen_inv
Xb2   stopb run  idle vdd vss clkgen_nand2

* phi1 side: a1 = NOR(ckb, phi2 delayed), high only with clk high and phi2 fallen D ago.
* phi1b one stage, phi1 two stages from a1, so the TG's pfet turns off just before its nfet
Xg1   ckb  f2    a1    vdd vss clkgen_nor2
Xo1   a1   phi1b vdd vss clkgen_inv wn=2 wp=4 lgn=0.18
Xo2   a1   e1    vdd vss clkgen_inv wn=1 wp=2 lgn=0.18
Xo3   e1   phi1  vdd vss clkgen_inv wn=2 wp=4 lgn=0.18

* phi2 side: a2 = NOR(ck, phi1 delayed), high only with clk low and phi1 fallen D ago
Xg2   ck   f1    a2    vdd vss clkgen_nor2
Xo4   a2   phi2b vdd vss clkgen_inv wn=2 wp=4 lgn=0.18
Xo5   a2   e2    vdd vss clkgen_inv wn=1 wp=2 lgn=0.18
Xo6   e2   phi2  vdd vss clkgen_inv wn=2 wp=4 lgn=0.18

* delay lines in the cross feedback only: each phase ends one buffer after its clk edge and
* starts D after the other phase has fallen at its own pin (D = the non-overlap)
Xd1   phi1 b1 vdd vss clkgen_dly
Xd2   b1   f1 vdd vss clkgen_dly
Xd3   phi2 b2 vdd vss clkgen_dly
Xd4   b2   f2 vdd vss clkgen_dly

* estimated wire loads: the phases run to sc_res and cds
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

* inverter: pfet twice the nfet for about equal edges. nfets wider than 0.65 um take L = 0.18,
* out of the bin that stalls Newton at -40 C
.subckt clkgen_inv a y vdd vss wn=0.65 wp=1.3 lgn=0.15
XMn   y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lgn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp   y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends clkgen_inv

* NAND: series nfets twice the single-gate width, at L = 0.18
.subckt clkgen_nand2 a b y vdd vss
XMna  y a x   vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.18 ad=0.38 as=0.2  pd=3.18 ps=1.6
XMnb  x b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.18 ad=0.2  as=0.38 pd=1.6  ps=3.18
XMpa  y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMpb  y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends clkgen_nand2

* NAND3: series nfets three times the single-gate width, at L = 0.18
.subckt clkgen_nand3 a b c y vdd vss
XMna  y a x1  vss sky130_fd_pr__nfet_01v8 w=2   l=0.18 ad=0.58 as=0.3  pd=4.58 ps=2.3
XMnb  x1 b x2 vss sky130_fd_pr__nfet_01v8 w=2   l=0.18 ad=0.3  as=0.3  pd=2.3  ps=2.3
XMnc  x2 c vss vss sky130_fd_pr__nfet_01v8 w=2  l=0.18 ad=0.3  as=0.58 pd=2.3  ps=4.58
XMpa  y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMpb  y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMpc  y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends clkgen_nand3

* NOR: series pfets 4x the nfets
.subckt clkgen_nor2 a b y vdd vss
XMna  y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMnb  y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMpa  x a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.75 as=0.4  pd=5.78 ps=3.2
XMpb  y b x   vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.4  as=0.75 pd=3.2  ps=5.78
.ends clkgen_nor2

* delay stage of the non-overlap line: L = 1 um into 50 fF of MIM, about 1.8 ns a stage at
* ff_cold (gap 3.7 ns; 6.3 ns at tt, 13 ns at ss_cold, phi1 still 37 ns wide)
.subckt clkgen_dly a y vdd vss
XMn   yb a  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp   yb a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.24 as=0.24 pd=2.26 ps=2.26
XC    yb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMn2  y  yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp2  y  yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends clkgen_dly
