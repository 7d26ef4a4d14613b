*-------------------------------------------------------------------
* strongarm.sp  auto-zeroed preamplifier and StrongARM latch comparator
*-------------------------------------------------------------------
.subckt strongarm vdd vss vref inp inn clk az azb cmp

* bias: I_ref = (vdd - Vgs)/R_b with R_b of the loads' material, so gm*R_L holds over process
XRb   vdd nb   vss sky130_fd_pr__res_high_po w=0.35 l=330         $ 330 kohm: 3.4 uA at tt
XMb   nb  nb   vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMt1  s1  nb   vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail twice the reference
XMt2  s2  nb   vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 1: lvt pair near weak inversion keeps the tail in saturation at ss_cold
XM1p  a1n inp  s1  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1n  a1p inn  s1  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRl1p vdd a1p  vss sky130_fd_pr__res_high_po w=0.35 l=150         $ 150 kohm: 0.5 V drop, gain 9 at tt
XRl1n vdd a1n  vss sky130_fd_pr__res_high_po w=0.35 l=150

* stage 1 output storage: 200 fF each, 8 times stage 2's input
* While az is high the inputs sit at vref, so each stage's offset times its gain is stored here
* and the latch's own 3.7 mV sigma is divided by the preamp's gain (51 to 109 over the corners).
XC1p  a1p b1p  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC1n  a1n b1n  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* stage 2
XM2p  a2n b1p  s2  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2n  a2p b1n  s2  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRl2p vdd a2p  vss sky130_fd_pr__res_high_po w=0.35 l=150
XRl2n vdd a2n  vss sky130_fd_pr__res_high_po w=0.35 l=150

* stage 2 output storage: 200 fF each against the latch's 40 fF input
XC2p  a2p b2p  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC2n  a2n b2n  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* auto-zero switches to vref: regular-VT n with lvt p. Both sides alike, so their charge is
* common mode, and what is left after the first stage's gain is a few uV. The coupling nodes
* swing up to 0.5 V below vref while the - half's islands drop each phi2, where a native n
* switch with its gate at 0 V conducts at ff and 85 C; the regular n stays off there, and the
* lvt p carries the on state at ss_cold.
XZ1pn b1p az   vref vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XZ1pp b1p azb  vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
XZ1nn b1n az   vref vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XZ1np b1n azb  vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
XZ2pn b2p az   vref vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XZ2pp b2p azb  vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
XZ2nn b2n az   vref vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XZ2np b2n azb  vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58

* latch tail: L = 0.18 keeps nfet_01v8 out of the bin that stalls Newton at -40 C
XMt   tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch input pair: 8/0.5, 2.5 mV sigma a device, divided by the preamp gain
XMi1  d1 b2p tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMi2  d2 b2n tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled latch: L = 0.3 for matching
XM3   o1 o2 d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4   o2 o1 d2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5   o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6   o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge of outputs and pair drains while clk is low
XM7   o1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8   o2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9   d1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10  d2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers with equal loads, then a NAND SR latch (o1 falls when inp > inn)
Xb1   o1  s1o  vdd vss strongarm_inv
Xb2   o2  s2o  vdd vss strongarm_inv
Xb3   s1o s1b  vdd vss strongarm_inv
Xb4   s2o s2b  vdd vss strongarm_inv
Xn1   s1b qb q vdd vss strongarm_nand2
Xn2   s2b q qb vdd vss strongarm_nand2
Xb5   qb  cmp  vdd vss strongarm_inv wn=1 wp=2 lgn=0.18

* estimated wire loads
Cw1   a1p  vss 3f
Cw2   a1n  vss 3f
Cw3   b1p  vss 2f
Cw4   b1n  vss 2f
Cw5   a2p  vss 3f
Cw6   a2n  vss 3f
Cw7   b2p  vss 2f
Cw8   b2n  vss 2f
Cw9   o1   vss 2f
Cw10  o2   vss 2f
Cw11  tail vss 2f
Cw12  cmp  vss 5f
.ends strongarm

* inverter: nfet at the minimum width stays at L = 0.15; wider ones take L = 0.18
.subckt strongarm_inv a y vdd vss wn=0.65 wp=1.3 lgn=0.15
XMn   y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lgn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp   y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends strongarm_inv

* NAND: series nfets 1.3/0.18 (L = 0.18 as the latch tail)
.subckt strongarm_nand2 a b y vdd vss
XMna  y a x vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.18 ad=0.38 as=0.2 pd=3.18 ps=1.6
XMnb  x b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.18 ad=0.2 as=0.38 pd=1.6 ps=3.18
XMpa  y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMpb  y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends strongarm_nand2
