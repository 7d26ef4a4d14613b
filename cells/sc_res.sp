*-------------------------------------------------------------------
* sc_res.sp  switched-capacitor resistor of the calibration master
*-------------------------------------------------------------------
.subckt sc_res vdd vss vref outp outn capp capn s1 s1b rs rsb prs prsb
* switched caps
* Each side is its own SC resistor to vref, because one floating C_sc leaves out1's CM without a
* DC path and 0.1 uA of mismatch rails it. To vref a side holds it with about 25 kohm (2.6 mV),
* at 4x the MIM. C_sw = 2.405 pF at tt (Cg, cds's C1, 20 fF wiring, 8.5 fF junctions) against
* C_d1 = 7.806 pF, and G_rep*R_sc*(1 - a^4) = 1 sets C_sc = C_sw/(2*(1 - a^4)).
XCgp capp vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=32 mult=32
XCgn capn vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=32 mult=32
* hold caps, 1.25 pF a side
* A step decays by C_h/(C_h + C_sw) = 0.34 each clock (10 clocks: 2e-5).
XChp outp vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=21 mult=21
XChn outn vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3 m=21 mult=21
* estimated wire loads
Cw1   capp   vss 20f
Cw2   capn   vss 20f
Cw3   outp   vss 15f
Cw4   outn   vss 15f
* phi1 gates, node to cap
* The n side of every gate is native, because an lvt nfet with its source at vref is off at
* ss_cold (540 kohm per um). cds samples the cap side after the gate opens, so the replica current
* through R_on is no error.
XS1pn outp s1   capp vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1pp outp s1b  capp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.27 as=0.27 pd=2.54 ps=2.54
XS1nn outn s1   capn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1np outn s1b  capn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.27 as=0.27 pd=2.54 ps=2.54
* phi2 reset gates, cap to vref
* The reset always opens at vref, so its charge injection is the same every clock and sign.
XS2pn capp rs   vref vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2pp capp rsb  vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.54 as=0.54 pd=4.54 ps=4.54
XS2nn capn rs   vref vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS2np capn rsb  vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.54 as=0.54 pd=4.54 ps=4.54
* preset
* Shorting both sides in each half's first phi1 makes the sample after n clocks v_out*(1 - a^n),
* a = 0.33, a scale common to both halves that Cg absorbs.
XPon  outp prs  outn vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPop  outp prsb outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.54 as=0.54 pd=4.54 ps=4.54
XPcn  capp prs  capn vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPcp  capp prsb capn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.54 as=0.54 pd=4.54 ps=4.54
.ends sc_res
