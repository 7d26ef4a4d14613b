* cds: calibration input and correlated double sampling of the master.
* Ports: vdd vss vref vcalp vcaln pol smp phi1 phi2 inp inn capp capn cmpp cmpn strobe
*   vcalp, vcaln: vref +/- 25 mV from bias; inp, inn: the replica's inputs, driven here
*   pol = 1: inp = vcalp, inn = vcaln (+v_cal); pol = 0: swapped (-v_cal)
*   smp: high in the last (10th) cycle of each polarity; pol and smp change at clk's rise
*   capp, capn: sc_res's capacitor-side nodes (v_out where the charge count is exact)
*   cmpp, cmpn: the comparator's inputs; strobe: the comparator's clock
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
* halves and cancel; the comparator's own offset does not (review case 3).
* C1 hangs on the cap node, so it is switched with Cg: fully (+C1) while the islands are
* held, in series with C2 (+C1/2) while they float. sc_res's Cg takes the mean, 0.38 pF.
.subckt cds vdd vss vref vcalp vcaln pol smp phi1 phi2 inp inn capp capn cmpp cmpn strobe
* --- polarity switches: native n + lvt p gates (the lvt nfet is off at vref at ss_cold);
* nvt 2/0.5 + plvt 1/0.35: 1.2 to 2 kohm; they carry only the islands' and the
* replica input's charge, settled within a few ns of each pol edge
XPa1 vcalp pold inp vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5
XPa2 vcalp polbd inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPb1 vcaln pold inn vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5
XPb2 vcaln polbd inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPc1 vcaln polbd inp vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5
XPc2 vcaln pold inp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XPd1 vcalp polbd inn vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5
XPd2 vcalp pold inn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
* --- sampling caps: 0.5 pF each (w = l = 15.81 um): kT/C of the 1 pF island is 64 uV,
* 0.13% of G per decision; C1 = C2 exactly (same drawing) so k is the same for v_out and v_in
XC1p capn cmpp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
XC2p inp cmpp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
XC1n capp cmpn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
XC2n inn cmpn sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
* --- island reset to vref. The cap node still ramps with the replica current at phi1's
* end, so a held island lags vref by R_on*C1*slope (0.5 mV a side with 6 kohm: 2% of G).
* The reset therefore opens only after sc_res's phi1 gate has frozen the cap node, and the
* island has relaxed to vref with tau = R_on*C_island: nvt 3.6/0.5 + plvt 1/0.35 give
* 0.4 kohm at ff_cold (tau 0.4 ns against a 2.2 ns delay), 0.7 kohm at tt, 1.1 at ss_hot.
* Half-size dummies on the island, driven the other way, take back the channel charge, so
* only the mismatch of a small remainder is left as offset.
XR1 cmpp rst vref vss sky130_fd_pr__nfet_03v3_nvt w=3.6 l=0.5
XR2 cmpp rstb vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XR3 cmpn rst vref vss sky130_fd_pr__nfet_03v3_nvt w=3.6 l=0.5
XR4 cmpn rstb vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
XR5 cmpp rstb cmpp vss sky130_fd_pr__nfet_03v3_nvt w=1.8 l=0.5
XR6 cmpn rstb cmpn vss sky130_fd_pr__nfet_03v3_nvt w=1.8 l=0.5
XR7 cmpp rst cmpp vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
XR8 cmpn rst cmpn vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35
* --- logic (0/vdd levels; minimum logic devices nfet 0.65/0.15, pfet 1.3/0.15)
* pol buffers
Xl1 pol polb vdd vss cds_inv
Xl2 polb pold vdd vss cds_inv
Xl3 pold polbd vdd vss cds_inv
* island reset: rst = pol AND (NOT smp OR phi1) = pol AND NOT(smp AND NOT phi1);
* it opens 2.2 ns (ff_cold) to 8 ns (ss_cold) after phi1 falls in the + smp cycle, through
* a stage like clkgen's delay line, so it tracks the phi1-phi2 gap (3.7 to 13 ns)
Xl4 phi1 phi1n vdd vss cds_inv
Xl5 smp phi1n x1 vdd vss cds_nand2
Xl6 pol x1 x2 vdd vss cds_nand2
Xl7 x2 x3 vdd vss cds_dlyl
Xl8 x3 rst vdd vss cds_inv wn=1 wp=2
Xl8b x3 rstb0 vdd vss cds_inv
Xl8c rstb0 rstb vdd vss cds_inv wn=1 wp=2
* armed: set by phi1, cleared by phi2 (NOR latch), so only the gap after phi1 counts
Xl9 phi1 arm armb vdd vss cds_nor2
Xl10 phi2 armb arm vdd vss cds_nor2
* strobe = smp AND NOT pol AND armed AND NOT phi1, delayed like rst so that it comes
* after sc_res's phi1 gate has opened; it falls when phi2 rises (armed cleared)
Xl11 smp polb y1 vdd vss cds_nand2
Xl12 y1 y1n vdd vss cds_inv
Xl13 arm phi1n y2 vdd vss cds_nand2
Xl14 y2 y2n vdd vss cds_inv
Xl15 y1n y2n y3 vdd vss cds_nand2
Xl16 y3 y4 vdd vss cds_dly
Xl17 y4 y5 vdd vss cds_inv
Xl18 y5 strobe vdd vss cds_inv wn=2 wp=4
.ends cds

.subckt cds_inv a y vdd vss wn=0.65 wp=1.3
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends cds_inv

.subckt cds_nand2 a b y vdd vss
XMna y a x vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMnb x b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
.ends cds_nand2

.subckt cds_nor2 a b y vdd vss
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
XMpb y b x vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15
.ends cds_nor2

* long delay stage, non-inverting (as clkgen's): L = 1 um into 50 fF, 1.8 ns at ff_cold
.subckt cds_dlyl a y vdd vss
XMn yb a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
XMp yb a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1
XC yb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMn2 y yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMp2 y yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends cds_dlyl

* inverting delay stage: L = 0.5 um devices into 10 fF, about 0.4 ns at ff_cold
.subckt cds_dly a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XC y vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
.ends cds_dly
