*-------------------------------------------------------------------
* cds.sp  calibration input and correlated double sampling
*-------------------------------------------------------------------
* pol = 1 applies +v_cal to the replica (inp = vcalp), pol = 0 applies -v_cal; smp marks the
* last cycle of each polarity.
* Principle: each comparator input is a floating island with two equal MIM caps, cmpp to
* capn (C1p) and to inp (C2p), cmpn to capp (C1n) and to inn (C2n). The islands are held at
* vref during the + half and released just after phi1 falls in its smp cycle (sample A), so
* they then move by k*(change of v(capn)+v(inp)) and k*(change of v(capp)+v(inn)),
* k = C1/(C1+C2+C_in) = 0.48. Just after phi1 falls in the smp cycle of the - half (sample
* B) v(cmpp)-v(cmpn) = k*(S+ - S-), S = v_out_d - v_in_d, = k*2*v_cal*(G_rep*R_sc - 1):
* 0.48 mV per 1% of G. The comparator is strobed in that phi1-phi2 gap, cmp = 1 when
* G_rep*R_sc > 1.
* Both instants are set by switches that open at fixed voltages: A by the island reset
* (at vref, the same charge every time and both sides alike), B by sc_res's phi1 gate
* (the cap node then holds exactly the charge the replica delivered in that clock). No
* switch opens at a signal voltage, so no signal-dependent charge injection enters S.
* The replica's offset, the caps' charge and any fixed injection are common to both
* halves and cancel. The comparator's own offset does not, so strongarm auto-zeroes it while
* rst holds the islands, where their difference is zero by construction.
* C1 hangs on the cap node, so it is switched with Cg: fully (+C1) while the islands are
* held, in series with C2 (+C1/2) while they float. sc_res's Cg takes the mean, 0.38 pF.
.subckt cds vdd vss vref vcalp vcaln pol smp phi1 phi2 inp inn capp capn cmpp cmpn strobe rst rstb

* polarity switches: native n with lvt p (the lvt nfet is off at vref at ss_cold). nvt 2/0.5
* with plvt 1/0.35 give 1.2 to 2 kohm; they carry only the islands' and the replica input's
* charge, settled within a few ns of each pol edge
XPa1  vcalp pold  inp vss sky130_fd_pr__nfet_03v3_nvt  w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XPa2  vcalp polbd inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb1  vcaln pold  inn vss sky130_fd_pr__nfet_03v3_nvt  w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb2  vcaln polbd inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPc1  vcaln polbd inp vss sky130_fd_pr__nfet_03v3_nvt  w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XPc2  vcaln pold  inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPd1  vcalp polbd inn vss sky130_fd_pr__nfet_03v3_nvt  w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58
XPd2  vcalp pold  inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sampling caps: 0.5 pF each, kT/C of the 1 pF island is 64 uV (0.13% of G a decision).
* C1 = C2 from the same drawing, so k is the same for v_out and v_in
XC1p  capn cmpp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
XC2p  inp  cmpp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
XC1n  capp cmpn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
XC2n  inn  cmpn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81

* island reset to vref. The cap node still ramps with the replica current at phi1's end, so a
* held island lags vref by R_on*C1*slope (0.5 mV a side with 6 kohm, 2% of G). The reset
* therefore opens only after sc_res's phi1 gate has frozen the cap node and the island has
* relaxed to vref: nvt 3.6/0.5 with plvt 1/0.35 give 0.4 kohm at ff_cold (tau 0.4 ns against
* a 2.2 ns delay), 0.7 kohm at tt, 1.1 at ss_hot. Half-size dummies driven the other way take
* back the channel charge, so only the mismatch of a small remainder is left.
XR1   cmpp rst  vref vss sky130_fd_pr__nfet_03v3_nvt  w=3.6 l=0.5  ad=1.04 as=1.04 pd=7.78 ps=7.78
XR2   cmpp rstb vref vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3   cmpn rst  vref vss sky130_fd_pr__nfet_03v3_nvt  w=3.6 l=0.5  ad=1.04 as=1.04 pd=7.78 ps=7.78
XR4   cmpn rstb vref vdd sky130_fd_pr__pfet_01v8_lvt w=1   l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR5   cmpp rstb cmpp vss sky130_fd_pr__nfet_03v3_nvt  w=1.8 l=0.5  ad=0.52 as=0.52 pd=4.18 ps=4.18
XR6   cmpn rstb cmpn vss sky130_fd_pr__nfet_03v3_nvt  w=1.8 l=0.5  ad=0.52 as=0.52 pd=4.18 ps=4.18
XR7   cmpp rst  cmpp vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58
XR8   cmpn rst  cmpn vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.15 as=0.15 pd=1.58 ps=1.58

* pol buffers
Xl1   pol   polb  vdd vss cds_inv
Xl2   polb  pold  vdd vss cds_inv
Xl3   pold  polbd vdd vss cds_inv

* island reset: rst = pol AND NOT(smp AND NOT phi1). It opens 2.2 ns (ff_cold) to 8 ns
* (ss_cold) after phi1 falls in the + smp cycle, through a stage like clkgen's delay line,
* so it tracks the phi1-phi2 gap (3.7 to 13 ns). rst also auto-zeroes strongarm's preamp.
Xl4   phi1  phi1n vdd vss cds_inv
Xl5   smp   phi1n x1    vdd vss cds_nand2
Xl6   pol   x1    x2    vdd vss cds_nand2
Xl7   x2    x3    vdd vss cds_dlyl
Xl8   x3    rst   vdd vss cds_inv wn=1 wp=2 lgn=0.18
Xl8b  x3    rstb0 vdd vss cds_inv
Xl8c  rstb0 rstb  vdd vss cds_inv wn=1 wp=2 lgn=0.18

* strobe window: phi1 delayed by three long delay stages AND NOT phi1 AND NOT phi2, which is
* phi1's fall to phi2's rise. The delay is 1.5 gaps at every corner, as the stages track
* clkgen's, two of which set the gap. A NOR latch armed by phi1 stood here before: Newton
* flipped its hold state at a large time step just before phi1 rose and fired a strobe at the
* start of the smp cycle. No gate here holds state, so nothing in the pre-phi1 gap can arm it.
Xl9   phi1  p1d1  vdd vss cds_dlyl
Xl10  p1d1  p1d2  vdd vss cds_dlyl
Xl10b p1d2  p1d3  vdd vss cds_dlyl

* strobe = smp AND NOT pol AND window, delayed so that it comes after sc_res's phi1 gate has
* opened; it falls when phi2 rises
Xl11  smp   polb  y1    vdd vss cds_nand2
Xl12  y1    y1n   vdd vss cds_inv
Xl13  p1d3  phi1n y2    vdd vss cds_nand2
Xl14  y2    phi2  y2n   vdd vss cds_nor2
Xl15  y1n   y2n   y3    vdd vss cds_nand2
Xl16  y3    y4    vdd vss cds_dly
Xl17  y4    y5    vdd vss cds_inv
Xl18  y5    strobe vdd vss cds_inv wn=2 wp=4 lgn=0.18

* estimated wire loads
Cw1   cmpp   vss 4f
Cw2   cmpn   vss 4f
Cw3   pold   vss 3f
Cw4   polbd  vss 3f
Cw5   rst    vss 6f
Cw6   rstb   vss 6f
Cw7   strobe vss 5f
Cw8   phi1n  vss 2f
Cw9   p1d3   vss 1f
.ends cds

* inverter: nfets wider than 0.65 um take L = 0.18, out of the bin that stalls Newton at -40 C
.subckt cds_inv a y vdd vss wn=0.65 wp=1.3 lgn=0.15
XMn   y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lgn} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp   y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15  ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends cds_inv

* NAND: series nfets 1.3/0.18
.subckt cds_nand2 a b y vdd vss
XMna  y a x   vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.18 ad=0.38 as=0.2  pd=3.18 ps=1.6
XMnb  x b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.18 ad=0.2  as=0.38 pd=1.6  ps=3.18
XMpa  y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XMpb  y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends cds_nand2

* NOR: series pfets 4x the nfets
.subckt cds_nor2 a b y vdd vss
XMna  y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMnb  y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XMpa  x a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.75 as=0.4  pd=5.78 ps=3.2
XMpb  y b x   vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.4  as=0.75 pd=3.2  ps=5.78
.ends cds_nor2

* long delay stage, non-inverting (as clkgen's): L = 1 um into 50 fF, 1.8 ns at ff_cold
.subckt cds_dlyl a y vdd vss
XMn   yb a  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp   yb a  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.24 as=0.24 pd=2.26 ps=2.26
XC    yb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMn2  y  yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp2  y  yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends cds_dlyl

* inverting delay stage: L = 0.5 um devices into 10 fF, about 0.4 ns at ff_cold
.subckt cds_dly a y vdd vss
XMn   y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp   y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XC    y vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
.ends cds_dly
