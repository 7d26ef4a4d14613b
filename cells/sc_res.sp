*-------------------------------------------------------------------
* sc_res.sp  switched-capacitor resistor of the calibration master
*-------------------------------------------------------------------
* cds samples v_out on capp and capn, the capacitor side of the phi1 switches (review case 2).
* Each side is its own SC resistor to vref: Cg (top plate) goes to the node in phi1 and to
* vref in phi2, so R_se = 1/(f C_sw) per side and R_sc = 2/(f C_sw) differential, with C_sw the
* whole switched capacitance of a side: Cg, cds's C1 and the cap node's wiring. The preset's
* settling scale 1 - a^4 (see below) makes the balance G_rep*R_sc*(1 - a^4) = 1, so the master's
* C_sc is C_sw/(2*(1 - a^4)).
* Why grounded and not one floating C_sc: the replica's CMFB holds out2 and out1 follows
* only by matching; a floating cap gives out1's common mode no DC path, so any source/sink
* mismatch (0.1 uA into a cascoded node) rails it. Each side to vref holds out1's CM with
* about 25 kohm (0.1 uA of mismatch: 2.6 mV), and the cap ratio to the filter's C_d1 is
* unchanged; the price is 4x the MIM of a floating C_sc.
* The charge that leaves the node per clock is exactly C_sw*(v(cap) at phi1's fall - vref) if
* the phi2 reset settles: cds samples the cap side after the phi1 switch has opened, so the
* replica current through R_on (node above cap by i*R_on) is no error.
.subckt sc_res vdd vss vref outp outn capp capn s1 s1b rs rsb prs prsb
* switched caps: 40 units of the ladder's MIM a side (levels/ladder.sp), 32 in Cg and 8 in cds's
* C1 (cds's C_x stands in for C1 while the islands float), so C_sw/C_d1 is a count. With the cap
* node's 20 fF of wiring and 8.5 fF of switch junctions, C_sw = 2.405 pF at tt (sc_res bench)
* against the ladder's C_d1 = 7.806 pF; bottom plate on vss
XCgp capp vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=32 mult=32
XCgn capn vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=32 mult=32
* hold caps, one a side to vss: 21 units, 1.25 pF. A side's node then holds its own
* common mode between phi1s (a floating cap alone leaves the CM on a few fF of drain, where
* the phi1 gate's charge and out1's mismatch current swing it by a volt), and a step
* decays by C_h/(C_h + C_sw) = 0.34 each clock (10 clocks: 2e-5); ripple stays under v_out/2
XChp outp vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=21 mult=21
XChn outn vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=21 mult=21
* estimated wire loads: each cap node runs past Cg's 32 units, the phi1 and reset switches, the
* preset and cds's C1 and C_x switch (about 150 um of met2); out1 from the replica to the hold caps
Cw1   capp   vss 20f
Cw2   capn   vss 20f
Cw3   outp   vss 15f
Cw4   outn   vss 15f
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
