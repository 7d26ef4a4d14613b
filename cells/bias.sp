*-------------------------------------------------------------------
* bias.sp  reference current vref/R_ref and its copies
*-------------------------------------------------------------------
.subckt bias vdd vss vref ibg1 ibg2 ibg3 ibg4 ibg5 ibd vcalp vcaln

* --- op-amp forcing x = vref: NMOS lvt pair (0.9 V input CM at 1.62 V), PMOS mirror load
* pair: lvt 0.5/5 at 1 uA each, strong inversion: the same gm as a weak-inversion pair at a quarter
* of the current, so the 2 uA tail slews vg (~27 pF) four times faster during start-up. Its 3.5 mV
* sigma offset moves I_ref of every cell alike, which the calibration absorbs
XM1  na   xg   ntail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2  vg   vref ntail vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* load: W/L = 6.4/8 at 1 uA, the output devices' current density, so vg balances where they need it
XM3  na   na   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=8 ad=1.856 as=1.856 pd=13.38 ps=13.38
XM4  vg   na   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=8 ad=1.856 as=1.856 pd=13.38 ps=13.38
* tail: 2 uA from nb plus a fixed ~1 to 5 uA part that exists before the loop does, so the op-amp
* can slew vg from the first microsecond; crossover 0.27 to 0.55 MHz, below the pole that the v_cal
* load (up to ~1 pF on vcalp, through Ra + R_ref) adds inside the loop
XM5  ntail nb  vss   vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fixed part: a long-L pfet with its gate on vss, into a diode
XMfx nf    vss vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMfd nf    nf  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5b ntail nf  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- PMOS output device and its copies: lvt W/L = 64/8 (512 um2: sigma VT 0.5 mV, ~0.3% sigma a copy;
* VDSsat ~ 0.2 V, so main ~0.35-0.43 V plus cascode fits under vdd-0.45 V)
* all seven share gate vg and a cascode (lvt 40/1, weak inversion, VDSsat ~ 0.1 V) at vcp,
* so every main device sees the same VDS and the copies equal I_ref
XMr  sr   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMrc vcalp vcp sr    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMg1 s1   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMc1 ibg1 vcp  s1    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMg2 s2   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMc2 ibg2 vcp  s2    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMg3 s3   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMc3 ibg3 vcp  s3    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMg4 s4   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMc4 ibg4 vcp  s4    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMg5 s5   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMc5 ibg5 vcp  s5    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMgd sd   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMcd ibd  vcp  sd    vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* --- loop compensation: dominant pole on vg (the copies' gates, ~25 pF, plus this 2 pF MIM);
* crossover 0.23-0.45 MHz, PM >= 57 deg with up to 1 pF on vcalp (its pole sits inside the loop)
XCc  vdd  vg   sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* --- NMOS bias: an uncascoded 1/10 copy (1 uA, lvt 6.4/8) into a diode; works even before vcp exists
XMbp nb   vg   vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=8 ad=1.856 as=1.856 pd=13.38 ps=13.38
XMbn nb   nb   vss   vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- cascode gate: lvt diode at 2 uA, strong inversion (W/L = 1/4): VSG = cascode VSG + 0.34..0.43 V
* (the main devices' VDS; it grows with temperature as their VDSsat does)
XMcs vcp  nb   vss   vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcb vcp  vcp  vdd   vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- start-up
* st is high while the loop is dead and pulls vg down (kick) and vcp down (cascodes open). Two senses
* end it: the string (vcaln, lvt so it trips near 60% of the final current at every corner) and nb,
* which follows vg's 1/10 copy without the string's RC delay; XCst lifts st with the vdd ramp so the
* kick starts within the ramp.
* pull-up: three W/L = 0.42/20 devices in series (< 0.3 uA at ff_cold), the only current left after start-up
XMsp1 st1 vss  vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp2 st2 vss  st1   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp3 st  vss  st2   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* senses: vcaln (8 fF, no DC load on the tap) and nb
XMsn  st  vcaln vss  vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsn2 st  nb    vss  vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCst  vdd st   sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* kick: W/L = 0.42/2 on vg, a faster ramp than the op-amp's slew; the senses stop it near 60%
XMst  vg  st   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMst2 vcp st   vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* --- estimated wire loads (not drawn): vg runs to seven 64/8 devices, the outputs to the cells
Cwvg  vg    vss   60f
Cwvcp vcp   vss   40f
Cw1   ibg1  vss   40f
Cw2   ibg2  vss   40f
Cw3   ibg3  vss   40f
Cw4   ibg4  vss   40f
Cw5   ibg5  vss   40f
Cwd   ibd   vss   40f

* loop probe for the bench (a wire in the product): x to the op-amp's inverting input
Vlp   xg    x     0

* --- R_ref string: unit w = 1.41 (kit width), l = 9.65: 2.5 kohm at tt (325 ohm/sq + head)
XRa   vcalp x     vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRb   x     vcaln vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc1  vcaln r1    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc2  r1    r2    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc3  r2    r3    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc4  r3    r4    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc5  r4    r5    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc6  r5    r6    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc7  r6    r7    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc8  r7    r8    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc9  r8    r9    vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc10 r9    r10   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc11 r10   r11   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc12 r11   r12   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc13 r12   r13   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc14 r13   r14   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc15 r14   r15   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc16 r15   r16   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc17 r16   r17   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc18 r17   r18   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc19 r18   r19   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc20 r19   r20   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc21 r20   r21   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc22 r21   r22   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc23 r22   r23   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc24 r23   r24   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc25 r24   r25   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc26 r25   r26   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc27 r26   r27   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc28 r27   r28   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc29 r28   r29   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc30 r29   r30   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc31 r30   r31   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc32 r31   r32   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc33 r32   r33   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc34 r33   r34   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
XRc35 r34   sns   vss sky130_fd_pr__res_high_po w=1.41 l=9.65
* ammeter for the bench (I_ref); a wire in the product
Vsns  sns   vss   0
.ends bias
