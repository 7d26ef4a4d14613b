*-------------------------------------------------------------------
* sc_res.sp  switched-capacitor resistor of the calibration master
*-------------------------------------------------------------------
* cds samples v_out on capp and capn, the capacitor side of the phi1 switches (review case 2).
* Each side is its own SC resistor to vref: Cg (top plate) goes to the node in phi1 and to
* vref in phi2, so R_se = 1/(f Cg) per side and R_sc = 2/(f Cg) differential. With
* Cg + C1 = 2 C_sc*(1 - a^4)*(1 - 0.0094) = 2.458 pF: the preset's settling scale (see below)
* brings R_sc back to 1/(f C_sc) = 79.6 kohm at 10 MHz (C_sc = 1.2566 pF = C_d1/6.366), less the
* 0.94% trim of the master against the filter at tt.
* Why grounded and not one floating C_sc: the replica's CMFB holds out2 and out1 follows
* only by matching; a floating cap gives out1's common mode no DC path, so any source/sink
* mismatch (0.1 uA into a cascoded node) rails it. Each side to vref holds out1's CM with
* about 25 kohm (0.1 uA of mismatch: 2.6 mV), and the cap ratio to the filter's C_d1 is
* unchanged; the price is 4x the MIM of a floating C_sc.
* The charge that leaves the node per clock is exactly (Cg + C1)*(v(cap) at phi1's fall - vref) if
* the phi2 reset settles: cds samples the cap side after the phi1 switch has opened, so the
* replica current through R_on (node above cap by i*R_on) is no error.
.subckt sc_res vdd vss vref outp outn capp capn s1 s1b rs rsb prs prsb
* switched caps: 2.458 pF a side in all, of which cds's sampling cap C1 supplies 0.5 pF in both
* halves (cds's C_x stands in for it while the islands float). Cg = 31.67 um squared centred
* sc_err over the four corners at 2 C_sc; the preset's scale 1 - a^4 = 0.987 (a = 0.337 with
* HALF = 5) takes 1.7% off Cg (31.39 um), and 0.94% less switched capacitance moves the master's
* balance down by the 0.67 code it sat above the filter's need at tt: w = l = 31.21 um, bottom
* plate on vss
XCgp capp vss sky130_fd_pr__cap_mim_m3_1 w=31.21 l=31.21
XCgn capn vss sky130_fd_pr__cap_mim_m3_1 w=31.21 l=31.21
* hold caps, one a side to vss: 1.26 pF (w = l = 25.1 um). A side's node then holds its own
* common mode between phi1s (a floating cap alone leaves the CM on a few fF of drain, where
* the phi1 gate's charge and out1's mismatch current swing it by a volt), and a step
* decays by C_h/(C_h + Cg + C1) = 0.33 each clock (10 clocks: 2e-5); ripple stays under v_out/2
XChp outp vss sky130_fd_pr__cap_mim_m3_1 w=25.1 l=25.1
XChn outn vss sky130_fd_pr__cap_mim_m3_1 w=25.1 l=25.1
* Switch devices: the n side of every gate is the native nfet_03v3_nvt. At ss_cold an
* nfet_01v8_lvt with its source at vref (0.9 V, body effect) and 1.62 V on its gate has
* R_on = 540 kohm per um: it is off. The native gives 2.5 kohm per um at tt and ss_cold,
* 4.1 at ss_hot, 1.5 at ff_cold, and 1 pA off at Vgs = -0.9 V. The p side is the lvt pfet
* (16..26 kohm per um at L = 0.35), which completes the transmission gate near vdd/2.
* phi1 gates (s1: phi1 except in cds's decision cycle), node to cap. Small on purpose: their junctions and the signal-dependent part
* of their channel charge are switched with Cg and read as extra C_sc. nvt 1/0.5 with
* plvt 1/0.35: R_on 2.3 kohm (ss_cold) to 3.3 kohm (ss_hot), so Cg settles with
* tau = R_on*Cg*C_node/(Cg+C_node) <= 3.8 ns, 10 tau inside phi1 (37 ns at ss_cold).
XS1pn outp s1   capp vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1pp outp s1b  capp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.27 as=0.27 pd=2.54 ps=2.54
XS1nn outn s1   capn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1np outn s1b  capn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.27 as=0.27 pd=2.54 ps=2.54
* phi2 reset gates (rs: phi2 except in the smp and decision cycles), cap to vref: nvt 4/0.5 with plvt 2/0.35, R_on 0.6 kohm (ss_cold) to
* 1 kohm (ss_hot): R_on*Cg <= 2.5 ns against 37 ns of phi2, residual exp(-15) of the sample.
* The reset always opens at vref, so its charge injection is the same every clock and sign.
XS2pn capp rs   vref vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2pp capp rsb  vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.54 as=0.54 pd=4.54 ps=4.54
XS2nn capn rs   vref vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2np capn rsb  vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.54 as=0.54 pd=4.54 ps=4.54
* preset: in phi1 of each half's first cycle (prs) both sides are shorted, node and cap, so each
* half starts from zero and its sample after n more clocks is v_out*(1 - a^n), a = 0.33: the same
* scale in both halves, which the double sampling keeps and Cg absorbs. The charge stays inside
* the SC resistor, so v_cal's taps carry none of it. nvt 4/0.5 with plvt 2/0.35 as the reset.
XPon  outp prs  outn vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPop  outp prsb outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.54 as=0.54 pd=4.54 ps=4.54
XPcn  capp prs  capn vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPcp  capp prsb capn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.54 as=0.54 pd=4.54 ps=4.54
.ends sc_res
