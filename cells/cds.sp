*-------------------------------------------------------------------
* cds.sp  calibration input and correlated double sampling
*-------------------------------------------------------------------
.subckt cds vdd vss vref vcalp vcaln pol smp pre dec phi1 phi2 idle inp inn capp capn cmpp cmpn strobe rst rstb
+ s1 s1b rs rsb prs prsb

* polarity switches
* The n side is native because the lvt nfet is off at vref at ss_cold.
XPa1  vcalp pold  inp vss sky130_fd_pr__nfet_03v3_nvt  w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XPa2  vcalp polbd inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb1  vcaln pold  inn vss sky130_fd_pr__nfet_03v3_nvt  w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb2  vcaln polbd inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPc1  vcaln polbd inp vss sky130_fd_pr__nfet_03v3_nvt  w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XPc2  vcaln pold  inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPd1  vcalp polbd inn vss sky130_fd_pr__nfet_03v3_nvt  w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd2  vcalp pold  inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sampling caps
* The islands see k*2*v_cal*(G_rep*R_sc - 1), k = C1/(C1+C2+C_in) = 0.48, which is 0.48 mV per
* 1% of G. kT/C of an island is 66 uV (0.14% of G a decision).
XC1p  capn cmpp sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=8 mult=8
XC2p  inp  cmpp sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=8 mult=8
XC1n  capp cmpn sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=8 mult=8
XC2n  inn  cmpn sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=8 mult=8

* island reset
XR1   cmpp rst  vref vss sky130_fd_pr__nfet_03v3_nvt  w=3.6 l=0.5  ad=1.04 as=1.04 pd=7.78 ps=7.78
XR2   cmpp rstb vref vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3   cmpn rst  vref vss sky130_fd_pr__nfet_03v3_nvt  w=3.6 l=0.5  ad=1.04 as=1.04 pd=7.78 ps=7.78
XR4   cmpn rstb vref vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* half-size dummies
XR5   cmpp rstb cmpp vss sky130_fd_pr__nfet_03v3_nvt  w=1.8 l=0.5  ad=0.52 as=0.52 pd=4.18 ps=4.18
XR6   cmpn rstb cmpn vss sky130_fd_pr__nfet_03v3_nvt  w=1.8 l=0.5  ad=0.52 as=0.52 pd=4.18 ps=4.18
XR7   cmpp rst  cmpp vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
XR8   cmpn rst  cmpn vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58

* pol buffers
* The switches move one delay stage after pol, so the islands are released before inp and inn flip.
Xl1   pol   pold0 vdd vss cds_dlyl
Xl2   pold0 polb  vdd vss cds_inv
Xl3   polb  pold  vdd vss cds_inv
Xl4   pold  polbd vdd vss cds_inv

* island release (sample A)
* Released at pol's fall, about 50 ns after the cap nodes stop, so the preamp stores its offset
* on settled stages.
Xl5   pol   rstb0 vdd vss cds_inv wn=1 wp=2 lgn=0.18
Xl6   rstb0 rst   vdd vss cds_inv wn=1 wp=2 lgn=0.18
Xl7   rst   rstb  vdd vss cds_inv wn=1 wp=2 lgn=0.18

* sc_res phases
* While clkgen is idle the phi1 gate stays on with the reset, which ties out1 to vref. Unloaded,
* out1 would integrate the replica's 0.6 uA to a rail within about 2 us.
Xl8   dec   decb  vdd vss cds_inv
Xl9a  phi1  idle  p1i   vdd vss cds_nor2
Xl9b  p1i   p1o   vdd vss cds_inv
Xl9   p1o   decb  s1b   vdd vss cds_nand2
Xl10  s1b   s1    vdd vss cds_inv wn=1 wp=2 lgn=0.18
Xl11  smp   smpb  vdd vss cds_inv
Xl12  phi2  smpb  rsb   vdd vss cds_nand2
Xl13  rsb   rs    vdd vss cds_inv wn=2 wp=4 lgn=0.18

* SC node preset
Xl14  pre   phi1  prsb  vdd vss cds_nand2
Xl15  prsb  prs   vdd vss cds_inv wn=2 wp=4 lgn=0.18

* strobe
* The delay keeps the smp cycle's phi2 tail, which can overlap dec's rise, out of the window. The
* strobe falls in dec's phi2, over 100 ns after sample B.
Xl16  decb  dd1   vdd vss cds_dlyl
Xl17  dd1   dd2   vdd vss cds_dlyl
Xl18  dd2   dd3   vdd vss cds_dlyl
Xl19  phi2  dec   w1    vdd vss cds_nand2
Xl20  w1    dd3   w2    vdd vss cds_nor2
Xl21  w2    w3    vdd vss cds_inv
Xl22  w3    strobe vdd vss cds_inv wn=2 wp=4 lgn=0.18

* estimated wire loads
Cw1   cmpp   vss 4f
Cw2   cmpn   vss 4f
Cw3   pold   vss 3f
Cw4   polbd  vss 3f
Cw5   rst    vss 6f
Cw6   rstb   vss 6f
Cw7   strobe vss 5f
Cw9   s1     vss 8f
Cw10  s1b    vss 8f
Cw11  rs     vss 8f
Cw12  rsb    vss 8f
Cw13  prs    vss 8f
Cw14  prsb   vss 8f
Cw15  inp    vss 8f
Cw16  inn    vss 8f
Cw17  cxp    vss 4f
Cw18  cxn    vss 4f

* C1 compensation
* C_x joins each cap node for the - half, so both halves switch Cg + C1 and the replica's offset
* cancels. C_x = 0.238 pF against the 0.228 pF of C1's series term, so the halves differ by 10 fF
* (0.4% of C_sw), which a replica offset sees.
XCxp  cxp  vss  sky130_fd_pr__cap_mim_m3_1 w=10.52 l=10.52
XCxn  cxn  vss  sky130_fd_pr__cap_mim_m3_1 w=10.52 l=10.52
XQ1   capp polbd cxp  vss sky130_fd_pr__nfet_03v3_nvt  w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ2   capp pold  cxp  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ3   cxp  pold  vref vss sky130_fd_pr__nfet_03v3_nvt  w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ4   cxp  polbd vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ5   capn polbd cxn  vss sky130_fd_pr__nfet_03v3_nvt  w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ6   capn pold  cxn  vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ7   cxn  pold  vref vss sky130_fd_pr__nfet_03v3_nvt  w=1 l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ8   cxn  polbd vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cds

* inverter
* nfets wider than 0.65 um take L = 0.18, out of the bin that stalls Newton at -40 C.
.subckt cds_inv a y vdd vss wn=0.65 wp=1.3 lgn=0.15
XMn   y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lgn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp   y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cds_inv

* NAND2
.subckt cds_nand2 a b y vdd vss
XMna  y a x   vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.18 ad=0.38 as=0.2  pd=3.18 ps=1.6
XMnb  x b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.18 ad=0.2  as=0.38 pd=1.6  ps=3.18
XMpa  y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMpb  y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends cds_nand2

* NOR2
.subckt cds_nor2 a b y vdd vss
XMna  y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMnb  y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMpa  x a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.75 as=0.4  pd=5.78 ps=3.2
XMpb  y b x   vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.4  as=0.75 pd=3.2  ps=5.78
.ends cds_nor2

* long delay stage
.subckt cds_dlyl a y vdd vss
XMn   yb a  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp   yb a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.24 as=0.24 pd=2.26 ps=2.26
XC    yb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMn2  y  yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp2  y  yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cds_dlyl
